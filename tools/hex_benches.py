#!/usr/bin/env python3
"""Writer of the hexagonal array's harness and benches (benches/hex_*.sp), from the lattice in tools/hex_lattice.py."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hex_lattice as lattice  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PIXELS = lattice.PIXELS
READOUTS = PIXELS // 16
GENERATED = "* Written by tools/hex_benches.py; edit that script rather than this file."
EDGE_MEAN = 2.0  # nA
STEP = (0.4, 4.0)  # nA, the two sides of the 10:1 step
SPOT_GAIN = 1.5  # the lit pixel over the uniform level
ANGLES = (0, 30, 60)
# Every deck starts from the operating point, which is the settled state of its first pattern; a later pattern
# settles within 0.3 ms at 2 nA, so each is held 0.6 ms and read over its last 0.2 ms.
CHANGES = (0, 0.5e-3, 1.1e-3)


def pixel_list(prefix, count=PIXELS):
    return " ".join(f"{prefix}{k}" for k in range(count))


def folded(head, words, width=110):
    """A SPICE line broken into continuation lines."""
    lines, line = [], head
    for word in words.split():
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


# HARNESS

def harness():
    readouts = []
    for r in range(READOUTS):
        inputs = " ".join(f"out{16 * r + j}" for j in range(16))
        readouts.append(folded(f"XRO{r}", f"{inputs} {' '.join(['off'] * 16)} iout{r} vcas vdd 0 readout"))
        readouts.append(f"RPIN{r} iout{r} pin 10k")
    diodes = [f"XPD{k} 0 c{k} sky130_fd_pr__photodiode area=400 perim=80" for k in range(PIXELS)]
    sources = [f"GPH{k} c{k} 0 w{k} 0 1n" for k in range(PIXELS)]
    return "\n".join([
        "* HEXAGONAL ARRAY, BIAS, READOUTS AND PHOTODIODES",
        GENERATED,
        ".include ../cells/newlume_hex.spice",
        ".include ../cells/bias.spice",
        ".include ../cells/readout.spice",
        "",
        "* array and bias",
        folded("XARRAY", f"vdd 0 {pixel_list('c')} {pixel_list('out')} vr vu vg vh vt vcl hold newlume_hex"),
        "XBIAS vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd 0 bias",
        "",
        "* readouts",
        "* Four line readouts load the 64 outputs as in the macro, every select low so that each pixel drives its",
        "* readout's dump line. Each pin is held at 0.9 V through 10 kOhm.",
        *readouts,
        "VPIN pin 0 0.9",
        "VSEL offs 0 0",
        "RSEL offs off 50",
        "",
        "* photodiodes",
        "* The photocurrent of pixel k in nA is the voltage on node w{k}, which each bench drives.",
        *diodes,
        *sources,
        "",
        "* code pins at the default code",
        ".include default_code.spice",
        "VDG0 dg0s 0 {vdd*cg0}",
        "RDG0 dg0s dg0 50",
        "VDG1 dg1s 0 {vdd*cg1}",
        "RDG1 dg1s dg1 50",
        "VDH0 dh0s 0 {vdd*ch0}",
        "RDH0 dh0s dh0 50",
        "VDH1 dh1s 0 {vdd*ch1}",
        "RDH1 dh1s dh1 50",
        "",
    ])


# STIMULI

def light(patterns, changes):
    """One source per pixel: patterns[i] holds the photocurrents in nA from changes[i] on, with 1 us edges."""
    lines = []
    for k in range(PIXELS):
        levels = [pattern[k] for pattern in patterns]
        if len(set(levels)) == 1:
            lines.append(f"VW{k} w{k} 0 {levels[0]:.6g}")
            continue
        points = [f"0 {levels[0]:.6g}"]
        for change, before, after in zip(changes[1:], levels, levels[1:]):
            points.append(f"{change:g} {before:.6g} {change + 1e-6:g} {after:.6g}")
        lines.append(f"VW{k} w{k} 0 PWL({' '.join(points)})")
    return lines


def edge(angle, mean=EDGE_MEAN, contrast=2.0):
    return [mean * weight for weight in lattice.edge_weights(angle, contrast)]


def uniform(level):
    return [level] * PIXELS


def spot(level=EDGE_MEAN, gain=SPOT_GAIN):
    pattern = uniform(level)
    pattern[lattice.SPOT] = level * gain
    return pattern


# DECK PIECES

def head(title, stimulus, power_down="VPD pds 0 0"):
    return [
        f"* {title}",
        GENERATED,
        "* KLU solves the 64-pixel array in half the time of the default solver, with the same figures.",
        ".options klu",
        "",
        "* SUPPLIES",
        "VSUP vdd 0 {vdd}",
        "",
        "* DUT",
        ".include hex_harness.spice",
        "",
        "* STIMULUS",
        *stimulus,
        "",
        "* DIGITAL INPUTS",
        power_down,
        "RPD pds pd 50",
        "",
    ]


def read_outputs(tran):
    """Save the two steering devices of every readout input, run, and sum them into out0 to out63."""
    inputs = " ".join(str(j) for j in range(16))
    rows = " ".join(str(r) for r in range(READOUTS))
    device = "@m.xro{$r}.x%s{$j}.msky130_fd_pr__nfet_01v8[id]"
    return [
        ".control",
        "set num_threads=1",
        f"foreach r {rows}",
        f"  foreach j {inputs}",
        f"    save {device % 'sel'} {device % 'dmp'}",
        "  end",
        "end",
        tran,
        "let k = 0",
        f"foreach r {rows}",
        f"  foreach j {inputs}",
        f"    let out{{$&k}} = {device % 'sel'} + {device % 'dmp'}",
        "    let k = k + 1",
        "  end",
        "end",
    ]


def mean_of(name, pixels):
    return f"let {name} = ({' + '.join(f'out{k}' for k in pixels)}) / {len(pixels)}"


def tail(raw, vectors=""):
    return [folded(f"write {raw}", f"{vectors} {pixel_list('out')}"), ".endc", ".end", ""]


# BENCHES

def hex_edge():
    """2:1 edges at 2 nA mean at 0, 30 and 60 degrees, one after the other."""
    lines = head("edge ratio of 2:1 edges at 2 nA mean across the hexagonal array, at 0, 30 and 60 degrees",
                 ["* 0 degrees until 0.5 ms, then 30 degrees until 1.1 ms, then 60 degrees"]
                 + light([edge(angle) for angle in ANGLES], CHANGES))
    lines += read_outputs("tran 10u 1.7m")
    lines.append("* pixels beside each edge, on the nearest lattice line either side and within 1.75 pitches of the centre")
    for angle in ANGLES:
        bright, dim = lattice.beside(angle)
        lines += [mean_of(f"bright{angle}", bright), mean_of(f"dim{angle}", dim)]
    lines += [
        "* each pattern's pixels from 50 us after its light changes, so that no window ends on a switch",
        "let first = time lt 0.55m",
        "let second = (time ge 0.55m) * (time lt 1.15m)",
        "let third = time ge 1.15m",
        "let bright = bright0 * first + bright30 * second + bright60 * third",
        "let dim = dim0 * first + dim30 * second + dim60 * third",
    ]
    return lines + tail("hex_edge.raw", "bright dim")


def hex_step():
    low, high = STEP
    lines = head("flat difference of a 10:1 step, 0.4 to 4 nA, across the hexagonal array",
                 light([[high if weight > 1 else low for weight in lattice.edge_weights(0)]], (0,)))
    lines += read_outputs("tran 10u 1m")
    return lines + tail("hex_step.raw")


def hex_spot():
    lines = head(f"a 2:1 edge, uniform light and a bright spot on pixel {lattice.SPOT}, 2 nA, hexagonal array",
                 ["* edge at 0 degrees until 0.5 ms, uniform 2 nA until 1.1 ms, then the spot"]
                 + light([edge(0), uniform(EDGE_MEAN), spot()], CHANGES))
    lines += read_outputs("tran 10u 1.7m")
    bright, dim = lattice.beside(0)
    lines += [mean_of("bright", bright), mean_of("dim", dim)]
    return lines + tail("hex_spot.raw", "bright dim")


def hex_fpn():
    lines = head("fixed-pattern noise of the hexagonal array at uniform 1 nA", light([uniform(1.0)], (0,)))
    lines += read_outputs("tran 10u 0.5m")
    return lines + tail("hex_fpn.raw")


def hex_wake():
    mean = 0.2
    lines = head("wake-up of the hexagonal array from power-down release, 2:1 edge at 200 pA mean",
                 light([edge(0, mean)], (0,)),
                 power_down="* power-down released at 0.2 ms\nVPD pds 0 PWL(0 {vdd} 0.2m {vdd} 0.200005m 0)")
    lines += read_outputs("tran 5u 2.2m")
    return lines + tail("hex_wake.raw")


DECKS = {"hex_edge": hex_edge, "hex_step": hex_step, "hex_spot": hex_spot, "hex_fpn": hex_fpn, "hex_wake": hex_wake}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else BENCHES
    (folder / "hex_harness.spice").write_text(harness())
    for name, deck in DECKS.items():
        (folder / f"{name}.sp").write_text("\n".join(deck()))


if __name__ == "__main__":
    main()
