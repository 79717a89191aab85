import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench  # noqa: E402
from logic_bench import CHECK_SUMMARY, RESET_SUMMARY, BenchError  # noqa: E402

LOG = Path("bench.log")


# SUMMARY LINES

def test_check_summary_read():
    text = "FAIL 10 after clock edge\nscanner_tb: 97542 checks, 3 failures\nFATAL: scanner_tb: 3 failures\n"
    numbers = logic_bench.summary("check", CHECK_SUMMARY, text, 1, LOG)
    assert numbers == {"checks": 97542, "failures": 3, "unknown": 0}


def test_reset_summary_read():
    text = "scanner_reset_tb: 7 cases, 977 samples, 12 unknown outputs, 2 failures\n"
    numbers = logic_bench.summary("reset", RESET_SUMMARY, text, 1, LOG)
    assert numbers == {"checks": 977, "failures": 2, "unknown": 12}


@pytest.mark.parametrize("text", [
    "",
    "scanner_tb: 97542 checks, 0 failures\nscanner_tb: 97542 checks, 0 failures\n",
    "scanner_tb: 97542 checks, 0 fail",
    "scanner_tb: 0 checks, 0 failures\n",
])
def test_garbled_summary_fails(text):
    with pytest.raises(BenchError):
        logic_bench.summary("check", CHECK_SUMMARY, text, 0, LOG)


@pytest.mark.parametrize("text, returncode", [
    ("scanner_tb: 100 checks, 0 failures\n", 1),
    ("scanner_tb: 100 checks, 4 failures\n", 0),
])
def test_exit_code_against_summary(text, returncode):
    with pytest.raises(BenchError):
        logic_bench.summary("check", CHECK_SUMMARY, text, returncode, LOG)


def test_unknown_outputs_need_a_failing_exit():
    text = "scanner_reset_tb: 7 cases, 977 samples, 5 unknown outputs, 0 failures\n"
    with pytest.raises(BenchError):
        logic_bench.summary("reset", RESET_SUMMARY, text, 0, LOG)


# RUNS THAT CAN'T FINISH

def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n    wire a = ;\nendmodule\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        logic_bench.simulate("broken", [broken], [], tmp_path)


def test_missing_sources_print_no_figure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "logic_bench.py"), str(tmp_path / "out")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "=" not in done.stdout
