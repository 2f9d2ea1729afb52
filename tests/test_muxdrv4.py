import numpy as np
import pytest

from lowstack import muxdrv4
from lowstack.blocks import netcheck
from lowstack.blocks.timing import CLOCK_START, PERIOD
from lowstack.lanebench import SOLVERS
from lowstack.model.prbs import prbs7


def trapezoids(levels, rise, fall, ui=400e-12, step=0.5e-12):
    """NRZ between -0.5 V and +0.5 V with linear edges of the given 0-100 % times."""
    corners_time, corners_level = [0.0], [levels[0] - 0.5]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            edge = rise if levels[n] > levels[n - 1] else fall
            corners_time += [n * ui, n * ui + edge]
            corners_level += [levels[n - 1] - 0.5, levels[n] - 0.5]
    corners_time.append(len(levels) * ui)
    corners_level.append(levels[-1] - 0.5)
    time = np.arange(0.0, corners_time[-1], step)
    return time, np.interp(time, corners_time, corners_level)


PATTERN = [0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0]


def test_edges_of_linear_ramps():
    time, value = trapezoids(PATTERN, rise=100e-12, fall=50e-12)
    figures = muxdrv4.edge_figures(time, value, 0.0)
    assert figures["mux_rise_ps"] == pytest.approx(60.0, abs=1.0)
    assert figures["mux_fall_ps"] == pytest.approx(30.0, abs=1.0)
    assert figures["mux_edge_ps"] == pytest.approx(60.0, abs=1.0)
    assert figures["mux_swing_mvppd"] == pytest.approx(1000.0, abs=1.0)


def test_slowest_edge_is_taken_in_either_direction():
    time, value = trapezoids(PATTERN, rise=40e-12, fall=120e-12)
    figures = muxdrv4.edge_figures(time, value, 0.0)
    assert figures["mux_rise_ps"] == pytest.approx(24.0, abs=1.0)
    assert figures["mux_fall_ps"] == pytest.approx(72.0, abs=1.0)
    assert figures["mux_edge_ps"] == pytest.approx(72.0, abs=1.0)


def test_one_slow_edge_sets_the_worst_but_not_the_mean():
    time, value = trapezoids(PATTERN, rise=50e-12, fall=50e-12)
    slow = (time > 2 * 400e-12 - 1e-15) & (time < 2 * 400e-12 + 150e-12)
    value[slow] = -0.5 + (time[slow] - 2 * 400e-12) / 150e-12
    rises, falls, _ = muxdrv4.edge_times(time, value, 0.0)
    assert rises.max() == pytest.approx(90e-12, abs=1e-12)
    assert np.median(rises) == pytest.approx(30e-12, abs=1e-12)
    assert len(falls) == 4


def test_a_turned_back_edge_is_not_counted():
    time, value = trapezoids(PATTERN, rise=50e-12, fall=50e-12)
    # a runt that reaches half the swing between two settled lows
    runt = (time > 200e-12) & (time < 300e-12)
    value[runt] = -0.5 + 0.5 * np.sin(np.pi * (time[runt] - 200e-12) / 100e-12)
    rises, falls, _ = muxdrv4.edge_times(time, value, 0.0)
    assert len(rises) == 4 and len(falls) == 4


def test_start_time_drops_earlier_edges():
    time, value = trapezoids(PATTERN, rise=50e-12, fall=50e-12)
    rises, falls, _ = muxdrv4.edge_times(time, value, 4 * 400e-12)
    assert len(rises) == 3 and len(falls) == 4


@pytest.mark.parametrize("garble", ["empty", "nan", "backwards", "flat", "no_fall"])
def test_missing_or_garbled_waveform_fails(garble):
    time, value = trapezoids(PATTERN, rise=50e-12, fall=50e-12)
    if garble == "empty":
        time, value = np.array([]), np.array([])
    elif garble == "nan":
        value[100] = np.nan
    elif garble == "backwards":
        time = time[::-1].copy()
    elif garble == "flat":
        value = np.full_like(value, 0.3)
    elif garble == "no_fall":
        time, value = trapezoids([0, 0, 1, 1, 1], rise=50e-12, fall=50e-12)
    with pytest.raises(muxdrv4.MeasurementError):
        muxdrv4.edge_figures(time, value, 0.0)


def pwl_points(text):
    numbers = [float(word) for word in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_data_source_carries_the_bits_and_changes_clear_of_the_capture_edge():
    bits = prbs7(40)[0::2]
    time, level = pwl_points(muxdrv4.data_pwl(bits, 1.2))
    assert np.all(np.diff(time) > 0)

    # one bit a period, read in the middle of each period
    centres = CLOCK_START + muxdrv4.DATA_DELAY + (np.arange(len(bits)) - 0.5) * PERIOD
    assert np.array_equal(np.interp(centres, time, level) > 0.6, bits.astype(bool))

    # every change lies 250 ps after the input clock falls, half a period from the capture
    middles = (time[1::2] + time[2::2]) / 2
    assert len(middles) > 5
    falls = CLOCK_START + 0.5 * PERIOD + np.arange(len(bits)) * PERIOD
    for middle in middles:
        assert np.min(np.abs(middle - 250e-12 - falls)) < 1e-15


def test_deck_has_no_behavioural_element(tmp_path):
    reference = prbs7(muxdrv4.RUN_UI)
    text = muxdrv4.deck("header.spice", "cells.spice", tmp_path / "channel.sp", "channel4db", reference, 1.2,
                        CLOCK_START + muxdrv4.RUN_UI * 400e-12, muxdrv4.SOLVERS[0])
    assert netcheck.find_behavioural(text) == []
    assert "gate_trim" in text and "clock_coupling" in text and "retimer" in text and "replica_servo" in text


def test_supply_is_read_from_the_corner_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.temp 105\n.param vdd=1.14\n")
    assert muxdrv4.header_vdd(header) == pytest.approx(1.14)
    header.write_text("* nokit\n.temp 27\n")
    with pytest.raises(SystemExit):
        muxdrv4.header_vdd(header)


@pytest.mark.parametrize("arguments", [["--trim", "32", "--corner", "tt"], ["--trim", "-1", "--corner", "tt"], ["--trim", "0"]])
def test_trim_outside_its_range_or_under_signoff_is_refused(arguments, tmp_path):
    with pytest.raises(SystemExit):
        muxdrv4.main(arguments + ["--folder", str(tmp_path)])
    assert not (tmp_path / "header.spice").exists()


def test_clock_probes_only_on_the_schematic_core(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt mux_core IN0_P IN0_N IN1_P IN1_N G_P G_N OUT_P OUT_N VDD VSS\n"
                         "XCK0 SRC0 G_P VSS VSS sg13_lv_nmos w=26u l=0.13u ng=4\n"
                         "XCK1 SRC1 G_N VSS VSS sg13_lv_nmos w=26u l=0.13u ng=4\n.ends mux_core\n")
    assert muxdrv4.clock_probes(schematic) == muxdrv4.CLOCK_PROBES
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt mux_core IN0_P IN0_N IN1_P IN1_N G_P G_N OUT_P OUT_N VDD VSS\n"
                         "X0 src0 G_P VSS VSS sg13_lv_nmos w=6.5u l=0.13u\n"
                         "Cw0 G_N G_P 1.7e-15\n.ends mux_core\n"
                         ".subckt other A B\nXCK0 A B B B sg13_lv_nmos w=1u l=0.13u\n.ends other\n")
    assert muxdrv4.clock_probes(extracted) == []
    missing = tmp_path / "missing.spice"
    missing.write_text(".subckt driver A B\n.ends driver\n")
    with pytest.raises(muxdrv4.MeasurementError):
        muxdrv4.clock_probes(missing)


def test_deck_sets_the_swing_and_the_new_dac_ports(tmp_path):
    reference = prbs7(muxdrv4.RUN_UI)
    stop = CLOCK_START + muxdrv4.RUN_UI * 400e-12
    decks = {swing: muxdrv4.deck("header.spice", "cells.spice", tmp_path / "channel.sp", "channel4db", reference, 1.2,
                                 stop, muxdrv4.SOLVERS[0], swing=swing) for swing in (0, 1)}
    assert "vswing swing 0 {vdd * 0}" in decks[0] and "vswing swing 0 {vdd * 1}" in decks[1]
    for text in decks.values():
        assert "xbias iref vbn vbt vdd 0 bias" in text
        assert "xdac post0 post1 post2 post3 post4 swing vbt tail_main tail_post vdd 0 tail_dac" in text
        assert "vpost4 post4 0 {vdd * 0}" in text


def test_half_swing_figures_come_from_the_half_swing_run(tmp_path, monkeypatch):
    heights = {0: 480.0, 1: 240.0}
    folders = []

    def fake_run(header, netlist, folder, vdd, trim_code, swing):
        folders.append(folder)
        return {"eye_height_mv": heights[swing], "errors": swing, "mux_current_ma": 3.7, "solver_retries": 0}

    monkeypatch.setattr(muxdrv4, "run_swing", fake_run)
    monkeypatch.setattr(muxdrv4.netcheck, "check_files", lambda paths: None)
    figures = muxdrv4.run("header.spice", "cells.spice", tmp_path, 1.2)
    assert figures["eye_height_mv"] == 480.0 and figures["eye_height_half_swing_mv"] == 240.0
    assert figures["errors"] == 0 and figures["errors_half_swing"] == 1
    assert figures["mux_current_half_swing_ma"] == 3.7 and "solver_retries_half_swing" in figures
    assert folders == [tmp_path / "swing0", tmp_path / "swing1"]


@pytest.mark.parametrize("name, expected", [("eye_height_mv", "eye_height_half_swing_mv"),
                                            ("eye_width_ui", "eye_width_half_swing_ui"),
                                            ("mux_swing_mvppd", "mux_swing_half_swing_mvppd"),
                                            ("errors", "errors_half_swing"), ("bits", "bits_half_swing")])
def test_half_swing_names(name, expected):
    assert muxdrv4.swing_name(name, "_half_swing") == expected
    assert muxdrv4.swing_name(name, "") == name


def nrz_stream(bits, delay_ui, edge=60e-12, step=2e-12):
    """+-0.5 V NRZ of `bits` starting at the bench's clock start plus delay_ui."""
    ui = 400e-12
    start = CLOCK_START + delay_ui * ui
    corners_time, corners_level = [0.0, start], [bits[0] - 0.5, bits[0] - 0.5]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            corners_time += [start + n * ui - edge / 2, start + n * ui + edge / 2]
            corners_level += [bits[n - 1] - 0.5, bits[n] - 0.5]
    corners_time.append(start + len(bits) * ui)
    corners_level.append(bits[-1] - 0.5)
    time = np.arange(0.0, corners_time[-1], step)
    return time, np.interp(time, corners_time, corners_level)


@pytest.mark.parametrize("post_delay", [1, 2])
def test_post_path_delay_and_errors(post_delay):
    reference = prbs7(muxdrv4.RUN_UI)
    time, main = nrz_stream(reference, 8)
    _, post = nrz_stream(reference, 8 + post_delay)
    post = np.interp(time, _, post)
    figures = muxdrv4.post_path(time, main, post, reference)
    assert figures["post_errors"] == 0 and figures["post_bits"] >= 127
    assert figures["post_delay_ui"] == pytest.approx(post_delay, abs=0.05)


def test_post_path_ahead_of_main_reads_negative():
    reference = prbs7(muxdrv4.RUN_UI)
    time, main = nrz_stream(reference, 9)
    _, post = nrz_stream(reference, 8)
    figures = muxdrv4.post_path(time, main, np.interp(time, _, post), reference)
    assert figures["post_delay_ui"] == pytest.approx(-1, abs=0.05)


def test_post_path_counts_lost_bits_and_refuses_garbage():
    reference = prbs7(muxdrv4.RUN_UI)
    time, main = nrz_stream(reference, 8)
    stuck = reference.copy()
    stuck[60:70] = 1
    _, post = nrz_stream(stuck, 9)
    post = np.interp(time, _, post)
    assert muxdrv4.post_path(time, main, post, reference)["post_errors"] == np.count_nonzero(stuck[60:70] != reference[60:70])
    post[500] = np.nan
    with pytest.raises(ValueError):
        muxdrv4.post_path(time, main, post, reference)


def bench_deck(**options):
    return muxdrv4.deck("header.spice", "cells.spice", "channel.sp", "channel", prbs7(16), 1.2, 6e-9, SOLVERS[0],
                        **options)


def test_ripple_reaches_only_the_named_supply():
    lines = bench_deck(ripple={"vmux": "sin(1.2000 0.02 3.125e+08 0 0 0)"}).splitlines()
    assert "vmux vddmux 0 {vdd} sin(1.2000 0.02 3.125e+08 0 0 0)" in lines
    assert "vdd vdd 0 {vdd}" in lines
    assert "vmux vddmux 0 {vdd}" in bench_deck().splitlines()
    both = bench_deck(ripple=dict.fromkeys(("vmux", "vpost"), "sin(1.2000 0.02 1.25e+09 0 0 90)")).splitlines()
    assert "vpost vddpost 0 {vdd} sin(1.2000 0.02 1.25e+09 0 0 90)" in both
    assert "vdd vdd 0 {vdd}" in both


def test_ripple_on_an_unknown_source_fails():
    with pytest.raises(ValueError):
        bench_deck(ripple={"vterm": "sin(1.2 0.02 1e9 0 0 0)"})


def test_analysis_replaces_the_transient():
    text = bench_deck(analysis=".control\nop\n.endc")
    assert ".tran" not in text and "wrdata muxdrv4.dat" not in text
    assert text.rstrip().endswith(".control\nop\n.endc\n.end")
    assert ".tran 10p" in bench_deck()
