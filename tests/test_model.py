import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import bench  # noqa: E402
import blocks  # noqa: E402
import hex_lattice  # noqa: E402
import newlume_model as model  # noqa: E402
import records  # noqa: E402
import regularization  # noqa: E402
import spice  # noqa: E402

DEFAULT = model.Parameters(g=0.1, h=1.0, beta=2.0, iu=4e-9, slope=0.7, balance=4.0)


# NODE EQUATIONS

def test_uniform_light_gives_the_balanced_output_at_any_level():
    for level in (0.2e-9, 2e-9, 20e-9):
        result = model.solve(np.full(16, level), DEFAULT)
        assert np.allclose(result["x"], level / 3, rtol=1e-9)
        assert np.allclose(result["out"], 4e-9 / 5, rtol=1e-9)


def test_isolated_pixels_ignore_their_neighbours():
    isolated = replace(DEFAULT, g=0.0, h=0.0)
    profile = np.linspace(0.5e-9, 5e-9, 16)
    result = model.solve(profile, isolated)
    assert np.allclose(result["x"], profile / 3, rtol=1e-9)
    assert np.allclose(result["out"], 0.8e-9, rtol=1e-9)


def test_default_code_edge_matches_a_hand_solution_of_the_linear_row():
    # Direct solution of the two linear layers and the ratio law, written out independently
    size = 16
    links = np.diag([1.0] + [2.0] * 14 + [1.0]) - np.eye(size, k=1) - np.eye(size, k=-1)
    light = model.edge(2e-9)
    hc = np.linalg.inv(np.eye(size) + 1.0 * links)
    x = np.linalg.solve(np.eye(size) + 0.1 * links + 2.0 * hc, light)
    y = hc @ x
    out = 4e-9 * (x / y) ** 0.7 / ((x / y) ** 0.7 + 4)
    assert model.edge_ratio(DEFAULT) == pytest.approx(out[8] / out[7], rel=1e-9)
    assert 1.4 < model.edge_ratio(DEFAULT) < 1.55


def test_reversed_edge_inverts_the_ratio():
    forward = model.solve(model.edge(2e-9), DEFAULT)["out"]
    reverse = model.solve(model.edge(2e-9)[::-1], DEFAULT)["out"]
    assert reverse[8] / reverse[7] == pytest.approx(1 / (forward[8] / forward[7]), rel=1e-9)


def test_linear_networks_scale_with_light():
    low = model.edge_ratio(DEFAULT, mean=0.2e-9)
    high = model.edge_ratio(DEFAULT, mean=20e-9)
    assert low == pytest.approx(high, rel=1e-9)


def test_stronger_cone_coupling_lowers_the_edge_ratio():
    assert model.edge_ratio(replace(DEFAULT, g=0.2)) < model.edge_ratio(DEFAULT) - 0.05


def test_cut_off_pixel_needs_the_clamp():
    profile = model.edge(2e-9, contrast=10)
    with pytest.raises(model.ModelError):
        model.solve(profile, DEFAULT)
    clamped = replace(DEFAULT, kappa=0.65, source_slope=1.2, clamp_scale=1e-15, clamp_level=0.3e-9)
    result = model.solve(profile, clamped)
    assert result["q"][7] < 0.01 * result["q"][8]
    assert result["out"][7] < result["out"][6] < result["out"][0]


def test_tail_mismatch_scales_its_own_pixel():
    mismatch = model.Mismatch()
    mismatch.tail = np.ones(16)
    mismatch.tail[5] = 1.1
    out = model.solve(np.full(16, 1e-9), DEFAULT, mismatch)["out"]
    assert out[5] / out[4] == pytest.approx(1.1, rel=1e-9)


def test_fixed_pattern_noise_follows_the_device_spread():
    small = model.Devices(*(0.001,) * 7)
    large = model.Devices(*(0.002,) * 7)
    args = dict(samples=40, seed=3, kappa_n=0.7, kappa_p=0.7, thermal=0.0259)
    narrow = model.fixed_pattern_noise(DEFAULT, small, **args).mean()
    wide = model.fixed_pattern_noise(DEFAULT, large, **args).mean()
    assert wide / narrow == pytest.approx(2, rel=0.1)
    assert np.array_equal(model.fixed_pattern_noise(DEFAULT, small, **args),
                          model.fixed_pattern_noise(DEFAULT, small, **args))


@pytest.mark.parametrize("profile", [np.full(15, 1e-9), np.full(16, -1e-9), np.r_[np.full(15, 1e-9), np.nan]])
def test_bad_light_fails(profile):
    with pytest.raises(model.ModelError):
        model.solve(profile, DEFAULT)


def test_cutoff_contrast_is_where_the_dim_conveyor_reaches_zero():
    contrast = model.cutoff_contrast(DEFAULT)
    assert 4 < contrast < 7
    inverse = np.linalg.inv(model.linear_gain(DEFAULT))
    for factor, sign in ((0.99, 1), (1.01, -1)):
        q = inverse @ model.edge(2e-9, contrast * factor)
        assert np.sign(q[7]) == sign


def test_regularization_is_g_h_over_one_plus_beta():
    assert DEFAULT.regularization == pytest.approx(0.1 / 3)


# HEXAGONAL LATTICE

def test_lattice_laplacian_is_the_hex_graph():
    links = model.HEX_LINKS
    assert np.array_equal(model.laplacian(np.ones(len(links)), links, 64), np.array(hex_lattice.laplacian()))


def test_uniform_light_gives_equal_outputs_on_the_lattice():
    for level in (0.2e-9, 2e-9):
        result = model.solve(np.full(64, level), DEFAULT, links=model.HEX_LINKS)
        assert np.allclose(result["x"], level / 3, rtol=1e-9)
        assert np.allclose(result["out"], 4e-9 / 5, rtol=1e-9)


def test_one_row_lattice_is_the_line(monkeypatch):
    monkeypatch.setattr(hex_lattice, "ROWS", 1)
    monkeypatch.setattr(hex_lattice, "COLUMNS", 16)
    monkeypatch.setattr(hex_lattice, "PIXELS", 16)
    links = [(a, b) for a, _, b in hex_lattice.links()]
    assert len(links) == 15
    for light in (model.edge(2e-9), model.edge(2e-9, contrast=4.0)[::-1]):
        row, lattice = model.solve(light, DEFAULT), model.solve(light, DEFAULT, links=links)
        for name in ("q", "p", "x", "y", "out"):
            assert np.array_equal(row[name], lattice[name])


def test_hex_edge_ratio_lies_between_one_and_the_contrast():
    for angle in (0, 30, 60):
        assert 1 < model.hex_edge_ratio(DEFAULT, angle) < 2
    assert model.hex_edge_ratio(DEFAULT, mean=0.2e-9) == pytest.approx(model.hex_edge_ratio(DEFAULT), rel=1e-9)
    # six neighbours widen the surround, which the line's edge ratio does not see
    assert model.hex_edge_ratio(DEFAULT) != pytest.approx(model.edge_ratio(DEFAULT), rel=1e-3)


def test_hex_edge_reads_the_pixels_beside_the_edge():
    light = model.hex_edge()
    bright, dim = hex_lattice.beside(0)
    assert np.allclose(light[bright], 2e-9 * 4 / 3) and np.allclose(light[dim], 2e-9 * 2 / 3)
    assert light.mean() == pytest.approx(2e-9)
    out = model.solve(light, DEFAULT, links=model.HEX_LINKS)["out"]
    assert model.hex_edge_ratio(DEFAULT) == pytest.approx(out[bright].mean() / out[dim].mean(), rel=1e-12)


def test_spot_response_is_a_centre_with_a_surround():
    response = model.spot_response(DEFAULT, 1.5)
    assert response.shape == (64,)
    assert np.argmax(response) == hex_lattice.SPOT
    assert np.all(response[hex_lattice.neighbours(hex_lattice.SPOT)] < 0)
    assert np.all(model.spot_response(DEFAULT, 1.0) == 0)


@pytest.mark.parametrize("g, h", [(0.1, 1.0), (0.2, 0.7), (0.05, 1.2)])
def test_spot_response_gives_back_lambda(g, h):
    params = replace(DEFAULT, g=g, h=h)
    fitted, _ = regularization.fit_lattice(model.spot_response(params, 1.05), lit=hex_lattice.SPOT, general=True,
                                           output=True)
    assert fitted == pytest.approx(params.regularization, rel=0.05)


@pytest.mark.parametrize("light, links, mismatch", [
    (np.full(63, 1e-9), model.HEX_LINKS, None),
    (np.full(64, -1e-9), model.HEX_LINKS, None),
    (np.full(64, 1e-9), model.HEX_LINKS, model.Mismatch()),
    (np.full(16, 1e-9), [(0, 1), (1, 16)], None),
    (np.full(16, 1e-9), [(0, 0)], None),
])
def test_light_that_does_not_fit_the_lattice_fails(light, links, mismatch):
    with pytest.raises(model.ModelError):
        model.solve(light, DEFAULT, mismatch, links)


# PIXEL FITS

def synthetic_grid(thermal, slope_n=1.2, iu=4e-9, k=0.55, balance=10.0, beta=2.04, kappa=0.65):
    v0, v1, vcl = 0.29, 0.37, 0.32
    points = blocks.grid()
    vc = np.array([v0 + cone for cone, _ in points])
    vh = np.array([v1 + hc if hc is not None else v0 + cone + blocks.CLAMP_HEADROOM for cone, hc in points])
    scale = 0.7e-9
    q = scale * np.exp(-(vc - v0) / (slope_n * thermal))
    x = q - scale * np.exp(-(vh - v0) / (slope_n * thermal))
    y = 3e-9 * np.exp(-(vh - v1) / (1.1 * slope_n * thermal))
    r = q / y
    over = (vc - vcl) / thermal
    clamp = 1e-16 * np.exp(kappa * over) * (1 - np.exp(-over))
    return {"vc": vc, "vh": vh, "x": x, "y": y, "copy1": beta / 2 * y, "copy2": beta / 2 * y,
            "out": iu * r ** k / (r ** k + balance), "tail": np.full(len(points), iu), "clamp": clamp,
            "switch": np.zeros(len(points)), "vr": 0.75, "vu": 0.9, "vcl": vcl, "v0": v0, "v1": v1, "hold": 0.0}


def test_pixel_fit_recovers_known_laws():
    thermal = blocks.thermal_voltage(27)
    fit = blocks.fit_pixel(synthetic_grid(thermal), 27)
    assert fit["source_slope"] == pytest.approx(1.2, rel=1e-3)
    assert fit["iu"] == pytest.approx(4e-9, rel=1e-3)
    assert fit["slope"] == pytest.approx(0.55, rel=1e-3)
    assert fit["balance"] == pytest.approx(10.0, rel=1e-3)
    assert fit["beta"] == pytest.approx(2.04, rel=1e-6)
    assert fit["kappa"] == pytest.approx(0.65, rel=1e-3)


def test_pixel_fit_sees_a_doubled_balance():
    thermal = blocks.thermal_voltage(27)
    fit = blocks.fit_pixel(synthetic_grid(thermal, balance=20.0), 27)
    assert fit["balance"] == pytest.approx(20.0, rel=1e-3)


def test_pixel_fit_refuses_an_output_that_follows_no_ratio_law():
    thermal = blocks.thermal_voltage(27)
    data = synthetic_grid(thermal)
    data["out"] = data["out"] * (1 + 0.5 * np.sin(np.arange(len(data["out"]))))
    with pytest.raises(ValueError):
        blocks.fit_pixel(data, 27)


def test_pixel_sweep_with_a_missing_point_fails():
    figures = {f"{name}{index}": 1.0 for name in ("x", "y", "copy1", "copy2", "out", "tail", "clamp", "switch",
                                                   "vc", "vh") for index in range(3)}
    with pytest.raises(ValueError):
        blocks.read_grid(figures, 4)


def test_truncated_noise_record_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"Title: noise\nPlotname: Noise Spectral Density Curves\nNo. Variables: 3\n")
    with pytest.raises(Exception):
        blocks.noise_figures(path)


# DEFAULT CODE

def harness_parameters():
    """Parameters of the benches' harness with its includes expanded, the last assignment of each winning."""
    values = {}
    for line in spice.inline(ROOT / "benches" / "harness.spice", set()):
        fields = line.split(None, 1)
        if len(fields) == 2 and fields[0].lower() in (".param", "+"):
            values.update((name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", fields[1]))
    return values


def test_model_default_code_is_the_harness_code():
    harness = harness_parameters()
    pins = blocks.code_pins()
    assert pins == {"dg0": int(harness["cg0"]), "dg1": int(harness["cg1"]),
                    "dh0": int(harness["ch0"]), "dh1": int(harness["ch1"])}
    driven = dict(re.findall(r"^V(\w+) \w+ 0 \{vdd\*(\d)\}$", blocks.bias_fixture(), re.M))
    assert {pin: int(level) for pin, level in driven.items()} == pins


def test_model_row_takes_g_and_h_at_the_default_code():
    thermal = blocks.thermal_voltage(27)
    codes = {f"g_code{code}": 0.1 * (code + 1) for code in range(4)}
    codes.update({f"h_code{code}": 1.0 + code for code in range(4)})
    params, _, _, _ = bench.parameters(codes, synthetic_grid(thermal), 27)
    dg, dh = blocks.default_code()
    assert (params.g, params.h) == (codes[f"g_code{dg}"], codes[f"h_code{dh}"])


def test_code_bits_are_low_bit_first(tmp_path):
    path = tmp_path / "code.spice"
    path.write_text("* code\n.param cg0=1 cg1=0\n+ ch0 = 1 ch1 = 1\n")
    assert blocks.default_code(path) == (1, 3)


@pytest.mark.parametrize("text", [
    "",
    "* default code\n",
    ".param cg0=0 cg1=1 ch0=0\n",
    ".param cg0=0 cg1=2 ch0=0 ch1=1\n",
    ".param cg0=0 cg1=1 ch0=0 ch1={vdd}\n",
    ".param cg0=0 cg1=1 ch0=0 ch1=1 cg0=1\n",
    ".param cg0=0 cg1=1 ch0=0 ch1\n",
    ".param cg0=0 cg1=1 cg2=0 ch0=0 ch1=1\n",
    "VDG0 dg0s 0 0\n.param cg0=0 cg1=1 ch0=0 ch1=1\n",
])
def test_garbled_default_code_fails(tmp_path, text):
    path = tmp_path / "code.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        blocks.default_code(path)


def test_missing_default_code_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.code_pins(tmp_path / "code.spice")


# SMALL-SIGNAL CODES

def deck_levels():
    """Listed level and shift parameter of each of the codes deck's four level sources, by node."""
    found = {}
    for line in (ROOT / "benches" / "codes.sp").read_text().splitlines():
        match = re.fullmatch(r"B\w+ (\w+) 0 v = v\(xdut\.v0\) ([-+]) ([0-9.]+) \+ \{(\w+)_shift\}", line.strip())
        if match:
            node, sign, value, name = match.groups()
            found[node] = (name, float(sign + value))
    return found


def test_model_knows_the_codes_deck_levels():
    levels = deck_levels()
    assert sorted(levels) == ["ca", "cb", "ha", "hb"]
    assert {name: value for name, value in levels.values()} == bench.LISTED_LEVELS


def test_codes_deck_shifts_default_to_zero():
    text = (ROOT / "benches" / "codes.sp").read_text()
    shifts = dict(re.findall(r"(\w+_shift)=(\S+)", text))
    assert shifts == {f"{name}_shift": "0" for name in bench.LISTED_LEVELS}


def test_small_signal_pairs_are_centred_on_the_levels():
    lines = bench.small_signal_lines(0.003, 0.145)
    shifts = {name: float(value) for name, value in re.findall(r"(\w+)_shift=(\S+)", lines[0])}
    levels = {name: bench.LISTED_LEVELS[name] + shift for name, shift in shifts.items()}
    assert (levels["cone_a"] + levels["cone_b"]) / 2 == pytest.approx(0.003, abs=1e-9)
    assert (levels["hc_a"] + levels["hc_b"]) / 2 == pytest.approx(0.145, abs=1e-9)
    assert levels["cone_b"] - levels["cone_a"] == pytest.approx(bench.STEP, abs=1e-9)
    assert levels["hc_b"] - levels["hc_a"] == pytest.approx(bench.STEP, abs=1e-9)
    assert ".option gmin=1e-15" in lines


def test_operating_levels_are_taken_above_v0():
    levels = bench.operating_levels({"vc_dc": 0.29, "vh_dc": 0.43, "v0_dc": 0.288, "out_dc": 2e-10})
    assert levels == pytest.approx((0.002, 0.142))
    with pytest.raises(spice.SimulationError, match="v0_dc"):
        bench.operating_levels({"vc_dc": 0.29, "vh_dc": 0.43})


def test_noise_deck_reports_the_levels_it_is_read_for():
    deck = blocks.noise_deck()
    for name in ("vc_dc", "vh_dc", "v0_dc"):
        assert f'echo "{name} = $&{name}"' in deck


def test_missing_code_figure_fails():
    codes = {f"g_code{code}": 0.1 for code in range(4)}
    codes.update({f"h_code{code}": 1.0 for code in range(3)})
    with pytest.raises(spice.SimulationError, match="h_code3"):
        bench.code_lists(codes)


def test_parameters_behind_the_deck_win(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* level\n.param shift=0\nV1 a 0 {0.3 + shift}\nR1 a 0 1k\n.control\nop\n"
                    "echo \"level = $&v(a)\"\n.endc\n.end\n")
    env = {"header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice")}
    text = spice.bench_deck(deck, env, extra=[".param shift=0.2"], after=[".param shift=0.1"])
    assert text.splitlines()[-2] == ".param shift=0.1"
    assert spice.run(text, tmp_path, "level", minutes=1)["level"] == pytest.approx(0.4)


def test_records_sweep_the_small_signal_codes(tmp_path):
    record = {"corner": "tt_1v80_27c", "parameters": {"g": 0.1, "h": 1.4, "beta": 2.0, "iu": 4e-9, "slope": 0.7,
                                                      "balance": 4.0},
              "g_codes": [0.02, 0.06, 0.10, 0.14], "h_codes": [1.1, 1.2, 1.3, 1.4],
              "g_small_signal": [0.021, 0.064, 0.106, 0.147], "h_small_signal": [1.21, 1.31, 1.42, 1.52]}
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    _, g, h, _ = records.load(path)
    assert (g, h) == (record["g_small_signal"], record["h_small_signal"])


# DECK ASSEMBLY

def test_inline_expands_includes_and_drops_listed_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inner.spice").write_text(
        ".subckt pixel a b\nR1 a b 1k\n.ends\n.subckt network a b\nR2 a b 2k\n.ends\n")
    (tmp_path / "deck.sp").write_text("* title\n.include cells/inner.spice\nX1 n1 n2 pixel\n.end\n")
    lines = spice.inline(tmp_path / "deck.sp", {"pixel"})
    assert lines[0] == "* title"
    assert "R1 a b 1k" not in lines
    assert "R2 a b 2k" in lines
    assert "X1 n1 n2 pixel" in lines
    assert ".end" not in lines


def test_run_fails_on_a_spice_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nR1 a 0\n.end\n", tmp_path, "broken", minutes=1)


# BENCH RECORD

def test_publish_prints_figures_and_writes_the_record(tmp_path, capsys):
    bench.publish({"ratio": 1.5, "lambda_spot": 0.05}, {"corner": "tt_1v80_27c"}, tmp_path / "hex_model.json")
    assert capsys.readouterr().out.splitlines() == ["ratio = 1.5", "lambda_spot = 0.05"]
    record = json.loads((tmp_path / "hex_model.json").read_text())
    assert record == {"corner": "tt_1v80_27c", "figures": {"ratio": 1.5, "lambda_spot": 0.05}}


def test_publish_refuses_a_figure_that_is_not_a_number(tmp_path):
    with pytest.raises(spice.SimulationError, match="lambda_spot"):
        bench.publish({"lambda_spot": float("nan")}, {}, tmp_path / "hex_model.json")
    assert not (tmp_path / "hex_model.json").exists()


@pytest.mark.parametrize("script", ["model/bench.py", "model/hex_bench.py"])
def test_model_benches_fail_outside_signoff(script):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / script)], capture_output=True, text=True, env=environment,
                          cwd=ROOT)
    assert done.returncode == 1
    assert "not run by signoff" in done.stderr and " = " not in done.stdout
