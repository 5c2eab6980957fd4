"""Output current from -40 to 85 C at the corner's process and supply, transistors and model.

A command bench of sweeps/records.toml. Writes temperature.csv in its run folder; a point
whose reference does not run is written as failed, and the bench then exits non-zero.
"""
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

TEMPERATURES = [-40.0 + 12.5 * k for k in range(11)]


def main():
    env = model.environment()
    run_dir = pathlib.Path(env["DIR"])
    supply = float(env["VDD"])
    params_path = model.fit(env, run_dir)
    image = model.compile_model(run_dir)

    rows, pairs, failed = [], [], []
    for temperature in TEMPERATURES:
        _, _, predicted, _ = model.run_model(image, params_path, env["CORNER"], temperature, supply)
        try:
            _, measured = model.static_point(env, run_dir / f"point_{temperature:g}C", model.MACRO_DRIVE,
                                             temperature, supply)
        except FitError as error:
            failed.append(temperature)
            rows.append([temperature, "failed", "", "", "", predicted[0]])
            print(f"{temperature:g} C: {error}")
            continue
        rows.append([temperature, *measured, predicted[0]])
        pairs += [(f"iout{n} at {temperature:g} C", predicted[0], value) for n, value in enumerate(measured, 1)]
        for value in measured:
            print(f"iout_ua = {1e6 * value:.5f}")

    with open(run_dir / "temperature.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "iout1_a", "iout2_a", "iout3_a", "iout4_a", "model_a"])
        writer.writerows(rows)

    if pairs:
        error, where = model_fit.worst_error(pairs)
        print(f"largest model error: {error:.3f}% ({where})")
        print(f"err_pct = {error:.4f}")
    if failed:
        sys.exit(f"temperature: the reference did not run at {', '.join(f'{t:g}' for t in failed)} C")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        sys.exit(f"temperature: {error}")
