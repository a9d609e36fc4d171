import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_times  # noqa: E402


def make_run(folder, log, start, end):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && true\n")
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_cpu_and_wall_of_each_run(tmp_path):
    make_run(tmp_path / "spec" / "model" / "tt", "f_low_ghz = 5.5\ncpu_s = 2835.2\n", 1000.0, 1000.0 + 1800)
    make_run(tmp_path / "spec" / "pfd" / "ss", "wide_lag_1ns = 1\ncpu_s = 90\n", 2000.0, 2000.0 + 120)
    make_run(tmp_path / "faults" / "pfd_window_one_cell" / "spec" / "pfd" / "tt", "cpu_s = 85\n", 3000.0, 3060.0)
    rows = bench_times.table(tmp_path)
    assert ("", "model", "tt", 2835.2, 1800.0) in rows
    assert ("", "pfd", "ss", 90.0, 120.0) in rows
    assert ("pfd_window_one_cell", "pfd", "tt", 85.0, 60.0) in rows


def test_last_cpu_figure_counts():
    assert bench_times.cpu_of("cpu_s = 10\nother = 3\ncpu_s = 250.5\n") == 250.5
    assert bench_times.cpu_of("cpu_s = 250.5\ncpu_s = 10\n") == 10.0


def test_a_log_without_cpu_gives_none():
    assert bench_times.cpu_of("failures = 0\ncases = 19\n") is None
    assert bench_times.cpu_of("cpu_s = fast\n") is None


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_times.table(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError):
        bench_times.table(tmp_path)
