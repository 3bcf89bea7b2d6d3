# Unmet-list figure tests

import math

import pytest

from opvar.checks import figures
from opvar.checks.figures import Figure, FigureError

DELAY = Figure("N={length} stage {position} {edge} {error:+.2f} ps", edge=("rise", "fall"))
SPREAD = Figure("spread {spread:.3f} pp")


# Helpers shared by the row tests of the three checks

def changed(figure):
    """The figure with its last digit one higher."""
    index = max(position for position, char in enumerate(figure) if char.isdigit())
    return figure[:index] + str((int(figure[index]) + 1) % 10) + figure[index + 1:]


def assert_row_problems(problems, start, missing, stale):
    """One problem that starts as given and names exactly the missing and the stale figures, or none."""
    if not missing and not stale:
        assert problems == []
        return
    assert len(problems) == 1 and problems[0].startswith(start)
    assert (f"does not quote the printed {'; '.join(missing)}" in problems[0]) is bool(missing)
    assert (f"quotes {'; '.join(stale)}, which this run does not print" in problems[0]) is bool(stale)


@pytest.mark.parametrize("template, words", [
    ("N={length:d} pp", {}),
    ("N={length:5} pp", {}),
    ("error {error:+} pp", {}),
    ("error {error:.2e} pp", {}),
    ("error {error!r} pp", {}),
    ("error {error} and {error} pp", {}),
    ("error {error:+.2f} pp", {"edge": ("rise", "fall")}),
])
def test_unsupported_format_fails(template, words):
    with pytest.raises(FigureError):
        Figure(template, **words)


@pytest.mark.parametrize("values", [
    {"length": 7, "position": 0, "edge": "high", "error": 1.0},
    {"length": 7, "position": 0, "edge": "rise", "error": math.nan},
    {"length": 7, "position": 0, "edge": "rise", "error": math.inf},
    {"length": 7.5, "position": 0, "edge": "rise", "error": 1.0},
])
def test_figure_outside_its_form_is_not_printed(values):
    with pytest.raises(FigureError):
        DELAY.format(**values)


@pytest.mark.parametrize("values", [
    {"length": 7, "position": 0, "edge": "rise", "error": 2.0449},
    {"length": 19, "position": 12, "edge": "fall", "error": -0.001},
    {"length": 59, "position": 1, "edge": "fall", "error": 1234.5},
])
def test_printed_figure_reads_back_as_itself(values):
    text = DELAY.format(**values)
    parsed = DELAY.parse(text)
    print(f"{text} -> {parsed}")
    assert DELAY.format(**parsed) == text
    assert figures.quoted(f"unmet; {text}; more text", [DELAY]) == ([text], [])


def test_text_that_is_not_a_figure_fails_to_parse():
    with pytest.raises(FigureError):
        DELAY.parse("N=7 stage 0 rise +2.0 ps")


@pytest.mark.parametrize("text, found, garbled", [
    ("the 0.05 limit, about 0.07 pp from noise alone, design review finding 27", [], []),
    ("N=7 stage 0 rise +2.04 ps and N=7 stage 1 fall -3.04 ps", ["N=7 stage 0 rise +2.04 ps",
                                                                 "N=7 stage 1 fall -3.04 ps"], []),
    ("(N=7 stage 0 rise +2.04 ps).", ["N=7 stage 0 rise +2.04 ps"], []),
    ("XN=7 stage 0 rise +2.04 ps", [], []),
    ("N=7 stage 0 rise +2.04 psi", [], []),
    ("N=7 stage 0 rise +2.04 ps.5", [], []),
    ("N=7 stage 0 rise +2.0 ps", [], ["N=7 stage 0 rise +2.0 ps"]),
    ("n = 7 stage 0 rising 2.04 PS", [], ["n = 7 stage 0 rising 2.04 PS"]),
    ("spread 0.100 pp, spread 0.1 pp", ["spread 0.100 pp"], ["spread 0.1 pp"]),
])
def test_quoted_figures_and_garbled_pieces(text, found, garbled):
    assert figures.quoted(text, [DELAY, SPREAD]) == (found, garbled)


def test_repeats_count():
    missing, stale, garbled = figures.differences(["spread 0.100 pp", "spread 0.100 pp"], "spread 0.100 pp",
                                                  [SPREAD])
    assert (missing, stale, garbled) == (["spread 0.100 pp"], [], [])
    missing, stale, garbled = figures.differences(["spread 0.100 pp"], "spread 0.100 pp; spread 0.100 pp",
                                                  [SPREAD])
    assert (missing, stale, garbled) == ([], ["spread 0.100 pp"], [])


def test_mismatch_names_each_kind_of_difference():
    text = "spread 0.101 pp, spread 0.1 pp"
    assert figures.mismatch(["spread 0.100 pp"], text, [SPREAD]) == (
        "does not quote the printed spread 0.100 pp, and quotes spread 0.101 pp, which this run does not print, "
        "and quotes spread 0.1 pp, which is not in the printed form")
    assert figures.mismatch(["spread 0.100 pp"], "spread 0.100 pp", [SPREAD]) == ""


def test_reading_with_no_forms_fails():
    with pytest.raises(FigureError):
        figures.quoted("spread 0.100 pp", [])
