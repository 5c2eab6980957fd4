"""Writes the datasheet's tables of electrical characteristics.

Usage: datasheet_table.py CLONE DATE COMMIT
       datasheet_table.py dips RECORDS DATE COMMIT
In the first form CLONE holds build/signoff/oribias and build/signoff/oribias_skew from one
sign-off run. Min and max are taken over the three corners and every value printed (each
output, burst or supply case); typ is the mean of the row's folder named tt, or, for a row
with no such folder, the mean of every value of the row. The second table gives the worst
value at each process skew corner, and the third the output current at each code. In the
second form RECORDS is the records folder of one `make records` run, and the table gives the
worst output error through each supply dip at every corner of both configurations. DATE and
COMMIT name the run. The tables go to standard output as reStructuredText, and
doc/datasheet.rst includes them as written.
"""
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from results_table import values  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SKEW_CORNERS = ("sf_hot", "fs_hot", "sf_cold", "fs_cold")
SLOW_RAMP = "tramp_0.0001"
FAST_RAMP = "tramp_1e-06"
VCCD_CASES = ("vccd_0", "vccd_1.62", "vccd_1.98")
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
    ("Output error at ready, supply ramp", "VDDA from 0 in 100 us, en high", "ramp", "ready_err_pct", "%", 3,
     tuple(f"{corner}_{SLOW_RAMP}" for corner in CORNERS), EXTRACTED),
    ("Active VDDA current", "output currents excluded", "dc", "idd_ua", "uA", 1, CORNERS, EXTRACTED),
    ("Start-up and detector current", "steady state", "dc", "isu_na", "nA", 3, CORNERS, EXTRACTED),
    ("Phase margin", "reference loop", "loop", "pm_deg", "deg", 1, CORNERS, EXTRACTED),
    ("Power-down VDDA current", "VCCD 0, 1.62 and 1.98 V", "pd", "idd_na", "nA", 1,
     tuple(f"{corner}_{case}" for corner in CORNERS for case in VCCD_CASES), EXTRACTED),
    ("Power-down VCCD current", "ff, 85 C, VCCD 1.62 and 1.98 V, clock stopped", "pd", "iccd_na", "nA", 1,
     ("ff_vccd_1.62", "ff_vccd_1.98"), "schematic kit cells"),
    ("Model error", "-40 to 85 C, against the whole circuit", "model", "err_pct", "%", 3, CORNERS, "model"),
    ("ready after en, model", "sequencer RTL", "model", "ready_model_us", "us", 2, CORNERS, "model"),
    ("ready after en, transistors", "sequencer RTL under d_cosim", "model", "ready_transistor_us", "us", 2, CORNERS,
     EXTRACTED),
]


# parameter, bench, printed name, unit, decimals, run folder after the corner's name
SKEW = [
    ("Output current at 1.0 V", "dc", "iout_ua", "uA", 2, ""),
    ("Output error at ready, 100 us ramp", "ramp", "ready_err_pct", "%", 3, "_" + SLOW_RAMP),
    ("Output error at ready, 1 us ramp", "ramp", "ready_err_pct", "%", 3, "_" + FAST_RAMP),
    ("Reference loop phase margin", "loop", "pm_deg", "deg", 1, ""),
]
SKEW_PD = ("Power-down VDDA current, worst VCCD case", "pd", "idd_na", "nA", 1)

CODES = range(8)
OUTPUTS = 4

# the dip's depth, as the dip record names it, and the supply it falls to
DIPS = (("15", "1.5 V"), ("12", "1.2 V"))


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


def table(header, rows):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for fields in [header] + rows:
        print(f"   * - {fields[0]}")
        for field in fields[1:]:
            print(f"     - {field}" if field else "     -")


def worst(spec, bench, folder, name, highest=True):
    found = values(spec, bench, folder, name)
    return max(found) if highest else min(found)


def skew_rows(skew):
    rows = []
    for parameter, bench, name, unit, decimals, suffix in SKEW:
        highest = name != "pm_deg"
        if name == "iout_ua":
            # both ends of the output range matter, so the cell gives them as a range
            cells = [f"{min(values(skew, bench, c, name)):.{decimals}f} to "
                     f"{max(values(skew, bench, c, name)):.{decimals}f}" for c in SKEW_CORNERS]
        else:
            cells = [cell(worst(skew, bench, c + suffix, name, highest), decimals) for c in SKEW_CORNERS]
        rows.append([parameter] + cells + [unit])
    parameter, bench, name, unit, decimals = SKEW_PD
    rows.append([parameter] + [cell(max(worst(skew, bench, f"{c}_{case}", name) for case in VCCD_CASES), decimals)
                               for c in SKEW_CORNERS] + [unit])
    return rows


def code_rows(spec):
    """Each code's current over the four outputs at each corner, from the ratio bench."""
    rows = []
    for code in CODES:
        cells = []
        for corner in CORNERS:
            found = values(spec, "ratio", corner, f"i{code}_ua")
            if len(found) != OUTPUTS:
                sys.exit(f"datasheet_table: {len(found)} values of i{code}_ua at {corner}, not {OUTPUTS}")
            low, high = min(found), max(found)
            cells.append(f"{low:.2f}" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f}")
        rows.append([str(code), f"{5 * (code + 1)}"] + cells)
    return rows


def dip_rows(spec):
    return [[corner] + [cell(worst(spec, "dip", corner, f"dip_err_pct_{level}"), 2) for level, _ in DIPS]
            for corner in CORNERS + SKEW_CORNERS]


def dips_main(records, run_date, commit):
    rows = dip_rows(pathlib.Path(records) / "dip/spec")
    print(f".. Written by scripts/datasheet_table.py dips from the make records run of commit {commit} ({run_date}).")
    print()
    print("Largest output error while ready is high, from a 20 us VDDA dip in READY to 440 us after it"
          " (extracted core):")
    print()
    table(["Corner"] + [f"Dip to {supply} (%)" for _, supply in DIPS], rows)


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "dips":
        dips_main(*sys.argv[2:])
        return
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    root = pathlib.Path(sys.argv[1])
    run_date, commit = sys.argv[2:4]
    spec = root / "build/signoff/oribias/spec"
    skew = root / "build/signoff/oribias_skew/spec"

    rows = []
    for parameter, conditions, bench, name, unit, decimals, corners, source in CHARACTERISTICS:
        found = {corner: values(spec, bench, corner, name) for corner in corners}
        every = [v for corner_values in found.values() for v in corner_values]
        base = found["tt"] if "tt" in found else every
        typical = sum(base) / len(base)
        rows.append(row(parameter, conditions, min(every), typical, max(every), unit, decimals, source))
    rows.append(row("Output mismatch", "sigma of (I1 - I4) over the mean, 30 samples, tt", None,
                    mismatch(spec), None, "%", 3, EXTRACTED))

    skews = skew_rows(skew)
    codes = code_rows(spec)

    print(f".. Written by scripts/datasheet_table.py from the CI run of commit {commit} ({run_date}).")
    print()
    table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], rows)
    print()
    print("At the process skew corners (extracted core, worst value at each):")
    print()
    table(["Parameter", "sf, 85 C, 1.98 V", "fs, 85 C, 1.98 V", "sf, -40 C, 1.62 V", "fs, -40 C, 1.62 V",
           "Unit"], skews)
    print()
    print("Output current at each code, every output enabled, woken with the bypass closed (ratio bench,"
          " extracted core, uA over the four outputs):")
    print()
    table(["Code", "Nominal (uA)", "tt", "ss", "ff"], codes)


if __name__ == "__main__":
    main()
