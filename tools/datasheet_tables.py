#!/usr/bin/env python3
"""Writes the generated tables of the datasheet between their markers, from a signoff run and the model records."""

import argparse
import json
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from records import read_csv  # noqa: E402
from results_table import CORNERS, list_table, values_of  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


class TableError(RuntimeError):
    pass


def model_records(run):
    records = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "model.json"
        try:
            records[corner] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise TableError(f"no model record for {corner}: {error}") from None
    return records


def model_table(records):
    quantities = [
        ("kappa, clamp NMOS gate coupling", "kappa", "{:.3f}"),
        ("source slope n of the conveyor", "source_slope", "{:.3f}"),
        ("beta, feedback mirror gain", "beta", "{:.3f}"),
        ("Iu, tail current (nA)", "iu_na", "{:.2f}"),
        ("k, output pair exponent", "output_slope", "{:.3f}"),
        ("K, output pair balance", "output_balance", "{:.2f}"),
        ("conveyor drain term", "conveyor_drain_term", "{:.4f}"),
        ("lambda = g h / (1 + beta), default code", "lambda", "{:.4f}"),
        ("edge ratio, model", "edge_ratio", "{:.3f}"),
        ("edge ratio, transistors (extracted array)", "transistor_edge_ratio", "{:.3f}"),
        ("model against transistors (%)", "edge_error_pct", "{:.2f}"),
        ("flat difference, 0.4 to 4 nA step, model (%)", "flat_difference_pct", "{:.2f}"),
        ("fixed-pattern noise at 1 nA, model, mean of 20 (%)", "fpn_mean_pct", "{:.2f}"),
        ("fixed-pattern noise at 1 nA, model, worst of 20 (%)", "fpn_worst_pct", "{:.2f}"),
        ("output noise, estimate from .noise, 1 Hz to 10 kHz (pA rms)", "noise_estimate_pa", "{:.2f}"),
        ("output noise, estimate from .noise, share of the output (%)", "noise_estimate_pct", "{:.3f}"),
    ]
    rows = [[label] + [form.format(records[corner]["figures"][key]) for corner in CORNERS]
            for label, key, form in quantities]
    return list_table(["Quantity", *CORNERS], rows)


def code_table(records, codes_csv):
    rows = []
    for code in range(4):
        rows.append([f"DG = {code}", "g"] + [f"{records[corner]['g_codes'][code]:.4f}" for corner in CORNERS])
    for code in range(4):
        rows.append([f"DH = {code}", "h"] + [f"{records[corner]['h_codes'][code]:.4f}" for corner in CORNERS])
    listed = list_table(["Code", "Diffusivity", *CORNERS], rows)

    sweep = read_csv(codes_csv)
    code_rows = [[row["dg"], row["dh"], row["lambda_nominal"], row["lambda_fit"], row["mu_fit"], row["edge_ratio"],
                  row["flat_pct"], row["cutoff_contrast"],
                  "met" if row["edge_met"] == "True" and row["flat_met"] == "True" else "missed"] for row in sweep]
    swept = list_table(["DG", "DH", "lambda, g h / (1+beta)", "lambda, fitted", "mu, fitted", "edge ratio",
                        "flat (%)", "cut-off contrast", "edge >= 1.3, flat <= 15%"], code_rows)
    return listed, swept


DRAWN = ("newlume_array", "newlume_bias", "newlume_readout", "newlume_macro")
DRAWN_CELLS = ("newlume_array", "bias", "readout", "newlume")
SETTLING_LEVELS = ("0p05", "0p10", "0p24", "0p50", "1p00")
HEX = "newlume_hex"
HEX_EDGE_FIGURES = (("edge ratio, 0 degrees", "angle_ratio0", "{:.3f}"),
                    ("edge ratio, 30 degrees", "angle_ratio1", "{:.3f}"),
                    ("edge ratio, 60 degrees", "angle_ratio2", "{:.3f}"),
                    ("spread over the three angles (%)", "variation_pct", "{:.2f}"))


def results_rst(name, run_folder):
    """The results table of configuration signoff/NAME.toml from its run folder, as a list-table."""
    done = subprocess.run([sys.executable, str(ROOT / "tools/results_table.py"), str(ROOT / f"signoff/{name}.toml"),
                           str(Path(run_folder) / "spec/values.csv"), "--rst",
                           "--pending", str(ROOT / "signoff/pending")], capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError(f"results table of {name}: {done.stderr.strip()}")
    return done.stdout.rstrip()


def drawn_tables(run):
    """Results table of each drawn block's own configuration, from the run folders beside the macro's."""
    return "\n\n".join(results_rst(name, Path(run).parent / name) for name in DRAWN)


def figures_of(log):
    """The 'name = number' lines that a bench printed into its log."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def settling_table(run):
    """Settling of the drawn readout after a select edge against the new slot's current, each slot after one at
    0.36 nA, at every corner."""
    columns = {}
    for corner in CORNERS:
        log = Path(run).parent / "newlume_readout" / "spec" / "readout" / corner / "run.log"
        try:
            figures = figures_of(log)
            columns[corner] = [figures[f"settle_{level}_us"] for level in SETTLING_LEVELS]
        except (OSError, KeyError) as error:
            raise TableError(f"no readout settling figures at {corner}: {error}") from None
    rows = [[level.replace("p", ".")] + [f"{columns[corner][index]:.1f}" for corner in CORNERS]
            for index, level in enumerate(SETTLING_LEVELS)]
    return list_table(["Slot current (nA)", *CORNERS], rows)


# Bias lines at HOLD release, and the loop of one pixel at 133 pA
LINE_ERRORS = ("vr", "vu", "vg", "vh", "vcl")
LOOP_FIGURES = (("cone pole, slowest fitted (us)", "tau_slow_us", "{:.0f}"),
                ("mirror node, operating point (us)", "tau_m_op_us", "{:.1f}"),
                ("HC node, operating point (us)", "tau_h_op_us", "{:.1f}"),
                ("cone pole over mirror node", "tau_c_over_m", "{:.2f}"),
                ("HC node over mirror node", "tau_h_over_m", "{:.3f}"),
                ("phase margin (deg)", "phase_margin_deg", "{:.1f}"),
                ("overshoot of V(C), 20% step at 2 nA (%)", "overshoot_pct", "{:.1f}"))


def bench_figures(run, bench, corner):
    """The figures that a bench's deck and its post step printed at one corner."""
    folder = Path(run) / "spec" / bench / corner
    try:
        figures = figures_of(folder / "run.log")
        if (folder / "post.log").exists():
            figures.update(figures_of(folder / "post.log"))
        return figures
    except OSError as error:
        raise TableError(f"no {bench} log at {corner}: {error}") from None


def sample_values(values, row):
    """The values of a row's mismatch samples, from the table that results_table.values_of reads."""
    found = [value for where, value in values.get(row, []) if " sample" in where]
    if len(found) < 2:
        raise TableError(f"the run holds {len(found)} mismatch samples of {row}")
    return found


def corner_table(run, bench, quantities):
    """One row per (label, figure, format) of a bench, one column per corner, each corner's logs read once."""
    figures = {corner: bench_figures(run, bench, corner) for corner in CORNERS}
    rows = []
    for label, key, form in quantities:
        try:
            rows.append([label] + [form.format(figures[corner][key]) for corner in CORNERS])
        except KeyError as error:
            raise TableError(f"no {bench} figure {error}") from None
    return list_table(["Quantity", *CORNERS], rows)


WAKE_FIGURES = (("wake-up, 200 pA (us)", "time_us", "{:.0f}"),
                ("bias lines in their bands after PD release (us)", "lines_in_band_us", "{:.1f}"),
                ("V(H) - V(C) of the dim edge pixel (UT)", "headroom_ut", "{:.2f}"),
                *((f"{line.upper()} error at HOLD release (mV)", f"err_{line}_mv", "{:+.2f}") for line in LINE_ERRORS))


def wake_table(run):
    """Wake-up at the corners beside its spread over the mismatch samples at tt, and each bias line's error at HOLD
    release."""
    corners = corner_table(run, "wake", WAKE_FIGURES)
    try:
        values = values_of(Path(run) / "spec" / "values.csv")
    except SystemExit as error:
        raise TableError(str(error)) from None
    spread_rows = []
    for label, row, form in (("wake-up, 200 pA (us)", "wakeup_time_mismatch", "{:.0f}"),
                             ("V(H) - V(C) of the dim edge pixel (UT)", "conveyor_headroom_mismatch", "{:.2f}")):
        found = sample_values(values, row)
        spread_rows.append([label, str(len(found)), form.format(min(found)), form.format(max(found)),
                            form.format(statistics.stdev(found))])
    spread = list_table(["Quantity, tt_1v80_27c", "Samples", "Smallest", "Largest", "Sigma"], spread_rows)
    return corners, spread


def loop_table(run):
    return corner_table(run, "step", LOOP_FIGURES)


def hex_tables(run):
    """The hexagonal tile's results table and its edge ratio against angle, from its run folder beside the macro's."""
    folder = Path(run).parent / HEX
    return results_rst(HEX, folder), corner_table(folder, "hex_edge", HEX_EDGE_FIGURES)


def area_table(run):
    rows = []
    for name, cell in zip((*DRAWN, HEX), (*DRAWN_CELLS, HEX)):
        try:
            figures = json.loads((Path(run).parent / name / "report.json").read_text())["figures"]
            rows.append([cell, f"{figures[f'{cell}.area_um2']:.1f}"])
        except (OSError, ValueError, KeyError) as error:
            raise TableError(f"no area of {cell}: {error}") from None
    return list_table(["Block", "Area (um2)"], rows)


def pin_map(lef):
    """Pin, edge, layer and place of every pin of the macro's LEF abstract, in um from the lower left corner."""
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise TableError(f"no LEF abstract: {error}") from None
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M)
    pins = re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1", text, re.M | re.S)
    if not size or not pins:
        raise TableError(f"{lef} has no SIZE or no PIN")
    width, height = map(float, size.groups())
    rows = []
    for name, body in pins:
        shape = re.search(r"LAYER (\S+) ;\s*RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body)
        if not shape:
            raise TableError(f"pin {name} of {lef} has no shape")
        layer, (x1, y1, x2, y2) = shape[1], map(float, shape.groups()[1:])
        edges = {"bottom": y1 <= 0.001, "top": y2 >= height - 0.001, "left": x1 <= 0.001, "right": x2 >= width - 0.001}
        edge = next((side for side, on in edges.items() if on), None)
        if edge is None:
            raise TableError(f"pin {name} of {lef} is on no edge")
        along = (x1 + x2) / 2 if edge in ("bottom", "top") else (y1 + y2) / 2
        rows.append([name, edge, layer, f"{along:.2f}", f"{x2 - x1:.2f} by {y2 - y1:.2f}"])
    order = {"top": 0, "left": 1, "right": 2, "bottom": 3}
    rows.sort(key=lambda row: (order[row[1]], float(row[3])))
    return list_table(["Pin", "Edge", "Layer", "Centre along the edge (um)", "Shape (um)"], rows), (width, height)


def replace_block(text, name, body, source):
    pattern = re.compile(rf"(\.\. begin generated: {name}\n)(.*?)(\.\. end generated: {name}\n)", re.S)
    if not pattern.search(text):
        raise TableError(f"no markers for {name} in the datasheet")
    note = f"..\n   Generated by tools/datasheet_tables.py from {source}; do not edit by hand.\n\n"
    return pattern.sub(lambda match: match.group(1) + note + body + "\n\n" + match.group(3), text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the signoff run of signoff/newlume.toml, with the drawn blocks' runs "
                        "beside it")
    parser.add_argument("records", help="folder of the model records")
    parser.add_argument("datasheet")
    parser.add_argument("--run-name", required=True, help="words that name the run")
    options = parser.parse_args(argv)
    try:
        records = model_records(options.run)
        electrical = results_rst("newlume", options.run)
        listed, swept = code_table(records, Path(options.records) / "codes_tt_1v80_27c.csv")
        text = Path(options.datasheet).read_text()
        text = replace_block(text, "electrical", electrical, options.run_name)
        text = replace_block(text, "model", model_table(records), options.run_name)
        text = replace_block(text, "codes", listed, options.run_name)
        text = replace_block(text, "code sweep", swept, f"the model records at tt ({options.run_name})")
        text = replace_block(text, "drawn blocks", drawn_tables(options.run), options.run_name)
        text = replace_block(text, "readout settling", settling_table(options.run), options.run_name)
        text = replace_block(text, "area", area_table(options.run), options.run_name)
        pins, _ = pin_map(Path(options.run).parent.parent / "lef" / "newlume.lef")
        text = replace_block(text, "pin map", pins, f"the LEF abstract that the build of {options.run_name} wrote")
        wake_corners, wake_spread = wake_table(options.run)
        text = replace_block(text, "wake-up", wake_corners, options.run_name)
        text = replace_block(text, "wake-up over mismatch", wake_spread, options.run_name)
        text = replace_block(text, "loop", loop_table(options.run), options.run_name)
        hex_rows, hex_angles = hex_tables(options.run)
        text = replace_block(text, "hexagonal tile", hex_rows, options.run_name)
        text = replace_block(text, "hexagonal edge angle", hex_angles, options.run_name)
        Path(options.datasheet).write_text(text)
    except (TableError, OSError, KeyError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
