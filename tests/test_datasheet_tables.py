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


def bench_run(tmp_path, bench, lines_by_corner):
    for corner, lines in lines_by_corner.items():
        folder = tmp_path / "newlume" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path / "newlume"


def wake_lines(offset):
    names = ["lines_in_band_us", "headroom_ut"] + [f"err_{line}_mv" for line in datasheet_tables.LINE_ERRORS]
    return [f"{name} = {index + 1 + offset}" for index, name in enumerate(names)]


def post_lines(run, bench, lines_by_corner):
    for corner, lines in lines_by_corner.items():
        (run / "spec" / bench / corner / "post.log").write_text("\n".join(lines) + "\n")


def values_csv(run, rows):
    run.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},us,schematic" for row, where, value in rows]
    (run / "spec").mkdir(exist_ok=True)
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_wake_table_takes_spread_of_samples_only(tmp_path):
    run = bench_run(tmp_path, "wake", {corner: wake_lines(10 * number)
                                       for number, corner in enumerate(datasheet_tables.CORNERS)})
    post_lines(run, "wake", {corner: [f"time_us = {10 * number}"]
                             for number, corner in enumerate(datasheet_tables.CORNERS)})
    samples = [("wakeup_time_mismatch", f"tt_1v80_27c sample {k}", value) for k, value in enumerate((300, 420, 360))]
    samples += [("conveyor_headroom_mismatch", f"tt_1v80_27c sample {k}", value) for k, value in enumerate((4.5, 4.3))]
    values_csv(run, [("wakeup_time", "tt_1v80_27c", 999)] + samples)
    corners, spread = datasheet_tables.wake_table(run)
    lines = corners.splitlines()
    row = lines.index("   * - wake-up, 200 pA (us)")
    assert lines[row + 1:row + 4] == ["     - 0", "     - 10", "     - 20"]
    lines = spread.splitlines()
    row = lines.index("   * - wake-up, 200 pA (us)")
    assert lines[row + 1:row + 5] == ["     - 3", "     - 300", "     - 420", "     - 60"]
    row = lines.index("   * - V(H) - V(C) of the dim edge pixel (UT)")
    assert lines[row + 1:row + 4] == ["     - 2", "     - 4.30", "     - 4.50"]


def test_wake_table_fails_without_samples(tmp_path):
    run = bench_run(tmp_path, "wake", {corner: wake_lines(0) for corner in datasheet_tables.CORNERS})
    post_lines(run, "wake", {corner: ["time_us = 300"] for corner in datasheet_tables.CORNERS})
    values_csv(run, [("wakeup_time_mismatch", "tt_1v80_27c", 300)])
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.wake_table(run)


def test_wake_table_fails_on_a_missing_line_error(tmp_path):
    run = bench_run(tmp_path, "wake", {corner: wake_lines(0)[:-1] for corner in datasheet_tables.CORNERS})
    post_lines(run, "wake", {corner: ["time_us = 300"] for corner in datasheet_tables.CORNERS})
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.wake_table(run)


def test_loop_table_keeps_corners_apart(tmp_path):
    run = bench_run(tmp_path, "step", {corner: [f"{key} = {index + 100 * number}"
                                                for index, (_, key, _) in enumerate(datasheet_tables.LOOP_FIGURES)]
                                       for number, corner in enumerate(datasheet_tables.CORNERS)})
    lines = datasheet_tables.loop_table(run).splitlines()
    row = lines.index("   * - cone pole, slowest fitted (us)")
    assert lines[row + 1:row + 4] == ["     - 0", "     - 100", "     - 200"]


def test_loop_table_fails_without_a_run(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.loop_table(tmp_path / "newlume")


def test_hex_tables_fail_without_the_tile_run(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.hex_tables(tmp_path / "newlume")


# PIN MAP

LEF = """MACRO newlume
  SIZE 100.000 BY 50.000 ;
  PIN PH0
    PORT
      LAYER met3 ;
        RECT 10.000 49.000 10.400 50.000 ;
    END
  END PH0
  PIN CL
    PORT
      LAYER met2 ;
        RECT 0.000 20.000 5.000 20.320 ;
    END
  END CL
  PIN VDD
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 40.000 0.000 41.600 2.000 ;
    END
  END VDD
END newlume
"""


def test_pin_map_places_each_pin_on_its_edge(tmp_path):
    lef = tmp_path / "newlume.lef"
    lef.write_text(LEF)
    table, size = datasheet_tables.pin_map(lef)
    assert size == (100.0, 50.0)
    rows = [block.split("\n     - ") for block in table.split("\n   * - ")[2:]]
    assert [row[:4] for row in rows] == [["PH0", "top", "met3", "10.20"], ["CL", "left", "met2", "20.16"],
                                         ["VDD", "bottom", "met4", "40.80"]]


def test_pin_map_fails_on_a_pin_inside_the_macro(tmp_path):
    lef = tmp_path / "newlume.lef"
    lef.write_text(LEF.replace("RECT 0.000 20.000", "RECT 1.000 20.000"))
    with pytest.raises(datasheet_tables.TableError, match="CL"):
        datasheet_tables.pin_map(lef)


def test_pin_map_fails_without_an_abstract(tmp_path):
    with pytest.raises(datasheet_tables.TableError, match="no LEF"):
        datasheet_tables.pin_map(tmp_path / "absent.lef")
