import pytest

from lowstack import crossed
from lowstack.blocks import corners


def test_figures_are_read_from_name_equals_number_lines():
    text = "noise\nsetup_min_ps = 212.5\nhold_min_ps = -3e1\nbroken = 1.2.3\ntable 4 5\nsetup_min_ps = 99\n"
    assert crossed.figures_from(text) == {"setup_min_ps": 212.5, "hold_min_ps": -30.0}


def test_judge_flags_low_high_and_missing_figures():
    bench = crossed.Bench("test", limits={"low": (150, None), "high": (None, 0), "absent": (1, None)})
    misses = crossed.judge(bench, {"low": 149.0, "high": 1.0})
    assert len(misses) == 3
    assert crossed.judge(bench, {"low": 151.0, "high": 0.0, "absent": 2.0}) == []


def test_localise_adds_the_header_and_absolute_includes(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = crossed.localise("title\n.include ../cells/divider.sp\n.include sg13g2_stdcell.spice\n")
    lines = text.splitlines()
    assert lines[0] == "title" and lines[1] == ".include header.spice"
    assert str(crossed.ROOT / "cells" / "divider.sp") in text
    assert ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" in text
    kept = crossed.localise("title\n.include header.spice\n")
    assert kept.count("header.spice") == 1


def test_corner_table_reads_the_locked_corners_and_knows_the_crossed_ones():
    assert list(corners.CORNERS) == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert corners.CORNERS["ss_cold"]["res"] == "wcs" and corners.CORNERS["tt"]["res"] == "typ"
    assert corners.corner("ss_cold_bcs")["res"] == "bcs"
    assert "dio_tt" in corners.header("sf") and "mos_sf" in corners.header("sf")
    with pytest.raises(KeyError):
        corners.corner("nokit")


def test_locked_corners_fail_on_a_file_without_corners(tmp_path):
    path = tmp_path / "empty.limits.toml"
    path.write_text('kind = "models"\n')
    with pytest.raises(RuntimeError):
        corners.locked(path)


def test_results_round_trip_keeps_rows_and_figures(tmp_path):
    rows = [dict(block="divider", corner="sf", status="ok", figures={"divider_current": 5e-4}, cpu_s=12.0, folder="a"),
            dict(block="driver", corner="fs", status="simulation failed", figures={}, cpu_s=3.0, folder="b")]
    crossed.write_results(tmp_path, rows)
    back = crossed.read_results(tmp_path / "results.csv")
    assert back[("divider", "sf")]["figures"] == {"divider_current": 5e-4}
    assert back[("driver", "fs")]["status"] == "simulation failed" and back[("driver", "fs")]["figures"] == {}
    assert "| driver | fs | simulation failed |" in (tmp_path / "table.md").read_text()
    assert crossed.read_results(tmp_path / "missing.csv") == {}


def test_error_lines_are_told_from_an_errors_figure():
    assert crossed.ERROR.match("Error: no such vector v(x)")
    assert crossed.ERROR.match("  fatal error in subckt")
    assert not crossed.ERROR.match("errors = 0.000000e+00")
    assert not crossed.ERROR.match("order_errors = 0")
