# Virtual array tests

import csv
import dataclasses
import functools
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from opvar import arrays, decompose, montecarlo
from opvar.arrays import ArrayError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "arrays"
CONFIG = CASES / "array.toml"
POOL = ROOT / "results" / "sky130" / "pool_inv.csv"
BLOCK = [0, 1, 2, 12]
INTERIOR = list(range(3, 12))

# Variance tolerance of compose() against the exact figure, relative. With
# 400000 rings the sampling error of the variance is near 0.3%, far inside it,
# while twice the variance is +100% and a rise or fall counted twice adds more
# than three times the tolerance (asserted with the comparison).
VARIANCE_TOLERANCE = 0.02
RINGS = 400_000


@pytest.fixture(scope="module")
def inputs():
    return arrays.read_inputs("sky130", "inv")


@pytest.fixture(scope="module")
def config():
    return arrays.read_config(CONFIG)


@functools.cache
def pool_arcs(path=POOL):
    """Rise and fall sums of every pool stage, samples x positions, read from the CSV (s)."""
    rise, fall, seeds = {}, {}, set()
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            key = (int(row["seed"]), int(row["position"]))
            seeds.add(key[0])
            rise[key] = rise.get(key, 0.0) + float(row["rise_ps"]) * 1e-12
            fall[key] = fall.get(key, 0.0) + float(row["fall_ps"]) * 1e-12
    order = sorted(seeds)
    positions = max(position for _, position in rise) + 1
    return tuple(np.array([[table[(seed, position)] for position in range(positions)] for seed in order])
                 for table in (rise, fall))


def composed_variance(residuals, length):
    """Variance of a composed ring, worked out from the pool's own samples.

    The base sample gives the enable block with half the interior need from
    position 3 up and the rest from position 11 down, so its part is the
    covariance sum over those positions. Each window adds the mean over its
    starts of the window-sum variance. The windows come from distinct samples
    other than the base, so two parts drawn from distinct samples of a centred
    pool have the covariance -sum(f g) / (S (S - 1)).
    """
    residuals = residuals - residuals.mean(axis=0)
    samples = len(residuals)
    need = length - len(BLOCK)
    own = min(need, len(INTERIOR))
    head = (own + 1) // 2
    kept = BLOCK + INTERIOR[:head] + INTERIOR[len(INTERIOR) - (own - head):]
    parts = [[residuals[:, kept].sum(axis=1)]]
    need -= own
    inner = residuals[:, INTERIOR]
    while need > 0:
        taken = min(need, len(INTERIOR))
        parts.append([inner[:, start:start + taken].sum(axis=1) for start in range(len(INTERIOR) - taken + 1)])
        need -= taken

    # Add each part's mean square over its starts, and the cross terms of distinct samples
    variance = sum(float(np.mean([np.mean(part**2) for part in choices])) for choices in parts)
    for first in range(len(parts)):
        for second in range(first + 1, len(parts)):
            cross = np.mean([[np.sum(a * b) for b in parts[second]] for a in parts[first]])
            variance -= 2 * cross / (samples * (samples - 1))
    return variance


# Configuration

def test_committed_config_reads():
    geometry, cases = arrays.read_config()
    assert (geometry.columns, geometry.rows, geometry.chips, geometry.sites) == (7, 20, 20, 140)
    assert geometry.lengths == (7, 13, 19, 29, 59)
    assert sorted(cases) == sorted(arrays.CASES)

    # Check the magnitudes of the user guide's case table
    paper, stress, flatness = cases["paper"], cases["stress"], cases["flatness"]
    assert (paper.det_pct, paper.sys_pct, paper.shifts, paper.random_at_7_pct) == (0.6, 0.15, "process", None)
    assert (stress.det_pct, stress.sys_pct, stress.shifts, stress.shift_sigma_pct) == (5.0, 0.5, "planted", 15.0)
    assert (flatness.det_pct, flatness.sys_pct, flatness.random_at_7_pct, flatness.lots) == (0.6, 0.15, 3.0, 32)
    assert (paper.lots, stress.lots) == (1, 1)
    assert sorted(flatness.synthetic) == ["det", "rand", "sys"]
    assert len({case.seed for case in cases.values()}) == 3


def test_test_config_reads(config):
    geometry, cases = config
    assert geometry.lengths == (7, 59)
    assert cases["stress"].synthetic == ("det", "sys", "shifts")
    assert cases["paper"].shift_sigma_pct is None


BAD_CONFIGS = {
    "unknown case key": ("seed = 41", 'seed = 41\ncolour = "red"', "unknown keys"),
    "unknown array key": ("chips = 20", "chips = 20\npitch = 1", "must hold exactly"),
    "missing array key": ("rows = 20\n", "", "must hold exactly"),
    "unknown table": ("[case.paper]", "[extra]\nvalue = 1\n\n[case.paper]", "expected \\[array\\]"),
    "missing case": ("[case.flatness]", "[other]", "expected \\[array\\]"),
    "misspelt case": ("[case.paper]", "[case.papers]", "expected \\[array\\]"),
    "stress omits shifts": ('synthetic = ["det", "sys", "shifts"]', 'synthetic = ["det", "sys"]', "planted terms"),
    "flatness omits rand": ('synthetic = ["det", "sys", "rand"]', 'synthetic = ["det", "sys"]', "planted terms"),
    "paper lists shifts": ('synthetic = ["det", "sys"]', 'synthetic = ["det", "sys", "shifts"]', "planted terms"),
    "unknown term": ('synthetic = ["det", "sys"]', 'synthetic = ["det", "sys", "noise"]', "must list terms"),
    "synthetic not a list": ('synthetic = ["det", "sys"]', 'synthetic = "det sys"', "must list terms"),
    "process shift sigma": ('shifts = "process"', 'shifts = "process"\nshift_sigma_pct = 15.0', "planted shifts only"),
    "planted without sigma": ("shift_sigma_pct = 15.0\n", "", "shift_sigma_pct"),
    "unknown shift source": ('shifts = "planted"', 'shifts = "drawn"', "expected one of"),
    "length below 7": ("lengths = [7, 59]", "lengths = [5, 59]", "lengths"),
    "repeated length": ("lengths = [7, 59]", "lengths = [7, 7]", "lengths"),
    "one length": ("lengths = [7, 59]", "lengths = [7]", "lengths"),
    "fractional length": ("lengths = [7, 59]", "lengths = [7, 59.0]", "lengths"),
    "boolean length": ("lengths = [7, 59]", "lengths = [true, 59]", "lengths"),
    "boolean det": ("det_pct = 0.6", "det_pct = true", "det_pct"),
    "boolean chips": ("chips = 20", "chips = true", "chips"),
    "boolean seed": ("seed = 41", "seed = true", "seed"),
    "boolean random": ("random_at_7_pct = 3.0", "random_at_7_pct = false", "random_at_7_pct"),
    "text sys": ("sys_pct = 0.15", 'sys_pct = "0.15"', "sys_pct"),
    "negative det": ("det_pct = 0.6", "det_pct = -0.6", "det_pct"),
    "not-a-number det": ("det_pct = 0.6", "det_pct = nan", "det_pct"),
    "zero random": ("random_at_7_pct = 3.0", "random_at_7_pct = 0.0", "random_at_7_pct"),
    "one column": ("columns = 7", "columns = 1", "columns"),
    "negative seed": ("seed = 42", "seed = -42", "seed"),
    "garbled TOML": ("lengths = [7, 59]", "lengths = [7, 59", "array.toml"),
    "no lot": ("lots = 4", "lots = 0", "lots"),
    "boolean lots": ("lots = 4", "lots = true", "lots"),
    "fractional lots": ("lots = 4", "lots = 1.5", "lots"),
}


@pytest.mark.parametrize("old, new, message", BAD_CONFIGS.values(), ids=BAD_CONFIGS.keys())
def test_bad_config_fails(tmp_path, old, new, message):
    text = CONFIG.read_text()
    assert old in text
    path = tmp_path / "array.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ArrayError, match=message):
        arrays.read_config(path)


def test_missing_config_fails(tmp_path):
    with pytest.raises(ArrayError, match="none.toml"):
        arrays.read_config(tmp_path / "none.toml")
    with pytest.raises(ArrayError):
        arrays.read_config(tmp_path)


def test_config_that_is_not_text_fails(tmp_path):
    path = tmp_path / "array.toml"
    path.write_bytes(b"[array]\ncolumns = \xff\xfe\n")
    with pytest.raises(ArrayError):
        arrays.read_config(path)


# Inputs

def test_own_pool_reading_matches_read_inputs(inputs):
    rise, fall = pool_arcs()
    total = rise + fall
    assert inputs.residuals.shape == (100, 13)
    assert inputs.interior == INTERIOR
    np.testing.assert_allclose(inputs.residuals, total - total.mean(axis=0), rtol=0, atol=1e-18)
    assert np.abs(inputs.residuals.mean(axis=0)).max() < 1e-22
    assert sorted(inputs.nominal) == [7, 13, 19, 29, 59]
    assert len(inputs.shifts) == 20


def test_unknown_kit_or_stage_fails():
    with pytest.raises(ArrayError, match="nokit"):
        arrays.read_inputs("nokit", "inv")
    with pytest.raises(ArrayError):
        arrays.read_inputs("sky130", "nostage")


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(ArrayError):
        arrays.read_inputs("sky130", "inv", tmp_path)

    # Garble one pool delay of a copy
    folder = tmp_path / "sky130"
    shutil.copytree(POOL.parent, folder)
    lines = (folder / "pool_inv.csv").read_text().splitlines()
    fields = lines[5].split(",")
    fields[4] = "nan"
    lines[5] = ",".join(fields)
    (folder / "pool_inv.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ArrayError):
        arrays.read_inputs("sky130", "inv", tmp_path)


def test_pool_that_is_not_text_fails(tmp_path):
    folder = tmp_path / "sky130"
    shutil.copytree(POOL.parent, folder)
    with open(folder / "pool_inv.csv", "ab") as handle:
        handle.write(b"\xff\xfe\x00")
    with pytest.raises(ArrayError):
        arrays.read_inputs("sky130", "inv", tmp_path)


# Composition of the random term

@pytest.mark.parametrize("length", [7, 19, 59])
def test_compose_variance_matches_the_exact_figure(inputs, length):
    expected = composed_variance(inputs.residuals, length)
    drawn = arrays.compose(inputs.residuals, inputs.interior, length, RINGS, np.random.default_rng(2024))
    assert drawn.shape == (RINGS,)
    assert abs(drawn.var() / expected - 1) < VARIANCE_TOLERANCE
    assert abs(drawn.mean()) < 0.01 * math.sqrt(expected)

    # Check a rise or fall counted twice would be caught
    rise, fall = pool_arcs()
    for doubled in (2 * rise + fall, rise + 2 * fall):
        assert composed_variance(doubled, length) / expected - 1 > 3 * VARIANCE_TOLERANCE


def test_compose_windows_by_hand():
    residuals = np.zeros((2, 13))
    residuals[0] = np.arange(13.0)
    residuals[1] = -residuals[0]

    # Check the 7-stage ring takes the block with stages 3, 4 and 11 of the same sample
    drawn = arrays.compose(residuals, INTERIOR, 7, 2000, np.random.default_rng(3))
    assert set(drawn.tolist()) == {33.0, -33.0}

    # Check the 13-stage ring is a whole pool ring
    drawn = arrays.compose(residuals, INTERIOR, 13, 2000, np.random.default_rng(3))
    assert set(drawn.tolist()) == {78.0, -78.0}

    # Check the 19-stage ring adds one window of 6 contiguous interior stages of the other sample
    drawn = arrays.compose(residuals, INTERIOR, 19, 4000, np.random.default_rng(3))
    windows = [sum(range(start, start + 6)) for start in range(3, 7)]
    allowed = {sign * (78.0 - window) for window in windows for sign in (1, -1)}
    assert set(drawn.tolist()) == allowed

    # Check the 29-stage ring needs a third sample
    with pytest.raises(ArrayError, match="3 pool samples"):
        arrays.compose(residuals, INTERIOR, 29, 10, np.random.default_rng(3))


@pytest.mark.parametrize("length", [5, 7, 13, 19, 29, 59])
def test_ring_indices_of_every_length(length):
    samples, positions, count = 100, 13, 3000
    sample_index, position_index = arrays.ring_indices(samples, positions, length, count, np.random.default_rng(5))
    assert sample_index.shape == position_index.shape == (count, length)
    base = sample_index[:, 0]
    for ring in range(count):
        stages = list(zip(sample_index[ring].tolist(), position_index[ring].tolist()))

        # Check no stage twice, and the enable block of the base sample
        assert len(set(stages)) == length
        assert {(base[ring], position) for position in BLOCK} <= set(stages)
        own = [position for sample, position in stages if sample == base[ring]]
        assert len(own) == min(length, positions)

        # Check every window is contiguous, interior and of a sample of its own
        others = sorted({sample for sample, _ in stages} - {base[ring]})
        need = length - min(length, positions)
        assert len(others) == math.ceil(need / len(INTERIOR))
        for sample in others:
            window = sorted(position for other, position in stages if other == sample)
            assert window == list(range(window[0], window[0] + len(window)))
            assert set(window) <= set(INTERIOR)
    if length == 7:
        assert sorted(position_index[0].tolist()) == [0, 1, 2, 3, 4, 11, 12]


def test_thirteen_stage_composed_ring_is_a_pool_ring(inputs):
    rings = inputs.residuals.sum(axis=1)
    drawn = arrays.compose(inputs.residuals, inputs.interior, 13, 500, np.random.default_rng(11))
    assert all(np.isclose(rings, value, rtol=0, atol=1e-24).any() for value in drawn)

def test_same_seed_gives_the_same_draw(inputs):
    first = arrays.compose(inputs.residuals, inputs.interior, 19, 500, np.random.default_rng(11))
    second = arrays.compose(inputs.residuals, inputs.interior, 19, 500, np.random.default_rng(11))
    other = arrays.compose(inputs.residuals, inputs.interior, 19, 500, np.random.default_rng(12))
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("length", [4, 3, 0, -7])
def test_ring_without_interior_fails(inputs, length):
    with pytest.raises(ArrayError):
        arrays.compose(inputs.residuals, inputs.interior, length, 10, np.random.default_rng(1))


@pytest.mark.parametrize("interior", [range(3, 11), range(4, 12), range(2, 12), range(3, 13), range(11, 2, -1), []])
def test_wrong_interior_fails(inputs, interior):
    with pytest.raises(ArrayError, match="interior"):
        arrays.compose(inputs.residuals, list(interior), 7, 10, np.random.default_rng(1))


def test_interior_of_a_shorter_pool_fails(inputs):
    with pytest.raises(ArrayError, match="interior"):
        arrays.compose(inputs.residuals[:, :12], INTERIOR, 7, 10, np.random.default_rng(1))


def test_non_finite_residual_fails(inputs):
    residuals = inputs.residuals.copy()
    residuals[4, 6] = math.nan
    with pytest.raises(ArrayError, match="non-finite"):
        arrays.compose(residuals, INTERIOR, 7, 10, np.random.default_rng(1))


# Planted fields

def test_common_gradient_is_planted_in_det():
    common = np.array([[-0.02, -0.02], [0.02, 0.02]])
    own = np.array([[-0.01, 0.01], [-0.01, 0.01]])
    det = np.array([[0.01, -0.01], [0.01, -0.01]])
    rand = np.array([0.001 * own / 0.01, -0.003 * own / 0.01])

    # Check a gradient shared by both chips counts in det alone
    planted = arrays.planted_sigmas(np.zeros((2, 2)), np.array([common, common]), np.zeros((2, 2, 2)))
    assert planted["det"] == pytest.approx(0.02, rel=1e-12)
    assert planted["sys"] == pytest.approx(0.0, abs=1e-15)

    # Check the map plus the common gradient [[-0.01, -0.03], [0.03, 0.01]], the own planes and the random term
    planted = arrays.planted_sigmas(det, np.array([common + own, common - own]), rand)
    assert planted["det"] == pytest.approx(math.sqrt((0.01**2 + 0.03**2 + 0.03**2 + 0.01**2) / 4), rel=1e-12)
    assert planted["sys"] == pytest.approx(0.01, rel=1e-12)
    # Check the random term takes ddof=1 over the 4 sites
    assert planted["rand"] == pytest.approx(math.sqrt((0.001**2 + 0.003**2) / 2 * 4 / 3), rel=1e-12)


def test_location_map_has_zero_site_mean():
    geometry = arrays.Geometry(7, 20, 20, (7, 13))
    first = arrays.location_map(geometry, 0.05, np.random.default_rng(5))
    second = arrays.location_map(geometry, 0.05, np.random.default_rng(5))
    assert first.shape == (20, 7)
    assert abs(first.mean()) < 1e-15
    assert np.array_equal(first, second)
    assert 0.04 < first.std() < 0.06


def test_gradients_are_centred_planes_of_the_planted_sigma():
    geometry = arrays.Geometry(7, 20, 4000, (7, 13))
    planes = arrays.gradients(geometry, 0.005, np.random.default_rng(8))
    assert planes.shape == (4000, 20, 7)

    # Check each chip holds a plane through the array centre
    for plane in planes[:20]:
        fitted, _ = decompose.fit_plane(plane)
        np.testing.assert_allclose(fitted, plane, rtol=0, atol=1e-15)
        assert abs(plane.mean()) < 1e-15

    # Check the RMS over chips of the standard deviation over sites, within 3% for 4000 chips
    rms = math.sqrt(np.mean([plane.var() for plane in planes]))
    assert rms == pytest.approx(0.005, rel=0.03)


def test_chip_shifts(inputs, config):
    geometry, cases = config
    shifts = arrays.chip_shifts(cases["paper"], inputs, geometry, np.random.default_rng(1))
    assert np.array_equal(shifts, inputs.shifts)

    # Check process samples must match the chip count
    with pytest.raises(ArrayError, match="process samples"):
        arrays.chip_shifts(cases["paper"], inputs, dataclasses.replace(geometry, chips=19), np.random.default_rng(1))

    # Check a planted shift that is not positive fails
    wide = dataclasses.replace(cases["stress"], shift_sigma_pct=300.0)
    with pytest.raises(ArrayError, match="not positive"):
        arrays.chip_shifts(wide, inputs, geometry, np.random.default_rng(1))


# Generated arrays

@pytest.mark.parametrize("case", ["paper", "stress", "flatness"])
def test_same_fields_at_every_length(inputs, config, case):
    geometry, cases = config
    lengths = [7, 13, 19, 29, 59]
    generated = [arrays.generate(cases[case], inputs, geometry, length) for length in lengths]
    first = generated[0]
    for array, length in zip(generated, lengths):
        assert np.array_equal(array.det, first.det)
        assert np.array_equal(array.sys, first.sys)
        assert np.allclose(array.mu / inputs.nominal[length], first.mu / inputs.nominal[7], rtol=1e-14, atol=0)
        assert array.planted["det"] == first.planted["det"]
        assert array.planted["sys"] == first.planted["sys"]

        # Check the periods are built from the fields
        expected = array.mu[:, None, None] * (1 + array.det[None] + array.sys + array.rand)
        np.testing.assert_allclose(array.data, expected, rtol=1e-15, atol=0)
        assert array.data.shape == (20, 20, 7)

    # Check the random term falls with length
    planted = [array.planted["rand"] for array in generated]
    assert planted == sorted(planted, reverse=True)


def test_flatness_random_term_is_near_three_percent(inputs, config):
    geometry, cases = config
    case = cases["flatness"]
    predicted, _ = montecarlo.predict(inputs.stats, 7, inputs.nominal[7])
    assert arrays.random_scale(case, inputs) * predicted == pytest.approx(0.03, rel=1e-12)
    assert arrays.random_scale(cases["paper"], inputs) == 1.0

    # Check within 0.15 pp; 2800 rings give about 0.04 pp of sampling error, and the
    # composed rings resample the pool where the prediction averages its covariance by lag
    array = arrays.generate(case, inputs, geometry, 7)
    assert array.planted["rand"] == pytest.approx(0.03, abs=0.0015)


def test_stress_shifts_and_fields_take_their_planted_magnitudes(inputs, config):
    geometry, cases = config
    stress = cases["stress"]
    for lot in range(3):
        array = arrays.generate(dataclasses.replace(stress, lots=3), inputs, geometry, 7, lot)
        shifts = array.mu / inputs.nominal[7]
        assert shifts.mean() == pytest.approx(1.0, rel=1e-12)
        assert shifts.std(ddof=1) == pytest.approx(0.15, rel=1e-12)
        assert array.planted_d2d == pytest.approx(0.15, rel=1e-12)
        assert array.det.std() == pytest.approx(0.05, rel=1e-12)
        mean_plane = array.sys.mean(axis=0)
        assert math.sqrt(np.mean([(plane - mean_plane).var() for plane in array.sys])) == pytest.approx(0.005,
                                                                                                       rel=1e-12)

    # Check the lots differ and a lot past the last fails
    first = arrays.generate(dataclasses.replace(stress, lots=2), inputs, geometry, 7, 0)
    second = arrays.generate(dataclasses.replace(stress, lots=2), inputs, geometry, 7, 1)
    assert not np.array_equal(first.det, second.det)
    with pytest.raises(ArrayError, match="lots"):
        arrays.generate(stress, inputs, geometry, 7, 1)

    # Check the paper case takes the process samples
    paper = arrays.generate(cases["paper"], inputs, geometry, 13)
    np.testing.assert_allclose(paper.mu, inputs.nominal[13] * inputs.shifts, rtol=1e-15, atol=0)


def test_generate_without_a_nominal_period_fails(inputs, config):
    geometry, cases = config
    with pytest.raises(ArrayError, match="nominal"):
        arrays.generate(cases["paper"], inputs, geometry, 9)
    without_seven = dataclasses.replace(inputs, nominal={n: p for n, p in inputs.nominal.items() if n != 7})
    with pytest.raises(ArrayError, match="7-stage"):
        arrays.random_scale(cases["flatness"], without_seven)


# Result rows

def test_csv_rows_of_one_case(config):
    geometry, cases = config
    outcome = arrays.run("sky130", "inv", ["stress"], [7, 59], geometry, cases)
    rows = arrays.csv_rows("inv", outcome, [7, 59], cases)
    assert len(rows) == 2 * 6 + 2
    assert [row[3] for row in rows] == ["det_lot_mean", "det", "sys", "rand", "d2d", "wid"] * 2 + ["sigma_1_n",
                                                                                                  "sigma_1_2n"]
    assert {row[-1] for row in rows if row[3] in ("det", "sys", "d2d", "wid")} == {"yes"}
    assert {row[-1] for row in rows if row[3] in ("rand", "sigma_1_n")} == {"no"}
    for row in rows:
        assert len(row) == len(arrays.CSV_COLUMNS)
        if row[7]:
            assert float(row[7]) == pytest.approx(float(row[6]) - float(row[4]), abs=2e-4)

    # Check one figure against the decomposition
    array, result = outcome[("stress", 59)]
    rand = next(row for row in rows if row[2] == 59 and row[3] == "rand")
    assert rand[6] == f"{100 * result.corrected.rand:.4f}"
    assert rand[4] == f"{100 * array.planted['rand']:.4f}"


# Command line

# Stages of the committed decomposition files, as make arrays writes them
STAGES = ("inv", "nand", "nor", "xor", "mux", "buf")


def results_copy(tmp_path):
    folder = tmp_path / "results"
    shutil.copytree(POOL.parent, folder / "sky130")
    return folder


def check_command(results):
    return subprocess.run([sys.executable, "-m", "opvar.arrays", "--kit", "sky130", "--stages", *STAGES,
                           "--check", "--results", str(results)], cwd=ROOT, capture_output=True, text=True)


def check(results, capsys):
    code = arrays.main(["--kit", "sky130", "--stages", *STAGES, "--check", "--results", str(results)])
    return code, capsys.readouterr()


def test_check_of_the_committed_files_passes(tmp_path, capsys):
    code, captured = check(results_copy(tmp_path), capsys)
    assert code == 0, captured.err
    assert "equal the arrays decomposed now" in captured.out


def test_check_of_an_altered_table_fails(tmp_path):
    results = results_copy(tmp_path)
    table = results / "sky130" / "decomposition.md"
    text = table.read_text()
    altered = text.replace("| inv | stress |", "| inv | stress  |", 1)
    assert altered != text
    table.write_text(altered)

    # Check only the table is named
    result = check_command(results)
    assert result.returncode == 1
    assert "decomposition.md" in result.stderr and "decomposition.csv" not in result.stderr


def test_check_without_the_table_fails(tmp_path, capsys):
    results = results_copy(tmp_path)
    (results / "sky130" / "decomposition.md").unlink()
    code, captured = check(results, capsys)
    assert code == 1
    assert "decomposition.md" in captured.err


def test_check_with_a_garbled_pool_fails(tmp_path, capsys):
    results = results_copy(tmp_path)
    (results / "sky130" / "pool_nand.csv").write_text("seed,position\n1001,zero\n")
    code, captured = check(results, capsys)
    assert code == 1
    assert "could not be decomposed" in captured.err


def test_pool_without_mismatch_cannot_be_scaled(inputs, config):
    geometry, cases = config
    still = dataclasses.replace(inputs, residuals=np.zeros_like(inputs.residuals),
                                stats=montecarlo.summarise(dataclasses.replace(
                                    montecarlo.read_pool(POOL), values={name: np.repeat(values[:1], 100, axis=0)
                                                                      for name, values in
                                                                      montecarlo.read_pool(POOL).values.items()})))
    with pytest.raises(ArrayError, match="too small to scale"):
        arrays.random_scale(cases["flatness"], still)


@pytest.mark.parametrize("stage", ["inv", "nand"])
def test_chip_shifts_are_the_stage_own_process_samples(config, stage):
    geometry, cases = config
    path = ROOT / "results" / "sky130" / f"process_{stage}.csv"
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    shifts = np.array([float(row["shift"]) for row in sorted(rows, key=lambda row: int(row["seed"]))])
    inputs = arrays.read_inputs("sky130", stage)
    array = arrays.generate(cases["paper"], inputs, geometry, 7)
    np.testing.assert_allclose(array.mu / inputs.nominal[7], shifts, rtol=1e-9, atol=0)
    assert array.planted_d2d == pytest.approx(shifts.std(ddof=1) / shifts.mean(), rel=1e-6)


def test_predicted_slope_error_is_the_spread_of_resampled_slopes(inputs):
    from opvar import bootstrap

    lengths = [7, 13, 19, 29, 59]
    found = arrays.predicted_slope_error(inputs, lengths)
    print(f"sky130 inv: predicted slope standard error {found:.4f}")
    assert found == arrays.predicted_slope_error(inputs, lengths)

    # Work out the first resamples one at a time with summarise, predict and log_slope
    draws = np.random.default_rng(bootstrap.SEED).integers(100, size=(bootstrap.RESAMPLES, 100))[:20]
    data = montecarlo.read_pool(POOL)
    slopes = []
    for rows in draws:
        values = {name: array[rows] for name, array in data.values.items()}
        stats = montecarlo.summarise(dataclasses.replace(data, seeds=[data.seeds[i] for i in rows], values=values))
        predicted = [montecarlo.predict(stats, length, inputs.nominal[length])[0] for length in lengths]
        slopes.append(decompose.log_slope(lengths, predicted))
    stacked, _ = montecarlo.resampled_predictions(inputs.residuals[draws], inputs.interior, lengths,
                                                  [inputs.nominal[length] for length in lengths])
    logs = np.log(lengths) - np.log(lengths).mean()
    assert list(np.log(stacked) @ logs / (logs @ logs)) == pytest.approx(slopes, rel=1e-9)


def test_predicted_slope_error_needs_two_lengths_with_periods(inputs):
    with pytest.raises(ArrayError, match="two or more lengths"):
        arrays.predicted_slope_error(inputs, [7])
    with pytest.raises(ArrayError, match="two or more lengths"):
        arrays.predicted_slope_error(inputs, [7, 11])
