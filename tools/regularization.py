#!/usr/bin/env python3
"""Regularising parameter of a spatial response of the cone and HC networks, from a fit to its Green's function."""

import argparse
import csv
import sys

import numpy as np
from scipy.optimize import least_squares

import hex_lattice


class MeasureError(ValueError):
    pass


# GREEN'S FUNCTIONS

def green(x, lam):
    """Equation 14 of "A 590,000 transistor 48,000 pixel, contrast sensitive, edge enhancing, CMOS imager (silicon
    retina)", section 3.2: the response of lam*u'''' + u = delta on an infinite line, the mexican hat.
    """
    if lam <= 0:
        raise MeasureError(f"lambda must be positive, got {lam:g}")
    scale = np.sqrt(2) * lam ** 0.25
    distance = np.abs(np.asarray(x, dtype=float)) / scale
    return np.exp(-distance) * np.cos(distance - np.pi / 4) / (2 * lam ** 0.25)


def _rates(lam, mu):
    """p and q^2 such that the roots of lam*s^4 - mu*s^2 + 1 are +-p +-q.

    q^2 is negative when the roots are real (mu^2 > 4*lam), and q is then imaginary.
    """
    p2 = (1 / np.sqrt(lam) + mu / (2 * lam)) / 2
    q2 = (1 / np.sqrt(lam) - mu / (2 * lam)) / 2
    return np.sqrt(p2), q2


def green_general(x, lam, mu):
    """The response of lam*u'''' - mu*u'' + u = delta on an infinite line, for lam > 0 and mu >= 0.

    In both cases G = exp(-p|x|) (cos(q|x|) + p sin(q|x|)/q) / (4 p sqrt(lam)). With real roots (q = i*k) the
    cosine and sine become cosh and sinh, which are written here as exp(-(p - k)|x|) times bounded terms so that
    nothing overflows. Both forms run smoothly into the double root at mu^2 = 4*lam.
    """
    if lam <= 0 or mu < 0:
        raise MeasureError(f"need lambda > 0 and mu >= 0, got {lam:g} and {mu:g}")
    distance = np.abs(np.asarray(x, dtype=float))
    p, q2 = _rates(lam, mu)
    if q2 >= 0:
        q = np.sqrt(q2)
        shape = np.exp(-p * distance) * (np.cos(q * distance) + p * distance * np.sinc(q * distance / np.pi))
    else:
        k = np.sqrt(-q2)
        twice = 2 * k * distance
        with np.errstate(invalid="ignore", divide="ignore"):
            share = np.where(twice > 0, -np.expm1(-twice) / twice, 1.0)
        shape = np.exp(-(p - k) * distance) * ((1 + np.exp(-twice)) / 2 + p * distance * share)
    return shape / (4 * p * np.sqrt(lam))


def _slowest_rate(lam, mu):
    p, q2 = _rates(lam, mu)
    return p - np.sqrt(-q2) if q2 < 0 else p


def row_continuum(count, lit, lam, mu=0.0):
    """The free-space response summed over its mirror images about the open ends at -1/2 and count - 1/2.

    Even images give u' = u''' = 0 at both ends, which is what open ends on both layers impose.
    """
    position = np.arange(count, dtype=float)
    period = 2 * count
    images = 1 + int(40 / (_slowest_rate(lam, mu) * period))
    total = np.zeros(count)
    for shift in range(-images, images + 1):
        for source in (lit + shift * period, -1 - lit + shift * period):
            total += green_general(position - source, lam, mu)
    return total


def lattice_response(laplacian, lit, lam, mu=0.0, output=False):
    """Solution of (1 + mu*L + lam*L^2) y = delta at pixel lit, L the graph Laplacian of a lattice with an open
    boundary. With output, L y instead, the shape of the pixels' output change (see fit_lattice)."""
    if lam <= 0 or mu < 0:
        raise MeasureError(f"need lambda > 0 and mu >= 0, got {lam:g} and {mu:g}")
    count = len(laplacian)
    system = np.eye(count) + mu * laplacian + lam * laplacian @ laplacian
    impulse = np.zeros(count)
    impulse[lit] = 1
    response = np.linalg.solve(system, impulse)
    return laplacian @ response if output else response


def row_laplacian(count):
    """The second difference of a row with open ends, as a graph Laplacian."""
    difference = 2 * np.eye(count) - np.eye(count, k=1) - np.eye(count, k=-1)
    difference[0, 0] = difference[-1, -1] = 1
    return difference


def row_lattice(count, lit, lam, mu=0.0):
    """Solution of (1 + mu*D + lam*D^2) y = delta at pixel lit, D the second difference with open ends."""
    return lattice_response(row_laplacian(count), lit, lam, mu)


def hex_laplacian():
    return np.array(hex_lattice.laplacian())


# FITS

def _checked(positions, values, parameters):
    positions, values = np.asarray(positions, dtype=float), np.asarray(values, dtype=float)
    if positions.shape != values.shape or positions.ndim != 1:
        raise MeasureError(f"positions and values differ in shape ({positions.shape} and {values.shape})")
    if positions.size < parameters + 3:
        raise MeasureError(f"{positions.size} points are too few for {parameters} parameters")
    if not (np.all(np.isfinite(positions)) and np.all(np.isfinite(values))):
        raise MeasureError("the profile holds NaN or infinite entries")
    if np.unique(positions).size != positions.size:
        raise MeasureError("the profile repeats a position")
    if np.ptp(values) <= 1e-9 * np.max(np.abs(values)):
        raise MeasureError("the profile is flat")

    # scaled to a unit swing, because the solver's gradient tolerance is absolute and currents are nanoamperes
    return positions, (values - np.median(values)) / np.ptp(values)


def _best_fit(misfit, starts, lower, upper, values, tolerance):
    fits = [least_squares(misfit, start, bounds=(lower, upper), x_scale="jac", max_nfev=500) for start in starts]
    converged = [fit for fit in fits if fit.status > 0]
    if not converged:
        raise MeasureError("the fit did not converge")
    fit = min(converged, key=lambda result: result.cost)
    rms = np.sqrt(np.mean(fit.fun ** 2)) / np.ptp(values)
    if rms > tolerance:
        raise MeasureError(f"the fit misses the profile by {100 * rms:.2g}% rms of its swing, "
                           f"more than {100 * tolerance:g}%")
    return fit


def _inside(name, value, low, high, shown):
    # a parameter pinned to a bound is one that the profile does not resolve
    margin = 1e-6 * (high - low if np.isfinite(low) else high)
    if value <= low + margin or value >= high - margin:
        raise MeasureError(f"{name} runs to the edge of its range ({shown[0]:.3g} to {shown[1]:.3g})")


def _width(positions, values, offset):
    """Half the width at half height of the peak, at least half a pitch, as a first guess of lambda^(1/4)."""
    above = positions[values - offset >= (np.max(values) - offset) / 2]
    return max(above[-1] - above[0], np.median(np.diff(positions))) / 2


def _starts(length, general, shortest, longest, widest):
    """(lambda, mu) pairs around a first guess of lambda^(1/4), from no damping term to overdamped."""
    pairs = []
    for factor in (0.5, 1.0, 2.0):
        lam = np.clip((factor * length) ** 4, 1.01 * shortest, 0.99 * longest)
        for ratio in (0.0, 0.7, 1.5, 3.0) if general else (0.0,):
            pairs.append((lam, min(2 * ratio * np.sqrt(lam), 0.99 * widest)))
    return pairs


def fit_profile(positions, values, general=False, tolerance=0.02):
    """lambda, or (lambda, mu) when general, of a sampled profile with free amplitude, centre and offset.

    The amplitude is held positive, so an inverted hat is refused. tolerance is the largest rms misfit as a share
    of the profile's swing.
    """
    positions, values = _checked(positions, values, 5 if general else 4)
    order = np.argsort(positions)
    positions, values = positions[order], values[order]
    pitch = np.median(np.diff(positions))
    span = positions[-1] - positions[0]
    shortest, longest = (0.1 * pitch) ** 4, span ** 4

    def model(params):
        amplitude, centre, offset, log_lambda, *rest = params
        lam = np.exp(log_lambda)
        shape = green_general(positions - centre, lam, rest[0]) if general else green(positions - centre, lam)
        return offset + amplitude * shape

    offset = np.median(values)
    centre = positions[np.argmax(values)]
    starts = []
    widest = 4 * span ** 2
    for lam, mu in _starts(_width(positions, values, offset), general, shortest, longest, widest):
        amplitude = max(np.max(values) - offset, 1e-3) / green_general(0.0, lam, mu)
        starts.append([amplitude, centre, offset, np.log(lam)] + ([mu] if general else []))
    lower = [0.0, positions[0], -np.inf, np.log(shortest)] + ([0.0] if general else [])
    upper = [np.inf, positions[-1], np.inf, np.log(longest)] + ([widest] if general else [])

    fit = _best_fit(lambda params: model(params) - values, starts, lower, upper, values, tolerance)
    _inside("lambda", fit.x[3], lower[3], upper[3], (shortest, longest))
    _inside("the centre", fit.x[1], lower[1], upper[1], (lower[1], upper[1]))
    lam = float(np.exp(fit.x[3]))
    if not general:
        return lam
    _inside("mu", fit.x[4], -np.inf, upper[4], (0, upper[4]))
    return lam, float(fit.x[4])


def _fit_lit(values, lit, general, tolerance, response, length, longest):
    """lambda, or (lambda, mu), of values scaled by _checked against offset + amplitude * response(lam, mu), a
    response to light on pixel lit. length is a first guess of lambda^(1/4), longest the largest lambda."""
    shortest = 1e-4

    def model(params):
        amplitude, offset, log_lambda, *rest = params
        return offset + amplitude * response(np.exp(log_lambda), rest[0] if general else 0.0)

    offset = np.median(values)
    starts = []
    widest = 4.0 * np.sqrt(longest)
    for lam, mu in _starts(length, general, shortest, longest, widest):
        peak = response(lam, mu)[lit]
        if peak > 0:
            starts.append([max(values[lit] - offset, 1e-3) / peak, offset, np.log(lam)] + ([mu] if general else []))
    lower = [0.0, -np.inf, np.log(shortest)] + ([0.0] if general else [])
    upper = [np.inf, np.inf, np.log(longest)] + ([widest] if general else [])

    fit = _best_fit(lambda params: model(params) - values, starts, lower, upper, values, tolerance)
    _inside("lambda", fit.x[2], lower[2], upper[2], (shortest, longest))
    lam = float(np.exp(fit.x[2]))
    if not general:
        return lam
    _inside("mu", fit.x[3], -np.inf, upper[3], (0, upper[3]))
    return lam, float(fit.x[3])


def fit_row(values, lit=None, general=False, lattice=True, tolerance=0.02):
    """lambda, or (lambda, mu) when general, of the HC signal of a row of pixels with open ends lit on one pixel.

    values[j] is pixel j, and lit defaults to the pixel with the largest value. Amplitude and offset are free, and
    the amplitude is held positive. By default the model is the exact solution of the node equations on the row
    (row_lattice), whose HC signal is that of (1 + mu*D + lam*D^2) y = delta with lam = g*h/(1+beta) and
    mu = (g+h)/(1+beta). A row from the circuit therefore needs general, because mu is not zero there. With
    lattice false the model is the continuum response with its mirror images (row_continuum). It is kept for a
    comparison with the paper's equation. It reads lambda low by a factor of about three at the default code, where
    lambda^(1/4) is under half a pitch, and still 10% to 30% low at lambda = 8 to 30 pitch^4.
    """
    _, values = _checked(np.arange(np.size(values)), values, 4 if general else 3)
    count = values.size
    lit = int(np.argmax(values)) if lit is None else lit
    if not 0 <= lit < count:
        raise MeasureError(f"lit pixel {lit} lies outside the row of {count}")
    row = row_lattice if lattice else row_continuum
    length = _width(np.arange(count), values, np.median(values))
    return _fit_lit(values, lit, general, tolerance, lambda lam, mu: row(count, lit, lam, mu), length,
                    float(count) ** 4)


def _hops(laplacian, lit):
    """Number of links from pixel lit to every pixel."""
    joined = (np.asarray(laplacian) != 0) & ~np.eye(len(laplacian), dtype=bool)
    hops = np.full(len(laplacian), np.inf)
    hops[lit], ring, step = 0, [lit], 0
    while ring:
        step += 1
        ring = [other for pixel in ring for other in np.flatnonzero(joined[pixel]) if hops[other] > step]
        hops[ring] = step
    return hops


def fit_lattice(values, laplacian=None, lit=None, general=False, output=False, tolerance=0.02):
    """lambda, or (lambda, mu) when general, of the response of a two-dimensional lattice to light on one pixel.

    values[k] is pixel k, laplacian the lattice's graph Laplacian with an open boundary (by default the 8 by 8
    hexagonal lattice of tools/hex_lattice.py), and lit defaults to the pixel with the largest value. The model is
    offset + amplitude * y, y the solution of (1 + mu*L + lam*L^2) y = delta at the lit pixel, which is the HC
    signal of the node equations on the lattice as it is on the row. With output the model is L y instead: a
    pixel's output follows the ratio of its cone signal x to its HC signal y, and x - y = h*L y, so a small spot
    moves the outputs in proportion to L y. Amplitude and offset are free, and the amplitude is held positive.
    lambda is that of the graph Laplacian, g*h/(1+beta) for the node equations. On the hexagonal lattice L is
    about 1.5 a^2 times the continuum Laplacian, so a continuum lambda would read about 2.25 times larger.
    """
    laplacian = hex_laplacian() if laplacian is None else np.asarray(laplacian, dtype=float)
    if laplacian.ndim != 2 or laplacian.shape[0] != laplacian.shape[1]:
        raise MeasureError(f"the Laplacian is not square ({laplacian.shape})")
    if np.ndim(values) != 1 or np.size(values) != len(laplacian):
        raise MeasureError(f"the values' shape {np.shape(values)} does not match the lattice of {len(laplacian)}"
                           " pixels")
    _, values = _checked(np.arange(np.size(values)), values, 4 if general else 3)
    lit = int(np.argmax(values)) if lit is None else lit
    if not 0 <= lit < values.size:
        raise MeasureError(f"lit pixel {lit} lies outside the lattice of {values.size}")
    hops = _hops(laplacian, lit)
    offset = np.median(values)
    length = max(np.max(hops[values - offset >= (values[lit] - offset) / 2]), 1.0) / 2

    def response(lam, mu):
        return lattice_response(laplacian, lit, lam, mu, output)

    return _fit_lit(values, lit, general, tolerance, response, length, float(values.size) ** 2)


# COMMAND LINE

def read_profile(path):
    """Positions and values from a CSV file of position,value rows, with or without a header line."""
    positions, values = [], []
    try:
        with open(path, newline="") as stream:
            reader = csv.reader(stream)
            for row in reader:
                if not row or row[0].lstrip().startswith("#"):
                    continue
                if not positions and [word.strip().lower() for word in row] == ["position", "value"]:
                    continue
                try:
                    if len(row) != 2:
                        raise ValueError
                    position, value = float(row[0]), float(row[1])
                except ValueError:
                    raise MeasureError(f"{path}: line {reader.line_num} is not position,value: "
                                       f"{','.join(row)}") from None
                positions.append(position)
                values.append(value)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not positions:
        raise MeasureError(f"{path} holds no rows")
    return np.array(positions), np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("profile", help="CSV file of position,value rows, positions in pixel pitches")
    parser.add_argument("--general", action="store_true", help="fit lambda and mu, and print both")
    parser.add_argument("--row", action="store_true",
                        help="the values are the HC signal of pixels 0 to N-1 of a row with open ends, "
                             "fitted to the node equations")
    parser.add_argument("--hex", action="store_true",
                        help="the values are pixels 0 to 63 of the 8 by 8 hexagonal lattice, fitted to its "
                             "Laplacian")
    parser.add_argument("--output", action="store_true", help="hex: the values are output changes, not HC signal")
    parser.add_argument("--lit", type=int, help="row or hex: the lit pixel (by default the largest value)")
    parser.add_argument("--continuum", action="store_true",
                        help="row: fit the continuum response with its mirror images instead")
    parser.add_argument("--tolerance", type=float, default=0.02, help="largest rms misfit as a share of the swing")
    options = parser.parse_args(argv)
    try:
        positions, values = read_profile(options.profile)
        if (options.row or options.hex) and not np.array_equal(positions, np.arange(positions.size)):
            raise MeasureError("a row or a lattice needs the positions 0, 1, 2 and so on in order")
        if options.hex:
            result = fit_lattice(values, lit=options.lit, general=options.general, output=options.output,
                                 tolerance=options.tolerance)
        elif options.row:
            result = fit_row(values, options.lit, options.general, not options.continuum, options.tolerance)
        else:
            result = fit_profile(positions, values, options.general, options.tolerance)
    except MeasureError as error:
        print(f"regularization: {error}", file=sys.stderr)
        return 1
    lam, mu = result if options.general else (result, None)
    print(f"lambda = {lam:.6g}")
    if mu is not None:
        print(f"mu = {mu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
