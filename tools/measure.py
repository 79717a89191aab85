#!/usr/bin/env python3
"""Figures of the Newlume benches, computed from ngspice raw files."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402


class MeasureError(ValueError):
    pass


# WAVEFORM HELPERS

def signal_complex(plot, name):
    """A vector by its name, or by the v(...) or i(...) name that ngspice gives a vector made with let."""
    for key in (name.lower(), f"v({name.lower()})", f"i({name.lower()})"):
        if key in plot:
            return plot[key]
    raise MeasureError(f"no vector {name} in the raw file (it has {', '.join(sorted(plot)[:12])})")


def signal(plot, name):
    return np.real(signal_complex(plot, name))


def window_mean(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run (0 to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


# FIGURES

def edge_ratio(bright, dim):
    if dim <= 0 or bright <= 0:
        raise MeasureError(f"edge outputs must be positive (bright {bright:g}, dim {dim:g})")
    return bright / dim


def spread_pct(values):
    """100 * (max/min - 1): the variation of a set of positive values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a spread needs at least two values")
    if np.min(values) <= 0:
        raise MeasureError(f"a spread needs positive values, got {np.min(values):g}")
    return float(100 * (np.max(values) / np.min(values) - 1))


def rms_pct(values):
    values = np.asarray(values, dtype=float)
    mean = np.mean(values)
    if values.size < 2 or mean <= 0:
        raise MeasureError("an rms spread needs at least two values with a positive mean")
    return float(100 * np.std(values) / mean)


def seam_deviation_pct(seam, inside):
    """Largest deviation of the seam's edge ratio from each inside edge's ratio, in % of the inside one."""
    inside = np.asarray(inside, dtype=float)
    if inside.size == 0:
        raise MeasureError("a seam deviation needs at least one inside edge")
    return float(100 * np.max(np.abs(seam / inside - 1)))


def seam_excess(levels, seam):
    """Step across the seam over the largest step between neighbours on either side of it.

    levels are the outputs of the line in order, and seam is the index of the first pixel past the seam. Returns the
    excess, the seam step, the largest inside step and the index k of that step (between pixels k and k + 1).
    """
    levels = np.asarray(levels, dtype=float)
    if not 2 <= seam <= levels.size - 2:
        raise MeasureError(f"the seam must have at least two pixels on each side, got {seam} of {levels.size}")
    if np.min(levels) <= 0:
        raise MeasureError(f"every output must be positive, got {np.min(levels):g}")
    steps = np.abs(np.diff(levels))
    inside = np.delete(steps, seam - 1)
    largest, index = worst(inside)
    if largest <= 0:
        raise MeasureError("no step between neighbours inside either side, so the seam has nothing to be judged against")
    index += index >= seam - 1
    return float(steps[seam - 1] / largest), float(steps[seam - 1]), largest, index


def worst(values, largest=True):
    """The worst of a set of figures: its value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to pick the worst of")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), index


def final_value(time, values):
    """Mean over the last 2% of a record, so that one late sample does not set the final value."""
    return window_mean(time, values, time[-1] - 0.02 * (time[-1] - time[0]), time[-1])


def settling_time(time, values, t0, design, band=0.05):
    """Last exit from a band around the final value after t0, as max(0, t - t0).

    The final value is the mean over the last 2% of the record. A final value under half of the design value means
    that the circuit is stuck, and fails rather than reading as settled.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    final = final_value(time, values)
    if abs(final) < 0.5 * abs(design) or np.sign(final) != np.sign(design):
        raise MeasureError(f"final value {final:g} is under half of the design value {design:g}")
    if not time[0] <= t0 <= time[-1]:
        raise MeasureError(f"t0 = {t0:g} s lies outside the run")
    outside = np.abs(values - final) > band * abs(final)
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(time) - 1:
        raise MeasureError("the signal is outside its band at the end of the run")
    # where the signal re-enters the band, between the last outside point and the next one
    edge = final + np.sign(values[last] - final) * band * abs(final)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    leaving = time[last] + share * (time[last + 1] - time[last])
    return max(0.0, leaving - t0)


def overshoot_pct(time, values, t_step, before=None):
    """Excursion beyond the final value after a step, as a share of the step's change."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] < t_step < time[-1]:
        raise MeasureError(f"step time {t_step:g} s lies outside the run")
    start = before if before is not None else float(np.interp(t_step, time, values))
    final = final_value(time, values)
    change = final - start
    if change == 0:
        raise MeasureError("the step made no change")
    after = values[time > t_step]
    excursion = np.max((after - final) * np.sign(change))
    return float(100 * max(0.0, excursion) / abs(change))


def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain that is positive at low frequency (negative feedback)."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    magnitude = np.abs(loop)
    if np.real(loop[0]) <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is {loop[0]:.3g}, not positive: the sign is wrong")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, so it never crosses unity")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain stays above unity over the whole sweep")
    last = below[0]
    phase = np.unwrap(np.angle(loop))
    share = np.log(magnitude[last - 1]) / (np.log(magnitude[last - 1]) - np.log(magnitude[last]))
    crossing = phase[last - 1] + share * (phase[last] - phase[last - 1])
    return float(180 + np.degrees(crossing)), float(np.exp(np.log(frequency[last - 1]) + share * np.log(frequency[last] / frequency[last - 1])))


def loop_poles(frequency, loop, top=None):
    """Gain and three real poles fitted to a loop gain A / ((1 + s t1)(1 + s t2)(1 + s t3)).

    The fit runs on the log of the complex gain from the first point up to `top` hertz (by default the frequency
    where the gain has fallen to a hundredth). Returns the gain, the time constants from slowest to fastest in
    seconds, and the rms misfit in dB, which must stay under 1 dB or the loop is not a three-pole loop.
    """
    from scipy.optimize import least_squares

    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if np.real(loop[0]) <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz is {loop[0]:.3g}, not positive: the sign is wrong")
    if top is None:
        small = np.nonzero(np.abs(loop) < np.abs(loop[0]) / 100)[0]
        top = frequency[small[0]] if small.size else frequency[-1]
    keep = frequency <= top
    if np.count_nonzero(keep) < 8:
        raise MeasureError("fewer than eight points to fit the loop poles to")
    omega = 2 * np.pi * frequency[keep]
    target = np.log(np.abs(loop[keep])) + 1j * np.unwrap(np.angle(loop[keep]))

    def misfit(params):
        gain, *logs = params
        model = gain - sum(np.log(1 + 1j * omega * np.exp(log)) for log in logs)
        error = model - target
        return np.concatenate([np.real(error), np.imag(error)])

    # several starts spread over the band, since the misfit has local minima
    span = np.log(1 / omega[[0, -1]])
    fits = []
    for slow in np.linspace(span[0], span[1], 6):
        for spread in (1.0, 2.0, 3.0):
            start = [np.log(np.abs(loop[0])), slow, slow - spread, slow - 2 * spread]
            fits.append(least_squares(misfit, start))
    fit = min(fits, key=lambda result: result.cost)
    gain, taus = float(np.exp(fit.x[0])), sorted(np.exp(fit.x[1:]), reverse=True)
    residual = misfit(fit.x)[: len(omega)]
    rms_db = float(20 / np.log(10) * np.sqrt(np.mean(residual ** 2)))
    if rms_db > 1:
        raise MeasureError(f"three real poles fit the loop gain to {rms_db:.2g} dB rms, not within 1 dB")
    return gain, [float(tau) for tau in taus], rms_db


def cone_over_mirror(tau_slow, tau_mirror_us):
    """The fitted cone pole in seconds over the mirror node's time constant in microseconds.

    The mirror's figure may come as a vector over the sweep, since ngspice writes every vector of an AC plot at the
    sweep's length; it must hold one value.
    """
    values = np.unique(np.atleast_1d(np.asarray(tau_mirror_us, dtype=float)))
    if values.size != 1 or not values[0] > 0:
        raise MeasureError(f"the mirror's time constant must be one positive value, got {values[:4]}")
    return float(tau_slow * 1e6 / values[0])


# COMMAND LINE

def _windows(text):
    pairs = []
    for part in text.split(","):
        start, _, stop = part.partition(":")
        pairs.append((float(start), float(stop)))
    return pairs


def _emit(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["ratio", "spread", "rms", "settle", "overshoot", "scan", "margin", "poles",
                                           "seam_ratio", "seam_step"])
    parser.add_argument("raw")
    parser.add_argument("--signals", default="", help="comma-separated vectors")
    parser.add_argument("--windows", default="", help="start:stop[,start:stop...] in seconds")
    parser.add_argument("--t0", help="start of each settling record in seconds, comma-separated")
    parser.add_argument("--design", type=float, help="design value of the settled quantity")
    parser.add_argument("--name", required=True, help="figure name to print")
    parser.add_argument("--until", help="settle: end of each record in seconds, comma-separated")
    parser.add_argument("--pin", help="scan: the pin current vector")
    parser.add_argument("--frame", help="scan: the frame strobe vector, whose first rise starts the frame")
    parser.add_argument("--slot", type=float, help="scan: time per pixel in seconds")
    parser.add_argument("--first", type=float, help="scan: start of the first slot of the frame")
    parser.add_argument("--bright", type=int, help="scan: bright-side edge pixel")
    parser.add_argument("--dim", type=int, help="scan: dim-side edge pixel")
    parser.add_argument("--seam", type=int, help="seam_step: position in --signals of the first pixel past the seam")
    options = parser.parse_args(argv)
    try:
        run(options)
    except (MeasureError, rawfile.RawFileError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


def run(options):
    plot = rawfile.read(options.raw)
    if options.figure == "margin":
        names = options.signals.split(",")
        if len(names) != 1 or "frequency" not in plot:
            raise MeasureError("margin takes one loop-gain vector from an AC raw file")
        margin, crossing = phase_margin(np.real(plot["frequency"]), signal_complex(plot, names[0]))
        _emit("crossover_hz", crossing)
        _emit(options.name, margin)
        return
    if options.figure == "poles":
        names = options.signals.split(",")
        if len(names) != 1 or "frequency" not in plot:
            raise MeasureError("poles takes one loop-gain vector from an AC raw file")
        gain, taus, rms_db = loop_poles(np.real(plot["frequency"]), signal_complex(plot, names[0]))
        _emit("loop_dc_gain", gain)
        for label, tau in zip(("slow", "mid", "fast"), taus):
            _emit(f"{options.name}_{label}_us", tau * 1e6)
        _emit(f"{options.name}_ratio_slow_mid", taus[0] / taus[1])
        _emit("pole_fit_db", rms_db)
        # the deck may store the mirror node's time constant from its operating point beside the loop gain
        mirror = f"{options.name}_m_op_us"
        if mirror in plot:
            _emit(f"{options.name}_c_over_m", cone_over_mirror(taus[0], np.real(plot[mirror])))
        return
    time = signal(plot, "time")
    names = [name for name in options.signals.split(",") if name]
    windows = _windows(options.windows) if options.windows else []

    if options.figure == "ratio":
        # bright,dim in each window; several windows give one ratio each and their spread
        if len(names) != 2 or not windows:
            raise MeasureError("ratio takes --signals BRIGHT,DIM and at least one window")
        ratios = [edge_ratio(*(window_mean(time, signal(plot, name), *window) for name in names)) for window in windows]
        for index, value in enumerate(ratios):
            _emit(options.name if len(ratios) == 1 else f"{options.name}{index}", value)
        if len(ratios) > 1:
            _emit("variation_pct", spread_pct(ratios))

    elif options.figure in ("spread", "rms"):
        if len(windows) != 1 or len(names) < 2:
            raise MeasureError(f"{options.figure} takes at least two --signals and one window")
        levels = [window_mean(time, signal(plot, name), *windows[0]) for name in names]
        _emit(options.name, spread_pct(levels) if options.figure == "spread" else rms_pct(levels))

    elif options.figure == "seam_ratio":
        # bright,dim pairs, the seam's first and then the inside edges'
        if len(windows) != 1 or len(names) < 4 or len(names) % 2:
            raise MeasureError("seam_ratio takes one window and --signals BRIGHT,DIM for the seam and each inside edge")
        levels = [window_mean(time, signal(plot, name), *windows[0]) for name in names]
        ratios = [edge_ratio(bright, dim) for bright, dim in zip(levels[::2], levels[1::2])]
        deviation = seam_deviation_pct(ratios[0], ratios[1:])
        _emit("seam_ratio", ratios[0])
        for index, value in enumerate(ratios[1:]):
            _emit(f"inside_ratio{index}", value)
        _emit(options.name, deviation)

    elif options.figure == "seam_step":
        if len(windows) != 1 or options.seam is None:
            raise MeasureError("seam_step takes one window, --seam and the outputs of the line in order as --signals")
        levels = [window_mean(time, signal(plot, name), *windows[0]) for name in names]
        excess, step, largest, index = seam_excess(levels, options.seam)
        mean = float(np.mean(levels))
        _emit("seam_step_pct", 100 * step / mean)
        _emit("inside_step_pct", 100 * largest / mean)
        print(f"largest_inside_step = {index}")
        _emit(options.name, excess)

    elif options.figure == "settle":
        if not names or options.t0 is None or options.design is None:
            raise MeasureError("settle takes --signals, --t0 and --design")
        starts = [float(word) for word in options.t0.split(",")]
        ends = [float(word) for word in options.until.split(",")] if options.until else [time[-1]] * len(starts)
        if len(ends) != len(starts):
            raise MeasureError("settle takes one --until for each --t0")
        records = []
        for start, end in zip(starts, ends):
            keep = time <= end
            times = [settling_time(time[keep], signal(plot, name)[keep], start, options.design) for name in names]
            value, index = worst(times)
            records.append(value)
            if len(starts) > 1:
                _emit(f"{options.name}_{len(records) - 1}", value * 1e6)
            print(f"{options.name}_slowest{'' if len(starts) == 1 else '_' + str(len(records) - 1)} = {index}")
        _emit(options.name, worst(records)[0] * 1e6)

    elif options.figure == "overshoot":
        if len(names) != 1 or options.t0 is None:
            raise MeasureError("overshoot takes one --signals and --t0")
        _emit(options.name, overshoot_pct(time, signal(plot, names[0]), float(options.t0)))

    elif options.figure == "scan":
        scan(plot, time, options)


def first_rise(time, values):
    """Time of the first rising crossing of half the strobe's swing."""
    level = (np.max(values) + np.min(values)) / 2
    high = values > level
    if np.max(values) - np.min(values) < 0.5 or high[0] or not high.any():
        raise MeasureError("the frame strobe never rises")
    index = int(np.argmax(high))
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def frame_start(plot, time, options):
    if options.first is not None:
        return options.first
    if options.frame is None:
        raise MeasureError("scan needs --first or --frame")
    return first_rise(time, signal(plot, options.frame))


def slot_window(first, slot, pixel):
    start = first + pixel * slot
    return start + 0.75 * slot, start + 0.95 * slot


def scan(plot, time, options):
    """Pin current in each pixel's slot against that pixel's own output.

    Both are averaged from 75% to 95% of the slot, so the window closes before the next select edge, whose charge
    injection would otherwise enter the average. The settling of the pin current after the select edges of the
    first pixel and of the two edge pixels is printed too. Without --signals only the pin is read.
    """
    if not options.signals:
        scan_pin(plot, time, options)
        return
    if None in (options.pin, options.slot, options.bright, options.dim) or len(names := options.signals.split(",")) < 2:
        raise MeasureError("scan takes --pin, --slot, --bright, --dim, --first or --frame, and the pixel outputs as --signals")
    pin = signal(plot, options.pin)
    options.first = frame_start(plot, time, options)
    errors, at_pin = [], []
    for pixel, name in enumerate(names):
        start = options.first + pixel * options.slot
        window = slot_window(options.first, options.slot, pixel)
        read = window_mean(time, pin, *window)
        own = window_mean(time, signal(plot, name), *window)
        if own <= 0:
            raise MeasureError(f"pixel {pixel} has no output ({own:g} A)")
        at_pin.append(read)
        errors.append(100 * abs(read / own - 1))
        if pixel in (0, options.dim, options.bright):
            first = max(0, int(np.searchsorted(time, start, side="right")) - 1)
            last = int(np.searchsorted(time, start + 0.95 * options.slot, side="right"))
            _emit(f"settle{pixel}_us", settling_time(time[first:last], pin[first:last], start, own) * 1e6)
    value, index = worst(errors)
    print(f"worst_pixel = {index}")
    _emit("error_pct", value)
    _emit(options.name, edge_ratio(at_pin[options.bright], at_pin[options.dim]))


def scan_pin(plot, time, options, pixels=16):
    """The frame read at the pin alone, as on the extracted macro: the mean pin current of each slot, from 75% to
    95% of it, and the edge ratio of two slots."""
    if None in (options.pin, options.slot, options.bright, options.dim):
        raise MeasureError("scan takes --pin, --slot, --bright, --dim and --first or --frame")
    if not (0 <= options.bright < pixels and 0 <= options.dim < pixels):
        raise MeasureError(f"--bright and --dim must name slots 0 to {pixels - 1}")
    pin = signal(plot, options.pin)
    first = frame_start(plot, time, options)

    # whole frame present
    closing = slot_window(first, options.slot, pixels - 1)[1]
    if time[-1] < closing:
        raise MeasureError(f"the record is truncated: it ends at {time[-1]:g} s, before the last slot's window closes "
                           f"at {closing:g} s")

    # slot means
    levels = []
    for pixel in range(pixels):
        level = window_mean(time, pin, *slot_window(first, options.slot, pixel))
        if not level > 0:
            raise MeasureError(f"slot {pixel} has no pin current ({level:g} A)")
        levels.append(level)
    _emit("pin_min_na", min(levels) * 1e9)
    _emit("pin_max_na", max(levels) * 1e9)
    _emit(options.name, edge_ratio(levels[options.bright], levels[options.dim]))


if __name__ == "__main__":
    sys.exit(main())
