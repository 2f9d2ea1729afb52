import numpy as np
import pytest

from lowstack import commonmode
from lowstack.commonmode import MeasurementError

TIME = np.linspace(0, 4e-9, 401)


def wave(p_high=None, cm=1.0, swing=0.4, tail=0.3, vdsat_tail=0.2, vdsat_on=0.3, vdsat_off=0.1):
    """Pads that swing about cm; the side whose gate is high pulls its drain down by half the swing."""
    p_high = (TIME % 2e-9) < 1e-9 if p_high is None else p_high
    txn = np.where(p_high, cm - swing / 2, cm + swing / 2)
    txp = 2 * cm - txn
    return {
        "time": TIME,
        "txp": txp,
        "txn": txn,
        "main_p": np.where(p_high, 1.2, 0.65),
        "main_n": np.where(p_high, 0.65, 1.2),
        "tail": np.full(len(TIME), tail),
        "vdsat_tail": np.full(len(TIME), vdsat_tail),
        "vdsat_p": np.where(p_high, vdsat_on, vdsat_off),
        "vdsat_n": np.where(p_high, vdsat_off, vdsat_on),
    }


def write(path, found):
    keys = ["time", "txp", "txn", "main_p", "main_n", "tail", "vdsat_tail", "vdsat_p", "vdsat_n"]
    lines = [" " + " ".join(commonmode.COLUMNS)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*(found[key] for key in keys))]
    path.write_text("\n".join(lines) + "\n")


def printed(folder, capsys):
    assert commonmode.main(["commonmode", str(folder)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# known answers

def test_common_mode_level_and_ripple():
    found = wave(cm=0.95)
    found["txp"] = found["txp"] + 0.02 * np.sin(2 * np.pi * TIME / 1e-9)
    figures = commonmode.figures(found)
    assert figures["cm_dc_v"] == pytest.approx(0.95, abs=1e-4)
    assert figures["cm_ac_mvpp"] == pytest.approx(20.0, abs=0.1)


def test_level_is_a_time_average_not_a_mean_of_points():
    # dense points during a 0.1 V dip of a quarter of the time must not outweigh the rest
    time = np.concatenate([np.linspace(0, 1e-9, 11)[:-1], np.linspace(1e-9, 2e-9, 1001)[:-1], np.linspace(2e-9, 4e-9, 21)])
    found = {key: np.interp(time, TIME, value) for key, value in wave().items()}
    found["time"] = time
    dip = (time >= 1e-9) & (time < 2e-9)
    found["txp"] = np.where(dip, found["txp"] - 0.2, found["txp"])
    assert commonmode.figures(found)["cm_dc_v"] == pytest.approx(1.0 - 0.1 / 4, abs=2e-3)


def test_margins_known_answer():
    # conducting drain at cm - swing/2 = 0.8 V, tail 0.3 V, Vdsat 0.3 V: 200 mV
    figures = commonmode.figures(wave())
    assert figures["pair_margin_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["tail_margin_mv"] == pytest.approx(100.0, abs=1e-6)


def test_cut_off_side_is_left_out():
    # a cut-off side would read 1.2 - 0.3 - 1.0 V, -100 mV, if it were taken
    assert commonmode.figures(wave(vdsat_off=1.0))["pair_margin_mv"] == pytest.approx(200.0, abs=1e-6)


def test_worst_side_in_either_order():
    for low_side in ("p", "n"):
        found = wave()
        conducting = found["main_p"] > found["main_n"] if low_side == "p" else found["main_n"] > found["main_p"]
        found[f"vdsat_{low_side}"] = np.where(conducting, 0.45, found[f"vdsat_{low_side}"])
        assert commonmode.figures(found)["pair_margin_mv"] == pytest.approx(50.0, abs=1e-6)


def test_tail_margin_takes_the_dip():
    found = wave()
    found["tail"] = np.where(np.abs(TIME - 1e-9) < 2e-11, 0.15, 0.3)
    assert commonmode.figures(found)["tail_margin_mv"] == pytest.approx(-50.0, abs=1e-6)


def test_pair_that_never_switches_fails():
    with pytest.raises(MeasurementError):
        commonmode.figures(wave(p_high=np.ones(len(TIME), dtype=bool)))


def test_both_terminations_printed(tmp_path, capsys):
    write(commonmode.data_path(tmp_path, "tied"), wave(cm=1.0))
    write(commonmode.data_path(tmp_path, "float"), wave(cm=0.8, tail=0.25))
    figures = printed(tmp_path, capsys)
    assert figures["cm_dc_tied_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["cm_dc_float_v"] == pytest.approx(0.8, abs=1e-4)
    assert figures["tail_margin_float_mv"] == pytest.approx(50.0, abs=1e-3)
    assert figures["pair_margin_float_mv"] == pytest.approx(50.0, abs=1e-3)


# bad input

def test_missing_termination_fails(tmp_path):
    write(commonmode.data_path(tmp_path, "tied"), wave())
    assert commonmode.main(["commonmode", str(tmp_path)]) != 0


def test_garbled_text_fails(tmp_path):
    for termination in commonmode.TERMINATIONS:
        write(commonmode.data_path(tmp_path, termination), wave())
    path = commonmode.data_path(tmp_path, "float")
    path.write_text(path.read_text() + " simulation aborted\n")
    assert commonmode.main(["commonmode", str(tmp_path)]) != 0


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "narrow.txt"
    path.write_text(" time v(txp) v(txn)\n" + "".join(f" {n}e-12 1.0 1.0\n" for n in range(200)))
    with pytest.raises(MeasurementError):
        commonmode.read_transient(path)


def test_nan_fails(tmp_path):
    found = wave()
    found["tail"][10] = np.nan
    path = tmp_path / "nan.txt"
    write(path, found)
    with pytest.raises(MeasurementError):
        commonmode.read_transient(path)


def test_time_out_of_order_fails(tmp_path):
    found = wave()
    found["time"] = found["time"][::-1]
    path = tmp_path / "order.txt"
    write(path, found)
    with pytest.raises(MeasurementError):
        commonmode.read_transient(path)
