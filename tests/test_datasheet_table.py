import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_table.py"
sys.path.insert(0, str(ROOT / "scripts"))
from datasheet_table import CHARACTERISTICS  # noqa: E402


def fake_run(tmp_path, iout):
    """A spec folder in which every bench prints 1.0 under each name, except dc's iout_ua."""
    spec = tmp_path / "build/signoff/oribias/spec"
    for _, _, bench, name, _, _, folders, _ in CHARACTERISTICS:
        for folder in folders:
            path = spec / bench / folder
            path.mkdir(parents=True, exist_ok=True)
            log = path / ("command.log" if bench == "model" else "run.log")
            text = log.read_text() if log.exists() else ""
            if (bench, name) == ("dc", "iout_ua"):
                text += "".join(f"iout_ua = {v}\n" for v in iout[folder])
            else:
                text += f"{name} = 1.0\n"
            log.write_text(text)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nmismatch,tt,0.33,%,x\n")
    return tmp_path


def output_row(stdout, parameter):
    lines = stdout.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 7]]


def test_min_typ_max_known_answer(tmp_path):
    run = fake_run(tmp_path, {"tt": [19.0, 21.0, 20.0, 20.0], "ss": [18.5, 18.6, 18.7, 18.8],
                              "ff": [22.5, 22.0, 22.1, 22.2]})
    out = subprocess.run([sys.executable, str(SCRIPT), str(run), "2026-12-25", "abc1234"],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    conditions, low, typical, high, unit, _ = output_row(out.stdout, "Output current")
    assert (low, typical, high, unit) == ("18.50", "20.00", "22.50", "uA")


def test_extremes_found_in_either_order(tmp_path):
    run = fake_run(tmp_path, {"tt": [20.0] * 4, "ss": [25.0, 20.0, 20.0, 20.0], "ff": [20.0, 20.0, 20.0, 15.0]})
    out = subprocess.run([sys.executable, str(SCRIPT), str(run), "d", "c"], capture_output=True, text=True)
    _, low, _, high, _, _ = output_row(out.stdout, "Output current")
    assert (low, high) == ("15.00", "25.00")


def test_missing_figure_fails(tmp_path):
    run = fake_run(tmp_path, {"tt": [20.0] * 4, "ss": [20.0] * 4, "ff": [20.0] * 4})
    (run / "build/signoff/oribias/spec/noise/ss/run.log").write_text("noise: reference not running\n")
    out = subprocess.run([sys.executable, str(SCRIPT), str(run), "d", "c"], capture_output=True, text=True)
    assert out.returncode != 0
