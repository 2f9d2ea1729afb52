import os

import pytest

from lowstack import benchtime

CONFIG = """
[[bench]]
name = "lane14"
command = "python3 -m lowstack.lanebench lane14"
minutes = 30

[[bench]]
name = "driver"
deck = "benches/driver.sp"
"""


def make_run(folder, start, stop, command="run.log.cmd"):
    """A run folder whose first file is written at start and its last at stop, in seconds."""
    folder.mkdir(parents=True)
    files = [(folder / command, start), (folder / command[:-4], stop), (folder / "deck" / "wave.dat", (start + stop) / 2)]
    for path, when in files:
        path.parent.mkdir(exist_ok=True)
        path.write_text("x")
        os.utime(path, (when, when))


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "lane.toml"
    path.write_text(CONFIG)
    return path


def test_minutes_of_each_run_and_the_longest(tmp_path, config):
    spec = tmp_path / "out" / "spec"
    make_run(spec / "lane14" / "tt", 1000, 1000 + 600, "command.log.cmd")
    make_run(spec / "lane14" / "ss_hot", 1000, 1000 + 1080, "command.log.cmd")
    make_run(spec / "driver" / "tt", 50, 50 + 90)
    benches = {bench.name: bench for bench in benchtime.collect(tmp_path / "out", config)}
    assert benches["lane14"].total == pytest.approx(28.0)
    assert benches["lane14"].longest == ("ss_hot", pytest.approx(18.0))
    assert benches["lane14"].timeout == 30
    assert benches["driver"].timeout == benchtime.DEFAULT_MINUTES
    assert benches["driver"].total == pytest.approx(1.5)
    text = benchtime.table(benches.values())
    assert "| lane14 | 2 | 28.0 | ss_hot | 18.0 | 30 | no |" in text
    assert "| driver | 1 | 1.5 | tt | 1.5 | 30 | yes |" in text


def test_longest_run_found_in_either_order(tmp_path, config):
    for order, (first, second) in enumerate(((300, 900), (900, 300))):
        spec = tmp_path / f"out{order}" / "spec"
        make_run(spec / "lane14" / "ff_cold", 0, first, "command.log.cmd")
        make_run(spec / "lane14" / "tt", 0, second, "command.log.cmd")
        bench, = benchtime.collect(tmp_path / f"out{order}", config)
        assert bench.longest[1] == pytest.approx(15.0)
        assert bench.longest[0] == ("ff_cold" if first > second else "tt")


def test_samples_are_runs_of_their_own(tmp_path, config):
    spec = tmp_path / "out" / "spec"
    make_run(spec / "driver" / "tt" / "sample1", 0, 60)
    make_run(spec / "driver" / "tt" / "sample2", 0, 120)
    bench, = benchtime.collect(tmp_path / "out", config)
    assert [where for where, _ in bench.runs] == ["tt/sample1", "tt/sample2"]
    assert bench.total == pytest.approx(3.0)


def test_run_without_its_log_fails(tmp_path, config):
    folder = tmp_path / "out" / "spec" / "driver" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp")
    with pytest.raises(ValueError, match="wrote no log"):
        benchtime.collect(tmp_path / "out", config)


def test_unknown_bench_and_missing_folder_fail(tmp_path, config):
    make_run(tmp_path / "out" / "spec" / "margins" / "tt", 0, 60, "command.log.cmd")
    with pytest.raises(SystemExit, match="no bench of that name"):
        benchtime.collect(tmp_path / "out", config)
    with pytest.raises(SystemExit, match="no spec folder"):
        benchtime.collect(tmp_path / "missing", config)


def test_empty_run_folder_fails(tmp_path, config):
    (tmp_path / "out" / "spec").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no run folders"):
        benchtime.collect(tmp_path / "out", config)
    make_run(tmp_path / "out" / "spec" / "driver" / "tt", 0, 60)
    (tmp_path / "out" / "spec" / "driver" / "ss_hot").mkdir()
    with pytest.raises(ValueError, match="no run in this folder"):
        benchtime.collect(tmp_path / "out", config)
