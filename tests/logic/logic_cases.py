import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from lowstack import prbs
from lowstack.training import (
    CONTROL,
    ERRORS,
    LONG,
    PERIOD_NS,
    SHORT,
    TIMEOUTS,
    Lane,
    duty_search,
    load_model,
    preset_rank,
)

CASE_TIMEOUT_US = 2000
SHORT_RANGE = range(0, 8)
LONG_RANGE = range(0, 16)
SKEWED_DUTY = 0.30

_models = {}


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
    counts = {code: lane.counts[code] for code in codes}
    assert sorted(lane.counts) == list(codes), lane.counts
    assert result["post"] == preset_rank(counts), (result, counts)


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
    assert result["ready"] and result["mode"] == "short", result
    assert list(lane.counts) == [0] and lane.counts[0] == 0, lane.counts
    assert result["post"] == 0, result


@cocotb.test(timeout_time=CASE_TIMEOUT_US, timeout_unit="us")
async def auto_mode_moves_long_on_14db(dut):
    lane = await ready_lane(dut, "14db")
    result = await lane.bring_up("auto")
    save_trace("auto_mode_on_14db", lane, result)
    assert not lane.problems, lane.problems
    assert result["ready"] and result["mode"] == "long", result
    assert lane.counts[0] > 0, lane.counts
    assert sorted(lane.counts) == list(LONG_RANGE), lane.counts
    assert result["post"] == preset_rank(lane.counts), (result, lane.counts)
    assert lane.counts[result["post"]] == 0, lane.counts
    assert (await lane.read(LONG)) & 0xF == result["post"]
    assert (await lane.read(SHORT)) & 0xF == 0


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
