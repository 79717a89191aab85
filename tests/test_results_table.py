import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_table(folder, *options):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), str(folder / "config.toml"),
                           str(folder / "values.csv"), "--pending", str(folder / "pending"), *options],
                          capture_output=True, text=True)


def table(tmp_path, values):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain"\nmin = 2\nabout = "Gain"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                          '[[spec]]\nname = "noise"\nfigure = "model.noise"\nmax = 5\nunit = "%"\nabout = "Noise"\n')
    (tmp_path / "pending").write_text("# open\nconfig:spec:noise  not built\nother:spec:gain  another configuration's row\n")
    (tmp_path / "values.csv").write_text(values)
    return run_table(tmp_path)


def test_worst_of_each_corner_and_status(tmp_path):
    done = table(tmp_path, "row,where,value,unit,netlist\ngain,tt_1v80_27c,2.5,,schematic\n"
                           "gain,ss_1v62_0c,2.25,,schematic\ngain,ff_1v98_70c,2.75,,schematic\n")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[2] == "| Gain | at least 2 |  | extracted | 2.5 | 2.25 | 2.75 | met |"
    assert lines[3] == "| Noise | at most 5 | % | model |  |  |  | pending, not built |"


def test_samples_report_their_worst_in_both_orders(tmp_path):
    for first, second in ((2.1, 3.0), (3.0, 2.1)):
        done = table(tmp_path, "row,where,value,unit,netlist\n"
                               f"gain,tt_1v80_27c sample 1,{first},,schematic\ngain,tt_1v80_27c sample 2,{second},,schematic\n")
        assert done.returncode == 0, done.stderr
        assert "| worst 2.1 of 2 |" in done.stdout


def test_empty_or_missing_values_fail(tmp_path):
    assert table(tmp_path, "").returncode != 0
    assert table(tmp_path, "row,where,value,unit,netlist\ngain,tt_1v80_27c,two,,schematic\n").returncode != 0
    (tmp_path / "values.csv").unlink()
    again = subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), str(tmp_path / "config.toml"),
                            str(tmp_path / "values.csv")], capture_output=True, text=True)
    assert again.returncode != 0


def test_rst_table_has_one_item_per_cell(tmp_path):
    assert table(tmp_path, "row,where,value,unit,netlist\ngain,tt_1v80_27c,2.5,,schematic\n").returncode == 0
    done = run_table(tmp_path, "--rst")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == ".. list-table::"
    assert lines[3:5] == ["   * - Row", "     - Limit"]
    assert "   * - Gain" in lines
    assert lines.count("     - ..") >= 2


def test_sources_of_figures():
    sys.path.insert(0, str(ROOT / "tools"))
    import results_table
    assert results_table.source({"figure": "edge.ratio"}) == "extracted"
    assert results_table.source({"figure": "codes.code_error_pct"}) == "bias extracted"
    assert results_table.source({"figure": "readout.gain_error_pct"}) == "schematic"
    assert results_table.source({"figure": "readout.slot_error_pct"}, drawn=True) == "extracted"
    assert results_table.source({"figure": "step.phase_margin_deg"}) == "schematic"
    assert results_table.source({"figure": "step.overshoot_pct"}) == "extracted"
    assert results_table.source({"figure": "model.edge_error_pct"}) == "model"
    assert results_table.source({"figure": "flow.violations"}) == "logic"


def test_drawn_block_rows_are_extracted(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n[[spec]]\nname = "slot"\nfigure = "readout.slot"\n'
                                          'max = 5\nabout = "Slot"\n')
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nslot,tt_1v80_27c,1.5,,extracted\n")
    (tmp_path / "pending").write_text("")
    done = run_table(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[2] == "| Slot | at most 5 |  | extracted | 1.5 |  |  | met |"


def test_narrowed_row_says_what_its_figure_leaves_out(tmp_path):
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "powerdown_current"\nfigure = "sleep.current_na"\n'
                                          'max = 100\nunit = "nA"\nabout = "Supply current in power-down, dark"\n')
    (tmp_path / "pending").write_text("")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npowerdown_current,tt_1v80_27c,1,nA,schematic\n")
    done = run_table(tmp_path)
    assert done.returncode == 0, done.stderr
    row = done.stdout.splitlines()[2]
    assert row.startswith("| Supply current in power-down, dark, with the synthesised scanner netlist. ")
    assert "which these figures leave out. | at most 100 | nA |" in row
