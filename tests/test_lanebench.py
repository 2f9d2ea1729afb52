import re
from pathlib import Path

import numpy as np
import pytest

from lowstack import lanebench
from lowstack.blocks import modelblocks, timing
from lowstack.model import checker
from lowstack.model.prbs import prbs7


def test_first_rising_finds_the_crossing_after_reset():
    time = np.linspace(0, 10e-9, 10001)
    clock = np.where((time % 4e-9) < 2e-9, 1.2, 0.0)
    clock[time < 1e-9] = 1.2
    # high when the window opens, so the first edge is the next upward crossing
    edge = lanebench.first_rising(time, clock, 0.6, 0.5e-9)
    assert edge == pytest.approx(4e-9, abs=2e-12)
    assert lanebench.first_rising(time, clock, 0.6, 4.5e-9) == pytest.approx(8e-9, abs=2e-12)


def test_first_rising_ignores_falling_edges_and_fails_without_one():
    time = np.linspace(0, 1e-9, 101)
    falling = np.linspace(1.2, 0.0, 101)
    with pytest.raises(RuntimeError):
        lanebench.first_rising(time, falling, 0.6, 0.0)


def test_average_of_a_known_waveform():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where(time < 2e-9, 1e-3, 3e-3)
    assert lanebench.average(time, current, 2e-9) == pytest.approx(3e-3, rel=1e-3)
    assert lanebench.average(time, current, 0.0) == pytest.approx(2e-3, rel=2e-3)
    with pytest.raises(RuntimeError):
        lanebench.average(time, current, 5e-9)


def crossings(points, level):
    time = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    rising = [time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])
              for i in range(len(time) - 1) if value[i] < level <= value[i + 1]]
    falling = [time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])
               for i in range(len(time) - 1) if value[i] > level >= value[i + 1]]
    return np.array(rising), np.array(falling), value


def parse(text):
    numbers = [float(word) for word in text.split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_clock_starts_at_mid_level_with_the_set_duty():
    positive, negative = timing.clock_pwl(20e-9, duty=0.45)
    points_p, points_n = parse(positive), parse(negative)
    middle = (timing.CLOCK_LOW + timing.CLOCK_HIGH) / 2
    assert points_p[0][1] == pytest.approx(middle) and points_n[0][1] == pytest.approx(middle)

    rising, falling, values = crossings(points_p, middle)
    falling = falling[falling > rising[0]]
    count = min(len(rising), len(falling))
    assert count > 10
    assert np.allclose(falling[:count] - rising[:count], 0.45 * timing.PERIOD, atol=0.5e-12)
    assert np.allclose(np.diff(rising), timing.PERIOD, atol=0.5e-12)
    assert values.max() == pytest.approx(timing.CLOCK_HIGH) and values.min() == pytest.approx(timing.CLOCK_LOW)

    # n side is the mirror image, so a 55/45 clock is the same source with the duty swapped
    assert [v for _, v in points_n] == pytest.approx([2 * middle - v for _, v in points_p])
    rising, falling, _ = crossings(parse(timing.clock_pwl(20e-9, duty=0.55)[0]), middle)
    falling = falling[falling > rising[0]]
    count = min(len(rising), len(falling))
    assert np.allclose(falling[:count] - rising[:count], 0.55 * timing.PERIOD, atol=0.5e-12)


def evaluate_bit_source(words):
    """Run the gate netlist of the bit source as logic, from the reset state."""
    gates = {}
    for line in lanebench.bit_source_cells().splitlines()[1:]:
        name, output, first, second, *_, cell = line.split()
        gates[output] = (cell, first, second)
    state = {f"q{bit}": 0 for bit in range(8)}
    sent = []
    for _ in range(words):
        values = dict(state)
        pending = [net for net in gates if not net.startswith("q")]
        for _ in range(len(pending)):
            for net in pending:
                cell, first, second = gates[net]
                if first in values and second in values and net not in values:
                    if cell == "sg13g2_xor2_1":
                        values[net] = values[first] ^ values[second]
                    else:
                        values[net] = 1 - (values[first] ^ values[second])
        state = {f"q{bit}": values[f"nx{bit}"] for bit in range(8)}
        # the lane's D pins are the flip-flops' Q_N outputs
        sent += [1 - state[f"q{bit}"] for bit in range(8)]
    return np.array(sent)


def test_bit_source_sends_prbs7_with_d0_first():
    assert np.array_equal(evaluate_bit_source(40), prbs7(320))


def test_bit_source_flip_flops_take_the_next_word():
    lines = [line for line in lanebench.bit_source_cells().splitlines() if "dfrbp" in line]
    assert len(lines) == 8
    for bit, line in enumerate(lines):
        instance, q, d_pin, clock, data, reset, *_ = line.split()
        assert (q, d_pin, clock, data, reset) == (f"q{bit}", f"d{bit}", "ck312", f"nx{bit}", "rst_n")


def test_model_error_in_either_order():
    assert lanebench.model_error_pct(0.80, 0.76) == pytest.approx(100 * 0.04 / 0.76)
    assert lanebench.model_error_pct(0.72, 0.76) == pytest.approx(100 * 0.04 / 0.76)
    assert lanebench.model_error_pct(0.5, 0.25) == pytest.approx(100.0)


def test_model_error_refuses_a_closed_or_garbled_eye():
    assert lanebench.model_error_pct(0.7, 0.0) is None
    with pytest.raises(ValueError):
        lanebench.model_error_pct(float("nan"), 0.7)
    with pytest.raises(ValueError):
        lanebench.model_error_pct(0.7, -0.1)


def square(time, period, delay, low=0.0, high=1.2, edge=20e-12):
    """A clock of the given period, or with a bit pattern one period a bit, as a trapezoid wave."""
    phase = np.mod(time - delay, period)
    ramp = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * ramp


def data_wave(time, period, delays, bits, edge=20e-12):
    """Bits launched after each clock edge at time n * period with the delay given for that bit."""
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = index * period + delays[index % len(delays)]
        level = np.where(time >= start, bit, level)
    # linear edges of the given width
    kernel = np.ones(max(1, int(edge / (time[1] - time[0]))))
    return 1.2 * np.convolve(level, kernel / kernel.sum(), mode="same")


def test_data_arrival_finds_the_earliest_and_latest_delay():
    time = np.arange(0, 40e-9, 1e-12)
    clock = square(time, 3.2e-9, 0.0)
    bits = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0]
    data = data_wave(time, 3.2e-9, [0.5e-9, 1.1e-9], bits)
    earliest, latest = lanebench.data_arrival(time, clock, data, 0.6, 0.0)
    # the clock crosses 0.6 V 10 ps into its edge, and the data 10 ps into its own
    assert earliest == pytest.approx(0.5e-9, abs=15e-12)
    assert latest == pytest.approx(1.1e-9, abs=15e-12)
    earliest, latest = lanebench.data_arrival(time, clock, data_wave(time, 3.2e-9, [1.1e-9, 0.5e-9], bits),
                                              0.6, 0.0)
    assert (earliest, latest) == pytest.approx((0.5e-9, 1.1e-9), abs=15e-12)


def test_data_arrival_takes_the_rising_clock_edge_only():
    time = np.arange(0, 40e-9, 1e-12)
    clock = square(time, 3.2e-9, 0.0)
    # data changing 0.3 ns after the falling edge is 1.9 ns after the rising one
    data = data_wave(time, 3.2e-9, [1.9e-9], [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1])
    earliest, latest = lanebench.data_arrival(time, clock, data, 0.6, 0.0)
    assert earliest == pytest.approx(1.9e-9, abs=15e-12)
    assert latest == pytest.approx(1.9e-9, abs=15e-12)


def test_data_arrival_refuses_a_quiet_line_or_a_stopped_clock():
    time = np.arange(0, 20e-9, 1e-12)
    clock = square(time, 3.2e-9, 0.0)
    with pytest.raises(RuntimeError):
        lanebench.data_arrival(time, clock, np.zeros_like(time), 0.6, 0.0)
    with pytest.raises(RuntimeError):
        lanebench.data_arrival(time, np.zeros_like(time), data_wave(time, 3.2e-9, [0.5e-9], [0, 1, 0, 1]), 0.6, 0.0)


def test_delay_gates_sit_between_each_flip_flop_and_its_pin():
    text = lanebench.bit_source_cells(3)
    for bit in range(8):
        assert f"xf{bit} q{bit} d{bit}_0 ck312" in text
        assert f"xdelay{bit}_0 d{bit}_1 d{bit}_0 vddb 0 {lanebench.DELAY_CELL}" in text
        assert f"xdelay{bit}_2 d{bit} d{bit}_2 vddb 0 {lanebench.DELAY_CELL}" in text
    assert text.count(lanebench.DELAY_CELL) == 24
    assert lanebench.DELAY_CELL not in lanebench.bit_source_cells()


@pytest.mark.parametrize("text, count", [("0", 0), ("4.0", 4), ("12", 12)])
def test_delay_count_reads_signoffs_parameter(text, count):
    assert lanebench.delay_count(text) == count


@pytest.mark.parametrize("text", ["2.5", "-1", "four", ""])
def test_delay_count_refuses_anything_but_a_count(text):
    with pytest.raises(SystemExit):
        lanebench.delay_count(text)


def test_transient_progress_reads_the_last_reference_value():
    text = b"Initial Transient Solution\n...\nReference value :  1.25000e-09\rReference value :  3.47500e-09\r"
    assert lanebench.transient_reached(text) == pytest.approx(3.475e-9)
    assert lanebench.transient_reached(b"Doing analysis at TEMP = 27\n") is None


def test_progress_lines_never_look_like_figures(capsys):
    timing.progress("lane14 transient: 24 of 236 UI simulated after 0.4 minutes")
    captured = capsys.readouterr()
    assert captured.out == "" and "24 of 236 UI" in captured.err
    for line in ("errors = 3", "bits=166 so far"):
        with pytest.raises(ValueError):
            timing.progress(line)


def test_lane_instance_ties_every_port_of_the_lane():
    ports = {"lane": ["D0", "CK312", "RST_N", "TRIM4", "POST4", "SWING", "DCD_EN", "DCD_CLK", "TXP", "VDDMUX", "VSS"]}
    line = modelblocks.instance("xlane", "lane", ports, lanebench.lane_nets())
    assert line == "xlane d0 ck312 rst_n trim4 post4 swing dcd_en dcd_clk txp vddmux 0 lane"
    with pytest.raises(modelblocks.BlockError):
        modelblocks.instance("xlane", "lane", {"lane": ["D0", "SPARE"]}, lanebench.lane_nets())


def test_lane_deck_drives_the_trained_codes_and_holds_the_detector_off(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    settings = dict(lanebench.BENCHES["lane4"], trim=25, post=19, swing=1)
    text = lanebench.deck(settings, "header.spice", "cells.spice", "channel.sp", "channel4", 10e-9)
    levels = dict(re.findall(r"^v(\w+) \w+ 0 \{vdd \* (\d)\}$", text, re.M))
    # 19 is 10011 in binary and 25 is 11001
    assert [levels[f"post{bit}"] for bit in range(5)] == ["1", "1", "0", "0", "1"]
    assert [levels[f"trim{bit}"] for bit in range(5)] == ["1", "0", "0", "1", "1"]
    assert levels["swing"] == "1"
    assert re.search(r"^vdcd_en dcd_en 0 0$", text, re.M)
    lane = re.search(r"^xlane (.*) lane$", text, re.M).group(1).split()
    ports = modelblocks.subckt_ports(lanebench.ROOT / "cells" / "lane.sp")["lane"]
    assert dict(zip(ports, lane))["SWING"] == "swing" and dict(zip(ports, lane))["DCD_EN"] == "dcd_en"
    assert dict(zip(ports, lane))["DCD_EQ"] == "0"
    assert len(lane) == len(ports)


def test_lane_tj_width_reads_the_compared_window(monkeypatch):
    seen = {}
    monkeypatch.setattr(lanebench, "jitter_width", lambda time, voltage, ui, first_sample, bits, rj_rms:
                        seen.update(bits=bits, first_sample=first_sample, rj_rms=rj_rms) or 0.6)
    result = checker.CheckResult(errors=0, compared=190, latency=54, phase=0.40625, first_bit=16, first_sample=2e-8)
    far = dict(time=np.arange(3), voltage=np.zeros(3), result=result, bits=prbs7(260))
    assert lanebench.lane_tj_width(far) == 0.6
    assert seen["first_sample"] == 2e-8 and seen["rj_rms"] == 2e-12
    assert np.array_equal(seen["bits"], prbs7(260)[16:16 + 189])


def test_lane_tj_width_of_a_clean_window():
    # alternating bits with crossings on the bit boundaries lose 2 x 7.034 sigma of the UI
    bits = np.array([0, 1] * 130)
    time = np.arange(0, 262 * lanebench.UI, 1e-12)
    voltage = 0.1 * np.sin(np.pi * time / lanebench.UI)
    result = checker.CheckResult(errors=0, compared=190, latency=0, phase=0.5, first_bit=16,
                                 first_sample=16.5 * lanebench.UI)
    # the sine is high over even slots, so the bits read 1, 0, 1, ...
    far = dict(time=time, voltage=voltage, result=result, bits=1 - bits)
    assert lanebench.lane_tj_width(far) == pytest.approx(1 - 2 * 7.034 * 2 / 400, abs=0.01)
    far["bits"] = bits
    assert lanebench.lane_tj_width(far) == 0.0


def test_lane_tj_width_fails_on_a_garbled_or_short_waveform():
    result = checker.CheckResult(errors=0, compared=190, latency=54, phase=0.5, first_bit=16, first_sample=20e-9)
    time = np.arange(0, 120e-9, 1e-12)
    voltage = 0.1 * np.sin(2 * np.pi * time / 800e-12)
    voltage[500] = np.nan
    with pytest.raises(ValueError):
        lanebench.lane_tj_width(dict(time=time, voltage=voltage, result=result, bits=prbs7(260)))
    voltage[500] = 0.0
    with pytest.raises(ValueError):
        lanebench.lane_tj_width(dict(time=time[:20000], voltage=voltage[:20000], result=result, bits=prbs7(260)))


def test_progress_startup_keeps_every_line_but_norefvalue(tmp_path, monkeypatch):
    source = tmp_path / "spice"
    source.mkdir()
    (source / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nosdi /kit/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(source))
    environment = lanebench.progress_startup(tmp_path / "run")
    assert (Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text() == \
        "set num_threads=1\nosdi /kit/psp103.osdi\n"
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert lanebench.progress_startup(tmp_path / "other") == {}


def test_saved_log_drops_the_progress_values():
    text = b"Initial Transient Solution\nReference value :  1.25000e-09\rReference value :  2.5e-09\r\nNo. of Data Rows : 9\n"
    assert lanebench.REFERENCE_LINE.sub(b"", text) == b"Initial Transient Solution\n\nNo. of Data Rows : 9\n"
