"""Writes the README's tables of results from one sign-off run.

Usage: results_table.py CLONE DATE COMMIT W_MINUTES
CLONE holds build/signoff/oribias, oribias_core and oribias_skew from the run; DATE and
COMMIT name the run, and W_MINUTES is W, the CPU time of one wake run at tt of commit 39f38cf
on the machine of the run, in which the bench times are also given. The tables go to standard output, and README.md carries them as this
script wrote them.
"""
import json
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from bench_times import bench_times, table

ROWS = [
    ("iout", "Each output current at 1.0 V", "12 to 28 uA"),
    ("line", "Output change, VDDA 1.62 to 1.98 V", "at most 3%"),
    ("compliance", "Output change, output 0.4 to 1.6 V", "at most 1%"),
    ("noise", "Output noise at 100 kHz", "at most 6 pA/rtHz"),
    ("settle", "Outputs within 1% after en, every burst", "at most 5 us"),
    ("startup_ramp", "Each output after a 1 us and a 100 us VDDA ramp", "12 to 28 uA"),
    ("startup_off", "Start-up and detector current in steady state", "at most 10 nA"),
    ("stability", "Phase margin of the reference loop", "at least 60 deg"),
    ("pd_current", "VDDA current in power-down, ff, VCCD 0, 1.62, 1.98 V", "at most 100 nA"),
    ("pd_logic", "VCCD current in power-down, ff (stretch)", "none"),
    ("active_current", "VDDA current, outputs excluded, tt", "at most 60 uA"),
    ("function_tt", "Each output when ready rises, whole circuit, tt", "12 to 28 uA"),
    ("function", "Each output when ready rises, whole circuit", "12 to 28 uA"),
    ("mismatch", "Output mismatch, sigma of 30 samples, tt (stretch)", "at most 0.5%"),
    ("ramp_ready", "Outputs at ready against final, VDDA ramp (project row)", "at most 1%"),
    ("startup_mismatch", "Start-up from power-down, 30 mismatch samples, ss and ff (project row)", "every sample"),
    ("release_err", "Outputs at ready against settled, every burst (project row)", "at most 0.25%"),
    ("line_fine", "Output change, VDDA 1.62 to 1.98 V, cascoded legs (project row)", "at most 0.3%"),
    ("pd_margin", "VDDA current in power-down, VCCD 0, 1.62, 1.98 V (project row)", "at most 25 nA"),
    ("settle_margin", "Outputs within 1% after en, every burst (project row)", "at most 3.5 us"),
    ("ratio_err", "Each output at every code against (code + 1)/4 of its code-3 value (project row)", "at most 1%"),
    ("off_current", "Current of an output with oe low (project row)", "at most 1 nA"),
    ("settle_code", "Outputs within 1% after en at codes 0 and 7, ss, one burst (project row)", "at most 5 us"),
    ("noise_code7", "Output noise at 100 kHz at code 7 (project row)", "at most 8.5 pA/rtHz"),
    ("comp_code7", "Output change, output 0.4 to 1.6 V, at code 7 (project row)", "at most 1%"),
    ("ratio_mismatch", "Code 0 against a quarter of code 3, sigma of 30 samples, tt (stretch)", "at most 1%"),
    ("model", "Model against the transistors, -40 to 85 C", "at most 3%"),
    ("logic_bench", "Failures in the sequencer's bench", "none"),
    ("logic_reset", "Unknown sequencer outputs after reset", "none"),
    ("slack_setup", "Setup slack of the routed sequencer, slow and fast", "at least 0 ns"),
    ("slack_hold", "Hold slack of the routed sequencer, slow and fast", "at least 0 ns"),
    ("route", "Routing violations of the sequencer", "none"),
]

SKEW_ROWS = [
    ("iout", "Each output current at 1.0 V", "12 to 28 uA"),
    ("startup_ramp", "Each output after a 1 us and a 100 us VDDA ramp", "12 to 28 uA"),
    ("ramp_ready", "Outputs at ready against final, VDDA ramp", "at most 1%"),
    ("stability", "Phase margin of the reference loop", "at least 60 deg"),
    ("pd_margin", "VDDA current in power-down, VCCD 0, 1.62, 1.98 V", "at most 25 nA"),
    ("ratio_err", "Each output at every code against (code + 1)/4 of its code-3 value", "at most 1%"),
    ("off_current", "Current of an output with oe low", "at most 1 nA"),
]


def row_lines(report, rows):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"]["notes"]
    lines = ["| Row | What | Limit | Worst figure | Status |", "|---|---|---|---|---|"]
    for name, what, limit in rows:
        if name in items:
            item = items[name]
            text = item["text"].split(" [open:")[0]
            status = {"pass": "met", "fail": "missed", "error": "not measured"}[item["status"]]
            if "[open:" in item["text"]:
                status += ", pending"
        else:
            found = [note for note in notes if note.startswith(f"stretch row {name}, ")]
            if len(found) != 1:
                sys.exit(f"results_table: row {name} is neither an item nor a stretch note of the report")
            text = found[0].split(", ", 1)[1]
            status = "stretch, reported"
        lines.append(f"| {name} | {what} | {limit} | {text} | {status} |")
    return lines


def values(spec, bench, corner, name):
    """Every value that a bench printed under name at a corner; a command bench's log is
    command.log."""
    folder = spec / bench / corner
    log = folder / "run.log" if (folder / "run.log").exists() else folder / "command.log"
    found = []
    for line in open(log):
        match = re.match(rf"^{name} = ([-0-9.eE+]+)$", line.strip())
        if match:
            found.append(float(match.group(1)))
    if not found:
        sys.exit(f"results_table: no {name} in the {bench} bench's {corner} log")
    return found


def main():
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    root = pathlib.Path(sys.argv[1])
    run_date, commit = sys.argv[2:4]
    w_minutes = float(sys.argv[4])
    run = root / "build/signoff/oribias"
    report = json.load(open(run / "report.json"))
    spec = run / "spec"

    # RUN
    print(f"Every figure below comes from one run: `bash .ci/run` on a clean clone of commit {commit},")
    print(f"on {run_date}, whose `signoff run signoff/oribias.toml` wrote")
    print(f"`build/signoff/oribias/report.json` and ended SIGNOFF {report['verdict']}. The core")
    print("`oribias_core` is simulated as extracted from its layout; the level shifters and the")
    print("sequencer's kit cells are schematic netlists. The corners are the specification's:")
    print("tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V,")
    print("85 C, low).")
    print()

    # TYPICAL
    iout = values(spec, "dc", "tt", "iout_ua")
    idd = values(spec, "dc", "tt", "idd_ua")
    wake_iout = values(spec, "wake", "tt", "iout_ua")
    settle = values(spec, "wake", "tt", "settle_us")
    ready = values(spec, "wake", "tt", "ready_us")
    release = values(spec, "wake", "tt", "release_err_pct")
    model_err = values(spec, "model", "tt", "err_pct")
    ready_model = values(spec, "model", "tt", "ready_model_us")
    ready_transistor = values(spec, "model", "tt", "ready_transistor_us")
    print("At the typical corner:")
    print()
    print("| Figure | Target or limit | Result |")
    print("|---|---|---|")
    print(f"| Output currents iout1 to iout4 (dc bench) | 20 uA | {', '.join(f'{v:.2f}' for v in iout)} uA |")
    print(f"| Output currents when ready rises (wake bench, burst 1) | 20 uA | {', '.join(f'{v:.2f}' for v in wake_iout[:4])} uA |")
    print(f"| Active analog current | about 40 uA, at most 60 | {idd[0]:.1f} uA |")
    print(f"| Settle time, bursts 1 to 3 | at most 5 us | {', '.join(f'{v:.2f}' for v in settle)} us |")
    print(f"| ready after en, bursts 1 to 3 | | {', '.join(f'{v:.2f}' for v in ready)} us |")
    print(f"| Output error at ready, bursts 1 to 3 | at most 0.25% | {', '.join(f'{v:.3f}' for v in release)} % |")
    print(f"| Model against the transistors, -40 to 85 C (model bench) | at most 3% | {model_err[0]:.3f} % |")
    print(f"| ready after en, transistors and model (model bench, sequencer RTL) | | "
          f"{ready_transistor[0]:.2f} and {ready_model[0]:.2f} us |")
    print()

    # ROWS
    print("Every row, with its worst figure over the corners (signoff's own words):")
    print()
    print("\n".join(row_lines(report, ROWS)))
    print()

    # SKEW CORNERS
    skew = json.load(open(root / "build/signoff/oribias_skew/report.json"))
    print(f"`signoff run signoff/oribias_skew.toml` in the same run, at the process skew corners (sf and fs,")
    print(f"85 C at 1.98 V with passives low and -40 C at 1.62 V with passives high), ended SIGNOFF")
    print(f"{skew['verdict']}:")
    print()
    print("\n".join(row_lines(skew, SKEW_ROWS)))
    print()

    # FAULTS AND THE CORE
    core = json.load(open(root / "build/signoff/oribias_core/report.json"))
    print("Planted faults in the same run:")
    print()
    print("| Fault | Configuration | Result |")
    print("|---|---|---|")
    for name, rep in (("oribias", report), ("oribias_core", core)):
        for item in rep["checks"]["faults"]["items"]:
            text = item["text"].split("; ")[0]
            print(f"| {item['name']} | {name} | {item['status']}: {text} |")
    print()
    print(f"`signoff run signoff/oribias_core.toml` in the same run ended SIGNOFF {core['verdict']}:")
    print()
    print("| Check | Status | Result |")
    print("|---|---|---|")
    for check in ("drc", "lvs", "pex", "spec"):
        entry = core["checks"][check]
        text = "; ".join(item["text"] for item in entry["items"] if item.get("text"))
        print(f"| {check} | {entry['status']} | {text} |")
    print()

    # CPU
    print("CPU time of each bench in the same run, read from its run folders")
    print(f"(`scripts/bench_times.py build/signoff/oribias/spec {w_minutes:g}` and the same for")
    print(f"`build/signoff/oribias_skew/spec`), also in units of W = {w_minutes:g} CPU-minutes:")
    print()
    print("\n".join(table(bench_times(spec), w_minutes)))
    print()
    print("\n".join(table(bench_times(root / "build/signoff/oribias_skew/spec"), w_minutes)))


if __name__ == "__main__":
    main()
