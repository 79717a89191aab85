import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import rawfile  # noqa: E402


def run(*words):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), *map(str, words)], capture_output=True, text=True)


# KNOWN ANSWER

@pytest.mark.parametrize("case", ["edge.raw", "edge_ascii.raw"])
def test_edge_ratio_known_answer(case):
    done = run("ratio", CASES / case, "--signals", "out8,out7", "--windows", "0.8e-3:1e-3", "--name", "ratio")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "ratio = 1.47"


def test_reversed_edge_inverts_ratio():
    plot = rawfile.read(CASES / "edge.raw")
    time = plot["time"]
    bright = measure.window_mean(time, plot["out8"], 0.8e-3, 1e-3)
    dim = measure.window_mean(time, plot["out7"], 0.8e-3, 1e-3)
    forward = measure.edge_ratio(bright, dim)
    reverse = measure.edge_ratio(dim, bright)
    assert forward == pytest.approx(1.47, rel=1e-3)
    assert reverse == pytest.approx(1 / 1.47, rel=1e-3)
    assert forward * reverse == pytest.approx(1.0)


def test_window_mean_of_known_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5, 1.5)


# WORST-CASE PICKS

@pytest.mark.parametrize("values, largest, expected", [
    ([1.2, 3.4, 2.2], True, (3.4, 1)),
    ([3.4, 1.2, 2.2], True, (3.4, 0)),
    ([1.2, 3.4, 2.2], False, (1.2, 0)),
    ([3.4, 2.2, 1.2], False, (1.2, 2)),
])
def test_worst_in_both_orders(values, largest, expected):
    assert measure.worst(values, largest) == expected


def test_spread_in_both_orders():
    assert measure.spread_pct([1.0, 1.2]) == pytest.approx(20.0)
    assert measure.spread_pct([1.2, 1.0]) == pytest.approx(20.0)
    assert measure.spread_pct([1.47, 1.30, 1.39]) == pytest.approx(100 * (1.47 / 1.30 - 1))


def test_rms_known_answer():
    values = [0.9, 1.1, 0.9, 1.1]
    assert measure.rms_pct(values) == pytest.approx(10.0)


# SETTLING

def settle(name):
    plot = rawfile.read(CASES / "settling.raw")
    return measure.settling_time(plot["time"], plot[name], 1e-3, 1e-9) * 1e6


def test_settled_before_t0_gives_zero():
    assert settle("early") == 0.0


def test_settles_50_us_after_t0():
    assert settle("late") == pytest.approx(50.0, abs=1.0)


def test_stuck_at_zero_fails():
    with pytest.raises(measure.MeasureError, match="under half"):
        settle("stuck")
    done = run("settle", CASES / "settling.raw", "--signals", "late,stuck", "--t0", "1e-3", "--design", "1e-9", "--name", "time_us")
    assert done.returncode != 0 and "time_us" not in done.stdout


def test_settle_reports_slowest_of_several():
    done = run("settle", CASES / "settling.raw", "--signals", "early,late", "--t0", "1e-3", "--design", "1e-9", "--name", "time_us")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert figures["time_us_slowest"] == "1"
    assert float(figures["time_us"]) == pytest.approx(50.0, abs=1.0)


def test_overshoot_known_answer():
    # a fall from 1.0 to 0.8 that dips to 0.75 first: 25% of the change
    time = np.array([0.0, 0.2, 0.3, 0.4, 0.6, 1.0])
    values = np.array([1.0, 1.0, 0.75, 0.8, 0.8, 0.8])
    assert measure.overshoot_pct(time, values, 0.2) == pytest.approx(25.0)
    assert measure.overshoot_pct(time, 2 - values, 0.2) == pytest.approx(25.0)
    assert measure.overshoot_pct(time, np.array([1.0, 1.0, 0.9, 0.8, 0.8, 0.8]), 0.2) == 0.0


def test_overshoot_final_value_is_a_window_mean():
    # a fall from 1.0 to 0.8 that dips to 0.75, with a 4 mV ripple in the tail that ends on a crest: the final
    # value is the tail's mean (25%), not the last sample (27.6%)
    time = np.linspace(0.0, 1.0, 2001)
    values = np.where(time <= 0.2, 1.0, 0.8) + np.where(time > 0.5, 0.004 * np.sin(2 * np.pi * 100.25 * time), 0.0)
    values[(time > 0.25) & (time < 0.35)] = 0.75
    assert values[-1] == pytest.approx(0.804, abs=1e-4)
    assert measure.overshoot_pct(time, values, 0.2) == pytest.approx(25.0, abs=0.5)


def test_phase_margin_of_three_equal_poles():
    # gain 2 around three equal poles: |L| = 1 at w/p = sqrt(2**(2/3) - 1), 67.5 degrees of margin
    frequency = np.logspace(0, 6, 600)
    loop = 2 / (1 + 1j * frequency / 1e3) ** 3
    margin, crossing = measure.phase_margin(frequency, loop)
    assert crossing == pytest.approx(1e3 * np.sqrt(2 ** (2 / 3) - 1), rel=1e-3)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(2 ** (2 / 3) - 1))), abs=0.05)


def test_phase_margin_rejects_positive_feedback_and_low_gain():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin(frequency, -2 / (1 + 1j * frequency / 1e3))
    with pytest.raises(measure.MeasureError, match="never crosses"):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_first_rise_of_frame_strobe():
    time = np.linspace(0, 1e-3, 1001)
    frame = np.where(time < 0.3e-3, 0.0, 1.8)
    assert measure.first_rise(time, frame) == pytest.approx(0.3e-3, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_rise(time, np.zeros_like(time))


def test_settle_takes_the_worse_of_two_records():
    done = run("settle", CASES / "settling.raw", "--signals", "late", "--t0", "0.2e-3,1e-3", "--until", "0.9e-3,2e-3",
               "--design", "0.2e-9", "--name", "time_us")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["time_us_0"]) == 0.0
    assert float(figures["time_us_1"]) == pytest.approx(50.0, abs=1.0)
    assert float(figures["time_us"]) == pytest.approx(50.0, abs=1.0)


# SCANNED FRAME

def scan_figures(bright, dim):
    outputs = ",".join(f"out{k}" for k in range(16))
    done = run("scan", CASES / "scan.raw", "--pin", "ipin", "--frame", "frame_v", "--slot", "100e-6", "--bright", bright,
               "--dim", dim, "--signals", outputs, "--name", "edge_ratio")
    assert done.returncode == 0, done.stderr
    return {key: float(value) for key, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_scan_known_answer():
    figures = scan_figures(8, 7)
    assert figures["edge_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert figures["error_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["worst_pixel"] == 5


def test_scan_reversed_edge():
    assert scan_figures(7, 8)["edge_ratio"] == pytest.approx(1 / 1.5, rel=1e-3)


# FRAME READ AT THE PIN ALONE

def pin_scan(case, *words, bright=8, dim=7):
    return run("scan", CASES / case, "--pin", "ipin", "--slot", "100e-6", "--bright", bright, "--dim", dim,
               "--name", "edge_ratio", *(words or ("--frame", "frame_v")))


def pin_figures(case, *words, **edge):
    done = pin_scan(case, *words, **edge)
    assert done.returncode == 0, done.stderr
    return {key: float(value) for key, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_pin_scan_known_answer():
    figures = pin_figures("scan_pin.raw")
    assert figures["edge_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert figures["pin_min_na"] == pytest.approx(1.1, rel=1e-3)
    assert figures["pin_max_na"] == pytest.approx(2.74, rel=1e-3)
    assert set(figures) == {"edge_ratio", "pin_min_na", "pin_max_na"}


def test_pin_scan_from_first_slot_time():
    assert pin_figures("scan_pin.raw", "--first", "0.3e-3")["edge_ratio"] == pytest.approx(1.5, rel=1e-3)


def test_pin_scan_swapped_edge_pixels():
    assert pin_figures("scan_pin_swapped.raw")["edge_ratio"] == pytest.approx(1 / 1.5, rel=1e-3)
    assert pin_figures("scan_pin.raw", bright=7, dim=8)["edge_ratio"] == pytest.approx(1 / 1.5, rel=1e-3)


def test_pin_scan_agrees_with_full_scan():
    assert pin_figures("scan.raw")["edge_ratio"] == pytest.approx(scan_figures(8, 7)["edge_ratio"], rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("scan_pin_truncated.raw", "truncated"),
    ("scan_pin_dark.raw", "never rises"),
    ("scan_pin_dead.raw", "slot 3 has no pin current"),
])
def test_pin_scan_refuses_a_broken_frame(case, message):
    done = pin_scan(case)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


# BROKEN INPUTS

@pytest.mark.parametrize("case, message", [("edge_truncated.raw", "truncated"), ("edge_garbled.raw", "garbled")])
def test_broken_raw_files_fail(case, message):
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(CASES / case)
    done = run("ratio", CASES / case, "--signals", "out8,out7", "--windows", "0.8e-3:1e-3", "--name", "ratio")
    assert done.returncode != 0
    assert message in done.stderr
    assert "ratio =" not in done.stdout


def test_missing_raw_file_fails():
    done = run("ratio", CASES / "absent.raw", "--signals", "out8,out7", "--windows", "0:1e-3", "--name", "ratio")
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_missing_vector_fails():
    done = run("ratio", CASES / "edge.raw", "--signals", "out9,out7", "--windows", "0.8e-3:1e-3", "--name", "ratio")
    assert done.returncode != 0 and "no vector out9" in done.stderr


# ABUTTED MACROS

LINE = ",".join(f"out{side}{k}" for side in "ab" for k in range(16))


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return {key: float(value) for key, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_seam_ratio_known_answer():
    done = run("seam_ratio", CASES / "abut_edge.raw", "--signals", "outa15,outb0,outa8,outa7,outb8,outb7",
               "--windows", "0.8e-3:1e-3", "--name", "seam_deviation_pct")
    figures = figures_of(done)
    assert figures["seam_ratio"] == pytest.approx(1.48, rel=1e-4)
    assert figures["inside_ratio0"] == pytest.approx(1.5, rel=1e-4)
    assert figures["inside_ratio1"] == pytest.approx(1.5, rel=1e-4)
    assert figures["seam_deviation_pct"] == pytest.approx(100 * (1 - 1.48 / 1.5), rel=1e-3)


def test_seam_deviation_takes_the_larger_side():
    assert measure.seam_deviation_pct(1.5, [1.5, 1.4]) == pytest.approx(100 * (1.5 / 1.4 - 1))
    assert measure.seam_deviation_pct(1.5, [1.4, 1.5]) == pytest.approx(100 * (1.5 / 1.4 - 1))
    with pytest.raises(measure.MeasureError):
        measure.seam_deviation_pct(1.5, [])


def seam_step(case):
    return run("seam_step", CASES / case, "--signals", LINE, "--seam", 16, "--windows", "0.8e-3:1e-3", "--name", "seam_excess")


def test_seam_step_known_answer():
    figures = figures_of(seam_step("abut_uniform_small.raw"))
    assert figures["seam_excess"] == pytest.approx(0.5, rel=1e-4)
    assert figures["largest_inside_step"] == 20
    assert figures["inside_step_pct"] == pytest.approx(100 * 6 / np.mean(
        [250, 252, 249, 251, 250, 253, 251, 249, 250, 252, 250, 251, 249, 250, 252, 250,
         253, 251, 251, 253, 248, 254, 251, 254, 252, 250, 251, 253, 251, 252, 250, 251]), rel=1e-4)


def test_seam_step_above_every_inside_step():
    figures = figures_of(seam_step("abut_uniform_large.raw"))
    assert figures["seam_excess"] == pytest.approx(1.5, rel=1e-4)
    assert figures["seam_excess"] > 1


def test_seam_excess_skips_only_the_seam_step():
    # the largest step lies beside the seam on either side, and its index is in the whole line
    assert measure.seam_excess([1.0, 1.0, 1.4, 1.0, 1.0], 3)[2:] == pytest.approx((0.4, 1))
    assert measure.seam_excess([1.0, 1.0, 1.0, 1.1, 1.5], 2)[2:] == pytest.approx((0.4, 3))
    assert measure.seam_excess([1.0, 1.1, 1.0, 1.4, 1.3], 3)[:2] == pytest.approx((4.0, 0.4))


@pytest.mark.parametrize("levels, seam", [([1.0, 1.0, 1.2, 1.2], 2), ([1.0, 1.1, 1.0, 1.1], 1), ([1.0, 0.0, 1.0, 1.0], 2)])
def test_seam_excess_refuses_what_it_cannot_judge(levels, seam):
    with pytest.raises(measure.MeasureError):
        measure.seam_excess(levels, seam)


def test_seam_step_fails_on_a_missing_vector():
    done = run("seam_step", CASES / "abut_uniform_small.raw", "--signals", LINE.replace("outb7", "outb16"), "--seam", 16,
               "--windows", "0.8e-3:1e-3", "--name", "seam_excess")
    assert done.returncode != 0 and "no vector outb16" in done.stderr
    assert "seam_excess" not in done.stdout


def test_seam_figures_fail_on_a_truncated_record():
    done = seam_step("abut_uniform_truncated.raw")
    assert done.returncode != 0 and "truncated" in done.stderr
    assert done.stdout == ""
    done = run("seam_ratio", CASES / "abut_uniform_truncated.raw", "--signals", "outa15,outb0,outa8,outa7,outb8,outb7",
               "--windows", "0.8e-3:1e-3", "--name", "seam_deviation_pct")
    assert done.returncode != 0 and done.stdout == ""


def test_seam_figures_refuse_a_short_list():
    done = run("seam_ratio", CASES / "abut_edge.raw", "--signals", "outa15,outb0", "--windows", "0.8e-3:1e-3",
               "--name", "seam_deviation_pct")
    assert done.returncode != 0 and done.stdout == ""
    done = run("seam_step", CASES / "abut_uniform_small.raw", "--signals", LINE, "--windows", "0.8e-3:1e-3",
               "--name", "seam_excess")
    assert done.returncode != 0 and done.stdout == ""


# LOOP POLES

def three_pole_loop(frequency, gain, taus):
    s = 2j * np.pi * frequency
    loop = gain * np.ones_like(s)
    for tau in taus:
        loop = loop / (1 + s * tau)
    return loop


def test_loop_poles_known_answer():
    frequency = np.logspace(0, 7, 141)
    gain, taus, rms_db = measure.loop_poles(frequency, three_pole_loop(frequency, 2.0, [55e-6, 350e-6, 20e-6]))
    assert gain == pytest.approx(2.0, rel=1e-3)
    assert taus == pytest.approx([350e-6, 55e-6, 20e-6], rel=1e-2)
    assert rms_db < 0.01


def test_loop_poles_catch_a_factor_of_two():
    frequency = np.logspace(0, 7, 141)
    _, taus, _ = measure.loop_poles(frequency, three_pole_loop(frequency, 2.0, [700e-6, 55e-6, 20e-6]))
    assert taus[0] == pytest.approx(700e-6, rel=1e-2)
    assert taus[0] / taus[1] == pytest.approx(700 / 55, rel=1e-2)


def test_loop_poles_refuse_a_wrong_sign_and_a_poor_fit():
    frequency = np.logspace(0, 7, 141)
    loop = three_pole_loop(frequency, 2.0, [350e-6, 55e-6, 20e-6])
    with pytest.raises(measure.MeasureError):
        measure.loop_poles(frequency, -loop)
    delayed = loop * np.exp(-2j * np.pi * frequency * 200e-6)
    with pytest.raises(measure.MeasureError):
        measure.loop_poles(frequency, delayed)


def test_cone_over_mirror_divides_the_slow_pole():
    assert measure.cone_over_mirror(210e-6, np.full(141, 23.0)) == pytest.approx(210 / 23.0)
    with pytest.raises(measure.MeasureError):
        measure.cone_over_mirror(210e-6, np.array([23.0, 24.0]))
    with pytest.raises(measure.MeasureError):
        measure.cone_over_mirror(210e-6, np.zeros(3))
