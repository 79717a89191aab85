#!/usr/bin/env python3
"""Curves of the datasheet, drawn from the raw files of a signoff run and the model's records."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import rawfile  # noqa: E402
from blocks import default_code  # noqa: E402
from records import read_csv  # noqa: E402
from results_table import CORNERS  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt_1v80_27c": "tab:blue", "ss_1v62_0c": "tab:orange", "ff_1v98_70c": "tab:green"}
SWEEP = {0.2: (3.8e-3, 4e-3), 2.0: (5.8e-3, 6e-3), 20.0: (7.8e-3, 8e-3)}
SWEEP_WIDE = {0.1: (4.8e-3, 5e-3), 0.5: (6.8e-3, 7e-3), 2.0: (8.8e-3, 9e-3), 10.0: (10.8e-3, 11e-3),
              50.0: (12.8e-3, 13e-3)}
WAKE_RELEASE = 0.2e-3
HEX_CORNER = "tt_1v80_27c"


def raw(run, bench, corner):
    path = Path(run) / "spec" / bench / corner / f"{bench}.raw"
    return rawfile.read(path)


def outputs(plot, window, pixels=range(16)):
    time = measure.signal(plot, "time")
    return {k: measure.window_mean(time, measure.signal(plot, f"out{k}"), *window) for k in pixels}


def figure(width=5.0, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=110)
    axis.grid(True, color="0.88")
    return fig, axis


def finish(fig, axis, xlabel, ylabel, title, target, legend=8, place="best"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=legend, ncol=2 if legend < 8 else 1, loc=place)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def edge_profiles(run, target):
    fig, axis = figure()
    plot = raw(run, "sweep", "tt_1v80_27c")
    for level, window in SWEEP.items():
        axis.plot(range(16), np.array(list(outputs(plot, window).values())) * 1e9, marker="o", markersize=3, label=f"{level:g} nA mean")
    axis.axvline(7.5, color="0.6", linestyle=":")
    finish(fig, axis, "pixel", "output current (nA)", "2:1 edge at three levels, tt, extracted array", target)


def ratio_against_light(run, records, target):
    fig, axis = figure()
    for corner in CORNERS:
        colour = COLOURS[corner]
        levels = read_csv(Path(records) / f"levels_{corner}.csv")
        axis.plot([float(row["mean_na"]) for row in levels], [float(row["edge_ratio"]) for row in levels],
                  color=colour, linestyle="--", linewidth=1, label=f"model {corner}")
        points = []
        for bench, windows in (("sweep", SWEEP), ("sweep_wide", SWEEP_WIDE)):
            plot = raw(run, bench, corner)
            for level, window in windows.items():
                values = outputs(plot, window, pixels=(7, 8))
                points.append((level, values[8] / values[7]))
        points.sort()
        axis.plot(*zip(*points), color=colour, marker="o", markersize=3, linestyle="none",
                  label=f"extracted {corner}")
    axis.axhline(1.3, color="0.4", linewidth=0.8)
    axis.set_xscale("log")
    finish(fig, axis, "mean photocurrent (nA)", "edge ratio out8 / out7", "Edge ratio against light, 2:1 step",
           target, legend=6)


def wake(run, target):
    fig, axis = figure()
    plot = raw(run, "wake", "tt_1v80_27c")
    time = (measure.signal(plot, "time") - WAKE_RELEASE) * 1e6
    keep = time > -100
    finals = []
    for k in (0, 7, 8, 15):
        values = measure.signal(plot, f"out{k}")
        finals.append(values[-1])
        axis.plot(time[keep], values[keep] * 1e9, linewidth=1, label=f"out{k}")
    axis.axvline(0, color="0.6", linestyle=":")
    # The switch-on spike at release is microamperes for a microsecond, so the axis stops at twice the outputs.
    axis.set_ylim(0, 2e9 * max(finals))
    axis.set_xlim(-100, 1000)
    finish(fig, axis, "time from PD release (us)", "output current (nA)", "Wake-up at 200 pA mean, 2:1 step, tt",
           target)


def spatial(records, target):
    fig, axis = figure()
    rows = read_csv(Path(records) / "spatial_tt_1v80_27c.csv")
    for dg, dh in dict.fromkeys(((0, 3), default_code(), (3, 0), (3, 3))):
        chosen = [row for row in rows if int(row["dg"]) == dg and int(row["dh"]) == dh]
        axis.plot([int(row["pixel"]) for row in chosen], [float(row["out"]) for row in chosen], marker="o",
                  markersize=3, label=f"DG={dg} DH={dh}")
    axis.axhline(0, color="0.4", linewidth=0.8)
    finish(fig, axis, "pixel", "output change / its peak", "Spatial response to light on pixel 8, model, tt", target)


def hex_record(run):
    return Path(run) / "spec" / "hex_model" / HEX_CORNER / "hex_model.json"


def hex_run_to_draw(run, named=None):
    """The hexagonal array's run to draw from: the named one, or else the one beside `run` if it holds the record."""
    if named:
        return Path(named)
    beside = Path(run).parent / "newlume_hex"
    return beside if hex_record(beside).exists() else None


def hex_spot(run, target):
    record = json.loads(hex_record(run).read_text())
    positions = np.array(record["positions"])
    distance = np.hypot(*(positions - positions[record["spot"]]).T)
    fig, axis = figure()
    curves = (("spot_transistor", "lambda_spot", "extracted array", "o"), ("spot_model", "lambda_model", "model", "x"))
    for key, fitted, label, marker in curves:
        axis.plot(distance, np.array(record[key]) * 1e12, marker=marker, markersize=4, linestyle="none",
                  label=f"{label}, lambda {record['figures'][fitted]:.3g}")
    axis.axhline(0, color="0.4", linewidth=0.8)
    # The centre is about twenty times the surround, so the axis is linear only within 1 pA of zero.
    axis.set_yscale("symlog", linthresh=1)
    axis.set_ylim(top=3e12 * max(max(record["spot_transistor"]), max(record["spot_model"])))
    finish(fig, axis, f"distance from pixel {record['spot']} (pitches)", "output change (pA)",
           f"Spot of {record['spot_gain']:g} times {record['mean_a'] * 1e9:g} nA on the hexagonal array, "
           f"{record['corner']}", target, place="center right")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a signoff run of signoff/newlume.toml")
    parser.add_argument("records", help="folder of the model records")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--hex-run", metavar="FOLDER",
                        help="folder of a run of signoff/newlume_hex.toml whose hex_model bench ran at tt, which "
                             "must then hold its record; by default the run beside RUN, drawn only when it does")
    options = parser.parse_args(argv)
    out = Path(options.out)
    hex_run = hex_run_to_draw(options.run, options.hex_run)
    try:
        edge_profiles(options.run, out / "edge_profiles.png")
        ratio_against_light(options.run, options.records, out / "edge_ratio_light.png")
        wake(options.run, out / "wake.png")
        spatial(options.records, out / "spatial_response.png")
        if hex_run:
            hex_spot(hex_run, out / "hex_spot.png")
        else:
            print(f"datasheet_plots: note: the run beside {options.run} holds no hex_model record, so hex_spot.png"
                  " is not drawn", file=sys.stderr)
    except (measure.MeasureError, rawfile.RawFileError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
