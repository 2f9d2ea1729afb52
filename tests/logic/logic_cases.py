import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from lowstack.model import prbs
from lowstack.model.dutyloop import duty_search
from lowstack.training import (
    CONTROL,
    COUNT_LIMIT,
    DUTY,
    DUTY_WAIT,
    EQUALISE,
    ERRORS,
    LONG,
    MODES,
    PERIOD_NS,
    SHORT,
    STATUS,
    STROBE_CYCLES,
    TIMEOUTS,
    WAITS,
    WAITS_SETTING,
    Lane,
    load_model,
    preset_rank,
)

CASE_TIMEOUT_US = 2000
SHORT_RANGE = range(0, 8)
LONG_RANGE = range(0, 32)
SKEWED_DUTY = 0.30
SETTLE = WAITS_SETTING & 0xFF
SETTLE_FLOOR = 48

_models = {}


class Watch:
    """Samples the lane's controls on every CK312 edge and keeps each change with its cycle."""

    NAMES = ("ready", "failed", "post", "swing", "dcd_en", "trim", "dcd_eq", "dcd_clk")

    def __init__(self, dut):
        self.dut = dut
        self.samples = []
        self.running = True
        cocotb.start_soon(self.run())

    def read(self):
        signals = {name: getattr(self.dut, name) for name in self.NAMES}
        signals.update(number=self.dut.preset_search.number, state=self.dut.state)
        values = {}
        for name, signal in signals.items():
            value = signal.value
            values[name] = value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
        return values

    async def run(self):
        while self.running:
            await RisingEdge(self.dut.ck312)
            await Timer(1, unit="ns")
            self.samples.append(self.read())

    def stop(self):
        self.running = False

    def changes(self, name):
        found, previous = [], None
        for cycle, sample in enumerate(self.samples):
            if previous is not None and sample[name] != previous:
                found.append((cycle, sample[name]))
            previous = sample[name]
        return found


def model():
    path = os.environ["LOGIC_MODEL"]
    if path not in _models:
        _models[path] = load_model(path)
    return _models[path]


def save_trace(name, lane, result):
    folder = os.environ.get("LOGIC_TRACES")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        record = dict(result=result, trace=lane.trace, clock_duty=lane.clock_duty, channel=lane.channel)
        (Path(folder) / f"{name}.json").write_text(json.dumps(record, indent=1))


async def ready_lane(dut, channel="14db", clock_duty=0.45, bias_ready=1, **settings):
    lane = Lane(dut, model(), channel, clock_duty)
    await lane.reset(bias_ready=bias_ready)
    await lane.configure(**settings)
    lane.start_agents()
    return lane


def expected_duty(lane):
    return duty_search(lambda code, pattern: lane.model.detector(code, lane.clock_duty, pattern))


def check_trained(lane, result, mode, codes):
    assert not lane.problems, lane.problems
    assert result["ready"] and not result["failed"], result
    assert result["mode"] == mode, result
    code_55, code_aa, trim, failed = expected_duty(lane)
    assert not failed
    assert (result["code_55"], result["code_aa"], result["trim"]) == (code_55, code_aa, trim), result
    searched, other = (lane.half_counts, lane.counts) if mode == "short" else (lane.counts, lane.half_counts)
    assert result["swing"] == int(mode == "short"), result
    assert sorted(searched) == list(codes) and not other, (lane.counts, lane.half_counts)
    assert result["post"] == preset_rank(searched), (result, searched)


# gearbox and word clock
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def gearbox_sends_byte_zero_first(dut):
    lane = Lane(dut, model())
    await lane.reset()
    words = [0x04030201 + 0x04040404 * index for index in range(12)]

    async def source():
        for word in words:
            await RisingEdge(dut.word_clock)
            dut.word.value = word

    cocotb.start_soon(source())
    sent = []
    rises = []
    previous = 0
    for cycle in range(70):
        await RisingEdge(dut.ck312)
        sent.append(dut.d.value.to_unsigned())
        level = int(dut.word_clock.value)
        if level and not previous:
            rises.append(cycle)
        previous = level
    start = sent.index(0x01)
    assert sent[start : start + 40] == list(range(1, 41)), sent
    assert all(later - earlier == 4 for earlier, later in zip(rises, rises[1:])), rises


# training cases
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def short_mode_on_4db(dut):
    lane = await ready_lane(dut, "4db")
    result = await lane.bring_up("short")
    save_trace("short_mode_on_4db", lane, result)
    check_trained(lane, result, "short", SHORT_RANGE)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def long_mode_on_14db(dut):
    lane = await ready_lane(dut, "14db")
    result = await lane.bring_up("long")
    save_trace("long_mode_on_14db", lane, result)
    check_trained(lane, result, "long", LONG_RANGE)
    assert lane.counts[result["post"]] == 0, lane.counts


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def auto_mode_stays_short_on_4db(dut):
    lane = await ready_lane(dut, "4db")
    result = await lane.bring_up("auto")
    save_trace("auto_mode_on_4db", lane, result)
    assert not lane.problems, lane.problems
    assert result["ready"] and result["mode"] == "short" and result["swing"] == 1, result
    assert lane.half_counts == {0: 0} and not lane.counts, (lane.counts, lane.half_counts)
    assert result["post"] == 0, result


# review finding M2: the trial of SHORT.PRESET runs at half swing, where the
# margined far end saturates on the 14 dB and 20 dB channels
async def auto_mode_moves_long(dut, channel):
    lane = await ready_lane(dut, channel)
    watch = Watch(dut)
    result = await lane.bring_up("auto")
    watch.stop()
    save_trace(f"auto_mode_on_{channel}", lane, result)
    assert not lane.problems, lane.problems
    assert list(lane.half_counts) == [0] and lane.half_counts[0] > 0, lane.half_counts
    assert result["ready"] and not result["failed"] and result["mode"] == "long", result
    assert result["swing"] == 0 and result["status_swing"] == 0, result
    assert sorted(lane.counts) == list(LONG_RANGE), lane.counts
    assert result["post"] == preset_rank(lane.counts), (result, lane.counts)
    assert lane.counts[result["post"]] == 0, lane.counts
    assert (await lane.read(LONG)) & 0x1F == result["post"]
    assert (await lane.read(SHORT)) & 0x1F == 0

    # swing steps: up for the trial, down for the long search, and each first
    # candidate after a step waits at least SETTLE
    steps = watch.changes("swing")
    assert [level for _, level in steps] == [1, 0], steps
    for cycle, _ in steps:
        raised = [later for later, _ in watch.changes("number") if later > cycle]
        assert raised and raised[0] - cycle >= max(SETTLE, SETTLE_FLOOR), (steps, watch.changes("number"))


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def auto_mode_moves_long_on_14db(dut):
    await auto_mode_moves_long(dut, "14db")


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def auto_mode_moves_long_on_20db(dut):
    await auto_mode_moves_long(dut, "20db")


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def clock_45_55_raises_trim(dut):
    lane = await ready_lane(dut, "14db", clock_duty=0.45)
    result = await lane.bring_up("long")
    save_trace("clock_45_55", lane, result)
    check_trained(lane, result, "long", LONG_RANGE)
    assert result["trim"] > 16, result


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def clock_55_45_lowers_trim(dut):
    lane = await ready_lane(dut, "14db", clock_duty=0.55)
    result = await lane.bring_up("long")
    save_trace("clock_55_45", lane, result)
    check_trained(lane, result, "long", LONG_RANGE)
    assert result["trim"] < 16, result


# failures
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def clock_too_skewed_raises_failure(dut):
    lane = await ready_lane(dut, "14db", clock_duty=SKEWED_DUTY)
    result = await lane.bring_up("long")
    assert not lane.problems, lane.problems
    assert expected_duty(lane)[3], "the model corrects this clock, so the case tests nothing"
    assert result["failed"] and not result["ready"] and result["cause"] == 2, result
    assert 31 in (result["code_55"], result["code_aa"]) or 0 in (result["code_55"], result["code_aa"]), result
    assert not lane.counts, "preset search ran after a failed duty loop"


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def bias_wait_times_out(dut):
    lane = await ready_lane(dut, bias_ready=0)
    result = await lane.bring_up("long")
    assert result["failed"] and result["cause"] == 1, result
    limit = (TIMEOUTS >> 8) & 0xFF
    assert limit * 256 <= result["cycles"] <= (limit + 2) * 256 + 64, result
    assert lane.strobes == 0 and not lane.counts


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def detector_times_out(dut):
    lane = Lane(dut, model(), "14db", 0.45)
    lane.detector_mode = "chatter"
    await lane.reset()
    await lane.configure()
    lane.start_agents()
    result = await lane.bring_up("long")
    assert result["failed"] and result["cause"] == 3, result
    assert int(dut.dcd_clk.value) == 0
    assert not lane.counts


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def far_end_count_times_out(dut):
    lane = Lane(dut, model(), "14db", 0.45)
    lane.far_end_mode = "silent"
    await lane.reset()
    await lane.configure()
    lane.start_agents()
    result = await lane.bring_up("long")
    assert result["failed"] and result["cause"] == 4, result
    assert result["number"] == 1, result


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def stale_candidate_numbers_ignored(dut):
    lane = Lane(dut, model(), "14db", 0.45)
    lane.far_end_mode = "stale"
    await lane.reset()
    await lane.configure()
    lane.start_agents()

    # a count left over from before training, sent while the duty loop runs
    await Timer(500, unit="ns")
    await lane.write(ERRORS, (0 << 8) | 0xFF)
    await lane.write(ERRORS, (1 << 8) | 0xFF)
    lane.stale_writes += 2

    result = await lane.bring_up("auto")
    save_trace("stale_candidate", lane, result)
    assert not lane.problems, lane.problems
    assert result["ready"] and result["mode"] == "long", result
    assert result["stale"] == lane.stale_writes, result
    assert result["post"] == preset_rank({code: count for code, count in lane.counts.items()}), result


# review finding L1: MODE written during training waits for the next START
async def write_when(lane, ready, address, data):
    while not ready():
        await RisingEdge(lane.dut.ck312)
    await lane.write(address, data)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def mode_written_long_in_short_duty_loop(dut):
    lane = await ready_lane(dut, "4db")
    cocotb.start_soon(write_when(lane, lambda: lane.strobes >= 3, CONTROL, MODES["long"]))
    result = await lane.bring_up("short")
    check_trained(lane, result, "short", SHORT_RANGE)
    assert (await lane.read(CONTROL)) == MODES["long"]
    assert result["mode_in_force"] == MODES["short"], result
    assert (await lane.read(SHORT)) & 0x1F == result["post"]
    assert (await lane.read(LONG)) & 0x1F == 0


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def mode_written_auto_in_long_search(dut):
    lane = await ready_lane(dut, "4db")
    cocotb.start_soon(write_when(lane, lambda: len(lane.counts) >= 1, CONTROL, MODES["auto"]))
    result = await lane.bring_up("long")
    check_trained(lane, result, "long", LONG_RANGE)
    assert (await lane.read(CONTROL)) == MODES["auto"]
    assert result["mode_in_force"] == MODES["long"], result
    assert lane.counts[result["post"]] == min(lane.counts.values()), lane.counts
    assert (await lane.read(LONG)) & 0x1F == result["post"]


# review finding L2: every count written twice, the copy some cycles later,
# swept across the edge that raises the next number
DUPLICATED = {0: 9, 1: 0, 2: 30, 3: 30}


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def duplicate_counts_over_delay_sweep(dut):
    lane = await ready_lane(dut, "14db", long=(3 << 10) | (0 << 5))
    lane.far_end_mode = "duplicate"
    lane.script = DUPLICATED
    for delay in range(SETTLE - 2, SETTLE + 11):
        lane.copy_delay = delay
        lane.counts = {}
        stale = lane.stale_writes
        result = await lane.bring_up("long")
        assert not lane.problems, lane.problems
        assert result["ready"] and lane.counts == DUPLICATED, (delay, result, lane.counts)
        assert (result["post"], result["best"]) == (1, 0), (delay, result)

        # the last copy lands after the search, and every copy is counted stale
        for _ in range(delay + 16):
            await RisingEdge(dut.ck312)
        assert lane.stale_writes - stale == len(DUPLICATED), (delay, lane.stale_writes)


# review finding L3: a detector that answers the opposite of its last decision
async def alternating_detector(dut, first):
    lane = Lane(dut, model(), "14db", 0.45)
    lane.detector_mode = "alternate"
    lane.last_decision = 1 - first
    await lane.reset()
    await lane.configure()
    lane.start_agents()
    result = await lane.bring_up("long")
    save_trace(f"alternating_detector_{first}", lane, result)
    assert not lane.problems, lane.problems
    assert result["failed"] and not result["ready"] and result["cause"] == 5, result
    assert not lane.counts and not lane.half_counts
    assert result["dcd_en"] == 0, result


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def alternating_detector_first_answer_low(dut):
    await alternating_detector(dut, 0)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def alternating_detector_first_answer_high(dut):
    await alternating_detector(dut, 1)


# review finding L4: a lane reset and a second training, with the far end
# left running
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def reset_and_retrain_in_auto_mode(dut):
    lane = await ready_lane(dut, "4db")
    first = await lane.bring_up("auto")
    assert first["ready"], first

    dut.rst_n.value = 0
    for _ in range(8):
        await RisingEdge(dut.ck312)
    dut.rst_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.ck312)
    await lane.configure()
    second = await lane.bring_up("auto")
    assert not lane.problems, lane.problems
    assert second["ready"] and not second["failed"], second
    assert (second["mode"], second["post"], second["swing"]) == (first["mode"], first["post"], first["swing"]), second
    numbers = [entry["number"] for entry in lane.trace if entry["kind"] == "candidate"]
    assert numbers == [1, 1], numbers


# review finding L5: a far end that counts 255 at every code
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def saturated_far_end_fails_long_mode(dut):
    lane = await ready_lane(dut, "14db")
    lane.far_end_mode = "saturated"
    result = await lane.bring_up("long")
    assert not lane.problems, lane.problems
    assert result["failed"] and not result["ready"] and result["cause"] == 6, result
    assert sorted(lane.counts) == list(LONG_RANGE), lane.counts


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def saturated_far_end_fails_auto_mode(dut):
    lane = await ready_lane(dut, "14db")
    lane.far_end_mode = "saturated"
    result = await lane.bring_up("auto")
    assert not lane.problems, lane.problems
    assert result["failed"] and not result["ready"] and result["cause"] == 6, result
    assert lane.half_counts == {0: COUNT_LIMIT}, lane.half_counts
    assert sorted(lane.counts) == list(LONG_RANGE), lane.counts


# review finding L6: POST from the first cycle of READY
async def post_from_first_ready_cycle(dut, channel, mode, codes):
    lane = await ready_lane(dut, channel)
    watch = Watch(dut)
    result = await lane.bring_up(mode)
    for _ in range(64):
        await RisingEdge(dut.ck312)
    watch.stop()
    check_trained(lane, result, mode, codes)
    first = next(cycle for cycle, sample in enumerate(watch.samples) if sample["ready"])
    after = [sample["post"] for sample in watch.samples[first:]]
    assert len(after) >= 64 and set(after) == {result["post"]}, after[:8]
    assert all(sample["dcd_en"] == (sample["state"] == 2) for sample in watch.samples)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def post_holds_from_ready_in_short_mode(dut):
    await post_from_first_ready_cycle(dut, "4db", "short", SHORT_RANGE)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def post_holds_from_ready_in_long_mode(dut):
    await post_from_first_ready_cycle(dut, "14db", "long", LONG_RANGE)


# review finding A1: SETTLE has a floor, and a preset write in mission mode
# does not reach POST
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def settle_floor_and_mission_preset_write(dut):
    lane = await ready_lane(dut, "4db")
    await lane.write(WAITS, (64 << 8) | 5)
    assert (await lane.read(WAITS)) == (64 << 8) | SETTLE_FLOOR
    result = await lane.bring_up("short")
    check_trained(lane, result, "short", SHORT_RANGE)
    await lane.write(SHORT, (7 << 10) | (result["post"] ^ 1))
    for _ in range(16):
        await RisingEdge(dut.ck312)
    assert dut.post.value.to_unsigned() == result["post"]
    assert int(dut.swing.value) == 1
    assert (await lane.read(STATUS)) & 0x10


# the duty loop's own wait and equaliser: DCD_EQ rises with each trial's TRIM step and holds
# EQUALISE cycles, DCD_CLK rises WAIT + 2 cycles after the step (SETTLE + 2 for the first trial, which
# starts with DCD_EN), stays high for the guard and two agreeing samples, and TRIM moves one cycle
# after it falls
def rises(samples, name):
    return [cycle for cycle in range(1, len(samples)) if samples[cycle][name] and not samples[cycle - 1][name]]


def check_duty_schedule(watch, wait, equalise):
    samples = watch.samples
    loop = [cycle for cycle, sample in enumerate(samples) if sample["state"] == 2]
    assert loop, "no duty loop seen"
    strobes = [cycle for cycle in rises(samples, "dcd_clk") if cycle in loop]
    assert len(strobes) == 16, strobes
    first = loop[0] + 1
    starts = [first] + [strobe + STROBE_CYCLES + 1 for strobe in strobes[:-1]]
    for index, (start, strobe) in enumerate(zip(starts, strobes)):
        expected = (SETTLE if index == 0 else wait) + 2
        assert strobe - start == expected, (index, start, strobe, expected)
        assert all(samples[cycle]["dcd_clk"] for cycle in range(strobe, strobe + STROBE_CYCLES)), (index, strobe)
        assert not samples[strobe + STROBE_CYCLES]["dcd_clk"], (index, strobe)
        high = [cycle for cycle in range(start - 1, strobe + 1) if samples[cycle]["dcd_eq"]]
        assert high == list(range(start, start + min(equalise, strobe - start))), (index, start, high)
        end = strobe + STROBE_CYCLES + 1
        assert len({samples[cycle]["trim"] for cycle in range(start, end)}) == 1, (index, start, end)
    # every TRIM step of the loop starts a trial, and the step to the trained code raises no DCD_EQ
    steps = [cycle for cycle in loop[1:] + [loop[-1] + 1] if samples[cycle]["trim"] != samples[cycle - 1]["trim"]]
    trained = strobes[-1] + STROBE_CYCLES + 1
    assert set(steps) <= set(starts) | {trained}, (steps, starts)
    assert not any(samples[cycle]["dcd_eq"] for cycle in range(trained, trained + 8)), trained


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def duty_register_reset_and_write(dut):
    lane = await ready_lane(dut, "14db")
    assert (await lane.read(DUTY)) == (EQUALISE << 8) | DUTY_WAIT
    await lane.write(DUTY, (3 << 8) | 7)
    assert (await lane.read(DUTY)) == (3 << 8) | 7
    assert (await lane.read(WAITS)) == WAITS_SETTING


async def train_and_check_duty_schedule(dut, lane, wait, equalise):
    watch = Watch(dut)
    result = await lane.bring_up("long")
    watch.stop()
    check_trained(lane, result, "long", LONG_RANGE)
    check_duty_schedule(watch, wait, equalise)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def duty_equaliser_follows_trim_at_reset_values(dut):
    lane = await ready_lane(dut, "14db")
    await train_and_check_duty_schedule(dut, lane, DUTY_WAIT, EQUALISE)


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def duty_equaliser_follows_written_fields(dut):
    lane = await ready_lane(dut, "14db")
    for wait, equalise in ((3, 2), (4, 9), (12, 0)):
        await lane.write(DUTY, (equalise << 8) | wait)
        lane.counts = {}
        await train_and_check_duty_schedule(dut, lane, wait, equalise)


# divider held by RST_N (review finding R1)
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def divider_stops_ck312_in_reset(dut):
    lane = await ready_lane(dut, "14db")
    first = await lane.bring_up("long")
    assert first["ready"], first

    # RST_N holds the divider, so CK312 stops low
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    lane.stop_clock()
    await Timer(200, unit="ns")
    assert int(dut.ready.value) == 0 and dut.trim.value.to_unsigned() == 16

    # released with CK312 still stopped, so the logic must stay in reset
    dut.rst_n.value = 1
    await Timer(300, unit="ns")
    assert int(dut.reset_n.value) == 0

    # divider synchroniser releases CK312 a few ns later
    await Timer(7, unit="ns")
    lane.clock = Clock(dut.ck312, PERIOD_NS, unit="ns")
    lane.clock.start()
    for _ in range(4):
        await RisingEdge(dut.ck312)
    assert int(dut.reset_n.value) == 1

    await lane.configure()
    lane.counts = {}
    second = await lane.bring_up("long")
    assert not lane.problems, lane.problems
    assert second["ready"] and not second["failed"], second
    assert (second["trim"], second["post"]) == (first["trim"], first["post"]), (first, second)


# PRBS7 bytes in line order
@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def prbs7_follows_line_order(dut):
    lane = Lane(dut, model(), "14db", 0.45)
    lane.far_end_mode = "silent"
    await lane.reset()
    await lane.configure()
    lane.start_agents()
    await lane.write(CONTROL, (1 << 4) | 1)
    while not (lane.strobes >= 10 and dut.d.value.to_unsigned() not in (0x55, 0xAA)):
        await RisingEdge(dut.ck312)
    sent = []
    for _ in range(40):
        await RisingEdge(dut.ck312)
        sent.append(dut.d.value.to_unsigned())
    reference = prbs.words(prbs.PERIOD + 40)
    phases = [phase for phase in range(prbs.PERIOD) if reference[phase : phase + 40] == sent]
    assert len(phases) == 1, sent
