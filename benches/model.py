"""Model bench: fits the real-number model to the drawn core at one corner and compares it
with the transistors of the whole circuit at codes 0, 3 and 7.

Runs from the project's root under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST (the
core, extracted from its layout), SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and
SIGNOFF_VCCD. Prints err_pct, ready_model_us and ready_transistor_us.
"""
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = pathlib.Path.cwd()

FIT_TEMPS = (-40.0, 27.0, 85.0)
FIT_SUPPLIES = (1.62, 1.98)
# -10 and 55 C lie between the fit's temperatures and take no part in it
CHECK_TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)

# Output codes, every output enabled. The fit runs at code 3. The comparison turns
# CHECK_CODES by one output at each point, so that every output meets codes 0, 3 and 7.
FIT_CODES = (3, 3, 3, 3)
CHECK_CODES = (0, 3, 7, 3)

# Reset and en of the whole-circuit wake. en is off the clock's grid (edges at 50 ns + k 100 ns).
# The operating point at t = 0 has the core running, because the sequencer's outputs start
# low; reset puts it in power-down within 0.2 us, and en comes 2.8 us after that.
RST_NS = 300.0
EN_NS = 3023.7
WAKE_END_NS = 10000.0
MODEL_END_NS = 40000.0

SIMULATOR_TIMEOUT = 600


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in
                ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "VCCD")}
    except KeyError as missing:
        sys.exit(f"model: {missing} is not set; run this bench under signoff")


# DECKS

COMMON = """\
.include {header}
.include {netlist}
.include {root}/build/xschem/oribias_ls.spice
.include {root}/build/xschem/oribias_lsdn.spice
.include {root}/build/seq/stdcells.spice
.param loadnoise=1
.include {root}/benches/lna_loads.spice
* The header's .temp names the corner's temperature. The last .temp line is the one that
* counts, so this one sets the point's.
.temp {temp}
vdda vdda 0 {vdda}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0
"""

# The drawn core alone, its VDDA-domain inputs from kit buffers on VDDA, as in the core's
# own bench. ok_a drives the down shifter, as in the macro.
CORE_SOURCES = """\
.param wake=1
vpd pd_src 0 pwl(0 {{{vdda}*wake}} 1u {{{vdda}*wake}} 1.001u 0)
vpdb pdb_src 0 pwl(0 {{{vdda}*(1-wake)}} 1u {{{vdda}*(1-wake)}} 1.001u {vdda})
vbyp byp_src 0 pwl(0 {{{vdda}*wake}} {byp_off} {{{vdda}*wake}} {byp_off_edge} 0)
vbypb bypb_src 0 pwl(0 {{{vdda}*(1-wake)}} {byp_off} {{{vdda}*(1-wake)}} {byp_off_edge} {vdda})
xbuf_pd pd_src 0 0 vdda vdda pd_a sky130_fd_sc_hd__buf_1
xbuf_pdb pdb_src 0 0 vdda vdda pd_ab sky130_fd_sc_hd__buf_1
xbuf_byp byp_src 0 0 vdda vdda byp_a sky130_fd_sc_hd__buf_1
xbuf_bypb bypb_src 0 0 vdda vdda byp_ab sky130_fd_sc_hd__buf_1
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a vdda 0 vss_su
+ off1_u_a off1_1_a off1_2_a off1_4_a off2_u_a off2_1_a off2_2_a off2_4_a
+ off3_u_a off3_1_a off3_2_a off3_4_a off4_u_a off4_1_a off4_2_a off4_4_a oribias_core
vsu vss_su 0 0
xls_ok ok_a bias_ok vdda vccd 0 oribias_lsdn
"""

LINES = [f"off{k}_{name}" for k in range(1, 5) for name, _ in model_fit.GROUPS]

# Group lines from bench sources through kit buffers and the level shifters, as the
# sequencer's latched lines reach the core in the macro
GROUP_PATH = "".join(f"xbuf_{line} {line}_src 0 0 vccd vccd {line} sky130_fd_sc_hd__buf_1\n"
                     f"xls_{line} {line} {line}_a {line}_b vccd vdda 0 oribias_ls\n"
                     for line in LINES)


def group_sources(codes, vccd):
    """A DC source for each group line, setting output k to codes[k - 1] with oe high."""
    if len(codes) != 4:
        raise FitError(f"four output codes are needed, not {codes!r}")
    text = ""
    for k, code in enumerate(codes, start=1):
        for name, off in model_fit.group_lines(code, 1).items():
            text += f"voff{k}_{name} off{k}_{name}_src 0 {vccd if off else 0}\n"
    return text


# Level shifters and core woken from logic-domain sources, as in the static benches, with
# the group sources of their drive replaced by this bench's own, one code an output.
# The restart script needs the wake's ".param wake=1" in the deck itself, so the two files
# are copied in rather than included.
GROUP_SOURCE = re.compile(r"^boff[1-4]_[u124]\s", re.IGNORECASE)


def core_drive(values, codes):
    return CORE_SOURCES.format(**values) + GROUP_PATH + group_sources(codes, values["vccd"])


def macro_drive(values, codes):
    drive = (ROOT / "benches" / "core_drive.spice").read_text().splitlines()
    kept = [line for line in drive if not GROUP_SOURCE.match(line)]
    if len(drive) - len(kept) != len(LINES):
        raise FitError("benches/core_drive.spice does not hold the sixteen group sources "
                       "boff1_u to boff4_4")
    wake = (ROOT / "benches" / "core_wake.spice").read_text()
    return "\n".join(kept) + "\n" + wake + group_sources(codes, values["vccd"])


MACRO_DRIVE = macro_drive   # the name under which the records' temperature sweep takes it

STATIC_CONTROL = """\
.control
save all
option interp
set filetype=ascii
tran 1u 8u
write wake.raw
meas tran ok_end find v(ok_a) at=8u
set ok_end = $&ok_end
shell python3 {root}/benches/restart.py
source static.sp
op
let vb = v(xcore.vb)
let ok = v(ok_a)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let i4 = i(vs4)
echo "point $&vb $ok_end $&ok $&i1 $&i2 $&i3 $&i4"
.endc
.end
"""

WAKE_CONTROL = """\
.control
save v(pd_a) v(ok_a) i(vs1) i(vs2) i(vs3) i(vs4)
tran 10n 8u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd_a) v(ok_a) i(vs1) i(vs2) i(vs3) i(vs4)
.endc
.end
"""

# The whole circuit: core, level shifters and the sequencer's RTL in Icarus under d_cosim,
# behind kit buffers, as in the ramp bench. The other three sequencers in the same Icarus
# image are held in reset.
WHOLE = """\
vrst rst_src 0 pwl(0 0 {rst_ns}n 0 {rst_edge}n {vccd})
ven en_src 0 pwl(0 0 {en_ns}n 0 {en_edge}n {vccd})
xbuf_rst rst_src 0 0 vccd vccd rst_n sky130_fd_sc_hd__buf_1
xbuf_en en_src 0 0 vccd vccd en sky130_fd_sc_hd__buf_1
xbuf_pd pd_src 0 0 vccd vccd pd sky130_fd_sc_hd__buf_1
xbuf_byp byp_src 0 0 vccd vccd byp sky130_fd_sc_hd__buf_1
xbuf_ready ready_src 0 0 vccd vccd ready sky130_fd_sc_hd__buf_1
xbuf_ok bias_ok 0 0 vccd vccd ok_sync sky130_fd_sc_hd__buf_1
xls_pd pd pd_a pd_ab vccd vdda 0 oribias_ls
xls_byp byp byp_a byp_ab vccd vdda 0 oribias_ls
xls_ok ok_a bias_ok vdda vccd 0 oribias_lsdn
xcore iout1 iout2 iout3 iout4 pd_a pd_ab byp_a byp_ab ok_a vdda 0 vss_su
+ off1_u_a off1_1_a off1_2_a off1_4_a off2_u_a off2_1_a off2_2_a off2_4_a
+ off3_u_a off3_1_a off3_2_a off3_4_a off4_u_a off4_1_a off4_2_a off4_4_a oribias_core
vsu vss_su 0 0

* Icarus cannot step back in time, so the longest time step stays within d_cosim's delay.
.model to_logic adc_bridge in_low={half} in_high={half}
.model from_logic dac_bridge out_low=0 out_high={vccd} out_undef=0 t_rise=1n t_fall=1n
.model sequencers d_cosim simulation="ivlng" sim_args=["{root}/build/ramp/ramp_seq.vvp"] delay=50n
abridge_in [rst_n en ok_sync zero zero zero zero zero zero zero zero zero]
+ [d_rst d_en d_ok d_rst_off d_en_off d_ok_off
+ d_rst_dip15 d_en_dip15 d_ok_dip15 d_rst_dip12 d_en_dip12 d_ok_dip12] to_logic
aseq [d_rst d_en d_ok d_rst_off d_en_off d_ok_off
+ d_rst_dip15 d_en_dip15 d_ok_dip15 d_rst_dip12 d_en_dip12 d_ok_dip12]
+ [d_pd d_byp d_rdy d_pd_off d_byp_off d_rdy_off
+ d_pd_dip15 d_byp_dip15 d_rdy_dip15 d_pd_dip12 d_byp_dip12 d_rdy_dip12] sequencers
abridge_out [d_pd d_byp d_rdy d_pd_off d_byp_off d_rdy_off
+ d_pd_dip15 d_byp_dip15 d_rdy_dip15 d_pd_dip12 d_byp_dip12 d_rdy_dip12]
+ [pd_src byp_src ready_src pd_off byp_off ready_off
+ pd_dip15 byp_dip15 ready_dip15 pd_dip12 byp_dip12 ready_dip12] from_logic
vzero zero 0 0

.tran 10n {end_ns}n 0 50n
.control
save v(en) v(ready) v(byp) v(bias_ok) i(vs1) i(vs2) i(vs3) i(vs4)
run
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(en) v(ready) v(byp) v(bias_ok) i(vs1) i(vs2) i(vs3) i(vs4)
.endc
.end
"""


def run_spice(folder, title, body):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "point.sp"
    deck.write_text(f"* {title}\n{body}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=SIMULATOR_TIMEOUT)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice failed in {folder} (exit {result.returncode})")
    return result.stdout


def static_point(env, folder, drive, temperature, supply, codes=FIT_CODES):
    """The four outputs at the operating point after a wake, and their mean scaled to code 3."""
    values = dict(header=env["HEADER"], netlist=env["NETLIST"], root=ROOT, temp=temperature,
                  vdda=supply, vccd=env["VCCD"], byp_off="5u", byp_off_edge="5.001u")
    body = COMMON.format(**values) + drive(values, codes) + STATIC_CONTROL.format(**values)
    output = run_spice(folder, f"oribias model bench, operating point at {temperature} C, {supply} V", body)
    lines = [line.split()[1:] for line in output.splitlines() if line.startswith("point ")]
    if len(lines) != 1 or len(lines[0]) != 7:
        raise FitError(f"{folder}: no operating point line in the log")
    vb, ok_end, ok, *currents = (float(field) for field in lines[0])
    if not (0.3 < vb < 0.8 and ok_end > supply / 2 and ok > supply / 2):
        raise FitError(f"{folder}: reference not running (vb {vb:.3f} V, ok_a {ok:.3f} V)")
    scaled = [i / model_fit.output_scale(code, 1) for i, code in zip(currents, codes)]
    return sum(scaled) / 4, currents


def core_wake(env, folder):
    supply = float(env["VDD"])
    values = dict(header=env["HEADER"], netlist=env["NETLIST"], root=ROOT, temp=env["TEMP"],
                  vdda=supply, vccd=env["VCCD"], byp_off="1", byp_off_edge="1.001")
    body = COMMON.format(**values) + core_drive(values, FIT_CODES) + WAKE_CONTROL
    run_spice(folder, "oribias model bench, core wake with the filter bypassed", body)
    columns = model_fit.read_columns((folder / "wake.txt").read_text())
    outputs = [columns[f"i(vs{n})"] for n in range(1, 5)]
    mean = [sum(values) / 4 for values in zip(*outputs)]
    return model_fit.wake_timing(columns["time"], columns["v(pd_a)"], columns["v(ok_a)"], mean, supply)


def whole_wake(env, folder, codes=FIT_CODES):
    """Transistors' ready time after en, in seconds, and the four outputs when ready rises."""
    vccd = float(env["VCCD"])
    values = dict(header=env["HEADER"], netlist=env["NETLIST"], root=ROOT, temp=env["TEMP"],
                  vdda=env["VDD"], vccd=vccd, half=vccd / 2, rst_ns=RST_NS, rst_edge=RST_NS + 1,
                  en_ns=EN_NS, en_edge=EN_NS + 1, end_ns=WAKE_END_NS)
    body = COMMON.format(**values) + GROUP_PATH + group_sources(codes, vccd) + WHOLE.format(**values)
    run_spice(folder, "oribias model bench, whole circuit wake with the sequencer's RTL", body)
    columns = model_fit.read_columns((folder / "whole.txt").read_text())
    times = columns["time"]
    t_en = model_fit.crossing(times, columns["v(en)"], vccd / 2, rising=True)
    t_ready = model_fit.crossing(times, columns["v(ready)"], vccd / 2, rising=True, after=t_en)
    at_ready = []
    for n in range(1, 5):
        current = columns[f"i(vs{n})"]
        k = next(k for k, t in enumerate(times) if t >= t_ready)
        fraction = (t_ready - times[k - 1]) / (times[k] - times[k - 1])
        at_ready.append(current[k - 1] + fraction * (current[k] - current[k - 1]))
    return t_ready - t_en, at_ready


# MODEL IN ICARUS

def compile_model(folder):
    image = folder / "model_tb.vvp"
    sources = [ROOT / "rtl/oribias_seq.sv", ROOT / "model/oribias_core_model.sv",
               ROOT / "model/oribias_model.sv", ROOT / "benches/model_tb.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(image)]
                            + [str(s) for s in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(image, params_path, corner, temperature, supply, codes=FIT_CODES, extra=()):
    """Model's ready time after en in seconds, its outputs at ready and at the end, and the
    lines that +trace_ns asks for (time in ns, ready, four outputs)."""
    settings = [f"+code{k}={code}" for k, code in enumerate(codes, start=1)]
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+oribias_params={params_path}", f"+oribias_corner={corner}",
         f"+temp_c={temperature}", f"+vdda={supply}", f"+rst_ns={RST_NS}", f"+en_ns={EN_NS}",
         f"+end_ns={MODEL_END_NS}", *settings, *extra],
        capture_output=True, text=True, timeout=SIMULATOR_TIMEOUT)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise FitError(f"the model failed at {temperature} C, {supply} V: "
                       f"{(result.stdout + result.stderr).strip()}")
    fields, trace = {}, []
    for line in result.stdout.splitlines():
        if line.startswith("trace "):
            trace.append([float(value) for value in line.split()[1:]])
        elif " = " in line:
            name, text = line.split(" = ", 1)
            fields[name] = [float(value) for value in text.split()]
    if set(fields) != {"ready_ns", "ready_a", "end_a"}:
        raise FitError(f"the model printed {sorted(fields)} at {temperature} C, {supply} V")
    return fields["ready_ns"][0] * 1e-9 - EN_NS * 1e-9, fields["ready_a"], fields["end_a"], trace


# BENCH

def fit(env, run_dir):
    """Fits the model to the drawn core at the corner; returns the parameter file's path."""
    points = {}
    for temperature in FIT_TEMPS:
        for supply in FIT_SUPPLIES:
            folder = run_dir / f"fit_{temperature:g}C_{supply:g}V"
            points[(temperature, supply)], _ = static_point(env, folder, core_drive, temperature, supply)
    params = model_fit.fit_static(points)
    t_start, lag, tau = core_wake(env, run_dir / "wake")
    params["t_start_ns"] = t_start * 1e9
    params["t_lag_ns"] = lag * 1e9
    params["tau_ns"] = tau * 1e9

    params_path = run_dir / "oribias_params.txt"
    model_fit.write_params(params_path, env["CORNER"], params)
    model_fit.read_params(params_path, env["CORNER"])
    print(f"fit at {env['CORNER']}: " + ", ".join(f"{key} {params[key]:.5g}" for key in model_fit.KEYS))
    return params_path


def main():
    env = environment()
    run_dir = pathlib.Path(env["DIR"])
    corner = env["CORNER"]
    corner_temp = float(env["TEMP"])
    corner_vdd = float(env["VDD"])
    params_path = fit(env, run_dir)

    # WHOLE CIRCUIT AGAINST THE MODEL
    image = compile_model(run_dir)
    check_points = [(t, corner_vdd) for t in CHECK_TEMPS]
    check_points += [(corner_temp, v) for v in FIT_SUPPLIES if v != corner_vdd]
    pairs = []
    for point, (temperature, supply) in enumerate(check_points):
        codes = tuple(CHECK_CODES[(k - point) % 4] for k in range(4))
        folder = run_dir / f"check_{temperature:g}C_{supply:g}V"
        _, transistors = static_point(env, folder, macro_drive, temperature, supply, codes)
        _, _, model, _ = run_model(image, params_path, corner, temperature, supply, codes)
        for n, (code, m, t) in enumerate(zip(codes, model, transistors), start=1):
            pairs.append((f"iout{n} at code {code}, {temperature:g} C, {supply:g} V", m, t))
        print(f"{temperature:g} C, {supply:g} V, codes {' '.join(map(str, codes))}: transistors "
              + " ".join(f"{1e6 * t:.4f}" for t in transistors)
              + " uA, model " + " ".join(f"{1e6 * m:.4f}" for m in model) + " uA")

    ready_transistors, at_ready = whole_wake(env, run_dir / "whole", CHECK_CODES)
    ready_model, model_at_ready, _, _ = run_model(image, params_path, corner, corner_temp, corner_vdd,
                                                  CHECK_CODES)
    for n, (code, m, t) in enumerate(zip(CHECK_CODES, model_at_ready, at_ready), start=1):
        pairs.append((f"iout{n} at code {code} when ready rises at {corner_temp:g} C, "
                      f"{corner_vdd:g} V", m, t))
    print(f"when ready rises, codes {' '.join(map(str, CHECK_CODES))}: transistors "
          + " ".join(f"{1e6 * t:.4f}" for t in at_ready)
          + " uA, model " + " ".join(f"{1e6 * m:.4f}" for m in model_at_ready) + " uA")

    error, where = model_fit.worst_error(pairs)
    print(f"largest error: {error:.3f}% ({where})")
    print(f"err_pct = {error:.4f}")
    print(f"ready_transistor_us = {ready_transistors * 1e6:.4f}")
    print(f"ready_model_us = {ready_model * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
