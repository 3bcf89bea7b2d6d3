# Ring prediction from the pool, and its check

import math
from pathlib import Path

import numpy as np
import pytest

from opvar import montecarlo
from opvar.checks import pending, prediction, registry
from opvar.montecarlo import MonteCarloError

from test_montecarlo import KEY, synthetic_pool
from test_figures import assert_row_problems, changed

ROOT = Path(__file__).resolve().parent.parent


def p(a, b):
    """Made-up pool covariance whose value names its pair of pool positions."""
    return 10000.0 + 100 * min(a, b) + max(a, b)


POOL = np.array([[p(a, b) for b in range(13)] for a in range(13)])
LAGS = np.array([5.0, 3.0, 2.0])
L0, L1, L2 = LAGS


def test_seven_stage_matrix_by_hand():
    print("7-stage ring: block 0, 1, 2 and 6 from pool 0, 1, 2 and 12; interior 3 to 5 from the lags")
    expected = np.array([
        # ring 0: block pairs, ring 5 is two steps back (pool 11), ring 3 and 4 are three away
        [p(0, 0), p(0, 1), p(0, 2), 0, 0, p(0, 11), p(0, 12)],
        # ring 1: ring 3 is two ahead (pool 3)
        [p(1, 0), p(1, 1), p(1, 2), p(1, 3), 0, 0, p(1, 12)],
        # ring 2: ring 3 and 4 are one and two ahead (pool 3 and 4)
        [p(2, 0), p(2, 1), p(2, 2), p(2, 3), p(2, 4), 0, p(2, 12)],
        # ring 3: interior lags, two after ring 1, one after ring 2, three after ring 6
        [0, p(3, 1), p(3, 2), L0, L1, L2, 0],
        # ring 4: two after ring 2, two before ring 6 (pool 10 against 12)
        [0, 0, p(4, 2), L1, L0, L1, p(10, 12)],
        # ring 5: two before ring 0 (pool 11 against 0), one before ring 6
        [p(11, 0), 0, 0, L2, L1, L0, p(11, 12)],
        # ring 6, the stage that drives the enable
        [p(12, 0), p(12, 1), p(12, 2), 0, p(12, 10), p(12, 11), p(12, 12)],
    ])
    matrix = montecarlo.ring_covariance(POOL, LAGS, 7)
    assert np.array_equal(matrix, expected)
    assert np.array_equal(matrix, matrix.T)


def test_nineteen_stage_wrap_around():
    matrix = montecarlo.ring_covariance(POOL, LAGS, 19)

    # Wrap-around pairs through the enable map to the pool at the same signed offset
    assert matrix[17, 0] == matrix[0, 17] == p(11, 0)
    assert matrix[18, 0] == p(12, 0)
    assert matrix[18, 17] == p(12, 11) and matrix[18, 16] == p(12, 10)
    assert matrix[18, 15] == 0 and matrix[16, 0] == 0 and matrix[18, 1] == p(12, 1)
    assert matrix[4, 2] == p(4, 2) and matrix[3, 1] == p(3, 1) and matrix[4, 1] == 0 and matrix[3, 0] == 0

    # The interior takes its lags, zero beyond lag 2
    assert matrix[3, 3] == matrix[17, 17] == L0
    assert matrix[10, 11] == L1 and matrix[10, 12] == L2 and matrix[10, 13] == 0
    assert matrix[3, 17] == 0
    assert np.count_nonzero(matrix[3:18, 3:18]) == 15 + 2 * 14 + 2 * 13


def test_pool_length_ring_keeps_the_pool_near_the_block():
    matrix = montecarlo.ring_covariance(POOL, LAGS, 13)
    block = [0, 1, 2, 12]
    for a in block:
        for b in block:
            assert matrix[a, b] == POOL[a, b]
    assert matrix[0, 11] == POOL[0, 11] and matrix[12, 10] == POOL[12, 10] and matrix[2, 4] == POOL[2, 4]
    assert matrix[6, 7] == L1 and matrix[11, 11] == L0
    assert matrix[0, 10] == 0 and matrix[12, 9] == 0


def test_predicted_sigma_is_the_root_sum_over_the_nominal():
    data = synthetic_pool(samples=6, coupling=0.5, seed=3)
    stats = montecarlo.summarise(data)
    matrix = montecarlo.ring_covariance(stats.stage_cov, stats.stage_lags, 7)

    # Sum every entry and the diagonal by hand
    total = sum(matrix[i, j] for i in range(7) for j in range(7))
    trace = sum(matrix[i, i] for i in range(7))
    predicted, independent = montecarlo.predict(stats, 7, 350e-12)
    assert predicted == pytest.approx(math.sqrt(total) / 350e-12, rel=1e-12)
    assert independent == pytest.approx(math.sqrt(trace) / 350e-12, rel=1e-12)
    assert matrix[5, 0] == stats.stage_cov[11, 0] and matrix[3, 4] == stats.stage_lags[1]


@pytest.mark.parametrize("picks", [list(range(40)), [0, 0, 5, 7, 7, 7, 12, 39] * 5, [3, 9] * 20])
def test_resampled_predictions_equal_the_prediction_of_each_resampled_pool(picks):
    print(f"pool samples {picks[:8]}...: stacked prediction against summarise and predict at N = 7, 19 and 59")
    data = synthetic_pool(samples=40, coupling=0.5, seed=4)
    nominal = [350e-12, 950e-12, 2950e-12]
    stacked = np.array([data.contributions()[picks]])
    predicted, independent = montecarlo.resampled_predictions(stacked, list(range(3, 12)), [7, 19, 59], nominal)

    # Build the resampled pool as a pool of its own
    values = {name: array[picks] for name, array in data.values.items()}
    resampled = montecarlo.PoolData("sky130", "inv", 13, [data.seeds[i] for i in picks], [KEY] * len(picks),
                                    data.arcs, values)
    stats = montecarlo.summarise(resampled)
    for column, (length, period) in enumerate(zip([7, 19, 59], nominal)):
        expected = montecarlo.predict(stats, length, period)
        assert predicted[0, column] == pytest.approx(expected[0], rel=1e-12)
        assert independent[0, column] == pytest.approx(expected[1], rel=1e-12)


def test_prediction_standard_errors_from_the_pool_samples():
    data = synthetic_pool(samples=100, coupling=0.5, seed=8)
    pool_result = montecarlo.PoolResult(data, montecarlo.summarise(data))
    periods = 350e-12 * (1 + 0.008 * np.random.default_rng(2).standard_normal(100))
    direct = montecarlo.DirectResult("sky130", "inv", 7, list(range(2001, 2101)), [KEY] * 100, periods, 350e-12, KEY)
    item, = montecarlo.predictions(pool_result, [direct])
    print(f"predicted {100 * item.predicted:.4f} % +- {100 * item.predicted_error:.4f} pp, "
          f"independent {100 * item.independent:.4f} % +- {100 * item.independent_error:.4f} pp")
    assert item.direct_error == direct.standard_error
    assert 0 < item.predicted_error < item.predicted and 0 < item.independent_error < item.independent
    assert montecarlo.predictions(pool_result, [direct])[0] == item


@pytest.mark.parametrize("error", [10.0, 0.0])
def test_prediction_standard_error_is_no_gate(error):
    for direct, predicted, passed in ((0.80, 1.0499, True), (0.80, 1.0501, False)):
        item = montecarlo.Prediction(7, direct / 100, predicted / 100, 0.5, error, error, error)
        assert item.passed is passed


@pytest.mark.parametrize("errors", [(math.nan, 0.0, 0.0), (0.0, -0.001, 0.0), (0.0, 0.0, None), (0.0, math.inf, 0.0)])
def test_garbled_prediction_standard_error_fails(errors):
    with pytest.raises(prediction.PredictionError, match="standard errors"):
        montecarlo.Prediction(7, 0.008, 0.008, 0.007, *errors)


def test_bad_pool_or_ring_fails():
    with pytest.raises(MonteCarloError, match="lag"):
        montecarlo.ring_covariance(POOL, LAGS[:2], 7)
    with pytest.raises(MonteCarloError, match="shape"):
        montecarlo.ring_covariance(POOL[:5, :5], LAGS, 7)
    broken = POOL.copy()
    broken[3, 4] = np.nan
    with pytest.raises(MonteCarloError, match="non-finite"):
        montecarlo.ring_covariance(broken, LAGS, 7)
    with pytest.raises(MonteCarloError, match="no interior"):
        montecarlo.ring_covariance(POOL, LAGS, 3)

    # The prediction takes the 13-stage pool only, and a positive nominal period
    stats = montecarlo.summarise(synthetic_pool(samples=6))
    with pytest.raises(MonteCarloError, match="nominal"):
        montecarlo.predict(stats, 7, 0.0)
    stats.stage_cov = stats.stage_cov[:12, :12]
    with pytest.raises(MonteCarloError, match="13-stage pool"):
        montecarlo.predict(stats, 7, 350e-12)


@pytest.mark.parametrize("direct, predicted, passed", [
    (0.80, 1.0499, True), (0.80, 1.0501, False),      # predicted above direct
    (0.80, 0.5501, True), (0.80, 0.5499, False),      # predicted below direct
    (1.20, 1.20, True),
])
def test_limit_just_past_both_ways(direct, predicted, passed):
    difference, verdict = prediction.judge(direct, predicted)
    assert verdict is passed
    assert difference == pytest.approx(predicted - direct)

    # The record written by make mc judges the same way
    item = montecarlo.Prediction(7, direct / 100, predicted / 100, 0.5 * predicted / 100, 0.0006, 0.0004, 0.0002)
    assert item.passed is passed and item.limit_pp == 0.25


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "0.8"])
def test_non_finite_figure_fails(value):
    with pytest.raises(prediction.PredictionError):
        prediction.judge(value, 0.8)
    with pytest.raises(prediction.PredictionError):
        prediction.judge(0.8, value)


# Check of the committed files against the registry and the unmet list

def rows(first=0.10, second=-0.05):
    errors = {"direct_standard_error_pp": 0.06, "predicted_standard_error_pp": 0.04,
              "independent_standard_error_pp": 0.02}
    return [{"length": 7, "direct_pct": 0.87, "predicted_pct": 0.87 + first, "independent_pct": 0.8,
             "difference_pp": first, "limit_pp": 0.25, "passed": abs(first) <= 0.25, **errors},
            {"length": 19, "direct_pct": 0.50, "predicted_pct": 0.50 + second, "independent_pct": 0.45,
             "difference_pp": second, "limit_pp": 0.25, "passed": abs(second) <= 0.25, **errors}]


def entries(*keys):
    return tuple(registry.Entry(key, "made-up built prediction") for key in keys)


def test_passing_prediction_needs_its_entry_and_no_row():
    key = "opvar:ring:sky130/nand/prediction"
    lines, problems = prediction.verdict("sky130", "nand", rows(), [], entries(key))
    assert problems == [] and "passes" in lines[-1]
    assert "direct 0.8700 % +- 0.0600 pp, predicted 0.9700 % +- 0.0400 pp" in lines[0]
    assert "(0.8000 % +- 0.0200 pp independent)" in lines[0]

    # Without a registry entry, or with a row on the list, it fails
    _, problems = prediction.verdict("sky130", "nand", rows(), [], entries())
    assert "not in opvar/checks/registry.py" in problems[0]
    row = pending.Row(key, "not built yet", 5)
    _, problems = prediction.verdict("sky130", "nand", rows(), [row], entries(key))
    assert "stands on the unmet list" in problems[0]


def test_missed_prediction_stands_on_the_list_with_its_error():
    key = "opvar:ring:ihp/nand/prediction"
    missed = rows(second=-0.2513)
    text = "pool prediction misses at N = 19: -0.251 pp against the 0.25 pp limit"
    assert prediction.figure(missed[1]) == "N = 19: -0.251 pp"
    lines, problems = prediction.verdict("ihp", "nand", missed, [pending.Row(key, text, 9)], entries())
    assert problems == [] and "MISS" in lines[1] and "misses" in lines[-1]

    # No row, a row without the figure, or a registry entry fail
    _, problems = prediction.verdict("ihp", "nand", missed, [], entries())
    assert "has no row" in problems[0]
    _, problems = prediction.verdict("ihp", "nand", missed, [pending.Row(key, "not built yet", 9)], entries())
    assert "does not quote" in problems[0]
    _, problems = prediction.verdict("ihp", "nand", missed, [pending.Row(key, text, 9)], entries(key))
    assert "lists it as built" in problems[0]



PREDICTION_FIGURES = ["N = 7: +0.301 pp", "N = 19: -0.251 pp"]
EXTRA_PREDICTION_FIGURE = "N = 13: +0.260 pp"


@pytest.mark.parametrize("quoted, missing, stale", [
    (PREDICTION_FIGURES, [], []),
    (PREDICTION_FIGURES[::-1], [], []),
    (PREDICTION_FIGURES + [EXTRA_PREDICTION_FIGURE], [], [EXTRA_PREDICTION_FIGURE]),
    (PREDICTION_FIGURES[:1], PREDICTION_FIGURES[1:], []),
    ([PREDICTION_FIGURES[0], changed(PREDICTION_FIGURES[1])], PREDICTION_FIGURES[1:],
     [changed(PREDICTION_FIGURES[1])]),
    (PREDICTION_FIGURES + PREDICTION_FIGURES[1:], [], PREDICTION_FIGURES[1:]),
], ids=["exact", "another order", "one too many", "one too few", "last digit changed", "repeated"])
@pytest.mark.parametrize("layout", ["list", "free text"])
def test_row_figures_must_equal_the_printed_set(quoted, missing, stale, layout):
    key = "opvar:ring:ihp/nand/prediction"
    missed = rows(first=0.3012, second=-0.2513)
    assert [prediction.figure(row) for row in missed] == PREDICTION_FIGURES
    if layout == "list":
        reason = "; ".join(quoted)
    else:
        reason = ("unmet; pool prediction with covariance against direct MC at N = 7 and 19, within 0.25 pp "
                  "(make mc-check): " + " against 0.87 % direct, ".join(quoted)
                  + "; about 0.07 pp from noise alone, the 0.05 limit (design review finding 27)")
    print(f"{layout}: {reason}")
    _, problems = prediction.verdict("ihp", "nand", missed, [pending.Row(key, reason, 9)], entries())
    print(problems)
    assert_row_problems(problems, f"{key}: the unmet row (line 9)", missing, stale)


def test_row_of_a_prediction_that_now_passes_at_one_length_fails():
    key = "opvar:ring:ihp/nand/prediction"
    reason = "pool prediction misses: " + ", ".join(PREDICTION_FIGURES)
    _, problems = prediction.verdict("ihp", "nand", rows(first=0.10, second=-0.2513), [pending.Row(key, reason, 9)],
                                     entries())
    assert problems == [f"{key}: the unmet row (line 9) quotes N = 7: +0.301 pp, which this run does not print"]


@pytest.mark.parametrize("quoted", ["N = 19: -0.25 pp", "N=19: -0.251 pp", "N = 19: -0.2513 pp"])
def test_prediction_figure_in_another_form_fails(quoted):
    key = "opvar:ring:ihp/nand/prediction"
    reason = f"pool prediction misses: {PREDICTION_FIGURES[1]}, {quoted}"
    _, problems = prediction.verdict("ihp", "nand", rows(second=-0.2513), [pending.Row(key, reason, 9)], entries())
    print(problems)
    assert len(problems) == 1 and f"quotes {quoted}, which is not in the printed form" in problems[0]


@pytest.mark.parametrize("length, difference", [(7, 0.3012), (19, -0.2513), (59, -0.0001), (13, 1.0)])
def test_prediction_figure_reads_back_as_itself(length, difference):
    text = prediction.FIGURE.format(length=length, difference=difference)
    assert prediction.FIGURE.format(**prediction.FIGURE.parse(text)) == text

def test_prediction_file_that_disagrees_or_lacks_a_length_fails():
    key = "opvar:ring:sky130/inv/prediction"
    wrong = rows()
    wrong[0]["passed"] = False
    _, problems = prediction.verdict("sky130", "inv", wrong, [], entries(key))
    assert any("its figures give" in problem for problem in problems)
    _, problems = prediction.verdict("sky130", "inv", rows()[:1], [], entries(key))
    assert "expected N = [7, 19]" in problems[0]


def test_prediction_file_round_trip_and_garbled(tmp_path):
    items = [montecarlo.Prediction(7, 0.0087, 0.0089, 0.0080, 0.0006, 0.0004, 0.0002),
             montecarlo.Prediction(19, 0.0050, 0.0080, 0.0045, 0.0003, 0.0002, 0.0001)]
    path = tmp_path / "sky130" / "prediction_inv.csv"
    montecarlo.write_prediction(items, path, montecarlo.banner("sky130", "inv"))
    back = montecarlo.read_prediction(path)
    assert [row["length"] for row in back] == [7, 19]
    assert [row["passed"] for row in back] == [True, False]
    assert back[1]["difference_pp"] == pytest.approx(0.30)

    assert [row["predicted_standard_error_pp"] for row in back] == [0.04, 0.02]

    # A garbled verdict, a garbled number or a repeated length fails
    text = path.read_text()
    for old, new in (("yes", "maybe"), ("0.8700", "0.87.0"), ("19,", "7,")):
        path.write_text(text.replace(old, new, 1) if old != "19," else text.replace("\n19,", "\n7,"))
        with pytest.raises(MonteCarloError):
            montecarlo.read_prediction(path)

    # A standard error that is garbled, negative, not finite or missing fails
    for old, new in ((",0.0400,", ",0.04x0,"), (",0.0400,", ",-0.0400,"), (",0.0400,", ",nan,"),
                     ("predicted_standard_error_pp,", ""), (",0.0400,", ",")):
        assert old in text
        path.write_text(text.replace(old, new, 1))
        print(f"{old!r} made {new!r}")
        with pytest.raises(MonteCarloError):
            montecarlo.read_prediction(path)
    path.unlink()
    with pytest.raises(MonteCarloError, match="no such file"):
        montecarlo.read_prediction(path)


def test_main_fails_on_a_missing_prediction_file(tmp_path, capsys):
    code = prediction.main(["--kits", "sky130", "--stages", "inv", "--results", str(tmp_path),
                            "--pending", str(ROOT / "signoff" / "pending")])
    assert code == 1
    assert "FAIL ring prediction" in capsys.readouterr().err


def test_committed_predictions_agree_with_the_list():
    print("committed predictions of inv and nand on both kits against the registry and signoff/pending")
    assert prediction.main(["--kits", "sky130", "ihp", "--stages", "inv", "nand"]) == 0
