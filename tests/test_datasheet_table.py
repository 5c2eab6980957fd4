import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet_table.py"
sys.path.insert(0, str(ROOT / "scripts"))
from datasheet_table import CHARACTERISTICS, CORNERS, SKEW_CORNERS, VCCD_CASES  # noqa: E402


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    log.write_text((log.read_text() if log.exists() else "") + text)


def fake_dips(tmp_path, dips=None):
    """A records folder whose dip cases print 1.0 unless given."""
    records = tmp_path / "build/records"
    dips = dips or {}
    for corner in CORNERS + SKEW_CORNERS:
        for level in ("15", "12"):
            for value in dips.get((corner, level), [1.0]):
                write(records / "dip/spec/dip" / corner, f"dip_err_pct_{level} = {value}\n")
    return records


def fake_skew(tmp_path, skew_pd=None, margins=None):
    """Skew corners in which every figure is 1.0 unless given."""
    skew = tmp_path / "build/signoff/oribias_skew/spec"
    for corner in SKEW_CORNERS:
        write(skew / "dc" / corner, "iout_ua = 19.0\niout_ua = 21.0\n")
        write(skew / "ramp" / f"{corner}_tramp_0.0001", "ready_err_pct = 0.5\n")
        write(skew / "ramp" / f"{corner}_tramp_1e-06", "ready_err_pct = 0.25\n")
        for value in (margins or {}).get(corner, [80.0]):
            write(skew / "loop" / corner, f"pm_deg = {value}\n")
        for case in VCCD_CASES:
            write(skew / "pd" / f"{corner}_{case}", f"idd_na = {(skew_pd or {}).get((corner, case), 1.0)}\n")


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
    fake_codes(spec)
    return tmp_path


def fake_codes(spec, currents=None):
    """Ratio logs with 5 uA x (code + 1) on every output unless given."""
    for corner in CORNERS:
        text = ""
        for code in range(8):
            for value in (currents or {}).get((corner, code), [5.0 * (code + 1)] * 4):
                text += f"i{code}_ua = {value}\n"
        path = spec / "ratio" / corner
        path.mkdir(parents=True, exist_ok=True)
        (path / "run.log").write_text(text)


def output_row(stdout, parameter):
    lines = stdout.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 7]]


def test_min_typ_max_known_answer(tmp_path):
    run = fake_run(tmp_path, {"tt": [19.0, 21.0, 20.0, 20.0], "ss": [18.5, 18.6, 18.7, 18.8],
                              "ff": [22.5, 22.0, 22.1, 22.2]})
    fake_skew(run)
    out = subprocess.run([sys.executable, str(SCRIPT), str(run), "2026-12-25", "abc1234"],
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    conditions, low, typical, high, unit, _ = output_row(out.stdout, "Output current")
    assert (low, typical, high, unit) == ("18.50", "20.00", "22.50", "uA")


def test_extremes_found_in_either_order(tmp_path):
    run = fake_run(tmp_path, {"tt": [20.0] * 4, "ss": [25.0, 20.0, 20.0, 20.0], "ff": [20.0, 20.0, 20.0, 15.0]})
    fake_skew(run)
    out = subprocess.run([sys.executable, str(SCRIPT), str(run), "d", "c"], capture_output=True, text=True)
    _, low, _, high, _, _ = output_row(out.stdout, "Output current")
    assert (low, high) == ("15.00", "25.00")


def test_missing_figure_fails(tmp_path):
    run = fake_run(tmp_path, {"tt": [20.0] * 4, "ss": [20.0] * 4, "ff": [20.0] * 4})
    fake_skew(run)
    (run / "build/signoff/oribias/spec/noise/ss/run.log").write_text("noise: reference not running\n")
    out = subprocess.run([sys.executable, str(SCRIPT), str(run), "d", "c"], capture_output=True, text=True)
    assert out.returncode != 0


def skew_row(stdout, parameter):
    lines = stdout.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 6]]


def run_script(run):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "d", "c"], capture_output=True, text=True)


def full_run(tmp_path, **skew):
    run = fake_run(tmp_path, {"tt": [20.0] * 4, "ss": [20.0] * 4, "ff": [20.0] * 4})
    fake_skew(run, **skew)
    return run


def run_dips(records):
    return subprocess.run([sys.executable, str(SCRIPT), "dips", str(records), "d", "c"], capture_output=True,
                          text=True)


def test_dip_worst_in_either_order(tmp_path):
    records = fake_dips(tmp_path, {("tt", "12"): [2.5, 0.1], ("ss", "12"): [0.1, 11.0], ("fs_cold", "15"): [0.4, 0.7]})
    out = run_dips(records)
    assert out.returncode == 0, out.stderr
    assert skew_row(out.stdout, "tt")[:2] == ["1.00", "2.50"]
    assert skew_row(out.stdout, "ss")[:2] == ["1.00", "11.00"]
    assert skew_row(out.stdout, "fs_cold")[:2] == ["0.70", "1.00"]


def test_skew_power_down_takes_worst_supply_case(tmp_path):
    run = full_run(tmp_path, skew_pd={("fs_hot", "vccd_0"): 4.8, ("fs_hot", "vccd_1.98"): 2.0,
                                      ("sf_cold", "vccd_1.62"): 9.5})
    out = run_script(run)
    assert out.returncode == 0, out.stderr
    cells = skew_row(out.stdout, "Power-down VDDA current, worst VCCD case")
    assert cells == ["1.0", "4.8", "9.5", "1.0", "nA"]


def test_skew_phase_margin_takes_least(tmp_path):
    run = full_run(tmp_path, margins={"sf_hot": [82.0, 61.5], "fs_cold": [59.0, 90.0]})
    out = run_script(run)
    cells = skew_row(out.stdout, "Reference loop phase margin")
    assert cells == ["61.5", "80.0", "80.0", "59.0", "deg"]


def test_missing_dip_figure_fails(tmp_path):
    records = fake_dips(tmp_path)
    log = records / "dip/spec/dip/sf_cold/run.log"
    log.write_text(log.read_text().replace("dip_err_pct_12 = 1.0\n", ""))
    assert run_dips(records).returncode != 0


def test_garbled_dip_figure_fails(tmp_path):
    records = fake_dips(tmp_path)
    log = records / "dip/spec/dip/ss/run.log"
    log.write_text(log.read_text().replace("dip_err_pct_15 = 1.0", "dip_err_pct_15 = 1.0.3"))
    assert run_dips(records).returncode != 0


def code_row(stdout, code):
    lines = stdout.splitlines()
    start = lines.index("   * - Code") + 5
    start = lines.index(f"   * - {code}", start)
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 5]]


def test_code_table_known_answer(tmp_path):
    run = full_run(tmp_path)
    fake_codes(tmp_path / "build/signoff/oribias/spec",
               {("ss", 0): [4.81, 4.80, 4.82, 4.79], ("ff", 7): [39.7, 39.72, 39.71, 39.7]})
    out = run_script(run)
    assert out.returncode == 0, out.stderr
    assert code_row(out.stdout, 0) == ["5", "5.00", "4.79 to 4.82", "5.00"]
    assert code_row(out.stdout, 7) == ["40", "40.00", "40.00", "39.70 to 39.72"]
    assert code_row(out.stdout, 3) == ["20", "20.00", "20.00", "20.00"]


def test_code_table_needs_every_output(tmp_path):
    run = full_run(tmp_path)
    fake_codes(tmp_path / "build/signoff/oribias/spec", {("tt", 5): [30.0, 30.0, 30.0]})
    assert run_script(run).returncode != 0
