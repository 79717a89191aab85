import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import regularization  # noqa: E402
from regularization import MeasureError  # noqa: E402

PIXELS = 16


def run(*words):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "regularization.py"), *map(str, words)],
                          capture_output=True, text=True)


def within(recovered, truth, share=0.05):
    return abs(recovered / truth - 1) <= share


def hat(lam, mu=None, centre=24.37, amplitude=3.0, offset=0.2, count=49):
    positions = np.arange(count, dtype=float)
    if mu is None:
        shape = regularization.green(positions - centre, lam)
    else:
        shape = regularization.green_general(positions - centre, lam, mu)
    return positions, offset + amplitude * shape


def fourier(x, lam, mu):
    """Inverse transform of 1/(1 + mu*k^2 + lam*k^4), by quadrature."""
    def spectrum(k):
        return 1 / (1 + mu * k * k + lam * k ** 4)

    if x == 0:
        return quad(spectrum, 0, np.inf)[0] / np.pi
    return quad(spectrum, 0, np.inf, weight="cos", wvar=abs(x))[0] / np.pi


def node_row(g, h, beta, lit, background=0.5, light=2.0, count=PIXELS, difference=None):
    """HC signal y of the node equations with open ends, solved as one linear system. difference is the
    network's Laplacian, by default that of a row."""
    if difference is None:
        difference = 2 * np.eye(count) - np.eye(count, k=1) - np.eye(count, k=-1)
        difference[0, 0] = difference[-1, -1] = 1
    count = len(difference)
    unit = np.eye(count)
    system = np.block([[unit + g * difference, beta * unit], [-unit, unit + h * difference]])
    photocurrent = np.full(count, background)
    photocurrent[lit] += light
    return np.linalg.solve(system, np.concatenate([photocurrent, np.zeros(count)]))[count:]


# GREEN'S FUNCTIONS

@pytest.mark.parametrize("lam", [0.03, 0.5, 2.0, 8.0])
def test_equation_14_known_points(lam):
    length = lam ** 0.25
    assert regularization.green(0.0, lam) == pytest.approx(1 / (2 * np.sqrt(2) * length), rel=1e-12)
    zero = 3 * np.pi / 4 * np.sqrt(2) * length
    assert regularization.green(zero, lam) == pytest.approx(0.0, abs=1e-12)
    assert regularization.green(0.9 * zero, lam) > 0 > regularization.green(1.1 * zero, lam)
    assert regularization.green(-1.3, lam) == regularization.green(1.3, lam)
    assert quad(lambda x: regularization.green(x, lam), -np.inf, np.inf)[0] == pytest.approx(1.0, rel=1e-7)


@pytest.mark.parametrize("lam", [0.03, 0.5, 2.0, 8.0])
def test_general_form_at_zero_mu_is_equation_14(lam):
    x = np.linspace(-30, 30, 1201)
    assert np.max(np.abs(regularization.green_general(x, lam, 0.0) - regularization.green(x, lam))) < 1e-14


@pytest.mark.parametrize("lam, mu", [
    (2.0, 0.5),                            # complex roots
    (2.0, 2 * np.sqrt(2)),                 # double root
    (2.0, 2 * np.sqrt(2) * (1 + 1e-9)),    # just real
    (2.0, 2 * np.sqrt(2) * (1 - 1e-9)),    # just complex
    (2.0, 5.0),                            # real roots
    (0.01, 10.0),                          # widely split real roots
    (0.1 / 3, 1.1 / 3),                    # g = 0.1, h = 1, beta = 2
])
def test_general_form_against_fourier_transform(lam, mu):
    for x in (0.0, 0.3, 1.0, 2.5, 7.0):
        assert regularization.green_general(x, lam, mu) == pytest.approx(fourier(x, lam, mu), abs=1e-10)
    area = quad(lambda x: regularization.green_general(x, lam, mu), -np.inf, np.inf)[0]
    assert area == pytest.approx(1.0, rel=1e-7)


def test_node_equations_reduce_to_lambda_and_mu():
    g, h, beta = 0.15, 0.85, 2.0
    lit = node_row(g, h, beta, 6, background=0.0, light=1.0)
    reduced = regularization.row_lattice(PIXELS, 6, g * h / (1 + beta), (g + h) / (1 + beta)) / (1 + beta)
    assert np.max(np.abs(lit - reduced)) < 1e-15
    assert np.sum(regularization.row_lattice(PIXELS, 3, 0.5, 0.2)) == pytest.approx(1.0, rel=1e-12)


def test_continuum_row_images():
    # far from the ends the row is the free-space response, and the open ends keep the whole response inside
    wide = regularization.row_continuum(80, 40, 2.0, 0.5)
    free = regularization.green_general(np.arange(80) - 40.0, 2.0, 0.5)
    assert np.max(np.abs(wide - free)) < 1e-9
    near_end = regularization.row_continuum(PIXELS, 1, 8.0)
    assert np.sum(near_end) == pytest.approx(1.0, rel=2e-3)
    assert np.sum(regularization.green(np.arange(PIXELS) - 1.0, 8.0)) < 0.8


# PROFILE FIT

@pytest.mark.parametrize("lam", [0.5, 2.0, 8.0])
def test_profile_recovers_lambda(lam):
    fitted = regularization.fit_profile(*hat(lam))
    assert within(fitted, lam)

    # a factor of two either way is caught by the same comparison
    assert not within(2 * fitted, lam)
    assert not within(fitted / 2, lam)
    assert not within(regularization.fit_profile(*hat(2 * lam)), lam)


def test_profile_fit_takes_any_order_and_noise():
    positions, values = hat(2.0, centre=20.8, amplitude=1e-9, offset=-4e-10)
    values = values + np.random.default_rng(7).normal(0, 0.005 * np.ptp(values), values.size)
    order = np.random.default_rng(8).permutation(values.size)
    assert within(regularization.fit_profile(positions[order], values[order]), 2.0)


@pytest.mark.parametrize("lam, mu", [(2.0, 0.5), (2.0, 2 * np.sqrt(2)), (2.0, 5.0), (8.0, 1.0), (0.5, 2.0)])
def test_general_profile_recovers_lambda_and_mu(lam, mu):
    fitted_lambda, fitted_mu = regularization.fit_profile(*hat(lam, mu), general=True)
    assert within(fitted_lambda, lam)
    assert within(fitted_mu, mu)
    assert not within(2 * fitted_mu, mu)
    assert not within(regularization.fit_profile(*hat(lam, 2 * mu), general=True)[1], mu)


def test_general_fit_of_equation_14_gives_zero_mu():
    fitted_lambda, fitted_mu = regularization.fit_profile(*hat(0.5), general=True)
    assert within(fitted_lambda, 0.5)
    assert fitted_mu < 0.01


def test_inverted_hat_is_refused():
    positions, values = hat(2.0)
    with pytest.raises(MeasureError, match="misses"):
        regularization.fit_profile(positions, -values)


# ROW FIT

@pytest.mark.parametrize("g, h, beta, lit", [
    (0.1, 1.0, 2.0, 8),
    (0.05, 1.2, 2.0, 8),
    (0.2, 0.7, 2.0, 3),
    (0.2, 1.2, 2.0, 0),
    (0.15, 0.85, 2.0, 15),
    (0.1, 1.0, 1.0, 7),
    (0.2, 1.2, 4.0, 9),
])
def test_row_recovers_node_equation_lambda(g, h, beta, lit):
    lam, mu = g * h / (1 + beta), (g + h) / (1 + beta)
    fitted_lambda, fitted_mu = regularization.fit_row(node_row(g, h, beta, lit), general=True)
    assert within(fitted_lambda, lam)
    assert within(fitted_mu, mu)
    assert not within(2 * fitted_lambda, lam)
    assert not within(regularization.fit_row(node_row(2 * g, h, beta, lit), general=True)[0], lam)


def test_row_fit_without_mu_on_a_discrete_hat():
    values = 3e-9 * regularization.row_lattice(PIXELS, 5, 2.0) + 1e-9
    assert within(regularization.fit_row(values, lit=5), 2.0)
    assert not within(regularization.fit_row(3e-9 * regularization.row_lattice(PIXELS, 5, 4.0) + 1e-9), 2.0)


def test_continuum_row_fit():
    values = 2.0 * regularization.row_continuum(PIXELS, 5, 8.0) + 0.1
    assert within(regularization.fit_row(values, lattice=False), 8.0)

    # the continuum misreads the circuit's row, which is why the lattice is the default
    lam = 0.1 * 1.0 / 3
    continuum, _ = regularization.fit_row(node_row(0.1, 1.0, 2.0, 8), general=True, lattice=False)
    assert continuum < 0.5 * lam


# HEXAGONAL LATTICE

SPOT = 27
HEX = regularization.hex_laplacian()


def spot(lam, mu=0.0, output=False, amplitude=3e-9, offset=1e-9, noise=0.0, seed=5):
    values = offset + amplitude * regularization.lattice_response(HEX, SPOT, lam, mu, output)
    return values + np.random.default_rng(seed).normal(0, noise * np.ptp(values), values.size)


def test_lattice_response_of_a_row_is_the_row():
    for lam, mu in ((0.5, 0.2), (8.0, 0.0)):
        row = regularization.lattice_response(regularization.row_laplacian(PIXELS), 5, lam, mu)
        assert np.array_equal(row, regularization.row_lattice(PIXELS, 5, lam, mu))


def test_hex_laplacian_is_the_lattice_graph():
    assert HEX.shape == (64, 64)
    assert np.array_equal(HEX, HEX.T)
    assert np.allclose(HEX.sum(axis=1), 0)
    assert HEX[SPOT, SPOT] == 6 and HEX[0, 0] == 2
    # light is conserved in the HC signal, and a uniform shift leaves the outputs alone
    assert np.sum(regularization.lattice_response(HEX, SPOT, 0.5, 0.3)) == pytest.approx(1.0, rel=1e-12)
    assert np.sum(regularization.lattice_response(HEX, SPOT, 0.5, 0.3, output=True)) == pytest.approx(0, abs=1e-12)


def test_hex_node_equations_reduce_to_lambda_and_mu():
    g, h, beta = 0.1, 1.3, 2.05
    lit = node_row(g, h, beta, SPOT, background=0.0, light=1.0, difference=HEX)
    reduced = regularization.lattice_response(HEX, SPOT, g * h / (1 + beta), (g + h) / (1 + beta)) / (1 + beta)
    assert np.max(np.abs(lit - reduced)) < 1e-15


@pytest.mark.parametrize("output", [False, True], ids=["hc", "output"])
@pytest.mark.parametrize("lam, mu", [(0.1 / 3, 1.1 / 3), (0.5, 1.0), (2.0, 0.5), (8.0, 3.0)])
def test_lattice_recovers_lambda_and_mu(lam, mu, output):
    fitted_lambda, fitted_mu = regularization.fit_lattice(spot(lam, mu, output), general=True, output=output)
    assert within(fitted_lambda, lam) and within(fitted_mu, mu)
    assert not within(regularization.fit_lattice(spot(2 * lam, mu, output), general=True, output=output)[0], lam)


@pytest.mark.parametrize("output", [False, True], ids=["hc", "output"])
@pytest.mark.parametrize("lam", [0.1 / 3, 0.5, 2.0])
def test_lattice_fit_without_mu(lam, output):
    assert within(regularization.fit_lattice(spot(lam, output=output), output=output), lam)


@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("lam, mu", [(0.1 / 3, 1.1 / 3), (0.5, 1.0), (2.0, 0.5)])
def test_lattice_fit_with_mild_noise(lam, mu, seed):
    # with both lambda and mu free, the output form takes about ten times its noise (as a share of the swing)
    # into lambda, so mild is 0.1% here
    values = spot(lam, mu, output=True, noise=0.001, seed=seed)
    fitted_lambda, _ = regularization.fit_lattice(values, lit=SPOT, general=True, output=True)
    assert within(fitted_lambda, lam)


def test_lattice_fit_of_the_wrong_form_fails():
    # an output response read as HC signal
    with pytest.raises(MeasureError, match="misses|edge"):
        regularization.fit_lattice(spot(0.1 / 3, 1.1 / 3, output=True), general=True)


def test_broken_lattice_inputs_fail():
    values = spot(0.5, 1.0)
    with pytest.raises(MeasureError, match="shape"):
        regularization.fit_lattice(values[:-1])
    with pytest.raises(MeasureError, match="shape"):
        regularization.fit_lattice(np.append(values, 1e-9))
    with pytest.raises(MeasureError, match="shape"):
        regularization.fit_lattice(values.reshape(8, 8))
    with pytest.raises(MeasureError, match="square"):
        regularization.fit_lattice(values, laplacian=HEX[:, :-1])
    with pytest.raises(MeasureError, match="outside"):
        regularization.fit_lattice(values, lit=64)
    with pytest.raises(MeasureError, match="NaN"):
        regularization.fit_lattice(np.where(np.arange(64) == 9, np.nan, values))
    with pytest.raises(MeasureError, match="flat"):
        regularization.fit_lattice(np.full(64, 1e-9))
    with pytest.raises(MeasureError, match="misses|edge"):
        regularization.fit_lattice(np.random.default_rng(4).normal(0, 1, 64), general=True)


# BROKEN INPUTS

def broken_profiles():
    positions, values = hat(2.0)
    with_nan = values.copy()
    with_nan[10] = np.nan
    with_inf = values.copy()
    with_inf[3] = np.inf
    noise = np.random.default_rng(3).normal(0, 1, positions.size)
    cases = [
        ("nan", positions, with_nan, "NaN"),
        ("inf", positions, with_inf, "NaN or infinite"),
        ("too_few", positions[:6], values[:6], "too few"),
        ("flat", positions, np.full(positions.size, 0.3), "flat"),
        ("zero", positions, np.zeros(positions.size), "flat"),
        ("lengths", positions, values[:-1], "shape"),
        ("repeated", np.sort(np.append(positions[:-1], 5.0)), values, "repeats"),
        ("noise", positions, noise, "misses|edge"),
        ("step", positions, np.tanh(positions - 24.0), "misses|edge"),
    ]
    return [pytest.param(*case[1:], id=case[0]) for case in cases]


@pytest.mark.parametrize("positions, values, message", broken_profiles())
def test_broken_profiles_fail(positions, values, message):
    with pytest.raises(MeasureError, match=message):
        regularization.fit_profile(positions, values)
    with pytest.raises(MeasureError, match=message):
        regularization.fit_profile(positions, values, general=True)


def test_broken_rows_fail():
    values = node_row(0.1, 1.0, 2.0, 8)
    with pytest.raises(MeasureError, match="outside"):
        regularization.fit_row(values, lit=16)
    with pytest.raises(MeasureError, match="too few"):
        regularization.fit_row(values[:5])
    with pytest.raises(MeasureError, match="NaN"):
        regularization.fit_row(np.where(np.arange(PIXELS) == 4, np.nan, values))
    with pytest.raises(MeasureError, match="flat"):
        regularization.fit_row(np.ones(PIXELS))
    with pytest.raises(MeasureError, match="misses"):
        regularization.fit_row(-values, lit=8, general=True)


# COMMAND LINE

def write_profile(path, positions, values, header=True):
    lines = ["position,value"] if header else []
    lines += [f"{position:g},{value:.12g}" for position, value in zip(positions, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}


def test_command_line_prints_lambda(tmp_path):
    done = run(write_profile(tmp_path / "hat.csv", *hat(2.0)))
    assert list(figures(done)) == ["lambda"]
    assert within(figures(done)["lambda"], 2.0)


def test_command_line_general_row(tmp_path, capsys):
    values = node_row(0.2, 1.2, 2.0, 8)
    path = write_profile(tmp_path / "row.csv", np.arange(PIXELS), values, header=False)
    assert regularization.main([str(path), "--row", "--general"]) == 0
    printed = figures(subprocess.CompletedProcess([], 0, capsys.readouterr().out, ""))
    assert within(printed["lambda"], 0.2 * 1.2 / 3) and within(printed["mu"], 1.4 / 3)


def test_command_line_hex_output(tmp_path, capsys):
    path = write_profile(tmp_path / "spot.csv", np.arange(64), spot(0.5, 1.0, output=True))
    assert regularization.main([str(path), "--hex", "--output", "--general"]) == 0
    printed = figures(subprocess.CompletedProcess([], 0, capsys.readouterr().out, ""))
    assert within(printed["lambda"], 0.5) and within(printed["mu"], 1.0)
    short = write_profile(tmp_path / "short.csv", np.arange(63), spot(0.5, 1.0)[:63])
    assert regularization.main([str(short), "--hex"]) == 1
    assert "shape" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("position,value\n0,1\n1,oops\n", "line 3 is not position,value"),
    ("0,1,2\n", "line 1 is not position,value"),
    ("position,value\n", "no rows"),
    ("".join(f"{k},{'nan' if k == 4 else 1 + k % 3}\n" for k in range(12)), "NaN"),
])
def test_malformed_files_fail(tmp_path, capsys, text, message):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    assert regularization.main([str(path)]) == 1
    output = capsys.readouterr()
    assert message in output.err and "lambda" not in output.out


def test_malformed_and_missing_files_fail_from_the_shell(tmp_path):
    path = tmp_path / "bad.csv"
    path.write_text("position,value\n0,1\n1;2\n")
    malformed, missing = run(path), run(tmp_path / "absent.csv")
    for done in (malformed, missing):
        assert done.returncode == 1 and "lambda" not in done.stdout
    assert "line 3 is not position,value" in malformed.stderr
    assert "cannot read" in missing.stderr


def test_row_needs_pixel_positions(tmp_path, capsys):
    positions, values = hat(2.0, count=20)
    assert regularization.main([str(write_profile(tmp_path / "shifted.csv", positions + 0.5, values)), "--row"]) == 1
    assert "positions 0, 1, 2" in capsys.readouterr().err
