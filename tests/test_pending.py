# Unmet list guard tests

import subprocess
import sys
from pathlib import Path

import pytest

from opvar.checks import pending, registry

ROOT = Path(__file__).resolve().parents[1]

VALID = """\
# Parts, cells, cases and faults that are not built yet
opvar:ring:sky130/xor/direct_59    not built yet; 20 chips of the 13-stage nor ring
opvar:ring:ihp/xor/direct_59\tnot built yet; 13-stage pool and direct 7-stage ring
sky130:liberty:sky130_fd_sc_hd__xor2_1/tt/present  left out of the library
ihp:faults  the faults check has no entry yet
"""


def run(tmp_path, text, capsys):
    path = tmp_path / "pending"
    path.write_text(text)
    code = pending.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Valid lists
def test_valid_file_passes_and_prints_rows(tmp_path, capsys):
    code, out, err = run(tmp_path, VALID, capsys)
    assert code == 0, err
    assert "4 rows" in out
    for key in ("opvar:ring:sky130/xor/direct_59", "opvar:ring:ihp/xor/direct_59",
                "sky130:liberty:sky130_fd_sc_hd__xor2_1/tt/present", "ihp:faults"):
        assert key in out
    assert "13-stage pool and direct 7-stage ring" in out
    assert err == ""


def test_parse_keeps_reason_and_line(tmp_path):
    rows, problems = pending.parse(VALID)
    assert problems == []
    assert rows[1] == pending.Row("opvar:ring:ihp/xor/direct_59",
                                  "not built yet; 13-stage pool and direct 7-stage ring", 3)


def test_empty_file_passes(tmp_path, capsys):
    code, out, _ = run(tmp_path, "", capsys)
    assert code == 0
    assert "the list is empty" in out


def test_header_only_is_empty(tmp_path, capsys):
    code, out, _ = run(tmp_path, "# Unmet list\n\n", capsys)
    assert code == 0
    assert "the list is empty" in out


def test_wildcards_pass(tmp_path, capsys):
    code, _, err = run(tmp_path, "sky130*:liberty:*/tt/present  left out\n", capsys)
    assert code == 0, err


# Unparsed lines
@pytest.mark.parametrize("line, words", [
    ("opvar:ring:sky130/xor/direct_59", "no reason"),
    ("opvar:ring:sky130/xor/direct_59   ", "no reason"),
    ("   not built yet", "blank key"),
    ("\tnot built yet", "blank key"),
    ("opvar  not built yet", "not NAME:CHECK"),
    ("opvar:nldm:sky130:nor3_1  not built yet", "not NAME:CHECK"),
    ("opvar::nor3_1  not built yet", "bad CHECK"),
    (":nldm:nor3_1  not built yet", "bad NAME"),
    ("opvar:nldm:  not built yet", "bad ITEM"),
    ("opvar:nl*dm:nor3_1  not built yet", "bad CHECK"),
])
def test_bad_line_fails(tmp_path, capsys, line, words):
    print(f"line {line!r}")
    code, out, err = run(tmp_path, "# Unmet list\n" + line + "\n", capsys)
    assert code == 1
    assert "line 2" in err and words in err


def test_key_with_three_parts_is_the_limit():
    assert pending.key_problem("opvar:nldm:nor3_1") is None
    assert pending.key_problem("opvar:nldm") is None
    assert pending.key_problem("opvar:nldm:nor3_1:x") is not None
    assert pending.key_problem("opvar") is not None


def test_comment_after_a_row_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, VALID + "# late note\n", capsys)
    assert code == 1
    assert "comment after the first row" in err


def test_second_comment_line_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, "# Unmet list\n# more\n" + VALID.split("\n", 1)[1], capsys)
    assert code == 1
    assert "only one comment line" in err


def test_repeated_key_fails(tmp_path, capsys):
    text = VALID + "opvar:ring:ihp/xor/direct_59  again\n"
    code, out, err = run(tmp_path, text, capsys)
    assert code == 1
    assert "opvar:ring:ihp/xor/direct_59 repeats line 3" in err


def test_keys_differing_in_item_pass(tmp_path, capsys):
    text = "opvar:ring:ihp/xor/direct_59  a\nopvar:ring:ihp/nor/direct_59  b\n"
    code, _, err = run(tmp_path, text, capsys)
    assert code == 0, err


# Accuracy gates and built parts
@pytest.mark.parametrize("key", [
    "sky130:arcs",
    "sky130:arcs:sky130_fd_sc_hd__inv_2/A/rise",
    "ihp:reference:tt",
    "*:reference",
    "SKY130:ARCS:x",
    "Ihp:Reference",
    "opvar:timed_paths",
    "opvar:timed_paths:nor3_1",
    "OPVAR:Timed_Paths:ihp/inv_2",
    "opvar:midpoints:sky130/inv_2",
    "opvar:midpoints:*",
    "opvar:midpoints:*/inv_2",
    "opvar:sta:timed_paths",
    "opvar:sta:sky130/timed_paths_7",
    "opvar:ring:kit_median",
    "opvar:nldm:sky130/nand2_1_midpoints",
    "opvar:consistency:sky130/inv",
    "OPVAR:Consistency:ihp/NAND",
    "opvar:consistency:ihp/inv_2",
    "opvar:consistency:*",
    "opvar:consistency",
])
def test_gate_row_fails(tmp_path, capsys, key):
    print(f"gate {key}")
    code, out, err = run(tmp_path, VALID + f"{key}  not met yet\n", capsys)
    assert code == 1
    assert "accuracy gate" in err
    assert key in out


@pytest.mark.parametrize("key", [
    "opvar:nldm:sky130/inv_2",
    "OPVAR:NLDM:IHP/NAND2_1",
    "opvar:nldm",
    "opvar:nldm:*/inv_2",
    "opvar:mc:ihp/inv",
    "opvar:ring:sky130/inv/direct_7",
    "opvar:ring:ihp/inv/nominal_7",
    "opvar:ring:ihp/inv/nominal",
    "opvar:ring:sky130/nand/nominal_59",
    "opvar:ring:sky130/inv/direct_19",
    "opvar:ring:ihp/nand/direct_7",
    "opvar:mc:sky130/nand",
    "opvar:process:ihp/nand",
    "opvar:checks:d2d_hand",
    "opvar:ring:ihp/inv/*",
    "opvar:mapping",
    "opvar:mapping:sky130",
    "opvar:pin_capacitance:nand2_1",
    "opvar:steps",
    "opvar:bench:ihp",
    "opvar:faults:nmos_length_doubled",
])
def test_not_built_yet_row_of_a_built_part_fails(tmp_path, capsys, key):
    print(f"built part {key}")
    code, _, err = run(tmp_path, VALID + f"{key}  not built yet\n", capsys)
    assert code == 1
    assert "names a built part" in err and "whatever its reason says" in err


@pytest.mark.parametrize("key", [
    "sky130:liberty:sky130_fd_sc_hd__inv_2/tt/present",
    "sky130:arc:x",
    "opvar:sta:sdf_reading",
    "opvar:derate:lvf",
    "other:sta:timed_paths",
    "opvar:nldm:sky130/nor3_2",
    "opvar:nldm:ihp/inv_22",
    "opvar:ring:ihp/mux/direct_59",
    "opvar:ring:sky130/inv/direct_59",
    "opvar:ring:sky130/nor/direct_59",
    "opvar:ring:sky130/buf/direct_59",
    "opvar:refine:ihp/inv_2",
    "opvar:consistency:ihp/nor",
    "opvar:consistency:ihp/buf",
    "opvar:faults:sdf_early_late_swap",
    "opvar:statistical_paths:sky130",
    "opvar:lvf_unseen:midpoint",
])
def test_near_gate_row_passes(tmp_path, capsys, key):
    code, _, err = run(tmp_path, f"{key}  not built yet\n", capsys)
    assert code == 0, err


def test_consistency_rows_of_built_stages_fail_and_the_others_pass():
    for stage in ("inv", "nand", "nor", "xor", "mux", "buf"):
        for kit in registry.KITS:
            built = stage in registry.CONSISTENCY_STAGES[kit]
            _, problems = pending.parse(f"opvar:consistency:{kit}/{stage}  not built yet\n")
            print(kit, stage, problems)
            assert len(problems) == (1 if built else 0)
            if built:
                assert "accuracy gate (opvar:consistency:" in problems[0]


def test_reason_text_does_not_matter():
    for reason in ("not built yet", "left out of the library", "NOT BUILT YET; waits on the merge"):
        _, problems = pending.parse(f"opvar:nldm:ihp/inv_2  {reason}\n")
        assert len(problems) == 1, reason


def test_repeated_key_in_other_case_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, VALID + "OPVAR:RING:IHP/XOR/DIRECT_59  again\n", capsys)
    assert code == 1
    assert "repeats line 3" in err


# Registry
@pytest.mark.parametrize("first, second, expected", [
    ("a*", "*b", True),
    ("abc", "abd", False),
    ("a*c", "ab", False),
    ("sky130/inv_2", "SKY130/INV_2", True),
    ("*", "", True),
    ("a*b*c", "a*c", True),
    ("abc", "abc*d", False),
])
def test_overlap_in_both_orders(first, second, expected):
    assert registry.overlap(first, second) is expected
    assert registry.overlap(second, first) is expected


def test_gate_is_named_before_a_built_part_in_either_order():
    part = registry.Entry("opvar:nldm:sky130/inv_2", "tables")
    gate = registry.Entry("opvar:*:sky130/inv_2", "a gate", gate=True)
    for entries in ((part, gate), (gate, part)):
        assert registry.find("opvar:nldm:sky130/inv_2", entries) is gate
    assert registry.find("opvar:nldm:sky130/nor3_1", (part, gate)) is None


def test_registry_keys_are_valid_and_unique():
    keys = [entry.key.lower() for entry in registry.BUILT]
    assert len(keys) == len(set(keys))
    for entry in registry.BUILT:
        assert pending.key_problem(entry.key) is None, entry.key
    gates = sorted(entry.key for entry in registry.BUILT if entry.gate)
    print("gates:", ", ".join(gates))
    assert "*:arcs" in gates and "*:reference" in gates and "opvar:timed_paths" in gates


def test_cells_belong_to_their_kits():
    assert registry.kit_of("sky130_fd_sc_hd__nand2_1") == ("sky130", "nand2_1")
    assert registry.kit_of("sg13g2_inv_2") == ("ihp", "inv_2")
    for cell in ("nokit_inv_2", "sg13g2_", "inv_2"):
        with pytest.raises(ValueError, match="not one"):
            registry.kit_of(cell)


# Merging the build's rows
LIST = """\
# Unmet list
opvar:ring:sky130/xor/direct_59  not built yet
sky130:liberty:sky130_fd_sc_hd__nand2_1/tt/present  old presence row
OPVAR:REFINE:sky130/inv_2  old refinement row
opvar:refine:ihp/inv_2  IHP refinement row
opvar:ring:ihp/xor/direct_59  not built yet
"""

SKY130_ROWS = """\
# cells sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__nand2_1
opvar:refine:sky130/nand2_1  centre target missed in B cell_fall (-1.2 ps at a 1.0 ps bound)
sky130:liberty:sky130_fd_sc_hd__inv_2/tt/present  cell_rise midpoint 5.4% off, over the specification's 5%
"""

IHP_ROWS = "# cells sg13g2_inv_2 sg13g2_nand2_1\n"


def merge_files(tmp_path, text=LIST, **build):
    pending_path = tmp_path / "pending"
    pending_path.write_text(text)
    paths = []
    for kit, rows in build.items():
        path = tmp_path / kit / "unmet.rows"
        path.parent.mkdir(exist_ok=True)
        path.write_text(rows)
        paths.append(path)
    return pending_path, paths


def test_merge_replaces_the_rows_of_the_listed_cells(tmp_path):
    pending_path, (rows,) = merge_files(tmp_path, sky130=SKY130_ROWS)
    cells, dropped, added, changed = pending.merge(rows, pending_path)
    text = pending_path.read_text()
    print(text)
    assert (len(cells), dropped, added, changed) == (2, 2, 2, True)
    assert text.splitlines() == [
        "# Unmet list",
        "opvar:refine:ihp/inv_2           IHP refinement row",
        "opvar:refine:sky130/nand2_1      centre target missed in B cell_fall (-1.2 ps at a 1.0 ps bound)",
        "sky130:liberty:sky130_fd_sc_hd__inv_2/tt/present  cell_rise midpoint 5.4% off, over the specification's 5%",
        "opvar:ring:sky130/xor/direct_59  not built yet",
        "opvar:ring:ihp/xor/direct_59     not built yet",
    ]


def test_merge_twice_and_in_either_kit_order_gives_one_list(tmp_path):
    pending_path, (sky130, ihp) = merge_files(tmp_path, sky130=SKY130_ROWS, ihp=IHP_ROWS)
    pending.merge(sky130, pending_path)
    pending.merge(ihp, pending_path)
    first = pending_path.read_text()
    assert "opvar:refine:ihp/inv_2" not in first
    for order in ((sky130, ihp), (ihp, sky130)):
        for path in order:
            print(f"merging {path.parent.name}")
            assert pending.merge(path, pending_path)[3] is False
        assert pending_path.read_text() == first

    # Start again from the old list in the other order
    pending_path.write_text(LIST)
    pending.merge(ihp, pending_path)
    pending.merge(sky130, pending_path)
    assert pending_path.read_text() == first


def test_merge_leaves_the_committed_list_unchanged():
    # The committed list holds no rows of the CI cells, so merging empty builds must not touch its bytes
    path = ROOT / "signoff" / "pending"
    text = path.read_text()
    rows, _ = pending.parse(text)
    assert pending.render(text.splitlines()[0], rows) == text


@pytest.mark.parametrize("rows, words", [
    ("", "first line"),
    ("# cell sg13g2_inv_2\n", "first line"),
    ("# cells\n", "first line"),
    ("# cells sg13g2_inv_2 SG13G2_INV_2\n", "repeats a cell"),
    ("# cells nokit_inv_2\n", "kits, not one"),
    ("# cells sg13g2_inv_2\nopvar:refine:ihp/nand2_1  not one of the listed cells\n", "neither a presence"),
    ("# cells sg13g2_inv_2\nopvar:nldm:ihp/nor3_1  not built yet\n", "neither a presence"),
    ("# cells sg13g2_inv_2\nopvar:refine:ihp/inv_2\n", "no reason"),
    ("# cells sg13g2_inv_2\nopvar:refine:ihp/inv_2  a\nopvar:refine:ihp/inv_2  b\n", "repeats"),
    ("# cells sg13g2_inv_2\n# note\nopvar:refine:ihp/inv_2  a\n", "comment"),
    ("# cells sg13g2_inv_2\nihp:liberty:sg13g2_inv_2/tt/present:x  a\n", "not NAME:CHECK"),
])
def test_garbled_build_rows_fail_and_leave_the_list(tmp_path, rows, words):
    pending_path, (path,) = merge_files(tmp_path, ihp=rows)
    print(f"build rows {rows!r}")
    with pytest.raises(pending.PendingError, match=words):
        pending.merge(path, pending_path)
    assert pending_path.read_text() == LIST


def test_merge_fails_on_missing_files(tmp_path):
    pending_path, (path,) = merge_files(tmp_path, ihp=IHP_ROWS)
    with pytest.raises(pending.PendingError, match="no such file"):
        pending.merge(tmp_path / "none.rows", pending_path)
    with pytest.raises(pending.PendingError, match="no such file"):
        pending.merge(path, tmp_path / "none")


def test_merge_into_a_list_with_a_gate_row_fails(tmp_path):
    text = LIST + "sky130:arcs  not met yet\n"
    pending_path, (path,) = merge_files(tmp_path, text=text, ihp=IHP_ROWS)
    with pytest.raises(pending.PendingError, match="accuracy gate"):
        pending.merge(path, pending_path)
    assert pending_path.read_text() == text


def test_merge_command(tmp_path):
    pending_path, (good,) = merge_files(tmp_path, sky130=SKY130_ROWS)
    bad = tmp_path / "bad.rows"
    bad.write_text("opvar:refine:sky130/inv_2  no header\n")
    for path, expected, words in ((good, 0, "2 cells"), (good, 0, "unchanged"), (bad, 1, "first line")):
        print(f"merging {path.name}")
        result = subprocess.run([sys.executable, "-m", "opvar.checks.pending", "--merge", str(path),
                                 str(pending_path)], cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, result.stderr)
        assert result.returncode == expected
        assert words in result.stdout + result.stderr


# Missing and garbled files
def test_missing_file_fails(tmp_path, capsys):
    code = pending.main([str(tmp_path / "pending")])
    assert code == 1
    assert "no such file" in capsys.readouterr().err


def test_directory_fails(tmp_path, capsys):
    code = pending.main([str(tmp_path)])
    assert code == 1
    assert "cannot be read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_bytes(b"opvar:nldm:x  not built\n\xff\xfe\x00garbage\n")
    code = pending.main([str(path)])
    assert code == 1
    assert "cannot be read" in capsys.readouterr().err


# Command line
def test_command_exit_codes(tmp_path):
    good = tmp_path / "good"
    good.write_text(VALID)
    bad = tmp_path / "bad"
    bad.write_text(VALID + "sky130:reference  median too high\n")
    for path, expected in ((good, 0), (bad, 1)):
        print(f"running the guard on {path.name}")
        result = subprocess.run([sys.executable, "-m", "opvar.checks.pending", str(path)],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == expected, result.stderr
        assert "opvar:ring:sky130/xor/direct_59" in result.stdout


def test_committed_list_passes(capsys):
    code = pending.main([str(ROOT / "signoff" / "pending")])
    captured = capsys.readouterr()
    assert code == 0, captured.err
