"""Writes the datasheet's table of electrical characteristics from one sign-off run.

Usage: datasheet_table.py CLONE DATE COMMIT
CLONE holds build/signoff/oribias from the run; the other arguments name the run. The table
goes to standard output as reStructuredText, and doc/datasheet.rst carries it as written.
Min and max are taken over the three corners and every value printed (each output, burst
or supply case); typ is the mean at tt, or the value at the one corner a row is run at.
"""
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from results_table import values  # noqa: E402

CORNERS = ("tt", "ss", "ff")
EXTRACTED = "extracted core"

# parameter, conditions, bench, printed name, unit, decimals, run folders, source
CHARACTERISTICS = [
    ("Output current", "each output at 1.0 V", "dc", "iout_ua", "uA", 2, CORNERS, EXTRACTED),
    ("Output current at ready", "whole circuit, each output, every burst", "wake", "iout_ua", "uA", 2, CORNERS, EXTRACTED),
    ("Line regulation", "VDDA 1.62 to 1.98 V", "line", "dev_pct", "%", 2, CORNERS, EXTRACTED),
    ("Compliance", "output 0.4 to 1.6 V against 1.0 V", "comp", "dev_pct", "%", 3, CORNERS, EXTRACTED),
    ("Output noise", "100 kHz", "noise", "in_pa", "pA/rtHz", 2, CORNERS, EXTRACTED),
    ("Settling time", "from en, to 1%, every burst", "wake", "settle_us", "us", 2, CORNERS, EXTRACTED),
    ("ready after en", "every burst", "wake", "ready_us", "us", 2, CORNERS, EXTRACTED),
    ("Output error at ready", "against the settled value", "wake", "release_err_pct", "%", 3, CORNERS, EXTRACTED),
    ("Active VDDA current", "output currents excluded", "dc", "idd_ua", "uA", 1, CORNERS, EXTRACTED),
    ("Start-up and detector current", "steady state", "dc", "isu_na", "nA", 3, CORNERS, EXTRACTED),
    ("Phase margin", "reference loop", "loop", "pm_deg", "deg", 1, CORNERS, EXTRACTED),
    ("Power-down VDDA current", "ff, 85 C, VCCD 0, 1.62 and 1.98 V", "pd", "idd_na", "nA", 1,
     ("ff_vccd_0", "ff_vccd_1.62", "ff_vccd_1.98"), EXTRACTED),
    ("Power-down VCCD current", "ff, 85 C, VCCD 1.62 and 1.98 V, clock stopped", "pd", "iccd_na", "nA", 1,
     ("ff_vccd_1.62", "ff_vccd_1.98"), "schematic kit cells"),
    ("Model error", "-40 to 85 C, against the whole circuit", "model", "err_pct", "%", 3, CORNERS, "model"),
    ("ready after en, model", "sequencer RTL", "model", "ready_model_us", "us", 2, CORNERS, "model"),
    ("ready after en, transistors", "sequencer RTL under d_cosim", "model", "ready_transistor_us", "us", 2, CORNERS,
     EXTRACTED),
]


def cell(value, decimals):
    return "" if value is None else f"{value:.{decimals}f}"


def row(parameter, conditions, low, typical, high, unit, decimals, source):
    return [parameter, conditions, cell(low, decimals), cell(typical, decimals), cell(high, decimals), unit, source]


def mismatch(spec):
    with open(spec / "values.csv") as handle:
        found = [r for r in csv.DictReader(handle) if r["row"] == "mismatch"]
    if len(found) != 1:
        sys.exit("datasheet_table: no single mismatch value in values.csv")
    return float(found[0]["value"])


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    root = pathlib.Path(sys.argv[1])
    run_date, commit = sys.argv[2:4]
    spec = root / "build/signoff/oribias/spec"

    rows = []
    for parameter, conditions, bench, name, unit, decimals, corners, source in CHARACTERISTICS:
        found = {corner: values(spec, bench, corner, name) for corner in corners}
        every = [v for corner_values in found.values() for v in corner_values]
        base = found["tt"] if "tt" in found else every
        typical = sum(base) / len(base)
        rows.append(row(parameter, conditions, min(every), typical, max(every), unit, decimals, source))
    rows.append(row("Output mismatch", "sigma of (I1 - I4) over the mean, 30 samples, tt", None,
                    mismatch(spec), None, "%", 3, EXTRACTED))

    print(f".. Written by scripts/datasheet_table.py from the CI run of commit {commit} ({run_date}).")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for fields in [["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"]] + rows:
        print(f"   * - {fields[0]}")
        for field in fields[1:]:
            print(f"     - {field}" if field else "     -")


if __name__ == "__main__":
    main()
