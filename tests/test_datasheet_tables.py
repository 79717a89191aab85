import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_tables  # noqa: E402


def readout_run(tmp_path, lines_by_corner):
    for corner, lines in lines_by_corner.items():
        folder = tmp_path / "newlume_readout" / "spec" / "readout" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path / "newlume"


def test_figures_of_reads_echoed_lines_only(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("settle_0p24_us = 31.5\nmeas   pin1 = 2e-10 at=1e-4\nwarning: x\n  gain_error_pct = -0.1\n")
    assert datasheet_tables.figures_of(log) == {"settle_0p24_us": 31.5, "gain_error_pct": -0.1}


def test_settling_table_keeps_corners_and_levels_apart(tmp_path):
    levels = datasheet_tables.SETTLING_LEVELS
    run = readout_run(tmp_path, {corner: [f"settle_{level}_us = {10 * index + offset}"
                                          for index, level in enumerate(levels)]
                                 for offset, corner in enumerate(datasheet_tables.CORNERS)})
    table = datasheet_tables.settling_table(run).splitlines()
    row = table.index("   * - 0.24")
    assert table[row + 1:row + 4] == ["     - 20.0", "     - 21.0", "     - 22.0"]


def test_settling_table_fails_on_a_missing_figure(tmp_path):
    lines = [f"settle_{level}_us = 1" for level in datasheet_tables.SETTLING_LEVELS[:-1]]
    run = readout_run(tmp_path, {corner: lines for corner in datasheet_tables.CORNERS})
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.settling_table(run)


def test_settling_table_fails_without_a_run(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.settling_table(tmp_path / "newlume")
