# Mapping check

import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from opvar.checks import mapping
from opvar.checks.mapping import DESIGNS, MAX_INPUTS, PLACEHOLDER, Design, MappingError, Result

ROOT = Path(__file__).resolve().parents[1]
LIBRARIES = {
    "sky130": ROOT / "liberty" / "opvar_sky130_tt_025C_1v80.lib",
    "ihp": ROOT / "liberty" / "opvar_ihp_tt_025C_1v20.lib",
}
SIX_CELLS = {
    "sky130": ROOT / "tests" / "cases" / "mapping" / "constant_sky130.lib",
    "ihp": ROOT / "tests" / "cases" / "mapping" / "constant_ihp.lib",
}
PREFIXES = {"sky130": "sky130_fd_sc_hd__", "ihp": "sg13g2_"}
MUXES = {"sky130": "mux2i_1", "ihp": "mux2_1"}
ADDER, CARRY_SELECT = DESIGNS
VECTORS = 2 ** 9

GOOD = f"result vectors {VECTORS} mismatches 0\n"
ONE_MISMATCH = f"mismatch 0a3 rtl 1f mapped 1e\nresult vectors {VECTORS} mismatches 1\n"


def cell_group(kit: str, short: str) -> re.Pattern:
    return re.compile(rf"\n  cell \({PREFIXES[kit]}{short}\) \{{\n.*?\n  \}}\n", re.S)


def reduced_copy(kit: str, cells: list[str], folder: Path) -> Path:
    """Copy of a six-cell test library holding only `cells`."""
    text = SIX_CELLS[kit].read_text()
    for short in ("inv_2", "nand2_1", "nor3_1", "xor2_1", MUXES[kit], "buf_8"):
        if short not in cells:
            text, count = cell_group(kit, short).subn("\n", text)
            assert count == 1
    path = folder / f"{'_'.join(cells)}_{SIX_CELLS[kit].name}"
    path.write_text(text)
    return path


def dont_use_copy(kit: str, short: str, folder: Path) -> Path:
    """Copy of a six-cell test library in which one cell is marked dont_use, so that ABC leaves it out."""
    text = SIX_CELLS[kit].read_text()
    match = cell_group(kit, short).search(text)
    group, count = re.subn(r"(\n    area : [0-9.]+;)", r"\1\n    dont_use : true;", match.group(0))
    assert count == 1
    path = folder / f"no_{short}_{SIX_CELLS[kit].name}"
    path.write_text(text[:match.start()] + group + text[match.end():])
    return path


def and_copy(kit: str, folder: Path) -> Path:
    """Copy of a committed library whose nand2_1 claims to be an AND."""
    text = LIBRARIES[kit].read_text()
    damaged = text.replace('function : "!(A&B)";', 'function : "(A&B)";')
    assert damaged.count('function : "(A&B)";') == 1
    path = folder / f"and_{LIBRARIES[kit].name}"
    path.write_text(damaged)
    return path


# Committed libraries

@pytest.mark.parametrize("design", DESIGNS, ids=lambda design: design.name)
@pytest.mark.parametrize("kit", sorted(LIBRARIES))
def test_check_passes_on_committed_library(kit, design, tmp_path):
    print(f"mapping {design.name} onto {LIBRARIES[kit].name}", flush=True)
    result = mapping.check(LIBRARIES[kit], tmp_path, design)
    print(result.line())
    assert result.passed
    assert (result.vectors, result.mismatches) == (VECTORS, 0)
    assert result.cells and all(cell.startswith(PREFIXES[kit]) for cell in result.cells)
    assert result.area > 0

    # Check the netlist holds library cells only
    netlist = (tmp_path / "mapped.v").read_text()
    assert "$_" not in netlist and PLACEHOLDER not in netlist


def test_command_line_passes_on_both_libraries(tmp_path, capsys):
    arguments = []
    for kit in sorted(LIBRARIES):
        arguments += ["--lib", str(LIBRARIES[kit])]
    assert mapping.main(arguments + ["--work", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.endswith(", pass")]
    assert len(lines) == 2 * len(DESIGNS)


# Six-cell test libraries

@pytest.mark.parametrize("design", DESIGNS, ids=lambda design: design.name)
@pytest.mark.parametrize("kit", sorted(SIX_CELLS))
def test_six_cell_library_uses_the_required_cells(kit, design, tmp_path):
    print(f"mapping {design.name} onto {SIX_CELLS[kit].name}", flush=True)
    result = mapping.check(SIX_CELLS[kit], tmp_path, design)
    print(result.line())
    assert result.passed and (result.vectors, result.mismatches) == (VECTORS, 0)
    assert result.unused == () and result.absent == ()
    for alternatives in design.required:
        assert any(result.cells.get(PREFIXES[kit] + short, 0) > 0 for short in alternatives)

    # Check that ABC read the library itself, with its own buffer
    assert not (tmp_path / f"abc_{SIX_CELLS[kit].name}").exists()
    assert PLACEHOLDER not in (tmp_path / "map.ys").read_text()


@pytest.mark.parametrize("kit", sorted(SIX_CELLS))
def test_carry_select_keeps_one_mux_per_selected_bit(kit, tmp_path):
    result = mapping.check(SIX_CELLS[kit], tmp_path, CARRY_SELECT)
    print(result.line())
    assert result.cells[PREFIXES[kit] + MUXES[kit]] == 3


@pytest.mark.parametrize("kit", sorted(SIX_CELLS))
@pytest.mark.parametrize("short, design", [("xor2_1", ADDER), ("nor3_1", ADDER), ("xor2_1", CARRY_SELECT),
                                           ("mux", CARRY_SELECT)], ids=["xor-adder", "nor3-adder",
                                                                        "xor-carry-select", "mux-carry-select"])
def test_required_cell_left_unused_fails(kit, short, design, tmp_path):
    short = MUXES[kit] if short == "mux" else short
    library = dont_use_copy(kit, short, tmp_path)
    print(f"mapping {design.name} onto {library.name}", flush=True)
    result = mapping.check(library, tmp_path / "work", design)
    print(result.line())
    assert PREFIXES[kit] + short not in result.cells
    assert (result.vectors, result.mismatches) == (VECTORS, 0)
    assert result.unused == (PREFIXES[kit] + short,) and not result.passed
    assert result.line().endswith(f"required but not used: {PREFIXES[kit] + short}, FAIL")


def test_command_line_fails_on_an_unused_required_cell(tmp_path, capsys):
    library = dont_use_copy("ihp", "mux2_1", tmp_path)
    arguments = ["--lib", str(library), "--lib", str(SIX_CELLS["ihp"]), "--work", str(tmp_path / "work")]
    assert mapping.main(arguments) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.endswith(("pass", "FAIL"))]
    print("\n".join(lines))
    assert len(lines) == 2 * len(DESIGNS)
    assert [line.endswith("FAIL") for line in lines] == [False, True, False, False]


def test_command_line_runs_one_chosen_design(tmp_path, capsys):
    arguments = ["--lib", str(SIX_CELLS["sky130"]), "--design", CARRY_SELECT.name, "--work", str(tmp_path)]
    assert mapping.main(arguments) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.endswith(", pass")]
    assert len(lines) == 1 and f": {CARRY_SELECT.name}: " in lines[0]


def test_unknown_design_fails(tmp_path):
    with pytest.raises(SystemExit):
        mapping.main(["--lib", str(SIX_CELLS["sky130"]), "--design", "no_such_design", "--work", str(tmp_path)])


# Placeholder buffer

@pytest.mark.parametrize("kit", sorted(SIX_CELLS))
def test_buffers_are_found(kit, tmp_path):
    assert mapping.cell_models(SIX_CELLS[kit], tmp_path).buffers == {PREFIXES[kit] + "buf_8"}
    five = reduced_copy(kit, ["inv_2", "nand2_1", "nor3_1", "xor2_1", MUXES[kit]], tmp_path)
    (tmp_path / "five").mkdir()
    library = mapping.cell_models(five, tmp_path / "five")
    assert library.buffers == set() and len(library.cells) == 5


@pytest.mark.parametrize("cells", [["inv_2", "nand2_1"], ["inv_2", "nand2_1", "nor3_1", "xor2_1", "mux"]],
                         ids=["two", "five"])
@pytest.mark.parametrize("kit", sorted(SIX_CELLS))
def test_library_without_a_buffer_is_mapped_with_the_placeholder(kit, cells, tmp_path):
    cells = [MUXES[kit] if short == "mux" else short for short in cells]
    library = reduced_copy(kit, cells, tmp_path)
    for design in DESIGNS:
        print(f"mapping {design.name} onto {library.name}", flush=True)
        work = tmp_path / design.name
        result = mapping.check(library, work, design)
        print(result.line())
        assert result.passed and result.unused == ()
        assert PLACEHOLDER in (work / f"abc_{library.name}").read_text()
        assert PLACEHOLDER not in result.cells and PLACEHOLDER not in (work / "mapped.v").read_text()
        held = {short for alternatives in design.required for short in alternatives if short in cells}
        assert all(result.cells.get(PREFIXES[kit] + short, 0) > 0 for short in held)
        assert len(result.absent) == len(design.required) - len(held)


def test_abc_reads_the_library_itself_when_it_has_a_buffer(tmp_path):
    assert mapping.abc_library(SIX_CELLS["ihp"], tmp_path / "copy.lib", placeholder=False) == SIX_CELLS["ihp"]
    assert not (tmp_path / "copy.lib").exists()
    copy = mapping.abc_library(SIX_CELLS["ihp"], tmp_path / "copy.lib", placeholder=True)
    assert PLACEHOLDER in copy.read_text()


# Required cells

def test_requirements_just_at_and_past_the_limit():
    design = Design(Path("unused.v"), "unused", (("xor2_1",), ("mux2i_1", "mux2_1"), ("nor3_1",)))
    library = {"sg13g2_inv_2", "sg13g2_xnor2_1", "sg13g2_mux2_1", "sg13g2_nor3_1"}
    used = {"sg13g2_inv_2": 4, "sg13g2_xnor2_1": 2, "sg13g2_mux2_1": 1, "sg13g2_nor3_1": 1}
    assert mapping.requirements(design, used, library) == ((), ("xor2_1",))
    assert mapping.requirements(design, {**used, "sg13g2_mux2_1": 0}, library) == (("sg13g2_mux2_1",), ("xor2_1",))
    assert mapping.requirements(design, {**used, "sg13g2_nor3_1": 0}, library) == (("sg13g2_nor3_1",), ("xor2_1",))
    assert mapping.requirements(design, used, set()) == ((), ("xor2_1", "mux2i_1 or mux2_1", "nor3_1"))


def test_kit_cells_match_whole_names():
    library = {"sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__xor2_1"}
    assert mapping.kit_cells("mux2_1", library) == []
    assert mapping.kit_cells("mux2i_1", library) == ["sky130_fd_sc_hd__mux2i_1"]
    assert mapping.kit_cells("xor2_1", library) == ["sky130_fd_sc_hd__xor2_1"]


def test_unused_cell_fails_the_result():
    assert Result("lib", {"inv_2": 1}, 1.0, VECTORS, 0, "adder_compare", (), ("xor2_1",)).passed
    assert not Result("lib", {"inv_2": 1}, 1.0, VECTORS, 0, "adder_compare", ("xor2_1",), ()).passed


# Mismatches

def test_and_models_give_mismatches(tmp_path):
    mapped = mapping.map_design(LIBRARIES["sky130"], tmp_path)
    models = mapping.cell_models(and_copy("sky130", tmp_path), tmp_path).models
    vectors, mismatches = mapping.simulate(mapped, models, tmp_path)
    print(f"AND models: {mismatches} of {vectors} vectors differ")
    assert vectors == VECTORS and mismatches > 0


def test_damaged_netlist_gives_mismatches(tmp_path):
    mapped = mapping.map_design(LIBRARIES["ihp"], tmp_path)
    models = mapping.cell_models(LIBRARIES["ihp"], tmp_path).models

    # Tie the A input of the first nand2_1 high
    text = mapped.netlist.read_text()
    damaged, count = re.subn(r"(sg13g2_nand2_1 \S+ \(\s*\.A\()[^)]*\)", r"\g<1>1'b1)", text, count=1)
    assert count == 1
    mapped.netlist.write_text(damaged)

    vectors, mismatches = mapping.simulate(mapped, models, tmp_path)
    print(f"damaged netlist: {mismatches} of {vectors} vectors differ")
    assert vectors == VECTORS and mismatches > 0


def test_command_line_fails_on_mismatch(tmp_path, monkeypatch, capsys):
    damaged = and_copy("ihp", tmp_path)
    cell_models = mapping.cell_models
    monkeypatch.setattr(mapping, "cell_models", lambda liberty, folder: cell_models(damaged, folder))
    arguments = ["--lib", str(LIBRARIES["ihp"]), "--design", ADDER.name, "--work", str(tmp_path / "work")]
    assert mapping.main(arguments) == 1
    assert capsys.readouterr().out.rstrip().endswith("FAIL")


@pytest.mark.parametrize("mismatches, passed", [(0, True), (1, False)])
def test_one_mismatch_fails(mismatches, passed):
    result = Result("lib", {"inv_2": 1}, 1.0, VECTORS, mismatches)
    assert result.passed is passed


def test_no_vectors_fails():
    assert not Result("lib", {"inv_2": 1}, 1.0, 0, 0).passed


# Simulator output

def test_simulator_output_parses():
    assert mapping.parse_simulation(GOOD, VECTORS) == (VECTORS, 0)
    assert mapping.parse_simulation(ONE_MISMATCH, VECTORS) == (VECTORS, 1)


@pytest.mark.parametrize("text", [
    GOOD + "VCD info: dumpfile opened\n",
    f"result vectors {VECTORS} mismatches 0x\n",
    "result vectors 51x mismatches 0\n",
    "mismatch 0a3 rtl 1f mapped\n" + GOOD,
    "",
    GOOD + GOOD,
    f"result vectors {VECTORS - 1} mismatches 0\n",
    f"mismatch 0a3 rtl 1f mapped 1e\n{GOOD}",
    f"result vectors {VECTORS} mismatches 1\n",
])
def test_garbled_simulator_output_fails(text):
    with pytest.raises(MappingError):
        mapping.parse_simulation(text, VECTORS)


# Cells and logs

def test_foreign_cells_are_found():
    library = {"sg13g2_inv_2", "sg13g2_nand2_1"}
    cells = {"sg13g2_nand2_1": 4, "$_AND_": 1, PLACEHOLDER: 1, "sg13g2_inv_2": 2}
    assert mapping.foreign_cells(cells, library) == ["$_AND_", PLACEHOLDER]
    assert mapping.foreign_cells({"sg13g2_inv_2": 2}, library) == []


def test_log_problems_skip_only_the_abc_note():
    text = "\n".join([
        'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
        "Found and reported 0 problems.",
        "Warning: Cell sg13g2_inv_2 has no area.",
        "ERROR: ABC script did not complete successfully",
        "ABC: Error: Current library is not available.",
    ])
    assert mapping.log_problems(text) == text.splitlines()[2:]


def test_bench_input_limit():
    outputs = [("y", 1)]
    assert "vector < 65536" in mapping.bench_verilog("top", "top_mapped", [("a", MAX_INPUTS)], outputs)
    with pytest.raises(MappingError):
        mapping.bench_verilog("top", "top_mapped", [("a", MAX_INPUTS), ("b", 1)], outputs)


# Missing or broken inputs

def test_missing_library_fails(tmp_path, capsys):
    missing = tmp_path / "opvar_nokit_tt_025C_1v80.lib"
    with pytest.raises(MappingError, match="does not exist"):
        mapping.check(missing, tmp_path / "work")
    assert mapping.main(["--lib", str(LIBRARIES["sky130"]), "--lib", str(missing),
                         "--work", str(tmp_path / "work")]) == 2
    assert "FAILED" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="not on PATH"):
        mapping.check(LIBRARIES["sky130"], tmp_path / "work")


def test_yosys_error_about_library_fails(tmp_path):
    text = LIBRARIES["ihp"].read_text().replace('function : "!(A&B)";', 'function : "!(A&C)";')
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    with pytest.raises(MappingError, match="Yosys"):
        mapping.check(broken, tmp_path / "work")


def test_missing_design_fails(tmp_path):
    missing = Design(tmp_path / "missing.v", "missing", ())
    with pytest.raises(MappingError, match="does not exist"):
        mapping.check(SIX_CELLS["sky130"], tmp_path / "work", missing)


@pytest.mark.parametrize("source, message", [
    ("module garbled (a, y);\n  input a;\n  output y;\n  assign y = a &;\nendmodule\n", "Yosys"),
    ("module other (a, y);\n  input a;\n  output y;\n  assign y = !a;\nendmodule\n", "Yosys"),
    ("module garbled (a, y);\n  input [16:0] a;\n  output y;\n  assign y = ^a;\nendmodule\n", "more than the 16"),
], ids=["syntax", "wrong-top", "17-inputs"])
def test_broken_design_fails(tmp_path, source, message):
    design = tmp_path / "garbled.v"
    design.write_text(source)
    with pytest.raises(MappingError, match=message):
        mapping.check(SIX_CELLS["sky130"], tmp_path / "work", Design(design, "garbled", ()))


def test_truncated_library_fails(tmp_path):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(LIBRARIES["sky130"].read_text().rstrip()[:-1])
    with pytest.raises(MappingError, match="Syntax error in liberty file"):
        mapping.check(truncated, tmp_path / "work")


@pytest.mark.parametrize("cells, message", [(2, "closing brace"), (6, "ABC failed")], ids=["two", "six"])
def test_text_after_library_group_fails(tmp_path, cells, message):
    # A library without a buffer fails while the placeholder is added, one with a buffer in ABC
    library = SIX_CELLS["sky130"] if cells == 6 else reduced_copy("sky130", ["inv_2", "nand2_1"], tmp_path)
    trailing = tmp_path / "trailing.lib"
    trailing.write_text(library.read_text() + "cell (extra) {\n")
    with pytest.raises(MappingError, match=message):
        mapping.check(trailing, tmp_path / "work")


def test_library_with_placeholder_name_fails(tmp_path):
    two = reduced_copy("sky130", ["inv_2", "nand2_1"], tmp_path)
    text = two.read_text().replace("cell (sky130_fd_sc_hd__inv_2)", f"cell ({PLACEHOLDER})")
    clash = tmp_path / "clash.lib"
    clash.write_text(text)
    with pytest.raises(MappingError, match=PLACEHOLDER):
        mapping.check(clash, tmp_path / "work")


# Terminal and time limits

def run_detached(command: list[str], environment: dict, limit: float) -> subprocess.CompletedProcess:
    """Run a command in its own session and end the whole group if it overruns."""
    process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        pytest.fail(f"{' '.join(command)} was still running after {limit} s:\n{output[-2000:]}")
    return subprocess.CompletedProcess(command, process.returncode, output)


@pytest.mark.parametrize("terminal", [{}, {"TERM": "dumb"}])
def test_mapping_finishes_without_a_terminal_type(tmp_path, terminal):
    # A bare environment as in a cron job, with a work folder long enough
    # that ABC's echo of its script path passes 80 columns
    work = tmp_path / "a_work_folder_with_a_name_long_enough_to_pass_eighty_columns"
    environment = {"PATH": os.environ["PATH"], "HOME": str(tmp_path / "home"),
                   "PDK_ROOT": os.environ.get("PDK_ROOT", ""), **terminal}
    (tmp_path / "home").mkdir()
    command = [sys.executable, "-m", "opvar.checks.mapping", "--work", str(work), "--time-limit", "60"]
    for kit in sorted(LIBRARIES):
        command += ["--lib", str(LIBRARIES[kit])]
    print(f"mapping with {terminal or 'no TERM'} in {work}", flush=True)
    done = run_detached(command, environment, 300)
    print(done.stdout)
    assert done.returncode == 0
    assert len([line for line in done.stdout.splitlines() if line.endswith(", pass")]) == 2 * len(DESIGNS)
    assert len(str(work / "x" / "tmp" / "yosys-abc-XXXXXX" / "abc.script")) > 80


def test_abc_terminal_is_dumb_and_wide(tmp_path):
    assert mapping.abc_terminal(tmp_path) == {"TERM": "dumb", "COLUMNS": str(mapping.ABC_COLUMNS)}


def test_temporary_path_just_past_the_echo_width_fails(tmp_path):
    # Pad the folder name so that the echo is one column short of the width, then exactly at it
    base = len(mapping.ABC_ECHO.format(folder=(tmp_path / "tmp").resolve()))
    short = "/".join(["d" * 200] * ((mapping.ABC_COLUMNS - base) // 201))
    fill = mapping.ABC_COLUMNS - 1 - base - len(short) - 2
    fitting = tmp_path / short / ("e" * fill)
    echo = mapping.ABC_ECHO.format(folder=(fitting / "tmp").resolve())
    assert len(echo) == mapping.ABC_COLUMNS - 1
    mapping.abc_terminal(fitting)
    with pytest.raises(MappingError, match="too long"):
        mapping.abc_terminal(tmp_path / short / ("e" * (fill + 1)))


def hanging_tool(folder: Path, name: str) -> Path:
    """A stand-in tool that starts a child and then waits far longer than any limit."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\nsleep 600 &\necho $! > child.pid\necho started\nwait\n")
    path.chmod(0o755)
    return path


def test_hung_tool_is_stopped_with_its_children(tmp_path, monkeypatch):
    tool = hanging_tool(tmp_path / "bin", "yosys")
    monkeypatch.setattr(mapping, "TIME_LIMIT", 2)
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(MappingError, match="did not finish within 2 s") as caught:
        mapping.run([str(tool)], work, work / "hang.log", "Yosys (hang)")
    print(caught.value)
    assert "started" in (work / "hang.log").read_text()

    # The child of the stopped tool must be gone too
    child = int((work / "child.pid").read_text())
    for _ in range(50):
        try:
            os.kill(child, 0)
        except ProcessLookupError:
            break
        time.sleep(0.1)
    else:
        pytest.fail(f"child process {child} of the stopped tool is still running")


def test_hung_yosys_fails_the_command(tmp_path, monkeypatch, capsys):
    hanging_tool(tmp_path / "bin", "yosys")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(mapping, "TIME_LIMIT", mapping.TIME_LIMIT)
    arguments = ["--lib", str(LIBRARIES["sky130"]), "--work", str(tmp_path / "work"), "--time-limit", "1"]
    assert mapping.main(arguments) == 2
    assert "did not finish within 1.0 s" in capsys.readouterr().err


@pytest.mark.parametrize("limit", ["0", "-5", "nan"])
def test_bad_time_limit_fails(tmp_path, limit):
    with pytest.raises(SystemExit):
        mapping.main(["--lib", str(LIBRARIES["sky130"]), "--work", str(tmp_path), "--time-limit", limit])


def test_tool_that_cannot_start_fails(tmp_path):
    with pytest.raises(MappingError, match="cannot be started"):
        mapping.run([str(tmp_path / "missing")], tmp_path, tmp_path / "missing.log", "missing tool")


@pytest.mark.parametrize("limit, finishes", [(3, True), (0.5, False)])
def test_slow_tool_on_either_side_of_the_limit(tmp_path, monkeypatch, limit, finishes):
    tool = tmp_path / "slow"
    tool.write_text("#!/bin/sh\nsleep 1\necho finished\n")
    tool.chmod(0o755)
    monkeypatch.setattr(mapping, "TIME_LIMIT", limit)
    print(f"a 1 s tool under a {limit} s limit")
    if finishes:
        assert mapping.run([str(tool)], tmp_path, tmp_path / "slow.log", "slow tool").strip() == "finished"
    else:
        with pytest.raises(MappingError, match=f"within {limit} s"):
            mapping.run([str(tool)], tmp_path, tmp_path / "slow.log", "slow tool")
