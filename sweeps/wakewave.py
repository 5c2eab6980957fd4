"""One wake of the whole circuit at the corner, transistors and model, for the datasheet.

A command bench of sweeps/records.toml. The transistors' waveform is left in whole/whole.txt
and the model's in model_wake.csv, both in the run folder.
"""
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
from model_fit import FitError  # noqa: E402


def main():
    env = model.environment()
    run_dir = pathlib.Path(env["DIR"])
    params_path = model.fit(env, run_dir)
    image = model.compile_model(run_dir)

    ready_transistors, _ = model.whole_wake(env, run_dir / "whole")
    ready_model, _, _, trace = model.run_model(
        image, params_path, env["CORNER"], float(env["TEMP"]), float(env["VDD"]),
        extra=[f"+trace_ns=10"])
    with open(run_dir / "model_wake.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "ready", "iout1_a", "iout2_a", "iout3_a", "iout4_a"])
        writer.writerows(row for row in trace if row[0] <= model.WAKE_END_NS)
    print(f"ready_transistor_us = {ready_transistors * 1e6:.4f}")
    print(f"ready_model_us = {ready_model * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        sys.exit(f"wakewave: {error}")
