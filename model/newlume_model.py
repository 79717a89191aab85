"""Node equations of the Newlume row: coupled cone and horizontal-cell diffusor networks, clamp and output pair.

Currents are written in the charge variables of subthreshold devices. For pixel j, q_j is the current the
conveyor would carry in saturation (its source charge at C) and p_j the leak current (charge at H), so that
the conveyor carries x_j = q_j - eps*p_j, where eps = exp(-kappa*(V_U - V_R)/U) is its drain term (about 1%
at the default headroom). With L the Laplacian of an open-ended row, or of a lattice given by its links:

    cone node   x_j + beta*p_j + g*(L q)_j - clamp(q_j) = I_j
    HC node     p_j + h*(L p)_j = x_j
    output      out_j = Iu * r_j^k / (r_j^k + K),   r_j = q_j / p_j

clamp(q) = S * exp(kappa*v) * (1 - exp(-v)) is the diode from C to the clamp line, with v = (V_C - V_CL)/U =
n*ln(q_cl/q), where q_cl is what a conveyor carries with its source on the clamp line. Mismatch enters as a gain on each device's current, exp(-kappa*dVT/U) in subthreshold.
"""

import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import hex_lattice  # noqa: E402

PIXELS = 16
LEFT = slice(0, PIXELS // 2)
RIGHT = slice(PIXELS // 2, PIXELS)


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Parameters:
    g: float               # cone lateral to vertical diffusivity
    h: float               # HC lateral to vertical diffusivity
    beta: float            # feedback mirror gain
    iu: float              # tail current, A
    slope: float           # output pair exponent k
    balance: float         # output pair balance K
    kappa: float = 0.7     # clamp diode gate coupling
    eps: float = 0.0       # conveyor drain term
    clamp_scale: float = 0.0   # S, A
    clamp_level: float = 1e-10  # q_cl, A
    source_slope: float = 1.0  # n, conveyor current falls e-fold per n*U at its source

    @property
    def regularization(self):
        """lambda = g*h/(1+beta), in pixel pitches to the fourth power."""
        return self.g * self.h / (1 + self.beta)


@dataclass
class Mismatch:
    """Current gains of one row's devices, each 1 when matched."""
    conveyor: np.ndarray = field(default_factory=lambda: np.ones(PIXELS))
    leak: np.ndarray = field(default_factory=lambda: np.ones(PIXELS))
    mirror: np.ndarray = field(default_factory=lambda: np.ones(PIXELS))        # copies over input
    tail: np.ndarray = field(default_factory=lambda: np.ones(PIXELS))
    pair: np.ndarray = field(default_factory=lambda: np.ones(PIXELS))          # scales K
    cone_diffusor: np.ndarray = field(default_factory=lambda: np.ones(PIXELS - 1))
    hc_diffusor: np.ndarray = field(default_factory=lambda: np.ones(PIXELS - 1))


def matched(pixels, links):
    """Mismatch of a network whose devices are all matched."""
    return Mismatch(*(np.ones(pixels) for _ in range(5)), np.ones(links), np.ones(links))


def row_links(pixels=PIXELS):
    return [(j, j + 1) for j in range(pixels - 1)]


def laplacian(weights, links=None, pixels=None):
    """Laplacian of a network with one weight per link and an open boundary, by default the row."""
    pixels = len(weights) + 1 if pixels is None else pixels
    links = row_links(pixels) if links is None else links
    if len(links) != len(weights):
        raise ModelError(f"{len(weights)} link weights for {len(links)} links")
    matrix = np.zeros((pixels, pixels))
    for (a, b), weight in zip(links, weights):
        matrix[a, a] += weight
        matrix[b, b] += weight
        matrix[a, b] -= weight
        matrix[b, a] -= weight
    return matrix


def clamp_current(q, params):
    over = params.source_slope * np.log(params.clamp_level / q)   # (V_C - V_CL) / U
    return params.clamp_scale * np.exp(params.kappa * over) * (1 - np.exp(-over))


def clamp_slope(q, params):
    """d clamp / d ln q."""
    over = params.source_slope * np.log(params.clamp_level / q)
    rise = params.kappa * np.exp(params.kappa * over) * (1 - np.exp(-over)) + np.exp((params.kappa - 1) * over)
    return -params.source_slope * params.clamp_scale * rise


def linear_row(params, mm, links=None):
    """The HC transfer T (P = T q) and the row's matrix from forward conveyor currents q to photocurrents, with
    the clamp left out. The HC layer is linear in its charge P and driven by the conveyors' forward currents.
    links, pairs of pixels joined by a diffusor in each layer, make it a lattice in place of the row."""
    pixels = len(mm.leak)
    cone_links = laplacian(params.g * mm.cone_diffusor, links, pixels)
    hc_links = laplacian(params.h * mm.hc_diffusor, links, pixels)
    hc_node = np.diag(mm.leak + params.eps) + hc_links
    transfer = np.linalg.solve(hc_node, np.diag(mm.conveyor))
    gain = np.diag(mm.conveyor) + cone_links + np.diag(params.beta * mm.mirror * mm.leak - params.eps) @ transfer
    return transfer, gain


def network(photocurrent, links, mismatch):
    """The photocurrents as an array, checked against the network's links and mismatch."""
    current = np.asarray(photocurrent, dtype=float)
    if links is None:
        if current.shape != (PIXELS,):
            raise ModelError("the photocurrent profile must hold 16 positive values")
    elif current.ndim != 1 or any(not (0 <= a < current.size and 0 <= b < current.size and a != b)
                                  for a, b in links):
        raise ModelError(f"the links do not join pairs of the {current.size} pixels of the photocurrent profile")
    if np.any(~np.isfinite(current)) or np.any(current <= 0):
        raise ModelError(f"the photocurrent profile must hold {current.size} positive values")
    count = len(row_links(current.size) if links is None else links)
    mm = mismatch or matched(current.size, count)
    sizes = [len(value) for value in vars(mm).values()]
    if sizes != [current.size] * 5 + [count] * 2:
        raise ModelError(f"the mismatch is drawn for another network ({sizes[0]} pixels, {sizes[-1]} links)")
    return current, mm


def solve(photocurrent, params, mismatch=None, links=None):
    """Steady state of the row, or of the lattice that links gives, for a photocurrent profile (A). Returns q,
    p, x and out."""
    current, mm = network(photocurrent, links, mismatch)
    transfer, gain = linear_row(params, mm, links)

    def residual(log_q):
        q = np.exp(log_q)
        return (gain @ q - clamp_current(q, params) - current) / current

    def jacobian(log_q):
        q = np.exp(log_q)
        return (gain * q[None, :] - np.diag(clamp_slope(q, params))) / current[:, None]

    # Start from the linear solution, with cut-off pixels lifted to a small current
    linear = np.linalg.solve(gain, current)
    start = np.log(np.maximum(linear, 0.02 * current))
    # hybr reports poor progress once the residual is at rounding level, so the residual itself decides
    converged = False
    with np.errstate(divide="ignore", over="ignore", invalid="ignore"):
        for method in ("hybr", "lm"):
            result = optimize.root(residual, start, jac=jacobian, method=method)
            converged = bool(np.all(np.isfinite(result.x)) and np.max(np.abs(residual(result.x))) < 1e-9)
            if converged:
                break
    if not converged:
        raise ModelError(f"node equations did not converge ({result.message.strip()})")
    q = np.exp(result.x)
    charge = transfer @ q
    y = mm.leak * charge
    x = mm.conveyor * q - params.eps * charge
    power = (q / charge) ** params.slope
    out = params.iu * mm.tail * power / (power + params.balance * mm.pair)
    return {"q": q, "p": charge, "x": x, "y": y, "out": out}


# STIMULI

def edge(mean, contrast=2.0):
    """A step between pixels 7 and 8, dim side first, with the given mean and ratio."""
    profile = np.empty(PIXELS)
    profile[LEFT] = 2 * mean / (1 + contrast)
    profile[RIGHT] = 2 * mean * contrast / (1 + contrast)
    return profile


def edge_ratio(params, mean=2e-9, contrast=2.0, mismatch=None):
    out = solve(edge(mean, contrast), params, mismatch)["out"]
    return out[8] / out[7]


def flat_difference_pct(params, low=0.4e-9, high=4e-9, pixels=(3, 4, 11, 12)):
    profile = np.where(np.arange(PIXELS) < PIXELS // 2, low, high)
    out = solve(profile, params)["out"][list(pixels)]
    return 100 * (out.max() / out.min() - 1)


def linear_gain(params):
    """The matched row's matrix from forward conveyor currents q to photocurrents, with the clamp left out."""
    return linear_row(params, Mismatch())[1]


def cutoff_contrast(params, dim=7):
    """Ratio of a step between pixels 7 and 8 at which the dim edge pixel's conveyor cuts off (q = 0 without
    the clamp). The linear row gives it in closed form: q_dim = a*sum(left column) + b*sum(right column)."""
    inverse = np.linalg.inv(linear_gain(params))
    left, right = inverse[dim, LEFT].sum(), inverse[dim, RIGHT].sum()
    if right >= 0:
        return float("inf")
    return float(-left / right)


def impulse_response(params, mean=2e-9, centre=8, contrast=0.1):
    """Change of every output for a small extra light on one pixel, over the change of that pixel's input."""
    base = np.full(PIXELS, mean)
    lit = base.copy()
    lit[centre] *= 1 + contrast
    still = solve(base, params)
    moved = solve(lit, params)
    return {name: (moved[name] - still[name]) / (mean * contrast) for name in ("q", "p", "x", "y", "out")}


# HEXAGONAL LATTICE
# The same node equations on the 8 by 8 lattice of tools/hex_lattice.py, one diffusor per link in each layer.

HEX_LINKS = [(a, b) for a, _, b in hex_lattice.links()]


def hex_edge(angle=0, mean=2e-9, contrast=2.0):
    """A straight edge across the lattice at `angle` degrees, bright on the far side, with the given mean."""
    return mean * np.array(hex_lattice.edge_weights(angle, contrast))


def hex_edge_ratio(params, angle=0, mean=2e-9, contrast=2.0, mismatch=None):
    """Mean output of the pixels beside the edge on its bright side over that on its dim side."""
    out = solve(hex_edge(angle, mean, contrast), params, mismatch, HEX_LINKS)["out"]
    bright, dim = hex_lattice.beside(angle)
    return out[bright].mean() / out[dim].mean()


def spot_response(params, gain, mean=2e-9, spot=hex_lattice.SPOT):
    """Change of every output of the uniformly lit lattice when one pixel gets `gain` times the light."""
    uniform = np.full(hex_lattice.PIXELS, mean)
    lit = uniform.copy()
    lit[spot] *= gain
    return solve(lit, params, links=HEX_LINKS)["out"] - solve(uniform, params, links=HEX_LINKS)["out"]


# MISMATCH

@dataclass(frozen=True)
class Devices:
    """Threshold mismatch per device as the kit gives it, A_VT / sqrt(W L), in V."""
    conveyor: float
    leak: float
    mirror: float
    tail: float
    pair_cone: float
    pair_hc: float
    diffusor: float


def draw(devices, rng, kappa_n, kappa_p, thermal):
    """One row of device gains. A higher threshold lowers an NMOS current and, with source above gate,
    raises nothing else; PMOS signs follow the same rule."""
    def gains(sigma, count, kappa):
        return np.exp(-kappa * sigma * rng.standard_normal(count) / thermal)

    mirror_in = gains(devices.mirror, PIXELS, kappa_p)
    copies = (gains(devices.mirror, PIXELS, kappa_p) + gains(devices.mirror, PIXELS, kappa_p)) / 2
    return Mismatch(
        conveyor=gains(devices.conveyor, PIXELS, kappa_n),
        leak=gains(devices.leak, PIXELS, kappa_n),
        mirror=copies / mirror_in,
        tail=gains(devices.tail, PIXELS, kappa_p),
        pair=gains(devices.pair_hc, PIXELS, kappa_p) / gains(devices.pair_cone, PIXELS, kappa_p),
        cone_diffusor=gains(devices.diffusor, PIXELS - 1, kappa_n),
        hc_diffusor=gains(devices.diffusor, PIXELS - 1, kappa_n),
    )


def fixed_pattern_noise(params, devices, samples, seed, kappa_n, kappa_p, thermal, level=1e-9):
    """rms over the row of the outputs at uniform light, in % of their mean, one figure per sample."""
    rng = np.random.default_rng(seed)
    figures = []
    for _ in range(samples):
        out = solve(np.full(PIXELS, level), params, draw(devices, rng, kappa_n, kappa_p, thermal))["out"]
        figures.append(100 * out.std() / out.mean())
    return np.array(figures)


def with_code(params, g, h):
    return replace(params, g=g, h=h)
