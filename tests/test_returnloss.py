import numpy as np
import pytest

from lowstack import returnloss
from lowstack.returnloss import MeasurementError

FREQUENCY = np.logspace(7, np.log10(2.5e9), 81)


def reflection(gamma_p, gamma_n=None, coupling=0.0, points=len(FREQUENCY)):
    """Single-ended matrix of two ports with the given reflections and a symmetric coupling."""
    gamma_n = gamma_p if gamma_n is None else gamma_n
    matrix = np.zeros((points, 2, 2), dtype=complex)
    matrix[:, 0, 0] = gamma_p
    matrix[:, 1, 1] = gamma_n
    matrix[:, 0, 1] = coupling
    matrix[:, 1, 0] = coupling
    return matrix


def write(path, frequency, matrix):
    lines = [" " + " ".join(returnloss.COLUMNS)]
    for f, s in zip(frequency, matrix):
        values = [f]
        for entry in (s[0, 0], s[0, 1], s[1, 0], s[1, 1]):
            values += [entry.real, entry.imag]
        lines.append(" " + " ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def pads_from_capacitance(c_p, c_n, frequency=FREQUENCY):
    """Two uncoupled ports, each a 50 ohm load beside the given capacitance."""
    matrix = np.zeros((len(frequency), 2, 2), dtype=complex)
    for port, capacitance in enumerate((c_p, c_n)):
        admittance = 1 / 50 + 2j * np.pi * frequency * capacitance
        matrix[:, port, port] = (1 - 50 * admittance) / (1 + 50 * admittance)
    return matrix


def write_pads(path, txp, txn):
    path.write_text(f" vdd v(txp) v(txn)\n 1.2 {txp:.6e} {txn:.6e}\n")


def write_states(folder, first, second, frequency=FREQUENCY):
    write(returnloss.data_path(folder, 0), frequency, first)
    write(returnloss.data_path(folder, 1), frequency, second)
    write_pads(returnloss.operating_point_path(folder, 0), 0.8, 1.2)
    write_pads(returnloss.operating_point_path(folder, 1), 1.2, 0.8)


def printed(folder, capsys):
    assert returnloss.main(["returnloss", str(folder)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# known answers

def test_resistive_mismatch_known_answer():
    # 75 ohm against 50 ohm on each side reflects 0.2, -13.98 dB
    sdd, scd = returnloss.mixed_mode(reflection(0.2))
    assert np.allclose(returnloss.db(sdd), 20 * np.log10(0.2))
    assert np.allclose(np.abs(scd), 0.0)


def test_coupling_subtracts_from_differential_and_adds_to_common():
    sdd, _ = returnloss.mixed_mode(reflection(0.3, coupling=0.1))
    assert np.allclose(sdd, 0.2)
    common = (0.3 + 0.1)
    matrix = reflection(0.3, coupling=0.1)
    s11, s12 = matrix[:, 0, 0], matrix[:, 0, 1]
    assert np.allclose((s11 + s12), common)


def test_unbalanced_sides_convert_to_common_mode():
    _, scd = returnloss.mixed_mode(reflection(0.3, 0.1))
    assert np.allclose(scd, 0.1)
    _, scd = returnloss.mixed_mode(reflection(0.1, 0.3))
    assert np.allclose(scd, -0.1)


def test_worst_is_taken_inside_the_band_only():
    gamma = np.where(FREQUENCY > 1.3e9, 0.9, 0.1)
    found = returnloss.state_figures(FREQUENCY, reflection(gamma))
    assert found["sdd22_db"] == pytest.approx(-20.0, abs=1e-6)
    assert found["sdd22_2g5_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-6)


def test_worst_frequency_anywhere_in_band():
    for peak in (20e6, 1.2e9):
        gamma = np.full(len(FREQUENCY), 0.05)
        gamma[np.argmin(np.abs(FREQUENCY - peak))] = 0.15
        found = returnloss.state_figures(FREQUENCY, reflection(gamma))
        assert found["sdd22_db"] == pytest.approx(20 * np.log10(0.15), abs=1e-6)


def test_rise_toward_the_band_edge_between_points():
    frequency = np.array([1e7, 1e8, 1e9, 1.5e9, 2.5e9])
    gamma = np.array([0.01, 0.01, 0.1, 0.2, 0.3])
    found = returnloss.state_figures(frequency, reflection(gamma, points=len(frequency)))
    edge = np.interp(np.log(1.25e9), np.log(frequency), 20 * np.log10(gamma))
    assert found["sdd22_db"] == pytest.approx(edge, abs=1e-9)
    assert found["sdd22_db"] > -20


def test_high_band_apart_from_the_low_band():
    gamma = np.where(FREQUENCY > 1.8e9, 0.25, 0.1)
    found = returnloss.state_figures(FREQUENCY, reflection(gamma))
    assert found["sdd22_db"] == pytest.approx(-20.0, abs=1e-6)
    assert found["sdd22_high_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-6)
    gamma = np.where(FREQUENCY < 1e9, 0.25, 0.1)
    found = returnloss.state_figures(FREQUENCY, reflection(gamma))
    assert found["sdd22_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-6)
    assert found["sdd22_high_db"] == pytest.approx(-20.0, abs=1e-6)


def test_common_mode_conversion_in_both_bands():
    gamma_n = np.where(FREQUENCY > 1.5e9, 0.3, 0.14)
    found = returnloss.state_figures(FREQUENCY, reflection(0.1, gamma_n))
    assert found["scd22_db"] == pytest.approx(20 * np.log10(0.02), abs=1e-6)
    assert found["scd22_high_db"] == pytest.approx(20 * np.log10(0.1), abs=1e-6)


def test_high_band_must_reach_2g5(tmp_path):
    short = FREQUENCY[FREQUENCY < 2e9]
    with pytest.raises(MeasurementError):
        returnloss.state_figures(short, reflection(0.1, points=len(short)))


# pad capacitance

def test_pad_capacitance_known_answer():
    matrix = pads_from_capacitance(500e-15, 300e-15)
    assert returnloss.pad_capacitance(FREQUENCY, matrix, 0) == pytest.approx(500e-15, rel=1e-6)
    assert returnloss.pad_capacitance(FREQUENCY, matrix, 1) == pytest.approx(300e-15, rel=1e-6)


def test_pad_sides_follow_the_conducting_port():
    matrix = pads_from_capacitance(500e-15, 300e-15)
    found = returnloss.state_figures(FREQUENCY, matrix, on_port=0)
    assert (found["pad_on_ff"], found["pad_off_ff"]) == pytest.approx((500, 300), rel=1e-6)
    found = returnloss.state_figures(FREQUENCY, matrix, on_port=1)
    assert (found["pad_on_ff"], found["pad_off_ff"]) == pytest.approx((300, 500), rel=1e-6)


def test_conducting_port_is_the_lower_pad():
    assert returnloss.conducting_port((0.8, 1.2)) == 0
    assert returnloss.conducting_port((1.2, 0.8)) == 1


def test_balanced_pads_fail():
    with pytest.raises(MeasurementError):
        returnloss.conducting_port((1.0, 1.01))


def test_pad_capacitance_from_the_bench_files(tmp_path, capsys):
    # state 0 conducts on TXP and state 1 on TXN, as the bench's data sources do
    write_states(tmp_path, pads_from_capacitance(520e-15, 310e-15), pads_from_capacitance(300e-15, 540e-15))
    figures = printed(tmp_path, capsys)
    assert figures["pad_on_ff"] == pytest.approx(540, abs=1e-3)
    assert figures["pad_off_ff"] == pytest.approx(310, abs=1e-3)
    write_pads(returnloss.operating_point_path(tmp_path, 0), 1.2, 0.8)
    write_pads(returnloss.operating_point_path(tmp_path, 1), 0.8, 1.2)
    figures = printed(tmp_path, capsys)
    assert figures["pad_on_ff"] == pytest.approx(310, abs=1e-3)
    assert figures["pad_off_ff"] == pytest.approx(540, abs=1e-3)


# worst of the two data states

def test_worst_state_in_either_order(tmp_path, capsys):
    write_states(tmp_path, reflection(0.1), reflection(0.2))
    first = printed(tmp_path, capsys)
    write_states(tmp_path, reflection(0.2), reflection(0.1))
    second = printed(tmp_path, capsys)
    for figures in (first, second):
        assert figures["sdd22_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert first["sdd22_data0_db"] == pytest.approx(-20.0, abs=1e-4)
    assert second["sdd22_data1_db"] == pytest.approx(-20.0, abs=1e-4)


def test_worst_high_band_and_pad_in_either_order(tmp_path, capsys):
    low = pads_from_capacitance(400e-15, 300e-15)
    high = pads_from_capacitance(600e-15, 300e-15)
    write_states(tmp_path, low, high[:, ::-1, ::-1])
    first = printed(tmp_path, capsys)
    write_states(tmp_path, high, low[:, ::-1, ::-1])
    second = printed(tmp_path, capsys)
    worst = returnloss.state_figures(FREQUENCY, high)["sdd22_high_db"]
    for figures in (first, second):
        assert figures["pad_on_ff"] == pytest.approx(600, abs=1e-3)
        assert figures["sdd22_high_db"] == pytest.approx(worst, abs=1e-4)


# bad input

def test_missing_state_fails(tmp_path):
    write_states(tmp_path, reflection(0.1), reflection(0.1))
    returnloss.data_path(tmp_path, 1).unlink()
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0


def test_missing_operating_point_fails(tmp_path):
    write_states(tmp_path, reflection(0.1), reflection(0.1))
    returnloss.operating_point_path(tmp_path, 0).unlink()
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0


def test_garbled_operating_point_fails(tmp_path):
    write_states(tmp_path, reflection(0.1), reflection(0.1))
    returnloss.operating_point_path(tmp_path, 1).write_text(" vdd v(txp) v(txn)\n 1.2 0.8 nan\n")
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0
    returnloss.operating_point_path(tmp_path, 1).write_text(" vdd v(txp)\n 1.2 0.8\n")
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0
    returnloss.operating_point_path(tmp_path, 1).write_text(" vdd v(txp) v(txn)\n 1.2 0.8 1.2\n 1.2 0.8 1.2\n")
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0


def test_empty_folder_fails(tmp_path):
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0


def test_sweep_short_of_the_band_fails(tmp_path):
    short = FREQUENCY[FREQUENCY < 1e9]
    write_states(tmp_path, reflection(0.1)[: len(short)], reflection(0.1)[: len(short)], frequency=short)
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0


def test_sweep_starting_above_the_band_fails(tmp_path):
    late = FREQUENCY[FREQUENCY > 20e6]
    write_states(tmp_path, reflection(0.1)[: len(late)], reflection(0.1)[: len(late)], frequency=late)
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0


def test_garbled_text_fails(tmp_path):
    write_states(tmp_path, reflection(0.1), reflection(0.1))
    path = returnloss.data_path(tmp_path, 0)
    path.write_text(path.read_text() + " simulation aborted\n")
    assert returnloss.main(["returnloss", str(tmp_path)]) != 0


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "narrow.txt"
    path.write_text(" frequency s_1_1 s_1_1\n 1e7 0.1 0.0\n 1e9 0.1 0.0\n")
    with pytest.raises(MeasurementError):
        returnloss.read_sparams(path)


def test_nan_fails(tmp_path):
    matrix = reflection(0.1)
    matrix[5, 0, 0] = np.nan
    path = tmp_path / "nan.txt"
    write(path, FREQUENCY, matrix)
    with pytest.raises(MeasurementError):
        returnloss.read_sparams(path)


def test_frequency_out_of_order_fails(tmp_path):
    path = tmp_path / "order.txt"
    write(path, FREQUENCY[::-1], reflection(0.1))
    with pytest.raises(MeasurementError):
        returnloss.read_sparams(path)
