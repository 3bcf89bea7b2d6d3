# Covered review findings

import re
from pathlib import Path

import pytest

from opvar.checks import pending, registry, review

ROOT = Path(__file__).resolve().parents[1]

COVERED = (1, 3, 4, *range(6, 13), 15, 16, 17, 18, 19, 20, *range(22, 30), *range(32, 45), 48, *range(50, 70), *range(71, 77))
OPEN = (2, 5, 13, 14, 21, 30, 31, 45, 46, 47, 49, 70)

HEADER = """\
Design review
=============

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
"""


def row(number, covered_by, severity="low"):
    return (f"   * - {number}\n"
            f"     - A failing case that runs\n"
            f"       over two lines.\n"
            f"     - {severity}\n"
            f"     - The fix.\n"
            f"     - {covered_by}\n")


def table(*rows):
    return HEADER + "".join(rows) + "\nA closing paragraph.\n"


def states(text):
    return {finding.number: finding.covered for finding in review.parse(text)}


def row_problems(number, entries):
    _, problems = pending.parse(f"opvar:review:finding_{number}  not built yet; waits on the derates\n", entries)
    return problems


# Committed table
def test_committed_table_gives_the_covered_findings():
    findings = review.read()
    covered = tuple(finding.number for finding in findings if finding.covered)
    print("covered:", covered)
    print("open:", tuple(finding.number for finding in findings if not finding.covered))
    assert covered == COVERED
    assert registry.COVERED_FINDINGS == COVERED
    assert tuple(finding.number for finding in findings) == tuple(range(1, 77))

    # Every covered finding is a built part of the registry, and no open one is
    review_keys = {entry.key for entry in registry.BUILT if entry.key.startswith("opvar:review:")}
    assert review_keys == {f"opvar:review:finding_{number}" for number in COVERED}


@pytest.mark.parametrize("number", COVERED)
def test_row_of_a_covered_finding_fails_the_reader(number):
    problems = row_problems(number, registry.BUILT)
    print(number, problems)
    assert len(problems) == 1
    assert f"names a built part (opvar:review:finding_{number}:" in problems[0]


@pytest.mark.parametrize("number", OPEN)
def test_row_of_an_open_finding_passes_the_reader(number):
    assert row_problems(number, registry.BUILT) == []


def test_review_rows_of_the_unmet_list_match_the_table():
    rows, problems = pending.read(ROOT / "signoff" / "pending")
    assert problems == []
    listed = {row.key.lower() for row in rows if row.key.lower().startswith("opvar:review:")}
    findings = review.read()
    named = {finding.own_row for finding in findings if finding.names_own_row}
    print("rows on the list:", sorted(listed))

    # Each open finding that names its own row has it on the list
    assert named - listed == set()

    # Each row on the list stands for a finding of the table that names it
    numbers = {finding.number for finding in findings}
    for key in listed:
        assert key.startswith("opvar:review:finding_"), key
        assert int(key.rsplit("_", 1)[1]) in numbers, key
    assert listed - named == set()


# Classification
@pytest.mark.parametrize("covered_by", [
    "tests/test_decompose.py (test_bad_period_fails)",
    "the step-rule run ``make steps`` and its results/KIT/steps.csv",
    "``make\n       arrays-check``, whose slopes are listed",
    "signoff's faults check on sky130 (eq1_bare_sum)",
    "tests/sub/test_deep.py",
])
def test_named_test_makes_a_finding_built(covered_by):
    text = table(row(1, "opvar:review:finding_1"), row(2, covered_by), row(3, "opvar:derate:aocv (not built yet)"))
    print(repr(covered_by), states(text))
    assert states(text) == {1: False, 2: True, 3: False}

    # A row for the covered finding fails the reader, the open ones pass
    entries = registry.review_entries(number for number, covered in states(text).items() if covered)
    assert len(row_problems(2, entries)) == 1
    assert row_problems(1, entries) == [] and row_problems(3, entries) == []


@pytest.mark.parametrize("covered_by", [
    "opvar:sdf:rise_fall_check (not built yet)",
    "results/KIT/decomposition.md",
    "tests/ and the test file test_decompose.py",
    "tests/test_decompose.pyc",
    "the run make arrays",
    "``make``",
    "signoff's check",
])
def test_cell_without_test_run_or_check_is_open(covered_by):
    assert states(table(row(1, covered_by))) == {1: False}


@pytest.mark.parametrize("covered_by", [
    "tests/test_arrays.py (test_compose_windows_by_hand); the derates wait on opvar:review:finding_1",
    "opvar:review:finding_1, beside the derate rows, and ``make arrays``",
    "OPVAR:Review:Finding_1 and signoff's faults check",
])
def test_own_row_keeps_a_finding_open(covered_by):
    text = table(row(1, covered_by))
    print(repr(covered_by), states(text))
    assert states(text) == {1: False}
    entries = registry.review_entries(number for number, covered in states(text).items() if covered)
    assert row_problems(1, entries) == []


def test_other_finding_row_is_not_the_own_row():
    rows = [row(number, "tests/test_x.py") for number in range(1, 13)]

    # Finding 1 names the row of 10 and finding 10 the row of 1, in both orders
    rows[0] = row(1, "tests/test_x.py, and the derates wait on opvar:review:finding_10")
    rows[9] = row(10, "tests/test_x.py, and the derates wait on opvar:review:finding_1")
    rows[10] = row(11, "tests/test_x.py and opvar:review:finding_110")
    rows[11] = row(12, "tests/test_x.py and opvar:review:finding_12")
    result = states(table(*rows))
    print(result)
    assert result[1] and result[10] and result[11]
    assert not result[12]


# Garbled tables
GARBLED = [
    ("no table", "Design review\n=============\n\nNo table here.\n", "0 list-tables"),
    ("two tables", table(row(1, "tests/test_x.py")) + "\n" + table(row(1, "tests/test_x.py")), "2 list-tables"),
    ("header only", table(), "no findings"),
    ("directive only", ".. list-table::\n   :header-rows: 1\n\nText.\n", "no rows"),
    ("header renamed", table(row(1, "t")).replace("     - Fix\n", "     - Remedy\n"), "the header is"),
    ("four cells", table(row(1, "tests/test_x.py").replace("     - The fix.\n", "")), "a row of 4 cells, not 5"),
    ("six cells", table(row(1, "tests/test_x.py") + "     - extra\n"), "a row of 6 cells, not 5"),
    ("letter in number", table(row("1a", "tests/test_x.py")), "'1a' is not a number"),
    ("empty number", table(row("", "tests/test_x.py")), "'' is not a number"),
    ("negative number", table(row("-1", "tests/test_x.py")), "'-1' is not a number"),
    ("repeated number", table(row(1, "t"), row(2, "t"), row(2, "t")), "finding 2 repeats line"),
    ("missing number", table(row(1, "t"), row(3, "t")), "no row for finding 2"),
    ("first missing", table(row(2, "t")), "no row for finding 1"),
    ("finding zero", table(row(0, "t"), row(1, "t")), "finding 0 is not allowed"),
    ("bad severity", table(row(1, "t", severity="grave")), "severity 'grave'"),
    ("empty cell", table(row(1, "")), "empty Covered by cell"),
    ("row after the end", table(row(1, "t"), "A paragraph.\n\n", row(2, "t")), "after the table ends"),
    ("stray line", table(row(1, "t")).replace("     - The fix.\n", "     - The fix.\n    stray\n"),
     "not a row, a cell or a continuation"),
]


@pytest.mark.parametrize("text, words", [(text, words) for _, text, words in GARBLED],
                         ids=[name for name, _, _ in GARBLED])
def test_garbled_table_fails(tmp_path, text, words):
    with pytest.raises(review.ReviewTableError, match=words) as error:
        review.parse(text, "design_review.rst")
    print(error.value)

    # Read from a file, the same table fails with the file's name
    path = tmp_path / "design_review.rst"
    path.write_text(text)
    with pytest.raises(review.ReviewTableError, match=re.escape(str(path))):
        review.covered_findings(path)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(review.ReviewTableError, match="no such file"):
        review.read(tmp_path / "none.rst")
    with pytest.raises(review.ReviewTableError, match="cannot be read"):
        review.read(tmp_path)
    path = tmp_path / "garbled.rst"
    path.write_bytes(b".. list-table::\n\xff\xfe\n")
    with pytest.raises(review.ReviewTableError, match="cannot be read"):
        review.read(path)


def test_valid_table_of_one_finding_is_the_limit():
    assert states(table(row(1, "tests/test_x.py"))) == {1: True}
    finding = review.parse(table(row(1, "tests/test_x.py")))[0]
    assert (finding.number, finding.severity, finding.line) == (1, "low", 13)
