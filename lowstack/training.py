"""The RTL's bring-up in Icarus through cocotb, closed around a saved link model."""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Lock, RisingEdge, Timer
from cocotb_tools.runner import get_runner
from matplotlib.figure import Figure

from lowstack.model.link import LinkModel

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOPLEVEL = "lane_logic"
PERIOD_NS = 3.2

# register map
CONTROL, STATUS, TRIM, WAITS, TIMEOUT, SHORT, LONG, CANDIDATE, ERRORS, DUTY = range(10)
MODES = {"short": 0, "long": 1, "auto": 2}
STATES = {0: "idle", 1: "bias", 2: "duty", 3: "preset", 4: "mission", 5: "fail"}
CHANNELS = {"short": "4db", "long": "14db", "auto": "14db"}
CAUSES = {0: "none", 1: "bias", 2: "range", 3: "detector", 4: "far end", 5: "check", 6: "saturated"}

# bench settings: SETTLE 64, DETECTOR 64, far end 1270 bits (10 PRBS7 periods)
WAITS_SETTING = (64 << 8) | 64
# reset values of the DUTY register's WAIT and EQUALISE fields
DUTY_WAIT, EQUALISE = 14, 7
# DCD_CLK high for the synchroniser's guard and two agreeing samples
STROBE_CYCLES = 5
FAR_END_BITS = 1270
FAR_END_POLL_NS = 100.0
FAR_END_SEED = 7
RESET_CYCLES = 8
# time-out fields: FAR_END 64, BIAS 4
TIMEOUTS = (4 << 8) | 64
COUNT_LIMIT = 0xFF
# cycles for which a timed copy of a count holds the bus ahead of its edge
COPY_HOLD = 8


def is_prbs7(bits):
    """True when a bit list follows y[n] = y[n-7] ^ y[n-6] and is not all zero."""
    if len(bits) < 14 or not any(bits):
        return False
    return all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))


def preset_rank(counts):
    """Code with the fewest errors from {code: count} over consecutive codes.

    Ties go to the middle of the longest run of equal counts (the first such run,
    and the lower middle of an even run).
    """
    codes = sorted(counts)
    best = min(counts.values())
    runs, start = [], None
    for code in codes + [None]:
        if code is not None and counts[code] == best:
            start = code if start is None else start
        elif start is not None:
            runs.append((start, previous))
            start = None
        previous = code
    first, last = max(runs, key=lambda run: (run[1] - run[0], -run[0]))
    return first + (last - first) // 2


class Lane:
    """Drives the RTL's pins and bus, and plays the duty detector and the far end."""

    def __init__(self, dut, model=None, channel="14db", clock_duty=0.45, bits=FAR_END_BITS, seed=FAR_END_SEED):
        self.dut = dut
        self.model = model
        self.channel = channel
        self.clock_duty = clock_duty
        self.bits = bits
        self.seed = seed
        self.bus = Lock()
        self.clock = None
        self.trace = []
        self.counts = {}
        self.half_counts = {}
        self.problems = []
        self.stale_writes = 0
        self.detector_mode = "model"
        self.replay = []
        self.last_decision = 0
        self.strobes = 0
        self.far_end_mode = "normal"
        self.script = None
        self.copy_delay = 0

    def now_ns(self):
        return float(cocotb.utils.get_sim_time(unit="ns"))

    def start_clock(self):
        self.clock = Clock(self.dut.ck312, PERIOD_NS, unit="ns")
        self.clock.start()

    def stop_clock(self):
        self.clock.stop()
        self.dut.ck312.value = 0

    async def reset(self, bias_ready=1):
        dut = self.dut
        dut.rst_n.value = 0
        dut.word.value = 0
        dut.dcd_out.value = 0
        dut.bias_ready.value = bias_ready
        dut.bus_address.value = 0
        dut.bus_write.value = 0
        dut.bus_write_data.value = 0
        if self.clock is None:
            self.start_clock()
        for _ in range(RESET_CYCLES):
            await RisingEdge(dut.ck312)
        dut.rst_n.value = 1
        for _ in range(RESET_CYCLES):
            await RisingEdge(dut.ck312)

    async def write(self, address, data):
        async with self.bus:
            await self.bus_cycle(address, data)

    async def bus_cycle(self, address, data):
        """One write with the bus held; returns at the edge that takes it."""
        dut = self.dut
        await RisingEdge(dut.ck312)
        dut.bus_address.value = address
        dut.bus_write_data.value = data
        dut.bus_write.value = 1
        await RisingEdge(dut.ck312)
        dut.bus_write.value = 0

    async def read(self, address):
        async with self.bus:
            dut = self.dut
            await RisingEdge(dut.ck312)
            dut.bus_address.value = address
            await RisingEdge(dut.ck312)
            await RisingEdge(dut.ck312)
            return dut.bus_read_data.value.to_unsigned()

    async def configure(self, waits=WAITS_SETTING, timeouts=TIMEOUTS, short=None, long=None):
        await self.write(WAITS, waits)
        await self.write(TIMEOUT, timeouts)
        if short is not None:
            await self.write(SHORT, short)
        if long is not None:
            await self.write(LONG, long)

    # duty detector
    async def detector(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dcd_clk)
            pattern = dut.d.value.to_unsigned()
            trim = dut.trim.value.to_unsigned()
            if pattern not in (0x55, 0xAA):
                self.problems.append(f"strobe {self.strobes}: D is {pattern:#04x}, not a training byte")
            if int(dut.dcd_en.value) != 1 or int(dut.swing.value) != 0:
                self.problems.append(f"strobe {self.strobes}: DCD_EN {dut.dcd_en.value}, SWING {dut.swing.value}")
            if self.detector_mode == "chatter":
                for _ in range(200):
                    dut.dcd_out.value = 1 - int(dut.dcd_out.value)
                    await Timer(PERIOD_NS, unit="ns")
                continue
            if self.detector_mode == "alternate":
                decision = 1 - self.last_decision
            elif self.detector_mode == "replay":
                if self.strobes >= len(self.replay):
                    self.problems.append(f"strobe {self.strobes}: more strobes than replayed decisions")
                decision = int(self.replay[self.strobes % len(self.replay)])
            else:
                decision = int(self.model.detector(trim, self.clock_duty, pattern))
            self.trace.append(dict(time_ns=self.now_ns(), kind="strobe", trim=trim, pattern=pattern, decision=decision))
            self.strobes += 1
            self.last_decision = decision
            await Timer(1, unit="ns")
            dut.dcd_out.value = decision

    # far end: counts at the code and swing in force when it read the candidate
    # number; NUMBER 0 means no candidate since reset, so it forgets its last one
    async def far_end(self):
        dut = self.dut
        counted = 0
        while True:
            await Timer(FAR_END_POLL_NS, unit="ns")
            value = await self.read(CANDIDATE)
            number, code, swing = value & 0xFF, (value >> 8) & 0x1F, (value >> 13) & 1
            if number == 0:
                counted = 0
            if number == counted or number == 0:
                continue
            counted = number
            if self.far_end_mode == "silent":
                continue

            bits = []
            for _ in range(16):
                await RisingEdge(dut.ck312)
                byte = dut.d.value.to_unsigned()
                bits += [(byte >> k) & 1 for k in range(8)]
            post = dut.post.value.to_unsigned()
            trim = dut.trim.value.to_unsigned()
            driven = int(dut.swing.value)
            if (post, driven) != (code, swing):
                self.problems.append(f"candidate {number}: POST {post} and SWING {driven}, register says {code} and {swing}")
            if not is_prbs7(bits):
                self.problems.append(f"candidate {number}: D does not carry PRBS7")
                count = COUNT_LIMIT
            elif self.far_end_mode == "saturated":
                count = COUNT_LIMIT
            elif self.script is not None:
                count = self.script[post]
            else:
                count = int(self.model.far_end_errors(self.channel, post, trim, self.clock_duty, self.bits,
                                                      self.seed + post, swing=driven))
                count = min(count, COUNT_LIMIT)
            (self.half_counts if driven else self.counts)[post] = count
            self.trace.append(dict(time_ns=self.now_ns(), kind="candidate", number=number, post=post, swing=driven,
                                   errors=count))

            if self.far_end_mode == "stale":
                # a late count for the previous number, then one with a number never raised
                await self.write(ERRORS, (((number - 1) & 0xFF) << 8) | COUNT_LIMIT)
                await self.write(ERRORS, (((number + 7) & 0xFF) << 8) | 0x12)
                self.stale_writes += 2

            await Timer(self.bits * 0.4, unit="ns")
            await self.write(ERRORS, (number << 8) | count)
            if self.far_end_mode == "duplicate":
                cocotb.start_soon(self.copy(number, count, self.now_ns() + self.copy_delay * PERIOD_NS))

    async def copy(self, number, count, taken_ns):
        """The same count again, taken by the edge at taken_ns.

        The bus is held from a few cycles ahead, so that a poll cannot move the
        copy off its edge.
        """
        await Timer(taken_ns - self.now_ns() - COPY_HOLD * PERIOD_NS, unit="ns", round_mode="round")
        async with self.bus:
            while self.now_ns() < taken_ns - 2.5 * PERIOD_NS:
                await RisingEdge(self.dut.ck312)
            await self.bus_cycle(ERRORS, (number << 8) | count)
        if abs(self.now_ns() - taken_ns) > 0.1:
            self.problems.append(f"copy of count {number} taken at {self.now_ns():.1f} ns, not {taken_ns:.1f} ns")
        self.stale_writes += 1

    async def bring_up(self, mode, limit_cycles=200000):
        """Starts the sequencer and waits for mission mode or the failure flag."""
        dut = self.dut
        start = self.now_ns()
        await self.write(CONTROL, (1 << 4) | MODES[mode])
        for _ in range(limit_cycles // 64):
            for _ in range(64):
                await RisingEdge(dut.ck312)
            if int(dut.ready.value) or int(dut.failed.value):
                break
        else:
            raise TimeoutError(f"no mission mode and no failure flag after {limit_cycles} cycles")
        return await self.result(cycles=round((self.now_ns() - start) / PERIOD_NS))

    async def result(self, cycles=0):
        status = await self.read(STATUS)
        trim = await self.read(TRIM)
        candidate = await self.read(CANDIDATE)
        errors = await self.read(ERRORS)
        return {
            "trim": trim & 0x1F,
            "code_55": (trim >> 5) & 0x1F,
            "code_aa": (trim >> 10) & 0x1F,
            "post": self.dut.post.value.to_unsigned(),
            "swing": int(self.dut.swing.value),
            "dcd_en": int(self.dut.dcd_en.value),
            "mode": "long" if (status >> 12) & 1 else "short",
            "mode_in_force": (status >> 6) & 0x3,
            "status_swing": (status >> 13) & 1,
            "status_dcd_en": (status >> 14) & 1,
            "state": STATES.get(status & 0x7, "unknown"),
            "ready": bool((status >> 4) & 1),
            "failed": bool((status >> 5) & 1),
            "cause": (status >> 8) & 0xF,
            "number": candidate & 0xFF,
            "best": errors & 0xFF,
            "stale": (errors >> 8) & 0xFF,
            "cycles": cycles,
        }

    def start_agents(self):
        cocotb.start_soon(self.detector())
        cocotb.start_soon(self.far_end())


def load_model(path):
    return LinkModel.load(path)


@cocotb.test(timeout_time=5000, timeout_unit="us")
async def training(dut):
    settings = json.loads(os.environ["TRAINING_SETTINGS"])
    model = load_model(settings["model"])
    lane = Lane(dut, model, settings["channel"], settings["clock_duty"])
    await lane.reset()
    await lane.configure()
    lane.start_agents()
    result = await lane.bring_up(settings["mode"])
    result["problems"] = lane.problems
    result["trace"] = lane.trace
    Path(settings["result"]).write_text(json.dumps(result, indent=1))
    assert not lane.problems, lane.problems


# runner
def build(build_dir):
    build_dir = Path(build_dir).resolve()
    runner = get_runner("icarus")
    runner.build(
        sources=sorted(RTL.glob("*.sv")),
        hdl_toplevel=TOPLEVEL,
        build_dir=build_dir,
        build_args=["-g2012"],
        always=True,
        timescale=("1ns", "1ps"),
        log_file=build_dir / "build.log",
    )
    return runner


def run(folder, module, extra_env=None, testcase=None, python_paths=(), build_dir=None):
    """Runs a cocotb module on the RTL and returns the path of its results.xml.

    Builds into folder/sim_build unless given the folder of an earlier build.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if build_dir is None:
        build_dir = folder / "sim_build"
        runner = build(build_dir)
    else:
        runner = get_runner("icarus")
    build_dir = Path(build_dir).resolve()
    results = folder / "results.xml"
    if results.exists():
        results.unlink()

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    saved = list(sys.path)
    sys.path += [str(ROOT)] + [str(Path(path).resolve()) for path in python_paths]
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=TOPLEVEL,
            hdl_toplevel_lang="verilog",
            testcase=testcase,
            build_dir=build_dir,
            test_dir=folder,
            results_xml=str(results),
            extra_env=extra_env or {},
            seed=1,
            timescale=("1ns", "1ps"),
            log_file=folder / "sim.log",
        )
    finally:
        sys.path[:] = saved
    return results


def read_results(path):
    """[(test name, passed)] from a runner's results.xml; raises when the file is missing or unreadable."""
    tree = ElementTree.parse(path)
    cases = []
    for case in tree.getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases.append((case.get("name"), not failed and not skipped))
    if not cases:
        raise ValueError(f"{path}: no test cases")
    return cases


def run_training(model_path, mode, clock_duty, folder, channel=None):
    """train() with the whole record: codes, searches, far-end counts and the trace."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {', '.join(MODES)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "training.json"
    if result_path.exists():
        result_path.unlink()
    settings = dict(
        model=str(Path(model_path).resolve()),
        mode=mode,
        clock_duty=float(clock_duty),
        channel=channel or CHANNELS[mode],
        result=str(result_path),
    )
    results = run(folder, "lowstack.training", {"TRAINING_SETTINGS": json.dumps(settings)}, testcase="training")
    cases = read_results(results)
    if not result_path.exists():
        raise RuntimeError(f"training wrote no result, see {folder / 'sim.log'}")
    result = json.loads(result_path.read_text())
    if not all(passed for _, passed in cases):
        raise RuntimeError(f"training bench failed: {result.get('problems')}, see {folder / 'sim.log'}")
    result["settings"] = settings
    return result


def train(model_path, mode, clock_duty, folder, channel=None):
    """Runs the RTL's bring-up around the saved model; channel defaults to 4 dB for short mode, else 14 dB.

    swing is the SWING level held in mission mode (1 for half swing).
    """
    result = run_training(model_path, mode, clock_duty, folder, channel)
    return {key: result[key] for key in ("trim", "post", "swing", "mode", "failed", "cause", "cycles")}


def trace_figure(result, path):
    settings = result["settings"]
    strobes = [entry for entry in result["trace"] if entry["kind"] == "strobe"]
    candidates = [entry for entry in result["trace"] if entry["kind"] == "candidate"]
    figure = Figure(figsize=(8, 4.5), dpi=100)
    duty_axes, preset_axes = figure.subplots(1, 2, gridspec_kw=dict(width_ratios=[1, 1.6]))

    for pattern, colour in ((0x55, "tab:blue"), (0xAA, "tab:orange")):
        points = [entry for entry in strobes if entry["pattern"] == pattern]
        times = [entry["time_ns"] / 1e3 for entry in points]
        duty_axes.step(times, [entry["trim"] for entry in points], where="post", color=colour,
                       label=f"trials on 8'h{pattern:02X}")
        for entry in points:
            duty_axes.annotate(str(entry["decision"]), (entry["time_ns"] / 1e3, entry["trim"]),
                               textcoords="offset points", xytext=(0, 5), ha="center", fontsize=7)
    duty_axes.axhline(result["trim"], color="grey", linestyle=":", linewidth=1, label=f"trained code {result['trim']}")
    duty_axes.set_ylim(-1, 32)
    duty_axes.set_xlabel("time (us)")
    duty_axes.set_ylabel("TRIM code (DCD_OUT above each trial)")
    duty_axes.legend(loc="lower right", fontsize=7)
    duty_axes.grid(True, linewidth=0.5)

    times = [entry["time_ns"] / 1e3 for entry in candidates]
    colours = ["tab:purple" if entry.get("swing") else "tab:red" for entry in candidates]
    preset_axes.bar(times, [entry["errors"] for entry in candidates], width=0.4, color=colours, alpha=0.5)
    for entry in candidates:
        preset_axes.annotate(str(entry["post"]), (entry["time_ns"] / 1e3, entry["errors"]),
                             textcoords="offset points", xytext=(0, 3), ha="center", fontsize=7)
    preset_axes.set_xlabel("time (us)")
    preset_axes.set_ylabel("far-end errors (POST code above each bar)")
    preset_axes.set_title(f"kept POST {result['post']} in {result['mode']} mode, purple bars at half swing",
                          fontsize=9)
    preset_axes.grid(True, linewidth=0.5)

    loss = settings["channel"].replace("db", " dB")
    duty = round(settings["clock_duty"] * 100)
    figure.suptitle(f"RTL training in Icarus on the nominal link model (model, tt), {settings['mode']} mode, {loss} channel, "
                    f"{duty}/{100 - duty} clock, {FAR_END_BITS} bits a count\n"
                    "generated by python3 -m lowstack.training figure", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


def main(arguments):
    if arguments != ["figure"]:
        sys.exit("usage: python3 -m lowstack.training figure")

    folder = ROOT / "build" / "training_figure"
    folder.mkdir(parents=True, exist_ok=True)
    LinkModel.nominal().save(folder / "nominal_model.json")
    result = run_training(folder / "nominal_model.json", "auto", 0.45, folder, "14db")
    print(trace_figure(result, ROOT / "doc" / "figures" / "training_trace.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
