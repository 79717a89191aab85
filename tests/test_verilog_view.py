import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "cells" / "newlume.v"
ABSTRACT = ROOT / "build" / "lef" / "newlume.lef"
LVS_REFERENCE = ROOT / "build" / "lvs" / "newlume.spice"
sys.path.insert(0, str(ROOT / "tools"))

from spice_ports import spice_ports  # noqa: E402

SIGNALS = {f"PH{bit}": ("inout", 1) for bit in range(16)} | {
    "IOUT": ("inout", 1), "CL": ("inout", 1), "HL": ("inout", 1), "CR": ("inout", 1), "HR": ("inout", 1),
    "PD": ("input", 1), "CLK": ("input", 1), "RST_N": ("input", 1), "DG0": ("input", 1), "DG1": ("input", 1),
    "DH0": ("input", 1), "DH1": ("input", 1), "FRAME": ("output", 1)}
POWER = {"VDD": ("inout", 1), "VSS": ("inout", 1)}

TOP = """module top (inout wire [15:0] ph, inout wire iout, output wire frame);
    wire vdd, vss, cl, hl, cr, hr;
    newlume macro (
`ifdef USE_POWER_PINS
        .VDD(vdd), .VSS(vss),
`endif
        .PH0(ph[0]), .PH1(ph[1]), .PH2(ph[2]), .PH3(ph[3]), .PH4(ph[4]), .PH5(ph[5]), .PH6(ph[6]), .PH7(ph[7]),
        .PH8(ph[8]), .PH9(ph[9]), .PH10(ph[10]), .PH11(ph[11]), .PH12(ph[12]), .PH13(ph[13]), .PH14(ph[14]),
        .PH15(ph[15]), .IOUT(iout), .CL(cl), .HL(hl), .CR(cr), .HR(hr), .PD(1'b0), .CLK(1'b0), .RST_N(1'b1),
        .DG0(1'b0), .DG1(1'b1), .DH0(1'b0), .DH1(1'b1), .FRAME(frame)
    );
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def yosys_ports(tmp_path, defines):
    netlist = tmp_path / "newlume.json"
    script = f"read_verilog {defines} {VIEW}; hierarchy -top newlume; write_json {netlist}"
    done = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower()
    module = json.loads(netlist.read_text())["modules"]["newlume"]
    assert int(module["attributes"].get("blackbox", "0"), 2) == 1
    assert not module.get("cells")
    return {name: (port["direction"], len(port["bits"])) for name, port in module["ports"].items()}


# PARSING

@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_icarus_compiles_an_instance(tmp_path, defines):
    top = tmp_path / "top.v"
    top.write_text(TOP)
    done = subprocess.run([tool("iverilog"), "-g2012", *defines, "-o", str(tmp_path / "top.vvp"), str(top), str(VIEW)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower()


def test_yosys_reads_power_pins(tmp_path):
    assert yosys_ports(tmp_path, "-DUSE_POWER_PINS") == SIGNALS | POWER


def test_yosys_reads_signals_only(tmp_path):
    assert yosys_ports(tmp_path, "") == SIGNALS


# AGREEMENT WITH THE SCHEMATIC

def test_every_schematic_port_is_a_pin():
    ports = spice_ports(ROOT / "cells" / "newlume.spice")["newlume"]
    pins = {name.lower() for name in SIGNALS | POWER}
    assert set(ports) <= pins, sorted(set(ports) - pins)


# AGREEMENT WITH THE ABSTRACT AND THE LVS REFERENCE
# An integrator links the view against the abstract by name, bit by bit, so a bus of the view matches only pins
# named with the abstract's bus characters. SPICE names carry no case.

def view_pins(tmp_path):
    pins = set()
    for name, (_, width) in yosys_ports(tmp_path, "-DUSE_POWER_PINS").items():
        pins |= {name} if width == 1 else {f"{name}[{bit}]" for bit in range(width)}
    return pins


def abstract_pins():
    assert ABSTRACT.is_file(), f"no LEF abstract at {ABSTRACT}; make build/lef/newlume.lef writes it"
    pins = re.findall(r"^\s*PIN\s+(\S+)\s*$", ABSTRACT.read_text(), re.M)
    assert pins, f"{ABSTRACT} has no PIN"
    assert len(pins) == len(set(pins)), f"{ABSTRACT} names a pin twice"
    return set(pins)


def test_view_names_the_pins_of_the_abstract(tmp_path):
    view, abstract = view_pins(tmp_path), abstract_pins()
    assert view == abstract, f"view only: {sorted(view - abstract)}, abstract only: {sorted(abstract - view)}"


def test_view_names_the_ports_of_the_lvs_reference(tmp_path):
    assert LVS_REFERENCE.is_file(), f"no LVS reference at {LVS_REFERENCE}; make build/lvs/newlume.spice writes it"
    ports = spice_ports(LVS_REFERENCE).get("newlume")
    assert ports, f"{LVS_REFERENCE} has no subcircuit newlume"
    view, netlist = {name.lower() for name in view_pins(tmp_path)}, {name.lower() for name in ports}
    assert view == netlist, f"view only: {sorted(view - netlist)}, netlist only: {sorted(netlist - view)}"
