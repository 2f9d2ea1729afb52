import math

import numpy as np
import pytest

from lowstack import deemphasis
from lowstack.deemphasis import MeasurementError

PATTERN = "000000001111111101010000000010111111110100000011"
STEP = 1e-12
SAMPLES_PER_UI = 400
EDGE_SAMPLES = 60
UNITS = 80


def nrz(bits, shift=0):
    levels = np.repeat([1.0 if bit == "1" else -1.0 for bit in bits], SAMPLES_PER_UI)
    if shift > 0:
        levels = np.concatenate([np.full(shift, levels[0]), levels[:-shift]])
    elif shift < 0:
        levels = np.concatenate([levels[-shift:], np.full(-shift, levels[-1])])
    ramp = np.ones(EDGE_SAMPLES) / EDGE_SAMPLES
    padded = np.concatenate([np.full(EDGE_SAMPLES - 1, levels[0]), levels])
    return np.convolve(padded, ramp, mode="valid")


def waveform(code, amplitude=0.4, tap_shift=SAMPLES_PER_UI):
    main = nrz(PATTERN)
    tap = nrz(PATTERN, shift=tap_shift)
    value = amplitude * ((UNITS - code) * main - code * tap) / UNITS
    time = np.arange(len(value)) * STEP
    return time, value


def expected_db(code):
    return 20 * math.log10(1 / (1 - 2 * code / UNITS))


def write(path, time, value):
    lines = [" time            out"]
    lines += [f" {t:.8e} {v:.8e}" for t, v in zip(time, value)]
    path.write_text("\n".join(lines) + "\n")


def write_codes(folder, transform=lambda code: waveform(code), half_amplitude=0.2):
    for code in deemphasis.CODES:
        write(deemphasis.waveform_path(folder, code), *transform(code))
    write(deemphasis.half_swing_path(folder), *waveform(0, amplitude=half_amplitude))


def printed_figures(folder, capsys):
    assert deemphasis.main(["deemphasis", str(folder)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# known answers

@pytest.mark.parametrize("code", [0, 1, 7, 13, 20, 31])
def test_post_cursor_known_answer(code):
    db, settled = deemphasis.deemphasis_db(*waveform(code))
    assert db == pytest.approx(expected_db(code), abs=1e-3)
    assert settled == pytest.approx(0.4 * (UNITS - 2 * code) / UNITS, rel=1e-4)


def test_code_20_is_6_db():
    db, _ = deemphasis.deemphasis_db(*waveform(20))
    assert db == pytest.approx(6.0206, abs=1e-3)


def test_code_31_is_12_96_db():
    db, _ = deemphasis.deemphasis_db(*waveform(31))
    assert db == pytest.approx(12.96, abs=0.01)


def test_inverted_output_gives_same_answer():
    time, value = waveform(10)
    db, _ = deemphasis.deemphasis_db(time, -value)
    assert db == pytest.approx(expected_db(10), abs=1e-3)


def test_pre_cursor_reads_negative():
    db, _ = deemphasis.deemphasis_db(*waveform(10, tap_shift=-SAMPLES_PER_UI))
    assert db == pytest.approx(-expected_db(10), abs=1e-3)


def test_tap_added_instead_of_subtracted_reads_negative():
    time, value = waveform(-10)
    db, _ = deemphasis.deemphasis_db(time, value)
    assert db < -1


# worst-case picks

def test_largest_and_smallest_step_at_either_end():
    early = deemphasis.summarize([0.0, 1.0, 1.5, 1.6])
    assert early["deemph_step_max_db"] == pytest.approx(1.0)
    assert early["deemph_step_min_db"] == pytest.approx(0.1)

    late = deemphasis.summarize([0.0, 0.1, 0.6, 1.6])
    assert late["deemph_step_max_db"] == pytest.approx(1.0)
    assert late["deemph_step_min_db"] == pytest.approx(0.1)


def test_non_monotonic_step_is_negative():
    figures = deemphasis.summarize([0.0, 0.5, 0.3, 0.9])
    assert figures["deemph_step_min_db"] == pytest.approx(-0.2)


def test_largest_setting_need_not_be_last():
    assert deemphasis.summarize([0.0, 3.0, 2.0])["deemph_max_db"] == pytest.approx(3.0)
    assert deemphasis.summarize([0.0, 2.0, 3.0])["deemph_max_db"] == pytest.approx(3.0)


def test_off_reads_magnitude():
    assert deemphasis.summarize([-0.3, 0.5])["deemph_off_db"] == pytest.approx(0.3)
    assert deemphasis.summarize([0.3, 0.5])["deemph_off_db"] == pytest.approx(0.3)


# whole folder

def test_folder_of_ideal_codes(tmp_path, capsys):
    write_codes(tmp_path)
    printed = printed_figures(tmp_path, capsys)
    assert printed["deemph_max_db"] == pytest.approx(expected_db(31), abs=1e-3)
    assert printed["deemph_step_max_db"] == pytest.approx(expected_db(31) - expected_db(30), abs=1e-3)
    assert printed["deemph_step_min_db"] == pytest.approx(expected_db(1), abs=1e-3)
    assert printed["deemph_off_db"] == pytest.approx(0.0, abs=1e-3)
    assert printed["launch_swing_mvppd"] == pytest.approx(800.0, abs=0.1)
    assert printed["launch_swing_half_mvppd"] == pytest.approx(400.0, abs=0.1)
    assert printed["half_swing_ratio"] == pytest.approx(0.5, abs=1e-4)


def test_launch_swing_is_read_at_code_0(tmp_path, capsys):
    write_codes(tmp_path, transform=lambda code: waveform(code, amplitude=0.3 if code == 0 else 0.5))
    printed = printed_figures(tmp_path, capsys)
    assert printed["launch_swing_mvppd"] == pytest.approx(600.0, abs=0.1)
    assert printed["half_swing_ratio"] == pytest.approx(0.2 / 0.3, abs=1e-4)


def test_half_swing_larger_than_full_reads_above_one(tmp_path, capsys):
    write_codes(tmp_path, half_amplitude=0.5)
    printed = printed_figures(tmp_path, capsys)
    assert printed["launch_swing_half_mvppd"] == pytest.approx(1000.0, abs=0.1)
    assert printed["half_swing_ratio"] == pytest.approx(1.25, abs=1e-4)


# launch edges

def edges(bits=PATTERN, rise=100e-12, fall=50e-12, high=0.4, low=-0.4, ui=deemphasis.UI):
    """Linear edges centred on the bit boundaries, 0-100 % in the given times."""
    levels = [high if bit == "1" else low for bit in bits]
    corners_time, corners_level = [0.0], [levels[0]]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            span = rise if levels[n] > levels[n - 1] else fall
            corners_time += [n * ui - span / 2, n * ui + span / 2]
            corners_level += [levels[n - 1], levels[n]]
    corners_time.append(len(levels) * ui)
    corners_level.append(levels[-1])
    time = np.arange(0.0, corners_time[-1], STEP)
    return time, np.interp(time, corners_time, corners_level)


def test_edge_times_known_answer():
    rise, fall = deemphasis.edge_times(*edges())
    assert rise == pytest.approx(60e-12, abs=0.5e-12)
    assert fall == pytest.approx(30e-12, abs=0.5e-12)


def test_edge_times_keep_rise_and_fall_apart():
    rise, fall = deemphasis.edge_times(*edges(rise=40e-12, fall=120e-12))
    assert rise == pytest.approx(24e-12, abs=0.5e-12)
    assert fall == pytest.approx(72e-12, abs=0.5e-12)


def test_edge_times_follow_an_offset():
    rise, fall = deemphasis.edge_times(*edges(high=0.5, low=-0.3))
    assert rise == pytest.approx(60e-12, abs=0.5e-12)
    assert fall == pytest.approx(30e-12, abs=0.5e-12)


def test_edge_times_of_an_inverted_output_swap():
    time, value = edges()
    rise, fall = deemphasis.edge_times(time, -value)
    assert rise == pytest.approx(30e-12, abs=0.5e-12)
    assert fall == pytest.approx(60e-12, abs=0.5e-12)


def test_edge_times_read_at_each_swing(tmp_path, capsys):
    write_codes(tmp_path, transform=lambda code: edges() if code == 0 else waveform(code))
    write(deemphasis.half_swing_path(tmp_path), *edges(rise=80e-12, fall=90e-12, high=0.2, low=-0.2))
    printed = printed_figures(tmp_path, capsys)
    assert printed["launch_rise_ps"] == pytest.approx(60, abs=0.5)
    assert printed["launch_fall_ps"] == pytest.approx(30, abs=0.5)
    assert printed["launch_rise_half_ps"] == pytest.approx(48, abs=0.5)
    assert printed["launch_fall_half_ps"] == pytest.approx(54, abs=0.5)


def test_edge_without_a_long_run_fails():
    with pytest.raises(MeasurementError):
        deemphasis.edge_times(*edges(bits="0101010101"))


def test_edge_slower_than_half_a_ui_fails():
    with pytest.raises(MeasurementError):
        deemphasis.edge_times(*edges(rise=700e-12))


def test_missing_half_swing_fails(tmp_path):
    write_codes(tmp_path)
    deemphasis.half_swing_path(tmp_path).unlink()
    assert deemphasis.main(["deemphasis", str(tmp_path)]) != 0


def test_missing_top_code_fails(tmp_path):
    write_codes(tmp_path)
    deemphasis.waveform_path(tmp_path, 31).unlink()
    assert deemphasis.main(["deemphasis", str(tmp_path)]) != 0


# bad input

def test_missing_code_fails(tmp_path):
    write_codes(tmp_path)
    deemphasis.waveform_path(tmp_path, 9).unlink()
    assert deemphasis.main(["deemphasis", str(tmp_path)]) != 0


def test_empty_folder_fails(tmp_path):
    assert deemphasis.main(["deemphasis", str(tmp_path)]) != 0


def test_garbled_text_fails(tmp_path):
    write_codes(tmp_path)
    deemphasis.waveform_path(tmp_path, 4).write_text(" time out\n 0.0 0.1\n simulation aborted\n")
    assert deemphasis.main(["deemphasis", str(tmp_path)]) != 0


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    time, value = waveform(5)
    write(path, time[:50], value[:50])
    with pytest.raises(MeasurementError):
        deemphasis.read_waveform(path)


def test_extra_column_fails(tmp_path):
    path = tmp_path / "wide.txt"
    time, value = waveform(5)
    path.write_text(" time out x\n" + "".join(f"{t} {v} {v}\n" for t, v in zip(time, value)))
    with pytest.raises(MeasurementError):
        deemphasis.read_waveform(path)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    time, value = waveform(5)
    path.write_text("".join(f"{t} {v}\n" for t, v in zip(time, value)))
    with pytest.raises(MeasurementError):
        deemphasis.read_waveform(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    time, value = waveform(5)
    value[1000] = np.nan
    write(path, time, value)
    with pytest.raises(MeasurementError):
        deemphasis.read_waveform(path)


def test_flat_output_fails():
    time = np.arange(20000) * STEP
    with pytest.raises(MeasurementError):
        deemphasis.deemphasis_db(time, np.full_like(time, 0.4))


def test_one_polarity_of_long_runs_fails():
    bits = "0101" + "1" * 8 + "0101"
    main = nrz(bits)
    time = np.arange(len(main)) * STEP
    with pytest.raises(MeasurementError):
        deemphasis.deemphasis_db(time, 0.4 * main)


def test_glitch_fails():
    time, value = waveform(3)
    value[5000:5030] = -value[5000:5030]
    with pytest.raises(MeasurementError):
        deemphasis.deemphasis_db(time, value)
