import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# WAVEFORMS

def wake_waveform(t_pd=1e-6, t_ok=1.5e-6, lag=0.0, tau=0.4e-6, final=20e-6, supply=1.8, step=5e-9, end=8e-6):
    times = [k * step for k in range(int(end / step) + 1)]
    pd = [supply if t < t_pd else 0.0 for t in times]
    ok = [supply if t >= t_ok else 0.0 for t in times]
    start = t_ok + lag
    current = [final * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in times]
    return times, pd, ok, current


def test_wake_timing_known_answer():
    times, pd, ok, current = wake_waveform()
    t_start, lag, tau = model_fit.wake_timing(times, pd, ok, current, 1.8)
    assert t_start == pytest.approx(0.5e-6, rel=0.02)
    assert lag == pytest.approx(0.0, abs=0.02e-6)
    assert tau == pytest.approx(0.4e-6, rel=0.02)


def test_wake_timing_lag_and_longer_constant():
    times, pd, ok, current = wake_waveform(lag=0.6e-6, tau=0.8e-6, end=12e-6)
    t_start, lag, tau = model_fit.wake_timing(times, pd, ok, current, 1.8)
    assert t_start == pytest.approx(0.5e-6, rel=0.02)
    assert lag == pytest.approx(0.6e-6, rel=0.03)
    assert tau == pytest.approx(0.8e-6, rel=0.02)


def test_wake_timing_swapped_edges_fail():
    times, pd, ok, current = wake_waveform()
    with pytest.raises(FitError):
        model_fit.wake_timing(times, ok, pd, current, 1.8)


def test_wake_timing_unsettled_output_fails():
    times, pd, ok, current = wake_waveform(tau=3e-6)
    with pytest.raises(FitError):
        model_fit.wake_timing(times, pd, ok, current, 1.8)


def test_crossing_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert model_fit.crossing(times, values, 0.5, rising=True) == pytest.approx(0.5)
    assert model_fit.crossing(times, values, 0.5, rising=False) == pytest.approx(2.5)


def test_read_columns():
    text = " time v(a) i(b)\n 0 1 2\n 1e-9 3 4\n"
    columns = model_fit.read_columns(text)
    assert columns["time"] == [0.0, 1e-9]
    assert columns["i(b)"] == [2.0, 4.0]


@pytest.mark.parametrize("text", [
    "", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 2 3\n", " time v(a)\n 0 1\n 1 nan?\n"])
def test_read_columns_garbled(text):
    with pytest.raises(FitError):
        model_fit.read_columns(text)


# STATIC FIT

KNOWN = {"i0_a": 19.5e-6, "a1_per_k": -1.6e-3, "a2_per_k2": 4e-7, "s_per_v": 0.03}


def known_points(params=KNOWN):
    return {(t, v): model_fit.model_current(params, t, v) for t in (-40.0, 27.0, 85.0) for v in (1.62, 1.98)}


def test_fit_known_answer():
    fitted = model_fit.fit_static(known_points())
    for key, value in KNOWN.items():
        assert fitted[key] == pytest.approx(value, rel=1e-9)


def test_fit_sign_of_supply_term():
    params = dict(KNOWN, s_per_v=-0.03)
    assert model_fit.fit_static(known_points(params))["s_per_v"] == pytest.approx(-0.03, rel=1e-9)


def test_fit_needs_six_points():
    points = known_points()
    del points[(85.0, 1.98)]
    with pytest.raises(FitError):
        model_fit.fit_static(points)


def test_fit_needs_supplies_about_nominal():
    points = {(t, v + 0.1): i for (t, v), i in known_points().items()}
    with pytest.raises(FitError):
        model_fit.fit_static(points)


def test_model_current_at_nominal():
    assert model_fit.model_current(KNOWN, 27.0, 1.8) == pytest.approx(19.5e-6)
    assert model_fit.model_current(KNOWN, 85.0, 1.8) == pytest.approx(19.5e-6 * (1 - 1.6e-3 * 58 + 4e-7 * 58 ** 2))


# OUTPUT SETTINGS

def test_group_lines_known_answer():
    assert model_fit.group_lines(3, 1) == {"u": False, "1": False, "2": False, "4": True}
    assert model_fit.group_lines(4, 1) == {"u": False, "1": True, "2": True, "4": False}
    assert model_fit.group_lines(7, 0) == {"u": True, "1": True, "2": True, "4": True}


def test_output_scale():
    assert [model_fit.output_scale(code, 1) for code in range(8)] == [
        0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
    assert model_fit.output_scale(6, 0) == 0.0


@pytest.mark.parametrize("code,oe", [(8, 1), (-1, 1), (3, 2), (None, 1)])
def test_output_setting_refused(code, oe):
    with pytest.raises(FitError):
        model_fit.output_scale(code, oe)


# WORST ERROR

def test_worst_error_both_orders():
    low = ("low", 19.0e-6, 20.0e-6)     # 5% under
    high = ("high", 20.4e-6, 20.0e-6)   # 2% over
    assert model_fit.worst_error([low, high]) == (pytest.approx(5.0), "low")
    assert model_fit.worst_error([high, low]) == (pytest.approx(5.0), "low")
    assert model_fit.worst_error([("over", 21e-6, 20e-6), ("under", 19.5e-6, 20e-6)])[1] == "over"


def test_worst_error_rejects_dead_transistors():
    with pytest.raises(FitError):
        model_fit.worst_error([("dead", 20e-6, 0.0)])
    with pytest.raises(FitError):
        model_fit.worst_error([])


# PARAMETER FILE

def test_params_round_trip(tmp_path):
    params = dict(KNOWN, t_start_ns=545.0, t_lag_ns=480.0, tau_ns=349.0)
    path = tmp_path / "params.txt"
    model_fit.write_params(path, "tt", params)
    assert model_fit.read_params(path, "tt") == pytest.approx(params)


@pytest.mark.parametrize("name,corner", [
    ("absent.txt", "tt"), ("params_garbled.txt", "tt"), ("params_short.txt", "tt"), ("params_tt.txt", "ss")])
def test_params_refused(name, corner):
    with pytest.raises(FitError):
        model_fit.read_params(CASES / name, corner)


@pytest.mark.parametrize("old,new", [("tau_ns 349", "tau_ns -349"), ("t_lag_ns 480", "t_lag_ns -1")])
def test_params_negative_time_refused(tmp_path, old, new):
    path = tmp_path / "params.txt"
    path.write_text((CASES / "params_tt.txt").read_text().replace(old, new))
    with pytest.raises(FitError):
        model_fit.read_params(path, "tt")


# THE MODEL ITSELF

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    sources = ["rtl/oribias_seq.sv", "model/oribias_core_model.sv", "model/oribias_model.sv", "benches/model_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image)] + [str(ROOT / s) for s in sources],
                   check=True)
    return image


def run_model(image, params, corner, temperature=85.0, supply=1.98, settings=()):
    return subprocess.run(["vvp", "-n", str(image), f"+oribias_params={params}", f"+oribias_corner={corner}",
                           f"+temp_c={temperature}", f"+vdda={supply}", "+rst_ns=300", "+en_ns=1023.7",
                           "+end_ns=30000", *settings], capture_output=True, text=True)


def test_model_follows_its_equation(model_image):
    result = run_model(model_image, CASES / "params_tt.txt", "tt")
    assert result.returncode == 0, result.stdout + result.stderr
    end = [float(v) for v in next(l for l in result.stdout.splitlines() if l.startswith("end_a")).split()[2:]]
    expected = 1.95e-5 * (1 - 1.6e-3 * 58 + 2e-8 * 58 ** 2) * (1 + 0.033 * 0.18)
    assert end == pytest.approx([expected] * 4, rel=1e-4)


def test_model_output_settings(model_image):
    result = run_model(model_image, CASES / "params_tt.txt", "tt", settings=["+code1=0", "+code2=7", "+oe4=0"])
    assert result.returncode == 0, result.stdout + result.stderr
    end = [float(v) for v in next(l for l in result.stdout.splitlines() if l.startswith("end_a")).split()[2:]]
    code3 = 1.95e-5 * (1 - 1.6e-3 * 58 + 2e-8 * 58 ** 2) * (1 + 0.033 * 0.18)
    assert end == pytest.approx([code3 / 4, 2 * code3, code3, 0.0], rel=1e-4)


@pytest.mark.parametrize("setting", ["+code2=8", "+oe3=2"])
def test_model_refuses_bad_settings(model_image, setting):
    result = run_model(model_image, CASES / "params_tt.txt", "tt", settings=[setting])
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_model_ready_time(model_image):
    result = run_model(model_image, CASES / "params_tt.txt", "tt")
    ready = float(next(l for l in result.stdout.splitlines() if l.startswith("ready_ns")).split()[2])
    # en is seen at 1150 ns and pd falls at 1250 ns. bias_ok rises 545 ns later, at 1795 ns,
    # and is seen at 1950 ns. The bypass count ends at 4450 ns and the
    # settle count at 4950 ns.
    assert ready == pytest.approx(4950.0)


@pytest.mark.parametrize("name,corner", [
    ("absent.txt", "tt"), ("params_garbled.txt", "tt"), ("params_short.txt", "tt"), ("params_tt.txt", "ss")])
def test_model_refuses_bad_parameters(model_image, name, corner):
    result = run_model(model_image, CASES / name, corner)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


# GROUP DRIVE OF THE MODEL BENCH

@pytest.fixture(scope="module")
def bench():
    import model
    return model


def source_levels(text):
    return {fields[0]: float(fields[3]) for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("voff")}


def test_group_sources_known_answer(bench):
    levels = source_levels(bench.group_sources((0, 3, 7, 4), 1.8))
    assert len(levels) == 16
    assert [levels[f"voff1_{x}"] for x in "u124"] == [0.0, 1.8, 1.8, 1.8]
    assert [levels[f"voff2_{x}"] for x in "u124"] == [0.0, 0.0, 0.0, 1.8]
    assert [levels[f"voff3_{x}"] for x in "u124"] == [0.0, 0.0, 0.0, 0.0]
    assert [levels[f"voff4_{x}"] for x in "u124"] == [0.0, 1.8, 1.8, 0.0]


def test_group_sources_need_four_codes(bench):
    with pytest.raises(FitError):
        bench.group_sources((3, 3, 3), 1.8)
    with pytest.raises(FitError):
        bench.group_sources((3, 3, 3, 9), 1.8)


def write_drive(folder, drive):
    (folder / "benches").mkdir()
    (folder / "benches" / "core_drive.spice").write_text(drive)
    (folder / "benches" / "core_wake.spice").write_text(".param wake=1\n")


def test_macro_drive_takes_its_own_group_sources(bench, tmp_path, monkeypatch):
    lines = [f"boff{k}_{x} off{k}_{x}_src 0 v={{1-oe}}*v(vccd)" for k in range(1, 5) for x in "u124"]
    write_drive(tmp_path, "xcore core\n" + "\n".join(lines) + "\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    text = bench.macro_drive({"vccd": 1.8}, (7, 0, 3, 3))
    assert "boff" not in text and "xcore core" in text
    assert text.count(".param wake=1") == 1
    levels = source_levels(text)
    assert [levels[f"voff1_{x}"] for x in "u124"] == [0.0, 0.0, 0.0, 0.0]
    assert [levels[f"voff2_{x}"] for x in "u124"] == [0.0, 1.8, 1.8, 1.8]


def test_macro_drive_needs_sixteen_group_sources(bench, tmp_path, monkeypatch):
    lines = [f"boff{k}_{x} off{k}_{x}_src 0 v=0" for k in range(1, 5) for x in "u12"]
    write_drive(tmp_path, "\n".join(lines) + "\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(FitError):
        bench.macro_drive({"vccd": 1.8}, (3, 3, 3, 3))


def test_macro_drive_of_the_static_benches(bench):
    text = bench.macro_drive({"vccd": 1.8}, (3, 3, 3, 3))
    assert "oribias_core" in text and "boff" not in text
    assert len(source_levels(text)) == 16
