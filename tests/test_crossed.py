import sys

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


def test_localise_names_a_file_beside_the_deck_by_its_path_and_leaves_the_rest(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (tmp_path / "cpu_seconds.ctl").write_text("")
    text = crossed.localise("title\n.include cpu_seconds.ctl\n.include absent.ctl\n.include header.spice\n", tmp_path)
    assert f".include {tmp_path / 'cpu_seconds.ctl'}\n" in text
    assert ".include absent.ctl\n" in text and ".include header.spice\n" in text
    assert text.count("header.spice") == 1
    # the detector deck as the runner writes it, with its own folder, leaves no include missing
    deck = (crossed.ROOT / "benches" / "dcc_detector.sp").read_text()
    (tmp_path / "header.spice").write_text("")
    local = crossed.localise(deck, crossed.ROOT / "benches")
    assert "cpu_seconds.ctl" in deck and crossed.missing_includes(local, tmp_path) == []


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


def fake_kit(root, models=("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi")):
    osdi = root / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True, exist_ok=True)
    for name in models:
        (osdi / name).write_text("")
    return root


def run_stub(monkeypatch, tmp_path, script, limits, models=("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi")):
    """One job of a command bench that runs `script` in Python instead of a simulation."""
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit", models)))
    monkeypatch.setattr(crossed, "TOP", tmp_path / "crossed")
    bench = crossed.Bench("stub", command=[sys.executable, "-c", script], limits=limits)
    monkeypatch.setattr(crossed, "BENCHES", [bench])
    return crossed.one((0, "sf"))


def test_a_bench_that_prints_every_figure_within_its_limits_passes(monkeypatch, tmp_path):
    row = run_stub(monkeypatch, tmp_path, "print('low = 2'); print('high = 0.5')", {"low": (1, None), "high": (None, 1)})
    assert row["status"] == "ok" and row["figures"] == {"low": 2.0, "high": 0.5}


def test_a_bench_whose_figure_is_missing_fails(monkeypatch, tmp_path):
    row = run_stub(monkeypatch, tmp_path, "print('low = 2')", {"low": (1, None), "high": (None, 1)})
    assert row["status"].startswith("misses") and "high missing" in row["status"]
    row = run_stub(monkeypatch, tmp_path, "print('low = 2')", {"low": (1, None), "required": (None, None)})
    assert "required missing" in row["status"]


def test_a_bench_that_prints_nothing_or_exits_non_zero_fails(monkeypatch, tmp_path):
    assert run_stub(monkeypatch, tmp_path, "pass", {})["status"] == "no figures"
    row = run_stub(monkeypatch, tmp_path, "print('low = 2'); raise SystemExit(1)", {"low": (1, None)})
    assert row["status"] == "bench failed" and row["figures"] == {"low": 2.0}


def test_a_missing_init_fails_before_the_bench_runs(monkeypatch, tmp_path):
    marker = tmp_path / "ran"
    row = run_stub(monkeypatch, tmp_path, f"open({str(marker)!r}, 'w'); print('low = 2')", {"low": (1, None)},
                   models=("mosvar.osdi",))
    assert row["status"].startswith("could not run") and not marker.exists()


def test_the_init_is_named_to_every_ngspice_below_the_run_folder(monkeypatch, tmp_path):
    script = "import os; print('named =', int(os.environ['SPICE_USERINIT_DIR'] == os.environ['SIGNOFF_DIR']))"
    row = run_stub(monkeypatch, tmp_path, script, {"named": (1, 1)})
    assert row["status"] == "ok"
    init = (tmp_path / "crossed" / "sf" / "stub" / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "psp103.osdi" in init


def test_init_problem_names_a_missing_file_a_missing_model_and_a_missing_init(monkeypatch, tmp_path):
    kit = fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    folder = tmp_path / "run"
    assert "no " in crossed.init_problem(folder)
    corners.write_setup("sf", folder)
    assert crossed.init_problem(folder) is None
    (kit / "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi").unlink()
    assert "does not exist" in crossed.init_problem(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    assert "psp103.osdi" in crossed.init_problem(folder)


def test_error_lines_include_an_unknown_model():
    assert crossed.ERROR.search("Unknown model type psp103va - ignored")
    assert crossed.ERROR.search("Unable to find definition of model xm:sg13g2_lv_nmos_psp")
    assert not crossed.ERROR.search("error = 0")


def test_a_stop_and_resume_is_not_an_error_but_an_interruption_by_one_is():
    assert not crossed.ERROR.search("tran simulation interrupted")
    assert not crossed.ERROR.search("doAnalyses: pause requested")
    assert crossed.ERROR.search("    Simulation interrupted due to error!")
    assert crossed.ERROR.search("tran simulation(s) aborted")


def test_localise_reaches_the_extracted_netlists_and_a_missing_include_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = crossed.localise("title\n.include ../build/merged/mux_core.spice\n.include ../cells/bias.sp\n")
    assert f".include {crossed.ROOT / 'build' / 'merged' / 'mux_core.spice'}" in text
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "bias.sp").write_text("")
    text = "title\n.include header.spice\n.include bias.sp\n.include /nowhere/mux_core.spice\n"
    assert crossed.missing_includes(text, tmp_path) == ["/nowhere/mux_core.spice"]


def test_rows_take_the_tighter_bound_and_refuse_an_unknown_row():
    assert crossed.rows("lane", "driver_deemphasis_range", "driver_deemphasis_reach") == {"deemph_max_db": (12, None)}
    with pytest.raises(KeyError):
        crossed.rows("lane", "no_such_row")


def test_every_bench_has_limits_and_the_added_benches_carry_their_rows():
    benches = {bench.block: bench for bench in crossed.BENCHES}
    assert all(bench.limits for bench in crossed.BENCHES)
    assert benches["post step"].limits == {"vbn_step_mv": (None, 2), "clock_swing_step_pct": (None, 2)}
    assert benches["replica servo"].limits == {"mux_ma": (2.96, 4.44), "settle_ns": (None, 18)}
    assert benches["tail DAC"].limits == {"dnl_max_lsb": (None, 0.5)}
    assert benches["multiplexer and driver, 4 dB"].limits["eye_height_half_swing_mv"] == (200, None)


def test_a_file_of_an_earlier_run_is_cleared(monkeypatch, tmp_path):
    script = "import os, pathlib; print('stale =', int((pathlib.Path(os.environ['SIGNOFF_DIR']) / 'old.txt').exists()))"
    folder = tmp_path / "crossed" / "sf" / "stub"
    folder.mkdir(parents=True)
    (folder / "old.txt").write_text("1")
    assert run_stub(monkeypatch, tmp_path, script, {"stale": (0, 0)})["status"] == "ok"
