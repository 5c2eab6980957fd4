import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "restart.py"
CASES = ROOT / "tests" / "cases" / "restart"


def run_in(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, capture_output=True, text=True)


def copy_case(tmp_path):
    shutil.copy(CASES / "wake_raw.txt", tmp_path / "wake.raw")
    shutil.copy(CASES / "run.sp", tmp_path / "run.sp")
    return tmp_path


def test_last_point_becomes_nodesets(tmp_path):
    result = run_in(copy_case(tmp_path))
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "static.sp").read_text()
    assert ".nodeset v(a) = 0.25" in text
    assert ".nodeset v(xdut.xseq.x_1_.a_27_47#) = 1.8" in text
    # first point, device-internal node and currents are left out
    assert "= 1\n" not in text
    assert "m.xdut" not in text
    assert "vdda" not in text
    assert ".param wake=0" in text and ".param wake=1" not in text
    assert ".control" not in text and "tran 1n" not in text
    assert text.rstrip().endswith(".end")


def test_missing_raw_fails(tmp_path):
    copy_case(tmp_path)
    (tmp_path / "wake.raw").unlink()
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "wake.raw" in result.stderr


def test_short_value_block_fails(tmp_path):
    copy_case(tmp_path)
    raw = tmp_path / "wake.raw"
    raw.write_text(raw.read_text().rsplit("\n", 3)[0] + "\n")
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "expected 12 values" in result.stderr


def test_garbled_header_fails(tmp_path):
    copy_case(tmp_path)
    raw = tmp_path / "wake.raw"
    raw.write_text(raw.read_text().replace("No. Points: 2", "Points two"))
    assert run_in(tmp_path).returncode != 0


def test_deck_without_wake_parameter_fails(tmp_path):
    copy_case(tmp_path)
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace(".param wake=1\n", ""))
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "wake=1" in result.stderr


def test_two_decks_fail(tmp_path):
    copy_case(tmp_path)
    shutil.copy(CASES / "run.sp", tmp_path / "other.sp")
    assert run_in(tmp_path).returncode != 0
