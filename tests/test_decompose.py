# Within-die decomposition tests

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from opvar import arrays, decompose, paper
from opvar.decompose import DecompositionError

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# Two chips of 2 by 2 sites with means 10 and 20, so the lot mean is 15
HAND = np.array([[[11.0, 9.0], [10.0, 10.0]],
                 [[26.0, 18.0], [18.0, 18.0]]])
SADDLE = np.array([[1.0, -1.0], [-1.0, 1.0]])

# Sites and chips of the Gaussian lots, those of test structure (a)
GAUSSIAN_GEOMETRY = arrays.Geometry(7, 20, 20, (7,))

# Random column of Table III (a)
TABLE_LENGTHS = [7, 13, 19, 29, 59]
TABLE_RANDOM = [1.32, 0.96, 0.83, 0.69, 0.53]


def patched_module(tmp_path, monkeypatch, fault):
    """opvar/decompose.py with one fault patch applied, imported from a copy in tmp_path."""
    copy = tmp_path / fault
    (copy / "opvar").mkdir(parents=True)
    shutil.copy(ROOT / "opvar" / "decompose.py", copy / "opvar" / "decompose.py")
    result = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / f"{fault}.patch")],
                            cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # Check the patch changed exactly one line
    clean = (ROOT / "opvar" / "decompose.py").read_text().splitlines()
    faulty = (copy / "opvar" / "decompose.py").read_text().splitlines()
    assert len(clean) == len(faulty)
    assert sum(a != b for a, b in zip(clean, faulty)) == 1

    # Import the copy under its own name
    name = f"decompose_{fault}"
    spec = importlib.util.spec_from_file_location(name, copy / "opvar" / "decompose.py")
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, name, module)
    spec.loader.exec_module(module)
    return module


def standard_error(values):
    return float(np.std(values, ddof=1) / math.sqrt(len(values)))


def centred_grid(rows, columns):
    x, y = decompose.site_grid(rows, columns)
    return x - x.mean(), y - y.mean()


def planted_array(seed, chips=6, rows=4, columns=5, det_sigma=0.02, slope_mean=0.001, slope_sigma=0.003,
                  random_sigma=0.0, centred_slopes=False):
    """Periods mu_i (1 + det + sys_i + rand_i) with a zero-mean map, centred planes and chip shifts."""
    rng = np.random.default_rng(seed)
    x, y = centred_grid(rows, columns)
    det = rng.normal(0.0, det_sigma, (rows, columns)) if det_sigma else np.zeros((rows, columns))
    det -= det.mean()
    slopes = rng.normal(slope_mean, slope_sigma, (chips, 2))
    if centred_slopes:
        slopes -= slopes.mean(axis=0)
    planes = slopes[:, 0, None, None] * x + slopes[:, 1, None, None] * y
    rand = rng.normal(0.0, random_sigma, (chips, rows, columns)) if random_sigma else np.zeros((chips, rows, columns))
    mu = 500e-12 * (1 + rng.normal(0.0, 0.05, chips))
    data = mu[:, None, None] * (1 + det + planes + rand)
    return data, mu, det, planes, slopes


def gaussian_lot(seed, sys_sigma, random_sigma):
    """One lot of 20 chips of 7 by 20 sites with a 0.6% map, Gaussian noise and 5% chip shifts, decomposed."""
    geometry = GAUSSIAN_GEOMETRY
    rng = np.random.default_rng(seed)
    det = arrays.location_map(geometry, 0.006, rng)
    planes = arrays.gradients(geometry, sys_sigma, rng)
    rand = rng.normal(0.0, random_sigma, (geometry.chips, geometry.rows, geometry.columns))
    mu = 500e-12 * (1 + rng.normal(0.0, 0.05, geometry.chips))
    return det, planes, rand, decompose.decompose(mu[:, None, None] * (1 + det[None] + planes + rand))


# Noise-free recovery

def test_noise_free_array_is_recovered_exactly():
    data, mu, det, planes, slopes = planted_array(seed=7)
    result = decompose.decompose(data)

    # Work out the planted sigmas; the mean plane over chips belongs to det
    mean_plane = planes.mean(axis=0)
    det_sigma = (det + mean_plane).std()
    sys_sigma = math.sqrt(np.mean([(plane - mean_plane).var() for plane in planes]))
    d2d = mu.std(ddof=1) / mu.mean()
    assert det_sigma > 0.01 and sys_sigma > 0.002 and np.abs(mean_plane).max() > 1e-4

    # Check plain and corrected estimates alike
    for estimates in (result.plain, result.corrected):
        assert estimates.det == pytest.approx(det_sigma, abs=1e-12)
        assert estimates.sys == pytest.approx(sys_sigma, abs=1e-12)
        assert estimates.rand == pytest.approx(0.0, abs=1e-12)
        assert estimates.clipped == ()
    assert result.d2d == pytest.approx(d2d, abs=1e-12)
    np.testing.assert_allclose(result.chip_means, mu, rtol=1e-12)

    # Check the maps themselves
    lot_mean = mu.mean()
    np.testing.assert_allclose(result.det / lot_mean, 1 + det + mean_plane, rtol=0, atol=1e-12)
    for chip in range(len(mu)):
        np.testing.assert_allclose(result.sys[chip] / mu[chip], planes[chip] - mean_plane, rtol=0, atol=1e-12)
    assert np.abs(result.rand / mu[:, None, None]).max() < 1e-12

    # Check the gradients are each chip's slopes less the mean slopes, in periods
    relative_slopes = (result.gradients[:, :2] / mu[:, None])
    np.testing.assert_allclose(relative_slopes, slopes - slopes.mean(axis=0), rtol=0, atol=1e-12)

    # Check the planted sigmas of the array generator agree
    planted = arrays.planted_sigmas(det, planes, np.zeros_like(planes))
    assert planted["det"] == pytest.approx(det_sigma, abs=1e-15)
    assert planted["sys"] == pytest.approx(sys_sigma, abs=1e-15)
    assert planted["rand"] == 0.0


def test_pure_noise_random_sigma_is_recovered_without_bias():
    errors = []
    for seed in range(200):
        data, mu, det, planes, _ = planted_array(seed=1000 + seed, chips=20, rows=20, columns=7, det_sigma=0.0,
                                                 slope_sigma=0.0, slope_mean=0.0, random_sigma=0.02)
        rand = data / mu[:, None, None] - 1
        planted = arrays.planted_sigmas(det, planes, rand)
        errors.append(100 * (decompose.decompose(data).corrected.rand - planted["rand"]))

    # Check the mean error over 200 seeds; one seed moves by about 0.007 pp, so the
    # mean has a standard error near 0.0005 pp, and taking the planted value with
    # ddof=0 would read about +0.0065 pp high
    assert abs(np.mean(errors)) < 0.003


def test_corrections_remove_the_noise_bias_of_every_term():
    corrected, plain = [], []
    for seed in range(100):
        det, planes, rand, result = gaussian_lot(2000 + seed, 0.005, 0.02)
        planted = arrays.planted_sigmas(det, planes, rand)
        corrected.append([100 * (result.corrected[term] - planted[term]) for term in decompose.TERMS])
        plain.append([100 * (result.plain[term] - planted[term]) for term in decompose.TERMS])
    corrected, plain = np.mean(corrected, axis=0), np.mean(plain, axis=0)

    # Check the mean errors over 100 seeds, whose standard errors are near 0.004,
    # 0.004 and 0.0007 pp; without its correction each term would miss by far more
    assert abs(corrected[0]) < 0.02 and abs(corrected[1]) < 0.02 and abs(corrected[2]) < 0.003
    assert plain[0] > 0.1 and plain[1] > 0.03 and plain[2] < -0.05


def test_corrections_hold_a_faint_plane_under_strong_noise():
    geometry, sigma = GAUSSIAN_GEOMETRY, 0.03
    chips, sites = geometry.chips, geometry.sites
    x, y = centred_grid(geometry.rows, geometry.columns)
    shares = {"new": {"sys": 2 * (chips - 1) / (chips * sites), "det": (sites - 1) / (chips * sites)},
              "old": {"sys": 2 / sites, "det": 1 / chips}}

    # Bound each mean error at half the difference the two formulas make, in %^2
    bounds = {term: 1e4 * sigma**2 * (shares["old"][term] - shares["new"][term]) / 2 for term in ("sys", "det")}
    errors = {(formula, term): [] for formula in shares for term in bounds}
    unadjusted = {term: [] for term in bounds}
    for seed in range(400):
        det, planes, rand, result = gaussian_lot(4000 + seed, 0.0015, sigma)
        planted = arrays.planted_sigmas(det, planes, rand)
        raw = result.raw_variance
        noise = result.corrected.rand ** 2

        # Check the decomposer takes the new shares, clipped at zero
        for term, share in shares["new"].items():
            assert result.corrected[term] ** 2 == pytest.approx(max(raw[term] - share * noise, 0.0), abs=1e-15)
            unadjusted[term].append(1e4 * (raw[term] - share * noise - planted[term] ** 2))

        # One lot's error moves by about 0.03 (sys) and 0.09 (det) %^2 with the noise alone,
        # far more than the formulas differ by. Take out how far the planted noise strayed
        # from its known means, which leaves the mean error as it is: its mean square from
        # sigma^2, the mean square of its chip average from sigma^2 / N, and the variance
        # of its planes from 2 sigma^2 / n, each with the planted det and sys added
        square = np.mean(rand**2) - sigma**2
        location = det + planes.mean(axis=0)
        chip_planes = planes - planes.mean(axis=0) + rand
        plane_variance = sum((chip_planes * axis).sum(axis=(1, 2)) ** 2 / (axis**2).sum() for axis in (x, y)) / sites
        stray = {"det": np.mean((location + rand.mean(axis=0)) ** 2) - np.mean(location**2) - sigma**2 / chips,
                 "sys": np.mean(plane_variance) - planted["sys"] ** 2 - 2 * sigma**2 / sites}

        # Work out each formula's error less the stray
        for (formula, term), values in errors.items():
            estimate = raw[term] - stray[term] - shares[formula][term] * (noise - square)
            values.append(1e4 * (estimate - planted[term] ** 2))

    # Check the new shares meet each bound and the old ones miss it
    for term, bound in bounds.items():
        print(f"{term}: new shares {np.mean(unadjusted[term]):+.5f} +- {standard_error(unadjusted[term]):.5f} %^2 "
              "with the stray left in")
        for formula in shares:
            values = errors[(formula, term)]
            mean, error = np.mean(values), standard_error(values)
            side = "inside" if abs(mean) < bound else "outside"
            print(f"{term}: {formula} shares {mean:+.5f} +- {error:.5f} %^2, {abs(bound - abs(mean)) / error:.1f} "
                  f"standard errors {side} the bound of {bound:.5f} %^2")
        assert abs(np.mean(errors[("new", term)])) < bound
        assert abs(np.mean(errors[("old", term)])) > bound


# Clipping

@pytest.mark.parametrize("term", ["det", "sys"])
def test_negative_corrected_variance_is_clipped_to_zero(term):
    chips, rows, columns = 8, 4, 5
    sites = rows * columns
    options = {"det_sigma": 0.0, "centred_slopes": True} if term == "det" else {"slope_sigma": 0.0}

    # Search for a seed whose correction overshoots
    for seed in range(200):
        data, *_ = planted_array(seed, chips, rows, columns, slope_mean=0.0, random_sigma=0.01, **options)
        result = decompose.decompose(data)
        if term in result.corrected.clipped:
            break
    else:
        pytest.fail(f"no seed below 200 made the corrected {term} variance negative")

    # Check the raw figures make the variance negative
    raw = result.raw_variance
    rand = raw["rand"] * chips / (chips - 1) * sites / (sites - 3)
    share = rand * (sites - 1) / (chips * sites) if term == "det" else rand * 2 * (chips - 1) / (chips * sites)
    assert raw[term] - share < 0

    # Check the clipped term and the rest
    assert result.corrected[term] == 0.0
    assert result.corrected.clipped == (term,)
    for estimates in (result.plain, result.corrected):
        assert all(math.isfinite(estimates[name]) for name in decompose.TERMS)
    assert result.plain[term] > 0
    assert result.corrected.rand == pytest.approx(math.sqrt(rand), rel=1e-12)


def test_corrections_by_hand():
    raw = {"det": 0.01375, "sys": 0.003125, "rand": 0.000625}

    # Apply N = 2 chips and n = 4 sites; sys loses 2 (N - 1) / (N n) = 1 / 4 of the
    # random variance and det (n - 1) / (N n) = 3 / 8
    estimates = decompose.corrected(raw, 2, 4)
    rand = 0.000625 * 2 / 1 * 4 / 1
    sys_share, det_share = rand * 2 * (2 - 1) / (2 * 4), rand * (4 - 1) / (2 * 4)
    assert estimates.rand == pytest.approx(math.sqrt(rand), rel=1e-12)
    assert estimates.sys == pytest.approx(math.sqrt(0.003125 - sys_share), rel=1e-12)
    assert estimates.det == pytest.approx(math.sqrt(0.01375 - det_share), rel=1e-12)
    assert estimates.clipped == ()

    # Check sys and det just above and just below their shares
    estimates = decompose.corrected({"det": 1.001 * det_share, "sys": 1.001 * sys_share, "rand": 0.000625}, 2, 4)
    assert estimates.clipped == ()
    assert estimates.det == pytest.approx(math.sqrt(0.001 * det_share), rel=1e-9)
    assert estimates.sys == pytest.approx(math.sqrt(0.001 * sys_share), rel=1e-9)
    estimates = decompose.corrected({"det": 0.999 * det_share, "sys": 0.999 * sys_share, "rand": 0.000625}, 2, 4)
    assert estimates.clipped == ("det", "sys")
    assert estimates.det == 0.0 and estimates.sys == 0.0


@pytest.mark.parametrize("chips, sites", [(1, 140), (0, 140), (20, 3)])
def test_corrections_need_two_chips_and_four_sites(chips, sites):
    with pytest.raises(DecompositionError):
        decompose.corrected({"det": 1e-4, "sys": 1e-4, "rand": 1e-4}, chips, sites)


# Hand-made arrays

def test_equations_by_hand():
    result = decompose.decompose(HAND)

    # Check chip means 40 / 4 and 80 / 4
    assert result.chip_means.tolist() == [10.0, 20.0]
    assert result.lot_mean == 15.0

    # Check equation (1), the mean of chip 0 times 15 / 10 and chip 1 times 15 / 20
    det = np.array([[(16.5 + 19.5) / 2, (13.5 + 13.5) / 2],
                    [(15.0 + 13.5) / 2, (15.0 + 13.5) / 2]])
    np.testing.assert_allclose(result.det, det, rtol=0, atol=1e-12)

    # Check equation (2); chip 0 leaves [[-1, 0], [0.5, 0.5]], whose plane is -0.75 + 0.5 x + 1.0 y,
    # and chip 1 leaves twice as much with the opposite sign
    sys0 = np.array([[-0.75, -0.25], [0.25, 0.75]])
    np.testing.assert_allclose(result.sys, [sys0, -2 * sys0], rtol=0, atol=1e-12)
    np.testing.assert_allclose(result.gradients, [[0.5, 1.0, -0.75], [-1.0, -2.0, 1.5]], rtol=0, atol=1e-12)

    # Check equation (3), the saddle (-1 - 0 - 0.5 + 0.5) / 4 left over
    np.testing.assert_allclose(result.rand, [-0.25 * SADDLE, 0.5 * SADDLE], rtol=0, atol=1e-12)

    # Check raw variances; det / 15 - 1 is [[0.2, -0.1], [-0.05, -0.05]]
    assert result.raw_variance["det"] == pytest.approx((0.2**2 + 0.1**2 + 2 * 0.05**2) / 4, rel=1e-12)
    assert result.raw_variance["sys"] == pytest.approx((2 * 0.075**2 + 2 * 0.025**2) / 4, rel=1e-12)
    assert result.raw_variance["rand"] == pytest.approx(0.025**2, rel=1e-12)

    # Check plain and corrected sigmas with N = 2 and n = 4
    assert result.plain.det == pytest.approx(math.sqrt(0.01375), rel=1e-12)
    assert result.plain.sys == pytest.approx(math.sqrt(0.003125), rel=1e-12)
    assert result.plain.rand == pytest.approx(0.025, rel=1e-12)
    assert result.corrected.rand == pytest.approx(math.sqrt(0.005), rel=1e-12)
    assert result.corrected.sys == pytest.approx(math.sqrt(0.003125 - 0.005 * 2 * (2 - 1) / (2 * 4)), rel=1e-12)
    assert result.corrected.det == pytest.approx(math.sqrt(0.01375 - 0.005 * (4 - 1) / (2 * 4)), rel=1e-12)

    # Check D2D and WID
    assert result.d2d == pytest.approx(math.sqrt(25 + 25) / 15, rel=1e-12)
    assert result.wid == pytest.approx((math.sqrt(2 / 4) / 10 + math.sqrt(48 / 4) / 20) / 2, rel=1e-12)


def test_bare_sum_fault_makes_the_map_n_times_too_large(tmp_path, monkeypatch):
    faulty = patched_module(tmp_path, monkeypatch, "eq1_bare_sum")
    clean = decompose.decompose(HAND)
    result = faulty.decompose(HAND)

    # Check the clean map, then the sum over 2 chips
    np.testing.assert_allclose(clean.det, [[18.0, 13.5], [14.25, 14.25]], rtol=0, atol=1e-12)
    np.testing.assert_allclose(result.det, [[36.0, 27.0], [28.5, 28.5]], rtol=0, atol=1e-12)
    assert result.plain.det == pytest.approx(2 * math.sqrt(0.01375), rel=1e-12)

    # Check what equation (2) fits; chip 0 leaves [[11, 9], [10, 10]] - 10 / 15 [[36, 27], [28.5, 28.5]]
    # and chip 1 leaves [[26, 18], [18, 18]] - 20 / 15 [[36, 27], [28.5, 28.5]]
    left0 = np.array([[-13.0, -9.0], [-9.0, -9.0]])
    left1 = np.array([[-22.0, -18.0], [-20.0, -20.0]])
    np.testing.assert_allclose(result.sys + result.rand, [left0, left1], rtol=0, atol=1e-12)

    # Check the random term keeps N - 1 = 1 times the map's saddle (18 - 13.5 - 14.25 + 14.25) / 4,
    # scaled by the ratio of means; chip 0 has -0.25 - 1.125 * 10 / 15 and chip 1 0.5 - 1.125 * 20 / 15
    np.testing.assert_allclose(clean.rand, [-0.25 * SADDLE, 0.5 * SADDLE], rtol=0, atol=1e-12)
    np.testing.assert_allclose(result.rand, [-1.0 * SADDLE, -1.0 * SADDLE], rtol=0, atol=1e-12)
    assert result.raw_variance["rand"] == pytest.approx(((1 / 10) ** 2 + (1 / 20) ** 2) / 2, rel=1e-12)


def test_plain_subtraction_fault_leaves_the_map_in_the_random_term(tmp_path, monkeypatch):
    faulty = patched_module(tmp_path, monkeypatch, "eq3_plain_subtraction")
    clean = decompose.decompose(HAND)
    result = faulty.decompose(HAND)
    det = np.array([[18.0, 13.5], [14.25, 14.25]])

    # Check equations (1) and (2) are untouched
    np.testing.assert_allclose(result.det, det, rtol=0, atol=1e-12)
    np.testing.assert_allclose(result.sys, clean.sys, rtol=0, atol=1e-12)

    # Check the map stays in the random term times the chip-mean offset, 10 / 15 - 1 and 20 / 15 - 1
    expected = [-0.25 * SADDLE + det * (10 / 15 - 1), 0.5 * SADDLE + det * (20 / 15 - 1)]
    np.testing.assert_allclose(expected, [[[-6.25, -4.25], [-4.5, -5.0]], [[6.5, 4.0], [4.25, 5.25]]],
                               rtol=0, atol=1e-12)
    np.testing.assert_allclose(result.rand, expected, rtol=0, atol=1e-12)
    assert result.raw_variance["rand"] == pytest.approx((0.02375 / 4 + 0.0096875 / 4) / 2, rel=1e-12)
    np.testing.assert_allclose(clean.rand, [-0.25 * SADDLE, 0.5 * SADDLE], rtol=0, atol=1e-12)


# Bad arrays

@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -1.0])
def test_bad_period_fails(value):
    data = HAND.copy()
    data[1, 0, 1] = value
    with pytest.raises(DecompositionError, match="positive and finite"):
        decompose.decompose(data)


@pytest.mark.parametrize("shape", [(8,), (2, 4), (2, 2, 2, 2), (1, 2, 2), (1, 4, 5), (2, 1, 3), (2, 3, 1), (2, 0, 4)])
def test_wrong_shape_or_too_few_chips_or_sites_fails(shape):
    with pytest.raises(DecompositionError, match="shape"):
        decompose.decompose(np.full(shape, 1e-9))


# Helpers

def test_site_grid_puts_columns_on_x():
    x, y = decompose.site_grid(2, 3)
    assert x.tolist() == [[0, 1, 2], [0, 1, 2]]
    assert y.tolist() == [[0, 0, 0], [1, 1, 1]]


def test_fit_plane_of_a_plane_is_exact():
    x, y = decompose.site_grid(3, 4)
    plane, coefficients = decompose.fit_plane(0.25 * x - 0.5 * y + 2.0)
    np.testing.assert_allclose(coefficients, [0.25, -0.5, 2.0], rtol=0, atol=1e-12)
    np.testing.assert_allclose(plane, 0.25 * x - 0.5 * y + 2.0, rtol=0, atol=1e-12)


def test_d2d_and_relative_std_by_hand():
    assert decompose.d2d_sigma([9.0, 11.0]) == pytest.approx(math.sqrt(2) / 10, rel=1e-12)
    assert decompose.d2d_sigma([11.0, 9.0]) == pytest.approx(math.sqrt(2) / 10, rel=1e-12)
    assert decompose.relative_std([9.0, 11.0]) == pytest.approx(0.1, rel=1e-12)
    for means in ([10.0], [], [[10.0, 11.0]]):
        with pytest.raises(DecompositionError):
            decompose.d2d_sigma(means)


# Single-stage fit

def test_single_stage_fit_of_table_three_a():
    assert paper.random_column("a") == (TABLE_LENGTHS, TABLE_RANDOM)
    for per_ring, figure in ((1, 3.56), (2, 5.03)):
        basis = [1 / math.sqrt(per_ring * length) for length in TABLE_LENGTHS]
        closed = (sum(r * b for r, b in zip(TABLE_RANDOM, basis))
                  / sum(1 / (per_ring * length) for length in TABLE_LENGTHS))
        residual = math.sqrt(sum((r - closed * b) ** 2 for r, b in zip(TABLE_RANDOM, basis)) / 5)

        # Check the fit against the closed form and the rounded figure
        fit = decompose.single_stage_fit(TABLE_LENGTHS, TABLE_RANDOM, per_ring)
        assert fit.sigma_1 == pytest.approx(closed, rel=1e-12)
        assert fit.residual == pytest.approx(residual, rel=1e-9)
        assert fit.stages_per_ring == per_ring
        assert round(closed, 2) == figure
        assert f"{fit.sigma_1:.2f}" == f"{figure:.2f}"


def test_single_stage_fit_does_not_depend_on_order():
    forward = decompose.single_stage_fit(TABLE_LENGTHS, TABLE_RANDOM)
    backward = decompose.single_stage_fit(TABLE_LENGTHS[::-1], TABLE_RANDOM[::-1])
    assert forward.sigma_1 == pytest.approx(backward.sigma_1, rel=1e-12)


@pytest.mark.parametrize("lengths, sigmas, per_ring", [
    ([7, 7, 13], [1.3, 1.2, 0.9], 1),
    ([7], [1.32], 1),
    ([], [], 1),
    ([7, 13], [1.32], 1),
    ([7, 13], [1.32, math.nan], 1),
    ([7, math.nan], [1.32, 0.96], 1),
    ([7, 13], [1.32, math.inf], 1),
    ([0, 13], [1.32, 0.96], 1),
    ([-7, 13], [1.32, 0.96], 1),
    ([7, 13], [1.32, 0.96], 3),
    ([7, 13], [1.32, 0.96], 0),
])
def test_single_stage_fit_rejects_bad_inputs(lengths, sigmas, per_ring):
    with pytest.raises(DecompositionError):
        decompose.single_stage_fit(lengths, sigmas, per_ring)


@pytest.mark.parametrize("shape", [(3, 1, 8), (3, 8, 1)])
def test_array_of_one_row_or_column_fails(shape):
    with pytest.raises(DecompositionError, match="3 terms"):
        decompose.decompose(np.full(shape, 100.0) + np.arange(np.prod(shape)).reshape(shape))
