"""Block simulations that give the model its parameters, and the fits that read them."""

import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rawfile  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5

# PIXEL GRID
# The pixel's cone and HC nodes are forced around the bias levels V0 and V1 (where a conveyor and a leak copy
# carry the replica currents), in steps long enough for the output pair's stack to settle.
# In the clamp sweep the HC node follows the cone node 0.15 V above it, so the conveyor stays saturated and
# carries next to nothing, as in a pixel whose conveyor has cut off.
CONE_OFFSETS = (-0.02, 0.0, 0.02, 0.04)
HC_OFFSETS = (0.02, 0.035, 0.05, 0.065)
CLAMP_OFFSETS = (0.06, 0.12, 0.18, 0.24, 0.30, 0.36, 0.42, 0.48, 0.54)
CLAMP_HEADROOM = 0.15
SETTLE = 600e-6
STEP = 40e-6
AVERAGE = 10e-6

# DEFAULT CODE
# The benches' harness includes the same file, so the model and the transistor benches share one code.
DEFAULT_CODE = Path(__file__).resolve().parent.parent / "benches" / "default_code.spice"
CODE_PARAMETERS = {"cg0": "dg0", "cg1": "dg1", "ch0": "dh0", "ch1": "dh1"}
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


def code_pins(path=DEFAULT_CODE):
    """Level (0 or 1) of each code pin, dg0 to dh1, from the .param line of the default code's include."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"default code: cannot read {path} ({error.strerror})") from None
    pins = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() not in (".param", "+"):
            raise ValueError(f"default code: {path} holds more than the code's parameters ({line.strip()})")
        rest = fields[1] if len(fields) > 1 else ""
        if ASSIGNMENT.sub("", rest).strip():
            raise ValueError(f"default code: cannot read the assignments in {path} ({line.strip()})")
        for name, value in ASSIGNMENT.findall(rest):
            pin = CODE_PARAMETERS.get(name.lower())
            if pin is None or pin in pins or value not in ("0", "1"):
                raise ValueError(f"default code: {name}={value} in {path} is not a code bit set once to 0 or 1")
            pins[pin] = int(value)
    missing = [name for name, pin in CODE_PARAMETERS.items() if pin not in pins]
    if missing:
        raise ValueError(f"default code: {path} does not set {', '.join(missing)}")
    return {pin: pins[pin] for pin in CODE_PARAMETERS.values()}


def default_code(path=DEFAULT_CODE):
    """DG and DH of the default code, dg0 and dh0 being the low bits."""
    pins = code_pins(path)
    return pins["dg0"] + 2 * pins["dg1"], pins["dh0"] + 2 * pins["dh1"]


def bias_fixture():
    """Supply, power-down and code pins through 50 Ohm, and the bias block at the default code."""
    return "\n".join(
        ["Vdd vdd 0 {vdd}", "Vpd pds 0 0", "Rpd pds pd 50"]
        + [f"V{pin} {pin}s 0 {{vdd*{level}}}\nR{pin} {pin}s {pin} 50" for pin, level in code_pins().items()]
        + ["XB vr vu vg vh vt vcl vcas hold pd dg0 dg1 dh0 dh1 vdd 0 bias"])


def grid():
    """Forced (cone, HC) offsets, first the output-law grid, then the clamp sweep."""
    points = [(cone, hc) for hc in HC_OFFSETS for cone in CONE_OFFSETS]
    points += [(cone, None) for cone in CLAMP_OFFSETS]
    return points


def staircase(values):
    """PWL points that hold value i from SETTLE + i*STEP (the first from zero), with 1 us ramps."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        start = SETTLE + index * STEP
        points += [(start, values[index - 1]), (start + 1e-6, values[index])]
    return " ".join(f"{time:.7g} {value:.6g}" for time, value in points)


def pixel_deck():
    points = grid()
    cone = [point[0] for point in points]
    hc = [0.0 if point[1] is None else point[1] for point in points]
    track = [1.0 if point[1] is None else 0.0 for point in points]
    stop = SETTLE + len(points) * STEP
    probes = {
        "x": "@m.xpx.xcv.msky130_fd_pr__nfet_01v8[id]",
        "y": "@m.xpx.xlk.msky130_fd_pr__nfet_01v8[id]",
        "copy1": "@m.xpx.xmc1.msky130_fd_pr__pfet_01v8[id]",
        "copy2": "@m.xpx.xmc2.msky130_fd_pr__pfet_01v8[id]",
        "out": "@m.xpx.xpc1.msky130_fd_pr__pfet_01v8[id]",
        "tail": "@m.xpx.xtl.msky130_fd_pr__pfet_01v8[id]",
        "clamp": "@m.xpx.xcl.msky130_fd_pr__nfet_01v8[id]",
        "switch": "@m.xpx.xhd.msky130_fd_pr__nfet_01v8[id]",
    }
    measures = []
    for index in range(len(points)):
        end = SETTLE + (index + 1) * STEP
        start = end - AVERAGE
        for name, vector in probes.items():
            measures.append(f"meas tran {name}{index} avg {vector} from={start:.7g} to={end:.7g}")
            measures.append(f'echo "{name}{index} = $&{name}{index}"')
        for node in ("c", "h"):
            measures.append(f"meas tran v{node}{index} avg v({node}) from={start:.7g} to={end:.7g}")
            measures.append(f'echo "v{node}{index} = $&v{node}{index}"')
    for node in ("vr", "vu", "vcl", "hold", "xb.v0", "xb.v1"):
        label = node.replace("xb.", "")
        measures.append(f"meas tran level_{label} avg v({node}) from={SETTLE - AVERAGE:.7g} to={SETTLE:.7g}")
        measures.append(f'echo "level_{label} = $&level_{label}"')
    body = f"""
* BIAS AND PIXEL
{bias_fixture()}
XPX c fb h out vr vu vt vcl hold vdd 0 pixel

* FORCED NODES
Vcone offc 0 pwl({staircase(cone)})
Vhc offh 0 pwl({staircase(hc)})
Bc c 0 v = v(xb.v0) + v(offc)
Bfb fb 0 v = v(c)
Vtrack track 0 pwl({staircase(track)})
Bh h 0 v = (1 - v(track)) * (v(xb.v1) + v(offh)) + v(track) * (v(c) + {CLAMP_HEADROOM})
Vout out 0 0.4

.control
set num_threads=1
save {' '.join(probes.values())} v(c) v(h) v(vr) v(vu) v(vcl) v(hold) v(xb.v0) v(xb.v1)
tran 1u {stop:.7g} 0 2u
{chr(10).join(measures)}
.endc
"""
    return body, len(points)


def read_grid(figures, count):
    """Arrays of the pixel sweep from the echoed figures; a missing point fails."""
    names = ("x", "y", "copy1", "copy2", "out", "tail", "clamp", "switch", "vc", "vh")
    try:
        data = {name: np.array([figures[f"{name}{index}"] for index in range(count)]) for name in names}
        data.update({name: figures[f"level_{name}"] for name in ("vr", "vu", "vcl", "hold", "v0", "v1")})
    except KeyError as error:
        raise ValueError(f"pixel sweep: no figure {error}") from None
    for name in ("copy1", "copy2", "out", "tail"):
        data[name] = np.abs(data[name])
    return data


# FITS

def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def _least_squares(residual, start, what):
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ValueError(f"{what}: fit did not converge ({result.message})")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return result.x, rms


def fit_pixel(data, temp_c):
    """Pixel parameters of the model from the forced-node sweep. Each fit's rms misfit (relative, on a log
    scale where the law is exponential) comes back with it."""
    thermal = thermal_voltage(temp_c)
    law = np.array([hc is not None for _, hc in grid()])
    vc, vh, x, y = data["vc"][law], data["vh"][law], data["x"][law], data["y"][law]

    # Conveyor: x = A (exp(-vc/nU) - exp(-vh/nU)), referred to the bias level V0
    def conveyor(params):
        scale, slope = params
        forward = np.exp(scale - (vc - data["v0"]) / (slope * thermal))
        reverse = np.exp(scale - (vh - data["v0"]) / (slope * thermal))
        return np.log((forward - reverse) / x)
    (log_scale, slope_n), conveyor_rms = _least_squares(conveyor, [np.log(np.median(x)), 1.0], "conveyor")

    def charge(volts):
        return np.exp(log_scale - (volts - data["v0"]) / (slope_n * thermal))

    q = charge(vc)
    eps = float(np.median(charge(vh) / y))
    beta = float(np.median((data["copy1"][law] + data["copy2"][law]) / y))

    # Output pair: out = Iu r^k / (r^k + K), r = q / y, with Iu the tail current itself. The pair runs in its
    # exponential region over the grid, where a free Iu would trade against K.
    ratio, out = q / y, data["out"][law]
    iu = float(np.median(data["tail"][law]))
    def pair(params):
        k, log_balance = params
        power = ratio ** k
        return iu * power / (power + np.exp(log_balance)) / out - 1
    (k, log_balance), pair_rms = _least_squares(pair, [0.6, np.log(iu / out.max())], "output pair")

    # Clamp diode and hold switch from C to the clamp line, where they carry well above their leakage
    sweep = ~law
    vcs = data["vc"][sweep]
    sunk = data["clamp"][sweep] + data["switch"][sweep]
    used = (vcs - data["vcl"]) > 2 * thermal
    def clamp(params):
        log_scale_cl, kappa = params
        over = (vcs[used] - data["vcl"]) / thermal
        return np.log(np.exp(log_scale_cl + kappa * over) * (1 - np.exp(-over)) / sunk[used])
    (log_clamp, kappa), clamp_rms = _least_squares(clamp, [np.log(sunk[used].min()), 0.7], "clamp")
    if used.sum() < 4:
        raise ValueError("clamp: fewer than four points above the clamp level")

    # A law that misses the sweep this far is no description of the block, so the bench fails
    for name, rms, limit in (("conveyor", conveyor_rms, 0.05), ("output pair", pair_rms, 0.05), ("clamp", clamp_rms, 0.5)):
        if not rms < limit:
            raise ValueError(f"{name}: the law misses the sweep by {100 * rms:.1f}% rms (limit {100 * limit:.0f}%)")

    return {
        "beta": beta, "iu": float(iu), "slope": float(k), "balance": float(np.exp(log_balance)),
        "kappa": float(kappa), "eps": eps, "source_slope": float(slope_n),
        "clamp_scale": float(np.exp(log_clamp)), "clamp_level": float(charge(data["vcl"])),
        "fit_rms": {"conveyor": conveyor_rms, "pair": pair_rms, "clamp": clamp_rms},
        "levels": {name: data[name] for name in ("vr", "vu", "vcl", "v0", "v1")},
    }


# NOISE
# One pixel with its own bias, closed on itself as in uniform light. The output current is read through a
# zero-volt source into a current-controlled voltage source, which adds no noise, so v(sense) is in amperes.
NOISE_LIGHT = 2e-9
NOISE_BAND = (1.0, 10e3)   # the output is read once in each 100 us scan slot


def noise_deck():
    low, high = NOISE_BAND
    return f"""
{bias_fixture()}
XPX c c h out vr vu vt vcl hold vdd 0 pixel
XPD 0 c sky130_fd_pr__photodiode area=400 perim=80
Iph c 0 dc {NOISE_LIGHT} ac 1
Vout outs out 0
Vpin outs 0 0.4
Hsense sense 0 Vout 1

.control
set num_threads=1
save all
op
let out_dc = abs(i(vout))
let vc_dc = v(c)
let vh_dc = v(h)
let v0_dc = v(xb.v0)
echo "out_dc = $&out_dc"
echo "vc_dc = $&vc_dc"
echo "vh_dc = $&vh_dc"
echo "v0_dc = $&v0_dc"
noise v(sense) Iph dec 20 {low:g} {high:g}
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum
.endc
"""


def noise_figures(raw_path, light=NOISE_LIGHT):
    """rms output noise current over the band, from the device noise alone and with the photocurrent's shot
    noise carried through the pixel's gain (the ratio of output to input-referred spectra)."""
    plot = rawfile.read(raw_path)
    frequency = np.real(plot["frequency"])
    output = np.real(plot["onoise_spectrum"])
    referred = np.real(plot["inoise_spectrum"])
    if len(frequency) < 10 or np.any(~np.isfinite(output)) or np.any(output <= 0):
        raise ValueError("noise: spectrum missing, short or not positive")
    shot = 2 * 1.602177e-19 * light * (output / referred) ** 2
    device = float(np.sqrt(np.trapezoid(output ** 2, frequency)))
    total = float(np.sqrt(np.trapezoid(output ** 2 + shot, frequency)))
    return device, total
