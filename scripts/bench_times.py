#!/usr/bin/env python3
"""Time taken by each bench of a sign-off run, from its run folders.

Usage: bench_times.py SPEC_FOLDER [W_MINUTES]
SPEC_FOLDER is a run's spec folder (build/signoff/NAME/spec), which holds BENCH/RUN/ with
run.sp, written as the run starts, and run.log, written until it ends. A command bench's run
holds command.log.cmd and command.log instead. Each run is one ngspice process on one thread,
or a command that runs its simulators one after the other, so its wall time stands for its
CPU time. Prints one table row a bench: runs, minutes summed over them, and the longest run
in seconds. Given W_MINUTES, the CPU time of one wake run at tt of commit 39f38cf on the same
machine, the table also gives the minutes in units of W.
"""
import pathlib
import sys


def run_seconds(folder):
    if (folder / "run.sp").exists() or not (folder / "command.log.cmd").exists():
        deck, log = folder / "run.sp", folder / "run.log"
    else:
        deck, log = folder / "command.log.cmd", folder / "command.log"
    for path in (deck, log):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{log} is older than its deck")
    return seconds


def bench_times(spec):
    spec = pathlib.Path(spec)
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder")
    times = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [run_seconds(run) for run in sorted(p for p in bench.iterdir() if p.is_dir())]
        if not runs:
            raise ValueError(f"{bench} holds no runs")
        times[bench.name] = runs
    if not times:
        raise ValueError(f"{spec} holds no benches")
    return times


def table(times, w_minutes=None):
    if w_minutes is not None and not w_minutes > 0:
        raise ValueError(f"W of {w_minutes} minutes is not a time")
    in_w = "" if w_minutes is None else " W |"
    lines = [f"| Bench | Runs | CPU-minutes |{in_w} Longest run |",
             "|---|---|---|---|" + ("---|" if in_w else "")]

    def w(seconds):
        return "" if w_minutes is None else f" {seconds / 60 / w_minutes:.2f} |"

    for bench, runs in sorted(times.items(), key=lambda item: -sum(item[1])):
        lines.append(f"| {bench} | {len(runs)} | {sum(runs) / 60:.1f} |{w(sum(runs))} {max(runs):.0f} s |")
    total = sum(sum(runs) for runs in times.values())
    lines.append(f"| all | {sum(len(r) for r in times.values())} | {total / 60:.1f} |{w(total)} |")
    return lines


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    try:
        w_minutes = float(sys.argv[2]) if len(sys.argv) == 3 else None
        print("\n".join(table(bench_times(sys.argv[1]), w_minutes)))
    except ValueError as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main()
