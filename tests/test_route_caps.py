import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "route_caps.py"


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def test_routes_are_the_macro_less_the_blocks(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text("* extracted\nC0 vr vss 30f\nC1 vr vg 5e-15\nC2 vg 0 12f\nM1 a b c d nfet\n")
    block = tmp_path / "block.spice"
    block.write_text("C0 vbias vss 20f\nC1 vg vss 10f\n")
    done = run(macro, f"{block}:vr=vbias", "--nets", "vr,vg")
    assert done.returncode == 0, done.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in done.stdout.splitlines()}
    assert figures["vr"] == pytest.approx(15.0)
    assert figures["vg"] == pytest.approx(7.0)


def test_unknown_net_fails(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text("C0 vr vss 30f\n")
    done = run(macro, macro, "--nets", "vq")
    assert done.returncode != 0 and "no net vq" in done.stderr


def test_unreadable_value_fails(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text("C0 vr vss {cw}\n")
    done = run(macro, macro, "--nets", "vr")
    assert done.returncode != 0 and "can't read" in done.stderr
