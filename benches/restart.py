#!/usr/bin/env python3
"""Write static.sp from a wake-up run, for the analyses that need the running operating point.

static.sp is this run's deck without its control block, with ".param wake=1" set to 0 so that
the logic inputs hold their running levels, and with every node voltage at the last point of
wake.raw (an ASCII raw file of the wake, saved with "save all") as a .nodeset. The nodesets
include the flops' inner nodes, which wrnodev leaves out, so the op keeps the sequencer's state.
"""
import pathlib
import sys


def last_voltages(raw_text):
    lines = raw_text.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"not an ASCII raw file: {error}")
    if points < 1:
        raise ValueError("the raw file holds no points")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"garbled variable line: {line!r}")
        names.append((fields[1], fields[2]))

    numbers = []
    for line in lines[values_at:]:
        numbers.extend(line.split())
    block = count + 1  # each point starts with its index
    if len(numbers) != points * block:
        raise ValueError(f"expected {points * block} values, found {len(numbers)}")
    last = numbers[(points - 1) * block + 1:points * block]

    voltages = {}
    for (name, kind), text in zip(names, last):
        node = name[2:-1]
        # device-internal nodes (m.<device>#body and the like) take no nodeset
        if kind == "voltage" and name.startswith("v(") and name.endswith(")") and not node.startswith("m."):
            voltages[node] = float(text.split(",")[0])
    if not voltages:
        raise ValueError("the raw file holds no node voltages")
    return voltages


def static_deck(deck_text, voltages):
    marker = ".param wake=1"
    if [l.strip() for l in deck_text.splitlines()].count(marker) != 1:
        raise ValueError(f"the deck needs exactly one line '{marker}'")
    out, in_control = [], False
    for line in deck_text.splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".control"):
            in_control = True
        elif stripped.startswith(".endc"):
            in_control = False
            continue
        if in_control or stripped == ".end":
            continue
        out.append(".param wake=0" if line.strip() == marker else line)
    out += [f".nodeset v({name}) = {value:.9g}" for name, value in sorted(voltages.items())]
    out.append(".end")
    return "\n".join(out) + "\n"


def main():
    folder = pathlib.Path(".")
    decks = sorted(p for p in folder.glob("*.sp") if p.name != "static.sp")
    if len(decks) != 1:
        sys.exit(f"restart: expected one deck here, found {[p.name for p in decks]}")
    raw = folder / "wake.raw"
    if not raw.is_file():
        sys.exit("restart: wake.raw is missing")
    try:
        text = static_deck(decks[0].read_text(), last_voltages(raw.read_text()))
    except ValueError as error:
        sys.exit(f"restart: {error}")
    (folder / "static.sp").write_text(text)


if __name__ == "__main__":
    main()
