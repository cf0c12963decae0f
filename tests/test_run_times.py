# run times of sign-off runs

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "run_times.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import run_times  # noqa: E402


def make_run(folder, start, end, deck="run.sp", log="run.log"):
    folder.mkdir(parents=True)
    (folder / deck).write_text("* deck\n")
    (folder / log).write_text("done\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / log, (end, end))


def test_times_by_bench_and_fault(tmp_path):
    make_run(tmp_path / "pair" / "spec" / "gain" / "tt", 1000, 1100)
    make_run(tmp_path / "pair" / "spec" / "gain" / "ss", 1000, 1300)
    make_run(tmp_path / "pair" / "spec" / "noise" / "tt", 1000, 1050, deck="header.spice", log="transient.log")
    make_run(tmp_path / "pair" / "faults" / "small_cap" / "run" / "spec" / "gain" / "tt", 2000, 2060)
    times = run_times.bench_runs(str(tmp_path))
    assert sorted(times[("pair", "gain")]) == [100, 300]
    assert times[("pair", "noise")] == [50]
    assert times[("pair fault small_cap", "gain")] == [60]
    text = run_times.table(times)
    assert "| pair | gain | 2 | 200 s | 300 s | 6.7 |" in text
    assert "| all | | 4 | | | 8.5 |" in text


def test_run_without_log_fails(tmp_path):
    (tmp_path / "pair" / "spec" / "gain" / "tt").mkdir(parents=True)
    (tmp_path / "pair" / "spec" / "gain" / "tt" / "run.sp").write_text("* deck\n")
    with pytest.raises(SystemExit):
        run_times.bench_runs(str(tmp_path))


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none")], capture_output=True, text=True)
    assert result.returncode != 0
    empty = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert empty.returncode != 0
