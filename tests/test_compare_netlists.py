import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "compare_netlists.py"
sys.path.insert(0, str(ROOT / "scripts"))
from compare_netlists import compare  # noqa: E402

MIRROR = """** sch_path: /x/oribias_mirror.sch
.subckt oribias_mirror iout vbn vbc VSS
*.PININFO iout:B vbn:I vbc:I VSS:B
XMC iout vbc mid VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XMB mid vbn VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
C_est mid VSS 2f m=1
.ends
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def check(tmp_path, new_text):
    old = write(tmp_path, "old.spice", MIRROR)
    new = write(tmp_path, "new.spice", new_text)
    return compare(old, new, "oribias_mirror")


def test_identical_netlists_match(tmp_path):
    problems, renamed, devices, nets = check(tmp_path, MIRROR)
    assert problems == [] and renamed == []
    assert (devices, nets) == (3, 5)


def test_renamed_inner_net_and_reordered_lines_match(tmp_path):
    lines = MIRROR.replace(" mid ", " net1 ").splitlines()
    swapped = lines[:3] + lines[5:7] + lines[3:5] + lines[7:]
    problems, renamed, _, _ = check(tmp_path, "\n".join(swapped) + "\n")
    assert problems == []
    assert renamed == [("mid", "net1")]


def test_moved_connection_is_caught(tmp_path):
    problems, _, _, _ = check(tmp_path, MIRROR.replace("C_est mid VSS", "C_est iout VSS"))
    assert any("nets mid and iout merge" in p for p in problems)


def test_merged_inner_nets_are_caught(tmp_path):
    text = MIRROR.replace("XMB mid vbn", "XMB net1 vbn").replace("C_est mid", "C_est net2")
    problems, _, _, _ = check(tmp_path, text)
    assert any("maps to" in p for p in problems)


def test_changed_parameter_is_caught(tmp_path):
    problems, _, _, _ = check(tmp_path, MIRROR.replace("L=8 W=40", "L=4 W=40"))
    assert problems == ["XMB: model or parameters differ"]


def test_port_order_is_caught(tmp_path):
    problems, _, _, _ = check(tmp_path, MIRROR.replace("iout vbn vbc VSS\n", "iout vbc vbn VSS\n"))
    assert any("port order" in p for p in problems)


def test_port_renamed_inside_is_caught(tmp_path):
    text = MIRROR.replace("XMC iout vbc", "XMC net9 vbc")
    problems, _, _, _ = check(tmp_path, text)
    assert any("port iout" in p for p in problems)


def test_missing_device_is_caught(tmp_path):
    text = "\n".join(l for l in MIRROR.splitlines() if not l.startswith("C_est")) + "\n"
    problems, _, _, _ = check(tmp_path, text)
    assert problems == ["device C_est is in one netlist only"]


def test_command_line_exit_status(tmp_path):
    old = write(tmp_path, "old.spice", MIRROR)
    bad = write(tmp_path, "bad.spice", MIRROR.replace("L=8 W=40", "L=4 W=40"))
    same = subprocess.run([sys.executable, str(SCRIPT), str(old), str(old), "oribias_mirror"],
                          capture_output=True, text=True)
    assert same.returncode == 0 and "same circuit" in same.stdout
    differ = subprocess.run([sys.executable, str(SCRIPT), str(old), str(bad), "oribias_mirror"],
                            capture_output=True, text=True)
    assert differ.returncode == 1 and "DIFFERENT" in differ.stdout
