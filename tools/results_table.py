#!/usr/bin/env python3
"""Markdown results table of a signoff run, one row per specification row and one column per corner."""

import argparse
import csv
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt_1v80_27c", "ss_1v62_0c", "ff_1v98_70c")


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    rows += data.get("spec", [])
    return rows


def values_of(path):
    table = defaultdict(list)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            table[record["row"]].append((record["where"], float(record["value"])))
    if not table:
        raise SystemExit(f"results_table: {path} holds no values")
    return table


def cell(records, corner, larger_is_worse):
    found = [value for where, value in records if where == corner or where.startswith(corner + " sample")]
    if not found:
        return ""
    samples = [where for where, _ in records if where.startswith(corner + " sample")]
    worst = max(found) if larger_is_worse else min(found)
    return f"worst {worst:.4g} of {len(samples)}" if samples else f"{worst:.4g}"


# Figures of one block alone: the bias from its extraction, or the readout and one pixel from their netlists
# with the extracted bias
BIAS_ALONE = {"codes", "startup"}
ONE_BLOCK = {"readout", "step.phase_margin_deg", "step.clamp_share_pct", "step.tau_slow_us", "step.tau_c_over_m",
             "step.tau_h_over_m"}


# Rows whose figure covers less than the specification's words say what it leaves out
NARROWED = {
    "powerdown_current": "Supply current in power-down, dark, with the synthesised scanner netlist. The routed scanner "
                         "of the drawn macro leaks more through its timing-repair and clock buffers, which these "
                         "figures leave out.",
}


def source(row, drawn=False):
    """What the row's figure is simulated on: the model set beside the transistors, the scanner's logic, the bias
    alone from its extraction, one block from its schematic, or the macro with its array and bias extracted. In the
    configuration of a drawn block every row is on that block's extraction."""
    figure = row["figure"]
    bench = figure.split(".")[0]
    if drawn:
        return "extracted"
    if bench == "model":
        return "model"
    if bench in ("logic", "flow"):
        return "logic"
    if bench in BIAS_ALONE:
        return "bias extracted"
    if bench in ONE_BLOCK or figure in ONE_BLOCK:
        return "schematic"
    return "extracted"


def kind_of(config):
    """The configuration's kind, from it or the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    return data.get("kind") or (kind_of(data["include"]) if "include" in data else "")


def list_table(header, rows):
    """A reStructuredText list-table, with '..' in empty cells."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [("   * - " if index == 0 else "     - ") + (str(text) or "..") for index, text in enumerate(row)]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--rst", action="store_true", help="a reStructuredText list-table in place of Markdown")
    options = parser.parse_args()

    values = values_of(options.values)
    drawn = kind_of(options.config) == "analog"
    config_name = Path(options.config).stem
    keys = [line.split()[0].split(":") for line in Path(options.pending).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    pending = {key[2] for key in keys if len(key) == 3 and key[0] == config_name and key[1] == "spec"}
    lines = [["Row", "Limit", "Unit", "Source", *CORNERS, "Status"]]
    for row in rows_of(options.config):
        name = row["name"]
        limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
        records = values.get(name, [])
        cells = [cell(records, corner, "max" in row) for corner in CORNERS]
        values_seen = [value for _, value in records]
        if not records:
            status = "pending, not built" if name in pending else "not run"
        elif name in pending:
            status = "pending"
        else:
            missed = max(values_seen) > row["max"] if "max" in row else min(values_seen) < row["min"]
            status = ("missed" if missed else "met") + (" (stretch)" if row.get("stretch") else "")
        about = NARROWED.get(name, row.get("about", name))
        lines.append([about, limit, row.get("unit", ""), source(row, drawn), *cells, status])
    if options.rst:
        print(list_table(lines[0], lines[1:]))
        return
    print("| " + " | ".join(lines[0]) + " |")
    print("|---" * len(lines[0]) + "|")
    for line in lines[1:]:
        print("| " + " | ".join(line) + " |")


if __name__ == "__main__":
    main()
