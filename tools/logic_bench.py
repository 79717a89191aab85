#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/scanner.sv")
GATES = Path("build/scanner_syn.v")
CHECK_BENCH = Path("tb/scanner_tb.sv")
RESET_BENCH = Path("tb/scanner_reset_tb.sv")
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]

# The kit's functional cell models, with one unit of delay in each flop so that a clock edge and the data it
# launches never meet in the same time step.
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Itb"]
MINUTES = 5

CHECK_SUMMARY = re.compile(r"(?m)^scanner_tb: (?P<checks>\d+) checks, (?P<failures>\d+) failures$")
RESET_SUMMARY = re.compile(r"(?m)^scanner_reset_tb: \d+ cases, (?P<checks>\d+) samples, (?P<unknown>\d+) unknown outputs, "
                           r"(?P<failures>\d+) failures$")


class BenchError(Exception):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / name for name in CELL_MODELS]


def simulate(name, sources, defines, folder):
    """Compile and run one testbench. Returns the simulator's output and exit code; the log keeps both steps."""
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    program.unlink(missing_ok=True)
    try:
        compiled = subprocess.run([*IVERILOG, *defines, "-o", str(program), *map(str, sources)],
                                  capture_output=True, text=True, timeout=60 * MINUTES)
        text = compiled.stdout + compiled.stderr
        if compiled.returncode != 0 or not program.is_file():
            log.write_text(text)
            raise BenchError(f"{name}: iverilog failed (exit {compiled.returncode}), see {log}")
        ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: {error.cmd[0]} ran past {MINUTES} minutes") from None
    except FileNotFoundError as error:
        raise BenchError(f"{name}: {error.filename} is not installed") from None

    log.write_text(text + ran.stdout + ran.stderr)
    return ran.stdout, ran.returncode, log


def summary(name, pattern, output, returncode, log):
    """The numbers of the bench's summary line. The bench exits non-zero exactly when it counts a failure."""
    found = list(pattern.finditer(output))
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} summary lines in place of one (exit {returncode}), see {log}")
    numbers = {key: int(value) for key, value in found[0].groupdict().items()}
    numbers.setdefault("unknown", 0)
    if numbers["checks"] == 0:
        raise BenchError(f"{name}: the bench checked nothing, see {log}")
    if (numbers["failures"] + numbers["unknown"] == 0) != (returncode == 0):
        raise BenchError(f"{name}: exit {returncode} does not agree with its summary, see {log}")
    return numbers


def run(folder):
    gates = [*cell_models(), GATES]
    runs = [
        ("check_rtl", CHECK_SUMMARY, [RTL, CHECK_BENCH], []),
        ("check_gates", CHECK_SUMMARY, [*gates, CHECK_BENCH], GATE_DEFINES),
        ("reset_rtl", RESET_SUMMARY, [RTL, RESET_BENCH], []),
        ("reset_gates", RESET_SUMMARY, [*gates, RESET_BENCH], GATE_DEFINES),
    ]

    missing = sorted({str(path) for _, _, sources, _ in runs for path in sources if not path.is_file()})
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")

    failures = unknown_outputs = 0
    lines = []
    for name, pattern, sources, defines in runs:
        numbers = summary(name, pattern, *simulate(name, sources, defines, folder))
        failures += numbers["failures"]
        unknown_outputs += numbers["unknown"]
        line = f"{name:12s} {numbers['checks']:6d} checks {numbers['failures']:6d} failures"
        lines.append(line + f" {numbers['unknown']:4d} unknown outputs" * (pattern is RESET_SUMMARY))
    return lines, failures, unknown_outputs


def main():
    parser = argparse.ArgumentParser(description="Scanner testbenches on the RTL and the gate netlist, in Icarus.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled benches and logs (default $SIGNOFF_DIR)")
    folder = parser.parse_args().folder
    if not folder:
        parser.error("give a folder, or run under signoff with $SIGNOFF_DIR set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Every run must finish and print its summary before any figure is printed.
    try:
        lines, failures, unknown_outputs = run(folder)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
