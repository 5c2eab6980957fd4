import os
import subprocess
import sys

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from bench_times import bench_times  # noqa: E402

SCRIPT = ROOT / "scripts" / "bench_times.py"


def make_run(spec, bench, run, start, end):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))


def make_command_run(spec, bench, run, start, end):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && python3 bench.py\n")
    (folder / "command.log").write_text("err_pct = 1\n")
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_command_bench_runs(tmp_path):
    make_command_run(tmp_path, "model", "tt", 1000, 1025)
    make_command_run(tmp_path, "model", "ss", 1000, 1040)
    assert bench_times(tmp_path) == {"model": [40.0, 25.0]}


def test_command_run_without_its_log_fails(tmp_path):
    make_command_run(tmp_path, "model", "tt", 1000, 1025)
    (tmp_path / "model" / "tt" / "command.log").unlink()
    with pytest.raises(ValueError):
        bench_times(tmp_path)


def test_known_times_summed_by_bench(tmp_path):
    make_run(tmp_path, "dc", "tt", 1000, 1030)
    make_run(tmp_path, "dc", "ss", 2000, 2090)
    make_run(tmp_path, "wake", "tt", 1000, 1600)
    times = bench_times(tmp_path)
    assert times == {"dc": [90.0, 30.0], "wake": [600.0]}


def test_table_lists_the_longest_bench_first(tmp_path):
    make_run(tmp_path, "dc", "tt", 1000, 1030)
    make_run(tmp_path, "wake", "tt", 1000, 1600)
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    rows = [l for l in out.stdout.splitlines() if l.startswith("| ") and "---" not in l][1:]
    assert rows[0] == "| wake | 1 | 10.0 | 600 s |"
    assert rows[1] == "| dc | 1 | 0.5 | 30 s |"
    assert rows[2] == "| all | 2 | 10.5 | |"
    # the same runs made in the other order give the same table
    other = tmp_path / "other"
    make_run(other, "wake", "tt", 5000, 5600)
    make_run(other, "dc", "tt", 5000, 5030)
    again = subprocess.run([sys.executable, str(SCRIPT), str(other)], capture_output=True, text=True)
    assert again.stdout == out.stdout


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "dc", "tt", 1000, 1030)
    (tmp_path / "dc" / "tt" / "run.log").unlink()
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0 and "run.log" in out.stderr


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "dc", "tt", 1030, 1000)
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0 and "older" in out.stderr


def test_empty_or_missing_folder_fails(tmp_path):
    for target in (tmp_path, tmp_path / "absent"):
        out = subprocess.run([sys.executable, str(SCRIPT), str(target)], capture_output=True, text=True)
        assert out.returncode != 0


def test_table_in_units_of_w(tmp_path):
    make_run(tmp_path, "wake", "tt", 1000, 2020)
    make_run(tmp_path, "dc", "tt", 1000, 1102)
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "17"], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    rows = [l for l in out.stdout.splitlines() if l.startswith("| ") and "---" not in l]
    assert rows[0] == "| Bench | Runs | CPU-minutes | W | Longest run |"
    assert rows[1] == "| wake | 1 | 17.0 | 1.00 | 1020 s |"
    assert rows[2] == "| dc | 1 | 1.7 | 0.10 | 102 s |"
    assert rows[3] == "| all | 2 | 18.7 | 1.10 | |"


@pytest.mark.parametrize("w", ["0", "-3", "seventeen"])
def test_bad_w_fails(tmp_path, w):
    make_run(tmp_path, "wake", "tt", 1000, 2020)
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), w], capture_output=True, text=True)
    assert out.returncode != 0
