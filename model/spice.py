"""Decks for the model's block simulations, run through signoff's header and cell netlist."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, cell netlist, run folder, corner and temperature that signoff sets for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name[8:].lower(): os.environ[name] for name in names}


def subckt_names(netlist):
    names = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def inline(path, drop, seen=None):
    """The deck's lines with every .include expanded and the listed subcircuits left out.

    signoff does the same for its own decks: the cells come from its netlist (extracted where drawn), so a
    deck's schematic copies must go."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if skipping:
            if keyword == ".ends":
                skipping = False
            continue
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() in drop:
            skipping = True
            continue
        if keyword in (".include", ".inc") and len(fields) > 1:
            lines += inline(path.parent / fields[1].strip("'\""), drop, seen)
            continue
        if keyword in (".lib", ".end"):
            continue
        lines.append(line)
    return lines


def bench_deck(path, env, extra=(), after=()):
    """A project bench deck as signoff would run it: title, kit header, cells, then the deck's own lines.

    extra goes ahead of the deck's lines and after behind them, where a .param of the same name wins."""
    drop = subckt_names(env["netlist"])
    body = inline(ROOT / path, drop)
    title, rest = body[0], body[1:]
    return "\n".join([title, f".include {env['header']}", f".include {env['netlist']}", *extra, *rest, *after, ".end",
                      ""])


def block_deck(title, body, env):
    return "\n".join([f"* {title}", f".include {env['header']}", f".include {env['netlist']}", body, ".end", ""])


def run(deck, folder, name, minutes=20):
    """Runs ngspice in batch mode and returns the figures it echoed as name = value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)
              and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({(errors or ['exit status %d' % result.returncode])[0]}),"
                              f" see {folder / (name + '.log')}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures
