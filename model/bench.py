#!/usr/bin/env python3
"""Model bench: block simulations give the node-equation model its parameters at one corner, and the
model's edge ratio is set beside the transistors' from the edge deck run at the same corner."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import blocks  # noqa: E402
import measure  # noqa: E402
import newlume_model as model  # noqa: E402
import rawfile  # noqa: E402
import spice  # noqa: E402

STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_MISMATCH = "sky130A/libs.tech/combined/continuous/models_global.spice"
FPN_SAMPLES, FPN_SEED = 20, 1
EDGE_WINDOW = (1.8e-3, 2e-3)
CODES_DECK = "benches/codes.sp"

# The model's g and h are small-signal ratios, taken on the codes deck's pairs over a 4 mV step. The pairs are
# centred on V(C) and V(H) of one pixel closed on itself at 2 nA (the noise deck's operating point). Every pixel of
# the extracted hex array sits within 0.1 mV of them under uniform light at 2 nA, at tt and at ss, while levels
# fixed above V0 would miss them by up to 32 mV at ss.
STEP = 0.004
LISTED_LEVELS = {"cone_a": -0.01, "cone_b": 0.03, "hc_a": 0.16, "hc_b": 0.21}  # as drawn in the codes deck


# KIT AND SCHEMATIC DATA

def kit_coefficient(device):
    """A_VT of a device in V um, from the kit's global model parameters."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MISMATCH
    match = re.search(rf"sw_mm_vth0_{device}\s*=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        raise spice.SimulationError(f"no mismatch coefficient for {device} in {path}")
    return float(match.group(1))


def geometry(netlist, subckt, device):
    """W and L of one device of a subcircuit in a netlist, in um."""
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", subckt]:
            inside = True
        elif inside and fields and fields[0] == ".ends":
            break
        elif inside and fields and fields[0] == device.lower():
            values = dict(field.split("=") for field in fields if "=" in field)
            return float(values["w"]), float(values["l"])
    raise spice.SimulationError(f"no device {device} in subcircuit {subckt} of {netlist}")


def devices(netlist):
    nfet = kit_coefficient("sky130_fd_pr__nfet_01v8")
    pfet = kit_coefficient("sky130_fd_pr__pfet_01v8")

    def sigma(coefficient, subckt, device, series=1):
        width, length = geometry(netlist, subckt, device)
        return coefficient / np.sqrt(width * length * series)

    # The diffusors share the conveyor's geometry, and the pair's cone side is four equal devices in series.
    return model.Devices(
        conveyor=sigma(nfet, "pixel", "XCV"), leak=sigma(nfet, "pixel", "XLK"),
        mirror=sigma(pfet, "pixel", "XMI"), tail=sigma(pfet, "pixel", "XTL"),
        pair_cone=sigma(pfet, "pixel", "XPC1", series=4), pair_hc=sigma(pfet, "pixel", "XPH"),
        diffusor=sigma(nfet, "pixel", "XCV"))


# RUNS

def transistor_edge(env, folder):
    """The edge deck's ratio, measured over the same window as the edge bench's own post step."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    spice.run(spice.bench_deck("benches/edge.sp", env, extra=[f".include {library}"]), folder, "edge")
    plot = rawfile.read(folder / "edge.raw")
    time = measure.signal(plot, "time")
    bright, dim = (measure.window_mean(time, measure.signal(plot, name), *EDGE_WINDOW) for name in ("out8", "out7"))
    return measure.edge_ratio(bright, dim)


def operating_levels(operating):
    """V(C) and V(H) above V0 of the pixel in the noise deck's operating point."""
    try:
        return operating["vc_dc"] - operating["v0_dc"], operating["vh_dc"] - operating["v0_dc"]
    except KeyError as error:
        raise spice.SimulationError(f"noise: no figure {error}") from None


def small_signal_lines(cone, hc):
    """Lines behind the codes deck that centre its cone pair on cone and its HC pair on hc, both above V0."""
    levels = {"cone_a": cone - STEP / 2, "cone_b": cone + STEP / 2, "hc_a": hc - STEP / 2, "hc_b": hc + STEP / 2}
    shifts = " ".join(f"{name}_shift={levels[name] - listed:.6g}" for name, listed in LISTED_LEVELS.items())
    # gmin puts 1 pS across the diffusor's drain junction, about 0.3 pA at V0. That is 3% of the diffusor current
    # of a 4 mV step (0.3% of a 40 mV one), so it is lowered for this run.
    return [f".param {shifts}", ".option gmin=1e-15"]


def parameter_runs(env, folder):
    """The pixel's operating point, the small-signal codes about it and the pixel's forced-node sweep."""
    operating = spice.run(spice.block_deck("pixel noise", blocks.noise_deck(), env), folder, "noise")
    levels = small_signal_lines(*operating_levels(operating))
    codes = spice.run(spice.bench_deck(CODES_DECK, env, after=levels), folder, "codes_small_signal")
    body, count = blocks.pixel_deck()
    pixel = blocks.read_grid(spice.run(spice.block_deck("pixel block", body, env), folder, "pixel"), count)
    return codes, pixel, operating


def block_runs(env, folder):
    codes, pixel, operating = parameter_runs(env, folder)
    table = spice.run(spice.bench_deck(CODES_DECK, env), folder, "codes")
    noise = blocks.noise_figures(folder / "noise.raw")
    return codes, table, pixel, operating, noise


def code_lists(codes):
    """g and h of the four codes from a run of the codes deck."""
    try:
        return [codes[f"g_code{code}"] for code in range(4)], [codes[f"h_code{code}"] for code in range(4)]
    except KeyError as error:
        raise spice.SimulationError(f"codes: no figure {error}") from None


def parameters(codes, pixel, temp_c):
    g, h = code_lists(codes)
    fit = blocks.fit_pixel(pixel, temp_c)
    fields = {key: fit[key] for key in ("beta", "iu", "slope", "balance", "kappa", "eps", "source_slope",
                                        "clamp_scale", "clamp_level")}
    dg, dh = blocks.default_code()
    return model.Parameters(g=g[dg], h=h[dh], **fields), g, h, fit


def main():
    env = spice.environment()
    folder = Path(env["dir"])
    temp_c = float(env["temp"])

    with ThreadPoolExecutor(max_workers=2) as pool:
        edge_job = pool.submit(transistor_edge, env, folder)
        codes, table, pixel, operating, noise = block_runs(env, folder)
        transistor_ratio = edge_job.result()

    params, g_small, h_small, fit = parameters(codes, pixel, temp_c)
    cone_level, hc_level = operating_levels(operating)
    g_table, h_table = code_lists(table)
    model_ratio = model.edge_ratio(params)
    error_pct = 100 * abs(model_ratio / transistor_ratio - 1)

    thermal = blocks.thermal_voltage(temp_c)
    kappa_p = params.slope / params.source_slope
    fpn = model.fixed_pattern_noise(params, devices(env["netlist"]), FPN_SAMPLES, FPN_SEED,
                                    params.kappa, kappa_p, thermal)
    device_noise, total_noise = noise

    figures = {
        "edge_ratio": model_ratio,
        "transistor_edge_ratio": transistor_ratio,
        "edge_error_pct": error_pct,
        "flat_difference_pct": model.flat_difference_pct(params),
        "fpn_mean_pct": float(fpn.mean()),
        "fpn_worst_pct": float(fpn.max()),
        "kappa": params.kappa,
        "iu_na": params.iu * 1e9,
        "beta": params.beta,
        "output_slope": params.slope,
        "output_balance": params.balance,
        "source_slope": params.source_slope,
        "conveyor_drain_term": params.eps,
        "lambda": params.regularization,
        "pair_fit_rms_pct": 100 * fit["fit_rms"]["pair"],
        "noise_estimate_device_pa": device_noise * 1e12,
        "noise_estimate_pa": total_noise * 1e12,
        "noise_estimate_pct": 100 * total_noise / operating["out_dc"],
    }
    figures.update({f"g_code{code}": value for code, value in enumerate(g_table)})
    figures.update({f"h_code{code}": value for code, value in enumerate(h_table)})
    figures.update({f"g_small_signal_code{code}": value for code, value in enumerate(g_small)})
    figures.update({f"h_small_signal_code{code}": value for code, value in enumerate(h_small)})
    record = {"corner": env["corner"], "temp_c": temp_c, "parameters": asdict(params),
              "g_codes": g_table, "h_codes": h_table, "g_small_signal": g_small, "h_small_signal": h_small,
              "small_signal_levels": {"cone": cone_level, "hc": hc_level}, "fit": fit}
    publish(figures, record, folder / "model.json")
    return 0


# FIGURES AND RECORD

def publish(figures, record, path):
    """Prints every figure as name = value and writes the record with them. A figure that is not a number fails."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"figure {name} is not a number")
        print(f"{name} = {value:.6g}")
    Path(path).write_text(json.dumps({**record, "figures": figures}, indent=1, default=float))


def run(main, name):
    """Exits with main's status, or with 1 and the reason when a simulation, the model or a fit fails."""
    try:
        sys.exit(main())
    except (spice.SimulationError, model.ModelError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "model")
