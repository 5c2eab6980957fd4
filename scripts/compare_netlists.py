#!/usr/bin/env python3
"""Compare two netlists of one subcircuit device by device; inner nets may be renamed."""
import argparse
import re
import sys

TWO_TERMINAL = 'crl'


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    return re.findall(r"(?:[^\s']+|'[^']*')+", line)


def parse_device(line):
    parts = tokens(line)
    name = parts[0]
    plain = [t for t in parts[1:] if '=' not in t]
    params = sorted(t for t in parts[1:] if '=' in t)
    first = name[0].lower()
    if first in TWO_TERMINAL:
        nodes, model = plain[:2], plain[2:]
    elif first == 'm':
        nodes, model = plain[:4], plain[4:]
    else:
        nodes, model = plain[:-1], plain[-1:]
    return name, nodes, ' '.join(model), params


def read_subckt(path, cell):
    ports, devices, inside = None, {}, False
    for line in logical_lines(open(path).read()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == '.subckt' and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == '.ends' and inside:
            break
        elif inside and not keyword.startswith('.'):
            name, nodes, model, params = parse_device(line)
            if name in devices:
                raise ValueError(f'{path}: device {name} appears twice')
            devices[name] = (nodes, model, params)
    if ports is None:
        raise ValueError(f'{path}: no .subckt {cell}')
    return ports, devices


def compare(old_path, new_path, cell):
    """Return (problems, renamed nets, device count, net count)."""
    old_ports, old_devices = read_subckt(old_path, cell)
    new_ports, new_devices = read_subckt(new_path, cell)
    problems = []
    if old_ports != new_ports:
        problems.append(f'port order differs: {old_ports} against {new_ports}')
    for name in sorted(set(old_devices) ^ set(new_devices)):
        problems.append(f'device {name} is in one netlist only')

    net_map, reverse = {}, {}
    for name in sorted(set(old_devices) & set(new_devices)):
        old_nodes, old_model, old_params = old_devices[name]
        new_nodes, new_model, new_params = new_devices[name]
        if (old_model, old_params) != (new_model, new_params):
            problems.append(f'{name}: model or parameters differ')
        if len(old_nodes) != len(new_nodes):
            problems.append(f'{name}: {len(old_nodes)} terminals against {len(new_nodes)}')
            continue
        for old_net, new_net in zip(old_nodes, new_nodes):
            if net_map.setdefault(old_net, new_net) != new_net:
                problems.append(f'{name}: net {old_net} maps to {net_map[old_net]} and {new_net}')
            if reverse.setdefault(new_net, old_net) != old_net:
                problems.append(f'{name}: nets {reverse[new_net]} and {old_net} merge into {new_net}')

    for port in set(old_ports) & set(new_ports):
        if net_map.get(port, port) != port:
            problems.append(f'port {port} connects where {net_map[port]} did')
    renamed = sorted((a, b) for a, b in net_map.items() if a != b)
    return problems, renamed, len(old_devices), len(net_map)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument('old')
    parser.add_argument('new')
    parser.add_argument('cell')
    parser.add_argument('-v', '--verbose', action='store_true', help='list the renamed nets')
    args = parser.parse_args()
    problems, renamed, devices, nets = compare(args.old, args.new, args.cell)
    for problem in problems:
        print(f'{args.cell}: {problem}')
    verdict = 'DIFFERENT' if problems else 'same circuit'
    print(f'{args.cell}: {verdict} ({devices} devices, {nets} nets, '
          f'{len(renamed)} inner nets renamed)')
    if args.verbose:
        for old, new in renamed:
            print(f'  {old} -> {new}')
    return 1 if problems else 0


if __name__ == '__main__':
    sys.exit(main())
