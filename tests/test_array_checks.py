# Array check tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

from opvar import arrays, decompose
from opvar.checks import arrays as checks
from opvar.checks import pending
from opvar.checks.arrays import ArrayCheckError, Flatness, Recovery, Scaling

from test_decompose import patched_module
from test_figures import assert_row_problems, changed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "arrays"
CONFIG = CASES / "array.toml"
MISSES = CASES / "misses.toml"
LENGTHS = (7, 13, 19, 29, 59)
SLOPE_ERROR = 0.024


def recovery(planted, corrected, term="det", plain=None):
    return Recovery("sky130", "inv", "paper", 7, term, planted, corrected if plain is None else plain, corrected)


def power(exponent, scale=1.0):
    return tuple(scale * length**exponent for length in LENGTHS)


def main(*options):
    return checks.main(["--kit", "sky130", "--stages", "inv", *map(str, options)])


def write_list(path, rows):
    path.write_text("\n".join([pending.HEADER] + [f"{key}  {reason}" for key, reason in rows]) + "\n")
    return path


# Recovery

@pytest.mark.parametrize("corrected, passed", [
    (1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True), (1.0, True)])
def test_recovery_limit(corrected, passed):
    item = recovery(1.0, corrected)
    assert item.error_pp == pytest.approx(corrected - 1.0, abs=1e-12)
    assert item.passed is passed
    assert ("MISS" in item.line()) is not passed
    assert item.figure == f"N=7 det {corrected - 1.0:+.3f} pp"


def test_recovery_plain_error_is_reported_apart():
    item = recovery(1.0, 1.05, plain=1.3)
    assert item.passed
    assert item.plain_error_pp == pytest.approx(0.3, abs=1e-12)


def test_recovery_of_a_clipped_term_says_so():
    item = recovery(0.15, 0.0, term="sys")
    assert not item.passed
    assert item.figure == "N=7 sys -0.150 pp"
    assert "clipped" not in item.line()
    clipped = Recovery("sky130", "inv", "paper", 7, "sys", 0.15, 0.2, 0.0, clipped=True)
    assert "clipped at zero" in clipped.line()


@pytest.mark.parametrize("planted, plain, corrected, term", [
    (math.nan, 1.0, 1.0, "det"), (1.0, math.inf, 1.0, "det"), (1.0, 1.0, -math.inf, "det"),
    (1.0, 1.0, None, "det"), (True, 1.0, 1.0, "det"), (1.0, 1.0, "1.0", "det"), (1.0, 1.0, 1.0, "d2d")])
def test_recovery_with_garbled_figures_fails(planted, plain, corrected, term):
    with pytest.raises(ArrayCheckError):
        Recovery("sky130", "inv", "paper", 7, term, planted, plain, corrected)


# Stage scaling

@pytest.mark.parametrize("difference, passed", [(0.0501, False), (0.0499, True), (-0.0501, False), (-0.0499, True)])
def test_scaling_limit(difference, passed):
    item = Scaling("sky130", "inv", "paper", LENGTHS, power(-0.5, 0.8), power(-0.5 + difference, 1.3), power(-0.5),
                   SLOPE_ERROR)
    assert item.planted_slope == pytest.approx(-0.5, abs=1e-12)
    assert item.error == pytest.approx(difference, abs=1e-12)
    assert item.passed is passed
    assert ("MISS" in item.line()) is not passed


@pytest.mark.parametrize("difference, passed", [(0.0501, False), (0.0499, True), (-0.0501, False), (-0.0499, True)])
def test_scaling_limit_against_the_ring_prediction(difference, passed):
    planted = power(-0.5 + difference, 0.8)
    item = Scaling("sky130", "inv", "paper", LENGTHS, planted, planted, power(-0.5, 1.2), SLOPE_ERROR)
    assert item.error == pytest.approx(0.0, abs=1e-12)
    assert item.composition_error == pytest.approx(difference, abs=1e-12)
    assert item.passed is passed
    assert ("planted slope" in item.figure) is not passed
    assert ("MISS" in item.line()) is not passed


@pytest.mark.parametrize("difference, passed", [(0.0501, False), (0.0499, True), (-0.0501, False), (-0.0499, True)])
@pytest.mark.parametrize("error", [0.0, 0.024, 5.0])
def test_scaling_standard_error_is_printed_and_no_gate(difference, passed, error):
    planted = power(-0.5 + difference, 0.8)
    item = Scaling("sky130", "inv", "paper", LENGTHS, planted, planted, power(-0.5, 1.2), error)
    print(item.line())
    assert item.passed is passed
    assert f"(planted minus predicted {difference:+.4f} +- {error:.4f})" in item.line()
    assert "+-" not in item.figure


@pytest.mark.parametrize("error", [math.nan, math.inf, -0.001, None, "0.02", True])
def test_scaling_with_a_garbled_standard_error_fails(error):
    with pytest.raises(ArrayCheckError):
        Scaling("sky130", "inv", "paper", LENGTHS, power(-0.5), power(-0.5), power(-0.5), error)


def test_log_slope_of_a_power_law():
    assert checks.log_slope(LENGTHS, power(-0.5, 2.0)) == pytest.approx(-0.5, abs=1e-12)
    assert checks.log_slope([7, 59], [1.32, 0.53]) == pytest.approx(math.log(0.53 / 1.32) / math.log(59 / 7),
                                                                     rel=1e-12)


def test_log_slope_does_not_depend_on_order():
    lengths = [7, 13, 19, 29, 59]
    sigmas = [1.32, 0.96, 0.83, 0.69, 0.53]
    forward = checks.log_slope(lengths, sigmas)
    assert checks.log_slope(lengths[::-1], sigmas[::-1]) == pytest.approx(forward, rel=1e-12)
    order = [2, 4, 0, 3, 1]
    assert checks.log_slope([lengths[i] for i in order], [sigmas[i] for i in order]) == pytest.approx(forward,
                                                                                                      rel=1e-12)


@pytest.mark.parametrize("lengths, sigmas", [
    ([7, 13], [1.0, math.nan]), ([7, 13], [1.0, math.inf]), ([7, math.nan], [1.0, 0.9]),
    ([7], [1.0]), ([], []), ([7, 7], [1.0, 0.9]), ([7, 13], [1.0]), ([7, 13], [1.0, 0.0]),
    ([7, 13], [1.0, -0.9]), ([0, 13], [1.0, 0.9]), ([-7, 13], [1.0, 0.9]), ([7, 13], [1.0, "0.9"]),
    ([7, 13], [True, 0.9])])
def test_log_slope_with_garbled_inputs_fails(lengths, sigmas):
    with pytest.raises(decompose.DecompositionError):
        checks.log_slope(lengths, sigmas)


def test_scaling_with_a_zero_sigma_fails():
    for values in ((power(-0.5), (1.0, 0.8, 0.0, 0.5, 0.4), power(-0.5)),
                   (power(-0.5), power(-0.5), (1.0, 0.8, 0.7, math.nan, 0.4))):
        item = Scaling("sky130", "inv", "paper", LENGTHS, *values, SLOPE_ERROR)
        with pytest.raises(decompose.DecompositionError):
            item.passed


# Flatness

@pytest.mark.parametrize("values", [(0.6, 0.55, 0.7), (0.7, 0.55, 0.6), (0.55, 0.7, 0.6)])
def test_spread_does_not_depend_on_order(values):
    assert checks.spread(values) == pytest.approx(0.15, abs=1e-12)
    assert checks.spread(values[::-1]) == pytest.approx(0.15, abs=1e-12)


@pytest.mark.parametrize("values", [(0.6,), (), (0.6, math.nan), (math.nan, 0.6), (0.6, math.inf), (0.6, None),
                                    (0.6, False)])
def test_spread_with_garbled_inputs_fails(values):
    with pytest.raises(decompose.DecompositionError):
        checks.spread(values)


def flat(corrected_spread, plain_spread, reverse=False):
    corrected = (0.6, 0.6 + corrected_spread / 2, 0.6 + corrected_spread, 0.6, 0.6)
    plain = (0.7 + plain_spread, 0.7, 0.7, 0.7 + plain_spread / 3, 0.7)
    if reverse:
        corrected, plain = corrected[::-1], plain[::-1]
    return Flatness("sky130", "inv", LENGTHS, plain, corrected)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("corrected_spread, plain_spread, passed, figure", [
    (0.0999, 0.1001, True, ""),
    (0.1001, 0.1001, False, "corrected spread 0.100 pp"),
    (0.0999, 0.0999, False, "plain spread 0.100 pp"),
    (0.1001, 0.0999, False, "corrected spread 0.100 pp, plain spread 0.100 pp"),
    (0.0, 0.5, True, ""),
])
def test_flatness_limits(corrected_spread, plain_spread, passed, figure, reverse):
    item = flat(corrected_spread, plain_spread, reverse)
    assert item.corrected_spread == pytest.approx(corrected_spread, abs=1e-12)
    assert item.plain_spread == pytest.approx(plain_spread, abs=1e-12)
    assert item.passed is passed
    assert item.figure == figure
    assert ("MISS" in item.line()) is not passed


def test_flatness_with_a_garbled_figure_fails():
    item = Flatness("sky130", "inv", LENGTHS, (0.8, 0.7, 0.7, 0.7, 0.7), (0.6, math.nan, 0.6, 0.6, 0.6))
    with pytest.raises(decompose.DecompositionError):
        item.passed


# Unmet list rows

RECOVERY_KEY = "opvar:recovery:sky130/inv/paper"
SCOPES = ["opvar:recovery:sky130/inv", "opvar:scaling:sky130/inv", "opvar:flatness:sky130/inv"]


def test_expected_rows_hold_every_miss_and_no_pass():
    items = [recovery(1.0, 1.2), recovery(1.0, 1.05, term="sys"), recovery(0.5, 0.3, term="rand")]
    scalings = [Scaling("sky130", "inv", "stress", LENGTHS, power(-0.5), power(-0.6), power(-0.5), SLOPE_ERROR)]
    flatnesses = [flat(0.2, 0.3)]
    rows = checks.expected_rows(items, scalings, flatnesses)
    assert rows == {RECOVERY_KEY: ["N=7 det +0.200 pp", "N=7 rand -0.200 pp"],
                    "opvar:scaling:sky130/inv/stress": ["slope -0.600 against planted -0.500 (-0.100)"],
                    "opvar:flatness:sky130/inv": ["corrected spread 0.200 pp"]}
    assert checks.expected_rows([recovery(1.0, 1.05)], [], [flat(0.05, 0.3)]) == {}


def test_row_problems():
    expected = {RECOVERY_KEY: ["N=7 det +0.200 pp"]}

    # Check a row quoting the figure, and one whose key differs only in case
    assert checks.row_problems(expected, {RECOVERY_KEY: "too noisy; N=7 det +0.200 pp"}, SCOPES) == []
    assert checks.row_problems(expected, {"OPVAR:Recovery:SKY130/INV/Paper": "N=7 det +0.200 pp"}, SCOPES) == []

    # Check a miss without a row, and a row without the figure
    problems = checks.row_problems(expected, {}, SCOPES)
    assert len(problems) == 1 and RECOVERY_KEY in problems[0] and "no row" in problems[0]
    problems = checks.row_problems(expected, {RECOVERY_KEY: "too noisy; N=7 det +0.199 pp"}, SCOPES)
    assert len(problems) == 1 and "N=7 det +0.200 pp" in problems[0]

    # Check a stale row inside a judged scope and one outside every scope
    stale = {RECOVERY_KEY: "N=7 det +0.200 pp", "opvar:recovery:sky130/inv/stress": "N=7 rand +0.300 pp"}
    problems = checks.row_problems(expected, stale, SCOPES)
    assert len(problems) == 1 and "opvar:recovery:sky130/inv/stress" in problems[0]
    outside = {RECOVERY_KEY: "N=7 det +0.200 pp", "opvar:recovery:sky130/nand/stress": "N=7 rand +0.300 pp",
               "opvar:recovery:ihp/inv/stress": "N=7 rand +0.300 pp", "opvar:nldm:sky130/nor3_1": "not built yet"}
    assert checks.row_problems(expected, outside, SCOPES) == []

    # Check a stage whose name only starts with a judged stage is outside the scope
    other = {RECOVERY_KEY: "N=7 det +0.200 pp", "opvar:recovery:sky130/invx/stress": "N=7 rand +0.300 pp"}
    assert checks.row_problems(expected, other, SCOPES) == []


def test_figures_exactly_at_their_limits_pass():
    assert recovery(1.0, 1.1).passed and recovery(1.1, 1.0).passed
    assert not recovery(1.0, 1.1001).passed
    assert Scaling("sky130", "inv", "stress", LENGTHS, power(-0.5), power(-0.55), power(-0.45), SLOPE_ERROR).passed
    assert flat(0.1, 0.3).corrected_passed


def test_row_problems_name_every_absent_figure():
    expected = {RECOVERY_KEY: ["N=7 det +0.200 pp", "N=13 det +0.150 pp"]}
    problems = checks.row_problems(expected, {RECOVERY_KEY: "N=13 det +0.150 pp"}, SCOPES)
    assert len(problems) == 1 and "N=7 det +0.200 pp" in problems[0] and "N=13" not in problems[0]



def two_figure_misses():
    """Misses of each kind that print two figures, and a third figure of each kind that they do not print."""
    recoveries = [Recovery("sky130", "inv", "flatness", 7, "det", 1.0, 0.9, 0.899),
                  Recovery("sky130", "inv", "flatness", 13, "sys", 0.15, 0.0, 0.0, clipped=True)]
    scalings = [Scaling("sky130", "inv", "paper", LENGTHS, power(-0.558), power(-0.658), power(-0.506), SLOPE_ERROR)]
    flatnesses = [flat(0.12, 0.095)]
    extra = {"opvar:recovery:sky130/inv/flatness": "N=19 det +0.120 pp",
             "opvar:scaling:sky130/inv/paper": "slope -0.600 against planted -0.500 (-0.100)",
             "opvar:flatness:sky130/inv": "corrected spread 0.110 pp"}
    return checks.expected_rows(recoveries, scalings, flatnesses), extra


FREE_TEXT = ("unmet on a self-made case; the random term is 3% at N = 7 and misses the 0.1 pp limit "
             "(corrected minus planted sigma, make arrays-check): {figures}; one lot moves by about 0.07 pp from "
             "noise alone, past the 0.05 limit, and the covariance beyond lag 2 sums to -1.6 ps2 "
             "(design review finding 27)")


@pytest.mark.parametrize("key", ["opvar:recovery:sky130/inv/flatness", "opvar:scaling:sky130/inv/paper",
                                 "opvar:flatness:sky130/inv"])
@pytest.mark.parametrize("variant", ["exact", "another order", "one too many", "one too few", "last digit changed",
                                     "repeated"])
@pytest.mark.parametrize("layout", ["list", "free text"])
def test_row_figures_must_equal_the_printed_set(key, variant, layout):
    expected, extra = two_figure_misses()
    printed = expected[key]
    assert len(printed) == 2
    quoted, missing, stale = {
        "exact": (printed, [], []),
        "another order": (printed[::-1], [], []),
        "one too many": (printed + [extra[key]], [], [extra[key]]),
        "one too few": (printed[:1], printed[1:], []),
        "last digit changed": ([printed[0], changed(printed[1])], printed[1:], [changed(printed[1])]),
        "repeated": (printed + printed[:1], [], printed[:1]),
    }[variant]
    if layout == "list":
        reason = "; ".join(quoted)
    else:
        reason = FREE_TEXT.format(figures=" (corrected variance clipped at zero), then ".join(quoted))
    print(f"{key} {variant}, {layout}: {reason}")

    # Give every other key its exact figures, so only this row can fail
    listed = {other: "; ".join(figures) for other, figures in expected.items()}
    listed[key] = reason
    problems = checks.row_problems(expected, listed, SCOPES)
    print(problems)
    assert_row_problems(problems, key, missing, stale)


def test_two_figure_misses_print_each_form():
    expected, _ = two_figure_misses()
    assert expected == {
        "opvar:recovery:sky130/inv/flatness": ["N=7 det -0.101 pp", "N=13 sys -0.150 pp"],
        "opvar:scaling:sky130/inv/paper": ["slope -0.658 against planted -0.558 (-0.100)",
                                           "planted slope -0.558 against predicted -0.506 (-0.052)"],
        "opvar:flatness:sky130/inv": ["corrected spread 0.120 pp", "plain spread 0.095 pp"]}


@pytest.mark.parametrize("key, quoted", [
    ("opvar:recovery:sky130/inv/flatness", "N=13 sys -0.15 pp"),
    ("opvar:recovery:sky130/inv/flatness", "N = 13 sys -0.150 pp"),
    ("opvar:scaling:sky130/inv/paper", "planted slope -0.558 against predicted -0.506 (-0.0520)"),
    ("opvar:flatness:sky130/inv", "plain spread 0.0950 pp"),
])
def test_figure_in_another_form_fails(key, quoted):
    expected, _ = two_figure_misses()
    listed = {other: "; ".join(figures) for other, figures in expected.items()}
    listed[key] += "; " + quoted
    problems = checks.row_problems(expected, listed, SCOPES)
    print(problems)
    assert len(problems) == 1 and f"quotes {quoted}, which is not in the printed form" in problems[0]


def test_row_of_a_gone_scaling_figure_fails():
    # The composition still misses, the recovered slope is now within its limit
    item = Scaling("sky130", "inv", "paper", LENGTHS, power(-0.558), power(-0.6), power(-0.506), SLOPE_ERROR)
    expected = checks.expected_rows([], [item], [])
    key = "opvar:scaling:sky130/inv/paper"
    reason = FREE_TEXT.format(figures="slope -0.658 against planted -0.558 (-0.100), " + item.figure)
    problems = checks.row_problems(expected, {key: reason}, SCOPES)
    assert problems == [f"{key}: the unmet row quotes slope -0.658 against planted -0.558 (-0.100), "
                        f"which this run does not print"]


@pytest.mark.parametrize("form, values", [
    (checks.RECOVERY_FIGURE, {"length": 59, "term": "rand", "error": -0.0004}),
    (checks.RECOVERY_FIGURE, {"length": 7, "term": "det", "error": 12.3456}),
    (checks.RECOVERED_SLOPE_FIGURE, {"recovered": -0.658, "planted": -0.558, "error": -0.1}),
    (checks.PREDICTED_SLOPE_FIGURE, {"planted": -0.558, "predicted": -0.506, "error": -0.052}),
    (checks.CORRECTED_SPREAD_FIGURE, {"spread": 0.1001}),
    (checks.PLAIN_SPREAD_FIGURE, {"spread": 0.0}),
])
def test_array_figures_read_back_as_themselves(form, values):
    text = form.format(**values)
    assert form.format(**form.parse(text)) == text

# Judging arrays

@pytest.fixture(scope="module")
def committed():
    return arrays.read_config()


@pytest.mark.parametrize("fault", ["eq1_bare_sum", "eq3_plain_subtraction"])
def test_faults_miss_on_the_stress_case(tmp_path, monkeypatch, committed, fault):
    geometry, cases = committed
    clean = arrays.run("sky130", "inv", ["stress"], [7], geometry, cases)
    assert all(item.passed for item in checks.judge(clean, geometry)[0])

    # Check the faulty decomposer misses the random term by more than the limit
    monkeypatch.setattr(decompose, "decompose", patched_module(tmp_path, monkeypatch, fault).decompose)
    faulty = arrays.run("sky130", "inv", ["stress"], [7], geometry, cases)
    rand = next(item for item in checks.judge(faulty, geometry)[0] if item.term == "rand")
    assert rand.error_pp > 0.1


def test_judge_of_part_of_the_lengths_has_no_scaling(committed):
    geometry, cases = committed
    outcome = arrays.run("sky130", "inv", ["stress", "flatness"], [7, 59], geometry, cases)
    recoveries, scalings, flatnesses = checks.judge(outcome, geometry)
    assert len(recoveries) == 2 * 2 * 3
    assert scalings == [] and flatnesses == []


# Command line

def test_clean_stress_case_passes():
    result = subprocess.run([sys.executable, "-m", "opvar.checks.arrays", "--kit", "sky130", "--stages", "inv",
                             "--cases", "stress", "--lengths", "7"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "every selected item passes" in result.stdout
    assert "MISS" not in result.stdout


@pytest.mark.parametrize("options", [
    ["--results", "{tmp}/none"],
    ["--config", "{tmp}/garbled.toml"],
    ["--config", "{tmp}/none.toml"],
    ["--cases", "nocase"],
    ["--cases", "stress", "nocase"],
    ["--lengths", 8],
    ["--kit", "nokit"],
    ["--config", CONFIG, "--pending", "{tmp}/pending", "--cases", "paper", "stress"],
    ["--config", CONFIG, "--pending", "{tmp}/pending", "--lengths", 7],
    ["--config", CONFIG, "--pending", "{tmp}/none"],
    ["--config", CONFIG, "--pending", "{tmp}/garbled_pending"],
])
def test_command_fails_to_run(tmp_path, capsys, options):
    (tmp_path / "garbled.toml").write_text("[array\ncolumns = 7\n")
    write_list(tmp_path / "pending", [])
    (tmp_path / "garbled_pending").write_text("opvar:recovery:sky130/inv/paper\n")
    argv = ["--kit", "sky130", "--stages", "inv"] + [str(option).format(tmp=tmp_path) for option in options]
    assert checks.main(argv) == 2
    assert "FAILED to run" in capsys.readouterr().err


def test_command_fails_to_run_on_a_config_that_is_not_text(tmp_path, capsys):
    path = tmp_path / "array.toml"
    path.write_bytes(CONFIG.read_bytes().replace(b"columns = 7", b"columns = \xff\xfe"))
    assert main("--config", path) == 2
    assert "FAILED to run" in capsys.readouterr().err


def test_clean_config_with_an_empty_list_passes(tmp_path, capsys):
    path = write_list(tmp_path / "pending", [])
    code = main("--config", CONFIG, "--pending", path)
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert "every item passes" in captured.out


def test_fault_misses_without_a_list(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(decompose, "decompose",
                        patched_module(tmp_path, monkeypatch, "eq3_plain_subtraction").decompose)
    assert main("--cases", "stress", "--lengths", 7) == 1
    captured = capsys.readouterr()
    assert "the random sigma of sky130 inv stress N=7 misses by" in captured.out
    assert "FAIL array checks of sky130" in captured.err


@pytest.fixture(scope="module")
def miss_rows():
    """Unmet rows of the misses configuration, worked out from its decomposition."""
    geometry, cases = arrays.read_config(MISSES)
    outcome = arrays.run("sky130", "inv", list(cases), list(geometry.lengths), geometry, cases)
    rows = checks.expected_rows(*checks.judge(outcome, geometry))

    # Check the worst flatness term is quoted as measured
    errors = {(term, length): 100 * (result.corrected[term] - array.planted[term])
              for (case, length), (array, result) in outcome.items() if case == "flatness" for term in checks.TERMS}
    term, length = max(errors, key=lambda key: abs(errors[key]))
    error = errors[(term, length)]
    print(f"misses case: flatness {term} at N={length} is off by {error:+.4f} pp")
    assert abs(error) > checks.RECOVERY_LIMIT_PP
    assert f"N={length} {term} {error:+.3f} pp" in rows["opvar:recovery:sky130/inv/flatness"]
    return rows


def test_misses_fail_without_a_list(capsys):
    assert main("--config", MISSES) == 1
    captured = capsys.readouterr()
    assert "the deterministic sigma of sky130 inv flatness N=7 misses by" in captured.out
    assert "FAIL array checks of sky130" in captured.err


def test_misses_only_in_the_flatness_case(miss_rows):
    assert sorted(miss_rows) == ["opvar:flatness:sky130/inv", "opvar:recovery:sky130/inv/flatness"]


def test_list_with_every_figure_passes(tmp_path, capsys, miss_rows):
    rows = [(key, "random term ten times the committed one; " + "; ".join(figures))
            for key, figures in miss_rows.items()]
    path = write_list(tmp_path / "pending", rows)
    code = main("--config", MISSES, "--pending", path)
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert "each on the unmet list with its figure" in captured.out


def variant_rows(miss_rows, variant):
    rows = {key: "; ".join(figures) for key, figures in miss_rows.items()}
    key = "opvar:recovery:sky130/inv/flatness"
    figure = miss_rows[key][-1]
    if variant == "row missing":
        del rows[key]
    elif variant == "figure missing":
        rows[key] = rows[key].replace(figure, "")
    elif variant == "figure changed":
        last = int(figure.split()[2][-1])
        rows[key] = rows[key].replace(figure, figure[:-4] + str((last + 1) % 10) + " pp")
    elif variant == "stale row":
        rows["opvar:recovery:sky130/inv/paper"] = "N=7 det +0.200 pp"
    elif variant == "stale scaling row":
        rows["opvar:scaling:sky130/inv/stress"] = "slope -0.600 against planted -0.500 (-0.100)"
    elif variant == "key in upper case":
        rows[key.upper()] = rows.pop(key)
    elif variant == "row of a stage not run":
        rows["opvar:recovery:sky130/nand/paper"] = "N=7 det +0.200 pp"
    elif variant == "row of another kit":
        rows["opvar:recovery:ihp/inv/paper"] = "N=7 det +0.200 pp"
    return list(rows.items())


@pytest.mark.parametrize("variant, code", [
    ("row missing", 1), ("figure missing", 1), ("figure changed", 1), ("stale row", 1), ("stale scaling row", 1),
    ("key in upper case", 0), ("row of a stage not run", 0), ("row of another kit", 0)])
def test_list_must_match_the_misses(tmp_path, capsys, miss_rows, variant, code):
    path = write_list(tmp_path / "pending", variant_rows(miss_rows, variant))
    result = main("--config", MISSES, "--pending", path)
    captured = capsys.readouterr()
    assert result == code, captured.err
    assert ("does not match the misses" in captured.err) is (code == 1)
