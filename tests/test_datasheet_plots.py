import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots  # noqa: E402
import hex_lattice  # noqa: E402


def hex_run(folder):
    record = datasheet_plots.hex_record(folder)
    record.parent.mkdir(parents=True)
    spot = [-1e-12] * 64
    spot[27] = 5e-11
    record.write_text(json.dumps({
        "corner": "tt_1v80_27c", "spot": 27, "spot_gain": 1.5, "mean_a": 2e-9,
        "positions": [hex_lattice.position(k) for k in range(64)],
        "spot_transistor": spot, "spot_model": [0.9 * value for value in spot],
        "figures": {"lambda_spot": 0.042, "lambda_model": 0.043}}))
    return folder


def test_hex_spot_draws_a_png(tmp_path):
    target = tmp_path / "hex_spot.png"
    datasheet_plots.hex_spot(hex_run(tmp_path / "newlume_hex"), target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_hex_run_beside_is_used_only_with_its_record(tmp_path):
    run = tmp_path / "newlume"
    assert datasheet_plots.hex_run_to_draw(run) is None
    beside = hex_run(tmp_path / "newlume_hex")
    assert datasheet_plots.hex_run_to_draw(run) == beside


def test_named_hex_run_without_its_record_fails(tmp_path):
    named = datasheet_plots.hex_run_to_draw(tmp_path / "newlume", tmp_path / "older")
    assert named == tmp_path / "older"
    with pytest.raises(OSError):
        datasheet_plots.hex_spot(named, tmp_path / "hex_spot.png")
    hex_run(tmp_path / "broken")
    record = datasheet_plots.hex_record(tmp_path / "broken")
    record.write_text(record.read_text().replace('"spot_model"', '"spot_other"'))
    with pytest.raises(KeyError):
        datasheet_plots.hex_spot(tmp_path / "broken", tmp_path / "hex_spot.png")
