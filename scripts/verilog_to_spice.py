#!/usr/bin/env python3
"""Write a flat Yosys gate-level netlist as a SPICE subcircuit of kit cells."""

import argparse
import re
import sys

POWER = {"VPWR": "VCCD", "VPB": "VCCD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VCCD", "1'h0": "VSS", "1'h1": "VCCD",
             "1'd0": "VSS", "1'd1": "VCCD"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBdDhHoO][0-9a-zA-Z_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\];,.:={}])
""", re.VERBOSE)


class ConversionError(Exception):
    pass


# SPICE LIBRARY

def read_cells(path):
    """Return the port order of every .subckt in a SPICE file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells = {}
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise ConversionError(f"{path}: .subckt line without a name")
            cells[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not cells:
        raise ConversionError(f"{path}: no .subckt found")
    return cells


# VERILOG TOKENS

def tokenize(text, path):
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group()), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ConversionError(f"{path}:{line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path

    def fail(self, message):
        line = self.tokens[min(self.index, len(self.tokens) - 1)][2] if self.tokens else 1
        raise ConversionError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, kind=None, value=None):
        if self.index >= len(self.tokens):
            self.fail("unexpected end of file")
        token_kind, token_value, _ = self.tokens[self.index]
        if (kind and token_kind != kind) or (value and token_value != value):
            self.fail(f"expected {value or kind}, found {token_value!r}")
        self.index += 1
        return token_value

    def number(self):
        return int(self.take("number"))

    def range(self):
        if self.peek() != "[":
            return None
        self.take(value="[")
        high = self.number()
        self.take(value=":")
        low = self.number()
        self.take(value="]")
        return high, low

    def names(self):
        names = [self.take("name")]
        while self.peek() == ",":
            self.take(value=",")
            names.append(self.take("name"))
        self.take(value=";")
        return names

    def signal(self):
        """Parse a port connection: a net, a bit of a net or a constant."""
        if self.peek() == ")":
            return None
        kind = self.tokens[self.index][0] if self.index < len(self.tokens) else None
        if kind == "constant":
            return ("constant", self.take())
        name = self.take("name")
        if self.peek() == "[":
            self.take(value="[")
            bit = self.number()
            self.take(value="]")
            return ("net", name, bit)
        return ("net", name, None)

    def module(self):
        self.take(value="module")
        module = {"name": self.take("name"), "ports": [], "nets": {}, "directions": {},
                  "cells": []}
        self.take(value="(")
        if self.peek() != ")":
            module["ports"].append(self.take("name"))
            while self.peek() == ",":
                self.take(value=",")
                module["ports"].append(self.take("name"))
        self.take(value=")")
        self.take(value=";")

        while self.peek() != "endmodule":
            word = self.peek()
            if word in ("input", "output", "inout", "wire"):
                self.take()
                bits = self.range()
                for name in self.names():
                    if name in module["nets"] and module["nets"][name] != bits:
                        self.fail(f"net {name} declared twice with different widths")
                    module["nets"][name] = bits
                    if word != "wire":
                        module["directions"][name] = word
            elif word in ("assign", "reg", "always", "initial", "parameter", "localparam"):
                self.fail(f"'{word}' is not supported in a gate-level netlist")
            elif word is None:
                self.fail("missing endmodule")
            else:
                module["cells"].append(self.instance())
        self.take(value="endmodule")
        return module

    def instance(self):
        line = self.tokens[self.index][2]
        cell = self.take("name")
        name = self.take("name")
        self.take(value="(")
        pins = {}
        while self.peek() != ")":
            self.take(value=".")
            pin = self.take("name")
            if pin in pins:
                self.fail(f"pin {pin} of {name} connected twice")
            self.take(value="(")
            pins[pin] = self.signal()
            self.take(value=")")
            if self.peek() == ",":
                self.take(value=",")
        self.take(value=")")
        self.take(value=";")
        return {"cell": cell, "name": name, "pins": pins, "line": line}


# SPICE NAMES

class Namer:
    """Map Verilog names onto unique SPICE-safe names (ngspice ignores case)."""

    def __init__(self, reserved):
        self.used = {name.lower() for name in reserved}
        self.names = {}

    def __call__(self, key, text):
        if key in self.names:
            return self.names[key]
        base = re.sub(r"[^A-Za-z0-9_]", "_", text) or "n"
        name = base
        suffix = 1
        while name.lower() in self.used:
            name = f"{base}_{suffix}"
            suffix += 1
        self.used.add(name.lower())
        self.names[key] = name
        return name


def convert(netlist_path, library_path):
    cells = read_cells(library_path)
    with open(netlist_path) as handle:
        parser = Parser(tokenize(handle.read(), netlist_path), netlist_path)
    module = parser.module()
    if parser.peek() is not None:
        parser.fail("expected one flat module")

    def bits(name):
        width = module["nets"][name]
        if width is None:
            return [(name, None)]
        high, low = width
        step = -1 if high >= low else 1
        return [(name, bit) for bit in range(high, low + step, step)]

    # PORTS
    # A bus port becomes one node a bit, lowest index first, named NAME_INDEX (code1_0).
    port_bits = []
    for port in module["ports"]:
        if port not in module["directions"]:
            raise ConversionError(f"{netlist_path}: port {port} has no direction")
        port_bits += sorted(bits(port), key=lambda item: item[1] or 0)
    nets = Namer(["0", "gnd", "VCCD", "VSS"])
    elements = Namer([])
    ports = []
    for name, bit in port_bits:
        wanted = name if bit is None else f"{name}_{bit}"
        ports.append(nets((name, bit), wanted))
        if ports[-1] != wanted:
            raise ConversionError(f"{netlist_path}: port {wanted} is not a usable SPICE node name")

    # INSTANCES
    lines = []
    for instance in module["cells"]:
        where = (f"{netlist_path}:{instance['line']}: "
                 f"instance {instance['name']} ({instance['cell']})")
        if instance["cell"] not in cells:
            raise ConversionError(f"{where}: cell not found in {library_path}")
        order = cells[instance["cell"]]
        extra = sorted(set(instance["pins"]) - set(order))
        if extra:
            raise ConversionError(f"{where}: cell has no pin {', '.join(extra)}")
        nodes = []
        for pin in order:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            signal = instance["pins"].get(pin)
            if signal is None:
                raise ConversionError(f"{where}: pin {pin} is not connected")
            if signal[0] == "constant":
                if signal[1] not in CONSTANTS:
                    raise ConversionError(f"{where}: cannot map constant {signal[1]} on {pin}")
                nodes.append(CONSTANTS[signal[1]])
                continue
            _, name, bit = signal
            if name not in module["nets"]:
                raise ConversionError(f"{where}: net {name} is not declared")
            width = module["nets"][name]
            if bit is None and width is not None and width[0] != width[1]:
                raise ConversionError(f"{where}: bus {name} connected to single pin {pin}")
            if bit is None and width is not None:
                bit = width[0]
            if bit is not None and (width is None or not min(width) <= bit <= max(width)):
                raise ConversionError(f"{where}: {name}[{bit}] is outside the declared range")
            nodes.append(nets((name, bit), name if bit is None else f"{name}[{bit}]"))
        element = elements(instance["name"], "X" + instance["name"])
        lines.append(" ".join([element] + nodes + [instance["cell"]]))

    header = [f"* Generated by scripts/verilog_to_spice.py from {netlist_path}",
              " ".join([".subckt", module["name"]] + ports + ["VCCD", "VSS"])]
    return "\n".join(header + lines + [f".ends {module['name']}"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat gate-level Verilog from Yosys")
    parser.add_argument("library", help="sky130_fd_sc_hd.spice of the PDK")
    arguments = parser.parse_args()
    try:
        text = convert(arguments.netlist, arguments.library)
    except (ConversionError, OSError, UnicodeDecodeError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
