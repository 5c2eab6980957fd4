#!/usr/bin/env python3
"""Break the reference loop at the gate of the device that node a drives and that feeds vp.

Run in a run folder after restart.py: static.sp and the files that it includes from this
folder are searched for the core's subcircuit, and every MOS device below it with its gate
on the core's net a and its drain or source on the core's net vp (extraction names either
end first) gets its gate moved to a new net a_loop, driven from the old one by
"vloop a_loop <old> dc 0 ac 1". The loop gain is then -v(a)/(1 + v(a)), from the core's own
net a alone, whatever the hierarchy.
"""
import pathlib
import sys

CORE = "oribias_core"
DRAIN, GATE = "vp", "a"


def logical_lines(text):
    """Lines with SPICE continuations joined, as (first physical line index, text)."""
    out = []
    for number, line in enumerate(text.splitlines()):
        if line.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((number, line))
    return out


def read_subckts(files):
    subckts = {}
    for path in files:
        current = None
        for number, line in logical_lines(path.read_text()):
            fields = line.split()
            if not fields:
                continue
            word = fields[0].lower()
            if word == ".subckt":
                if len(fields) < 2:
                    raise ValueError(f"{path.name}: garbled .subckt line: {line!r}")
                name = fields[1].lower()
                ports = [f for f in fields[2:] if "=" not in f]
                current = {"file": path, "ports": ports, "devices": []}
                subckts[name] = current
            elif word == ".ends":
                if current is not None:
                    current["end"] = number
                current = None
            elif current is not None and word[0] in "xm":
                current["devices"].append((number, fields))
    return subckts


def nodes_and_model(fields):
    # parameters, whose quoted values may hold spaces, start at the first field with '='
    plain = []
    for field in fields[1:]:
        if "=" in field:
            break
        plain.append(field)
    if len(plain) < 2:
        raise ValueError(f"garbled instance: {' '.join(fields)!r}")
    return plain[:-1], plain[-1].lower()


def find_devices(subckts, name, nets, found):
    """Walk down from subcircuit name, whose ports carry the core-level nets given."""
    for number, fields in subckts[name]["devices"]:
        nodes, model = nodes_and_model(fields)
        if model in subckts:
            child = subckts[model]
            if len(nodes) != len(child["ports"]):
                raise ValueError(f"{fields[0]}: {len(nodes)} nodes for {len(child['ports'])} ports of {model}")
            child_nets = dict(zip(child["ports"], (nets.get(n, None) for n in nodes)))
            find_devices(subckts, model, child_nets, found)
        elif "fet" in model and len(nodes) >= 4:
            drain, gate, source = nets.get(nodes[0]), nets.get(nodes[1]), nets.get(nodes[2])
            if gate == GATE and DRAIN in (drain, source):
                found.append((name, number, nodes[1]))


def included_files(folder, deck):
    files = [deck]
    for line in deck.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            path = (folder / fields[1].strip("'\"")).resolve()
            if path.parent == folder.resolve() and path.is_file():
                files.append(path)
    return files


def break_loop(folder):
    deck = folder / "static.sp"
    if not deck.is_file():
        raise ValueError("static.sp is missing")
    subckts = read_subckts(included_files(folder, deck))
    if CORE not in subckts:
        raise ValueError(f"no subcircuit {CORE} in static.sp or its includes")
    core = subckts[CORE]
    found = []
    # inside the core, every net is its own core-level net
    class Identity(dict):
        def get(self, key, default=None):
            return key.lower()
    find_devices(subckts, CORE, Identity(), found)
    if not found:
        raise ValueError(f"no MOS device with its gate on {GATE} and its drain or source on {DRAIN}")
    owners = {name for name, _, _ in found}
    if len(owners) != 1:
        raise ValueError(f"the devices sit in more than one subcircuit: {sorted(owners)}")
    owner = subckts[owners.pop()]
    gates = {gate for _, _, gate in found}
    if len(gates) != 1:
        raise ValueError(f"the devices' gates are on different local nets: {sorted(gates)}")
    old_gate = gates.pop()

    lines = owner["file"].read_text().splitlines()
    rows = {number for _, number, _ in found}
    for number in rows:
        # the gate is the second field of the device's first line
        fields = lines[number].split()
        if len(fields) < 3 or fields[2] != old_gate:
            raise ValueError(f"the gate of {fields[0]} is not on the device's first line")
        fields[2] = "a_loop"
        lines[number] = " ".join(fields)
    if "end" not in owner:
        raise ValueError("the subcircuit that holds the devices has no .ends")
    lines.insert(owner["end"], f"vloop a_loop {old_gate} dc 0 ac 1")
    owner["file"].write_text("\n".join(lines) + "\n")
    return len(rows)


def main():
    try:
        count = break_loop(pathlib.Path("."))
    except (ValueError, OSError) as error:
        sys.exit(f"loopbreak: {error}")
    print(f"loopbreak: {count} device gate(s) moved to a_loop")


if __name__ == "__main__":
    main()
