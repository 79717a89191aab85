#!/usr/bin/env python3
"""Hex model bench: the node equations on the 8 by 8 lattice, with the parameters of the line's model bench, set
beside the transistors' edge ratio and spot response from the spot deck run at the same corner."""

import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bench  # noqa: E402
import hex_benches  # noqa: E402
import hex_lattice  # noqa: E402
import measure  # noqa: E402
import newlume_model as model  # noqa: E402
import rawfile  # noqa: E402
import regularization  # noqa: E402
import spice  # noqa: E402

WINDOWS = {"edge": (0.3e-3, 0.5e-3), "uniform": (0.9e-3, 1.1e-3), "spot": (1.5e-3, 1.7e-3)}
MEAN = 1e-9 * hex_benches.EDGE_MEAN
ANGLE = 0


def transistor_outputs(env, folder):
    """Every pixel's output in each window of the spot deck."""
    spice.run(spice.bench_deck("benches/hex_spot.sp", env), folder, "hex_spot")
    plot = rawfile.read(folder / "hex_spot.raw")
    time = measure.signal(plot, "time")
    return {name: np.array([measure.window_mean(time, measure.signal(plot, f"out{k}"), *window)
                            for k in range(hex_lattice.PIXELS)])
            for name, window in WINDOWS.items()}


def with_fixture(env, folder):
    """The cell netlist with the pixel and readout schematics behind it.

    Neither is a cell of the tile's configuration, where the array comes flat from its extraction, but the block
    simulations run one pixel and the spot deck loads the outputs with the readout."""
    netlist = Path(folder) / "cells_with_fixture.spice"
    parts = [Path(env["netlist"]).read_text()] + [(spice.ROOT / "cells" / name).read_text()
                                                  for name in ("pixel.spice", "readout.spice")]
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("\n".join(parts))
    return {**env, "netlist": str(netlist)}


def lattice_lambda(response):
    return regularization.fit_lattice(response, lit=hex_lattice.SPOT, general=True, output=True)


def main():
    env = spice.environment()
    folder = Path(env["dir"])
    env = with_fixture(env, folder)
    temp_c = float(env["temp"])

    # parameters, then the array
    codes, pixel, _ = bench.parameter_runs(env, folder)
    params, _, _, _ = bench.parameters(codes, pixel, temp_c)
    outputs = transistor_outputs(env, folder)

    bright, dim = hex_lattice.beside(ANGLE)
    transistor_edge = measure.edge_ratio(outputs["edge"][bright].mean(), outputs["edge"][dim].mean())
    model_edge = model.hex_edge_ratio(params, ANGLE, MEAN)

    transistor_spot = outputs["spot"] - outputs["uniform"]
    model_spot = model.spot_response(params, hex_benches.SPOT_GAIN, MEAN)
    lambda_spot, mu_spot = lattice_lambda(transistor_spot)
    lambda_model, mu_model = lattice_lambda(model_spot)

    figures = {
        "hex_edge_transistor": transistor_edge,
        "hex_edge_model": model_edge,
        "edge_agreement_pct": 100 * abs(model_edge / transistor_edge - 1),
        "lambda_spot": lambda_spot,
        "lambda_model": lambda_model,
        "lambda_agreement_pct": 100 * abs(lambda_model / lambda_spot - 1),
        "lambda_code": params.regularization,
        "mu_spot": mu_spot,
        "mu_model": mu_model,
    }
    record = {
        "corner": env["corner"], "temp_c": temp_c, "parameters": asdict(params),
        "spot": hex_lattice.SPOT, "spot_gain": hex_benches.SPOT_GAIN, "mean_a": MEAN,
        "positions": [hex_lattice.position(k) for k in range(hex_lattice.PIXELS)],
        "spot_transistor": transistor_spot.tolist(), "spot_model": model_spot.tolist(),
        "uniform_transistor": outputs["uniform"].tolist(),
    }
    bench.publish(figures, record, folder / "hex_model.json")
    return 0


if __name__ == "__main__":
    bench.run(main, "hex model")
