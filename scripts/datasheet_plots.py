#!/usr/bin/env python3
"""Plots of the datasheet.

Usage: datasheet_plots.py RECORDS DOC
       datasheet_plots.py codes CLONE DOC COMMIT DATE
The first form reads the records that "make records" leaves in build/records and writes
DOC/datasheet_temperature.png, _wake.png, _noise.png and _compliance.png. The second reads
the ratio bench of the sign-off run in CLONE/build/signoff/oribias and writes
DOC/datasheet_codes.png, naming the run by COMMIT and DATE. A missing or unreadable record
stops the script, so that no plot is drawn from part of a run.
"""
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).parent))
from datasheet_table import CODES, OUTPUTS  # noqa: E402
from results_table import values  # noqa: E402

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = (("tt", "tt, 1.8 V", "tab:blue"), ("ss", "ss, 1.62 V", "tab:green"), ("ff", "ff, 1.98 V", "tab:red"))
SIZE = (6.4, 3.8)
DPI = 90


def columns(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = lines[0]
    data = {name: [] for name in names}
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}: a line has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            data[name].append(float(field))
    return data


def run_folder(records, bench, corner):
    folder = records / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise ValueError(f"{folder} is missing: run make records")
    return folder


def finish(figure, axes, path, source):
    axes.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.01, source, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def temperature(records, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label, colour in CORNERS:
        path = run_folder(records, "temperature", corner) / "temperature.csv"
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        measured = [(float(r["temp_c"]), 1e6 * float(r["iout1_a"])) for r in rows if r["iout1_a"] != "failed"]
        if len(measured) != len(rows):
            raise ValueError(f"{path} holds failed points")
        axes.plot(*zip(*measured), "o", color=colour, label=f"{label}, transistors")
        axes.plot([float(r["temp_c"]) for r in rows], [1e6 * float(r["model_a"]) for r in rows], "-",
                  color=colour, label=f"{label}, model")
    axes.axhspan(12, 28, color="0.9", zorder=0)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Output current iout1 (uA)")
    axes.set_ylim(10, 30)
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, out / "datasheet_temperature.png", source)


def wake(records, out, source):
    folder = run_folder(records, "wakewave", "tt")
    transistors = columns(folder / "whole" / "whole.txt")
    with open(folder / "model_wake.csv") as handle:
        model = list(csv.DictReader(handle))
    t_en = next(t for t, v in zip(transistors["time"], transistors["v(en)"]) if v > 0.9)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    time_us = [1e6 * (t - t_en) for t in transistors["time"]]
    top.plot(time_us, [1e6 * i for i in transistors["i(vs1)"]], color="tab:blue", label="transistors (extracted core)")
    top.plot([1e-3 * float(r["time_ns"]) - 1e6 * t_en for r in model], [1e6 * float(r["iout1_a"]) for r in model],
             "--", color="tab:orange", label="model")
    top.set_ylabel("iout1 (uA)")
    top.legend(fontsize=7, loc="lower right")
    top.grid(True, alpha=0.3)
    for name, offset, colour in (("v(byp)", 0, "tab:purple"), ("v(bias_ok)", 2, "tab:green"), ("v(ready)", 4, "tab:red")):
        vccd = max(transistors[name])
        bottom.plot(time_us, [offset + v / vccd for v in transistors[name]], color=colour)
        bottom.text(-0.9, offset + 0.3, name[2:-1], fontsize=7)
    bottom.set_yticks([])
    bottom.set_xlabel("Time after en rises (us), tt")
    bottom.set_xlim(-1, 6)
    finish(figure, bottom, out / "datasheet_wake.png", source)


def noise(records, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label, colour in CORNERS:
        data = columns(run_folder(records, "noisespec", corner) / "spectrum.txt")
        axes.loglog(data["frequency"], [1e12 * v for v in data["onoise_spectrum"]], color=colour, label=label)
    axes.plot([1e5], [6], "kv", label="limit at 100 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (pA/rtHz)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "datasheet_noise.png", source)


def compliance(records, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label, colour in CORNERS:
        data = columns(run_folder(records, "compcurve", corner) / "curve.txt")
        axes.plot(data["v(iout1)"], [1e6 * i for i in data["i(vs1)"]], color=colour, label=label)
    axes.axvspan(0.4, 1.6, color="0.9", zorder=0)
    axes.set_xlabel("Output pin voltage (V)")
    axes.set_ylabel("iout1 (uA)")
    axes.set_xlim(0, 1.8)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, out / "datasheet_compliance.png", source)


def codes(spec, out, source):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, label, colour in CORNERS:
        means = []
        for code in CODES:
            found = values(spec, "ratio", corner, f"i{code}_ua")
            if len(found) != OUTPUTS:
                raise ValueError(f"{len(found)} values of i{code}_ua at {corner}, not {OUTPUTS}")
            means.append(sum(found) / OUTPUTS)
        axes.plot(list(CODES), means, "o-", color=colour, label=label)
    axes.plot(list(CODES), [5 * (code + 1) for code in CODES], "k:", label="5 uA x (code + 1)")
    axes.set_xlabel("code")
    axes.set_ylabel("Output current, mean of four (uA)")
    axes.legend(fontsize=7)
    finish(figure, axes, out / "datasheet_codes.png", source)


def main():
    if len(sys.argv) == 6 and sys.argv[1] == "codes":
        clone, out = pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3])
        source = f"ratio bench of the CI run of commit {sys.argv[4]} ({sys.argv[5]}), extracted core"
        try:
            codes(clone / "build/signoff/oribias/spec", out, source)
        except (OSError, ValueError) as error:
            sys.exit(f"datasheet_plots: {error}")
        return
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    records, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    try:
        run = (records / "run.txt").read_text().strip()
        source = f"make records, {run}"
        for plot in (temperature, wake, noise, compliance):
            plot(records, out, source)
    except (OSError, ValueError, KeyError, StopIteration) as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()
