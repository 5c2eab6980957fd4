#!/usr/bin/env python3
"""Draw an xschem schematic as a PNG through xschem's SVG, rsvg-convert and pngquant."""
import argparse
import os
import re
import subprocess
import sys
import tempfile

CHAR_WIDTH = 25      # xschem units per character at text size 1
LINE_HEIGHT = 50
MARGIN = 40


def bounding_box(path):
    xs, ys = [], []
    text = open(path).read()
    for x1, y1, x2, y2 in re.findall(r'^N (\S+) (\S+) (\S+) (\S+) ', text, re.M):
        xs += [float(x1), float(x2)]
        ys += [float(y1), float(y2)]
    for x, y in re.findall(r'^C \{[^}]*\} (\S+) (\S+) ', text, re.M):
        xs += [float(x) - 60, float(x) + 100]
        ys += [float(y) - 40, float(y) + 40]
    for body, x, y, size in re.findall(r'^T \{(.*?)\} (\S+) (\S+) \S+ \S+ (\S+)', text, re.M | re.S):
        lines = body.split('\n')
        scale = float(size)
        xs += [float(x), float(x) + max(len(l) for l in lines) * CHAR_WIDTH * scale]
        ys += [float(y), float(y) + len(lines) * LINE_HEIGHT * scale]
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('schematic')
    parser.add_argument('png')
    parser.add_argument('--rcfile', required=True)
    parser.add_argument('--scale', type=float, default=1.2, help='pixels per xschem unit')
    parser.add_argument('--max-width', type=int, default=3000)
    args = parser.parse_args()

    x1, y1, x2, y2 = bounding_box(args.schematic)
    scale = min(args.scale, args.max_width / (x2 - x1))
    width, height = round((x2 - x1) * scale), round((y2 - y1) * scale)

    with tempfile.TemporaryDirectory() as folder:
        svg = os.path.join(folder, 'schematic.svg')
        command = f'xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}; exit'
        # xschem needs a writable HOME/.xschem even without a window
        os.makedirs(os.path.join(os.environ.get('HOME', folder), '.xschem'), exist_ok=True)
        subprocess.run(['xschem', '-q', '-x', '--rcfile', args.rcfile,
                        '--tcl', 'set dark_colorscheme 0; set undo_type memory',
                        '--command', command, args.schematic],
                       check=True, stdout=subprocess.DEVNULL, stdin=subprocess.DEVNULL)
        if not os.path.exists(svg) or not os.path.getsize(svg):
            sys.exit(f'xschem wrote no drawing of {args.schematic}')
        full = os.path.join(folder, 'schematic.png')
        subprocess.run(['rsvg-convert', '--background-color', 'white', '-o', full, svg],
                       check=True)
        subprocess.run(['pngquant', '--quality', '60-90', '--speed', '1', '--strip',
                        '--force', '--output', args.png, full], check=True)
    print(f'{args.png}: {width} x {height} pixels, {os.path.getsize(args.png) // 1024} kB')


if __name__ == '__main__':
    main()
