import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loopbreak.py"
CASES = ROOT / "tests" / "cases" / "loopbreak"


def run_in(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, capture_output=True, text=True)


def test_hierarchical_core_moves_the_gate_inside_its_cell(tmp_path):
    shutil.copy(CASES / "hier_static.sp", tmp_path / "static.sp")
    shutil.copy(CASES / "hier_cells.spice", tmp_path / "cells.spice")
    result = run_in(tmp_path)
    assert result.returncode == 0, result.stderr
    cells = (tmp_path / "cells.spice").read_text().splitlines()
    assert any(l.startswith("XM2 vp a_loop vb VSS") for l in cells)
    # the source sits inside oribias_ref, from the local gate net, before its .ends
    ends = cells.index(".ends")
    assert cells[ends - 1] == "vloop a_loop ag dc 0 ac 1"
    # M1 (drain on a), M3 (gate on vp) and the mirror are left alone
    assert any(l.startswith("XM1 a vb VSS VSS") for l in cells)
    assert any(l.startswith("XM3 vp vp VDDA") for l in cells)
    assert "a_loop" not in (tmp_path / "static.sp").read_text()


def test_two_fingers_share_one_source(tmp_path):
    shutil.copy(CASES / "flat_two.sp", tmp_path / "static.sp")
    result = run_in(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "2 device gate(s)" in result.stdout
    text = (tmp_path / "static.sp").read_text()
    assert "X0 vp a_loop vb VSS" in text and "X1 vb a_loop vp VSS" in text
    # gate on vb, or drain on a: left alone
    assert "X6 vp vb a VSS" in text
    assert "X3 a vb VSS VSS" in text
    assert "X5 a a VSS VSS" in text
    assert text.count("vloop a_loop a dc 0 ac 1") == 1


def test_no_such_device_fails(tmp_path):
    shutil.copy(CASES / "flat_none.sp", tmp_path / "static.sp")
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "no MOS device" in result.stderr


def test_missing_deck_fails(tmp_path):
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "static.sp" in result.stderr


def test_missing_core_fails(tmp_path):
    text = (CASES / "flat_two.sp").read_text().replace("oribias_core", "other_core")
    (tmp_path / "static.sp").write_text(text)
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "oribias_core" in result.stderr


def test_garbled_instance_fails(tmp_path):
    text = (CASES / "hier_static.sp").read_text().replace("xref vbn_raw vp vb a a pd_a VDDA VSS oribias_ref",
                                                       "xref vbn_raw vp oribias_ref")
    (tmp_path / "static.sp").write_text(text)
    shutil.copy(CASES / "hier_cells.spice", tmp_path / "cells.spice")
    result = run_in(tmp_path)
    assert result.returncode != 0
