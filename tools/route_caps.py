#!/usr/bin/env python3
"""Capacitance of the macro's top-level routes, for the wire estimates of cells/newlume.spice.

Each net's capacitance in the extracted macro, less what the extracted blocks already hold on that net, is what
the routes between the blocks add. Coupling capacitors count in full on both of their nets.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

VALUE = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def net_caps(path):
    """Farads on each net from the capacitors of one flat netlist."""
    caps = defaultdict(float)
    found = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        match = VALUE.match(words[3]) if len(words) > 3 else None
        if match is None:
            raise SystemExit(f"route_caps: can't read the value of {words[0]} in {path}")
        value = float(match[1]) * SCALE[match[2].lower()]
        for net in words[1:3]:
            caps[net.lower()] += value
        found = True
    if not found:
        raise SystemExit(f"route_caps: {path} holds no capacitor")
    return caps


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("macro", help="the extracted macro")
    parser.add_argument("blocks", nargs="+", help="the extracted blocks, each as FILE or FILE:NET=BLOCKNET,...")
    parser.add_argument("--nets", required=True, help="comma-separated top-level nets")
    args = parser.parse_args(argv)

    macro = net_caps(args.macro)
    inside = defaultdict(float)
    for entry in args.blocks:
        path, _, renames = entry.partition(":")
        caps = net_caps(path)
        names = dict(pair.split("=") for pair in renames.split(",")) if renames else {}
        for net in args.nets.split(","):
            inside[net] += caps.get(names.get(net, net), 0.0)
    for net in args.nets.split(","):
        if net not in macro:
            raise SystemExit(f"route_caps: the macro has no net {net}")
        print(f"{net} = {(macro[net] - inside[net]) * 1e15:.2f} fF (macro {macro[net] * 1e15:.2f}, blocks {inside[net] * 1e15:.2f})")


if __name__ == "__main__":
    sys.exit(main())
