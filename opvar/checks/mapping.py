# Mapping check

from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from opvar.spice import BUILD

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "mapping"


@dataclass(frozen=True)
class Design:
    path: Path
    top: str
    required: tuple[tuple[str, ...], ...]

    @property
    def name(self) -> str:
        return self.top

    @property
    def mapped_top(self) -> str:
        return f"{self.top}_mapped"


# Designs and the cells each must use. A requirement names the cell (or
# alternative cells, such as the two kits' muxes) by the name after the kit
# prefix, and applies where the library holds one of them.
DESIGNS = (
    Design(CASES / "small.v", "adder_compare", (("xor2_1",), ("nor3_1",))),
    Design(CASES / "carry_select.v", "carry_select", (("xor2_1",), ("mux2i_1", "mux2_1"))),
)
DESIGN = DESIGNS[0]

# Every input vector is applied, so the design must stay small
MAX_INPUTS = 16

# ABC refuses a Liberty file with fewer than three cell classes, and the ABC
# built into Yosys 0.69 crashes on one without a buffer (Yosys reports "ABC
# failed with status B"). A library without a buffer, such as inv_2 with
# nand2_1, is therefore given to ABC as a copy with one buffer class added. Its
# area and delays are so large that the mapper has no reason to pick it, and
# the check fails if it does. A library that holds buf_8 is read as it is.
PLACEHOLDER = "opvar_mapping_placeholder"
PLACEHOLDER_CELL = f"""
  cell ({PLACEHOLDER}) {{
    area : 1000000;
    pin (A) {{
      direction : input;
      capacitance : 1;
    }}
    pin (Y) {{
      direction : output;
      function : "A";
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) {{ values ("1000"); }}
        cell_fall (scalar) {{ values ("1000"); }}
        rise_transition (scalar) {{ values ("1000"); }}
        fall_transition (scalar) {{ values ("1000"); }}
      }}
    }}
  }}
"""

# A good run of any tool here takes a few seconds
TIME_LIMIT = 300

# Yosys runs under a dumb terminal of this width, and a longer temporary path
# fails before the run. Yosys 0.69 drives one reused ABC process through a pipe
# and accepts its end marker only after ABC has echoed "abc NN> source PATH".
# Where TERM is unset or dumb, ABC's line editor scrolls an echo wider than 80
# columns and cuts that prefix, which left Yosys and ABC waiting on each other
# once the temporary path passed about 45 characters.
ABC_COLUMNS = 4096
ABC_ECHO = "abc 999> source {folder}/yosys-abc-XXXXXX/abc.script"

# ABC's scorr prints this for every combinational network
BENIGN = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)
PROBLEM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)

AREA = re.compile(r"Chip area for module '\\?([^']+)': ([0-9.eE+-]+)")
MISMATCH = re.compile(r"mismatch ([0-9a-f]+) rtl ([0-9a-fxz]+) mapped ([0-9a-fxz]+)")
RESULT = re.compile(r"result vectors (\d+) mismatches (\d+)")


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Library:
    models: Path
    cells: frozenset[str]
    buffers: frozenset[str]


@dataclass(frozen=True)
class Mapping:
    liberty: Path
    netlist: Path
    top: str
    cells: dict[str, int]
    area: float
    inputs: list[tuple[str, int]]
    outputs: list[tuple[str, int]]


@dataclass(frozen=True)
class Result:
    library: str
    cells: dict[str, int]
    area: float
    vectors: int
    mismatches: int
    design: str = DESIGN.name
    unused: tuple[str, ...] = ()
    absent: tuple[str, ...] = ()

    @property
    def passed(self) -> bool:
        return self.vectors > 0 and self.mismatches == 0 and not self.unused

    def line(self) -> str:
        used = ", ".join(f"{count} {cell}" for cell, count in sorted(self.cells.items()))
        notes = ""
        if self.unused:
            notes += f", required but not used: {', '.join(self.unused)}"
        if self.absent:
            notes += f", not in the library: {', '.join(self.absent)}"
        return (f"mapping: {self.library}: {self.design}: {used} (area {self.area:.3f}), "
                f"{self.vectors} vectors, {self.mismatches} mismatches{notes}, "
                f"{'pass' if self.passed else 'FAIL'}")


# Tools

def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise MappingError(f"{name} is not on PATH")
    return path


def set_time_limit(seconds: float) -> None:
    global TIME_LIMIT
    TIME_LIMIT = seconds


def run(command: list[str], folder: Path, log: Path, label: str, environment: dict | None = None) -> str:
    """Run one tool in `folder` with a private TMPDIR and a time limit, keep its log and return its output."""
    temporary = folder / "tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR=str(temporary.resolve()), **(environment or {}))

    # Start a session of its own, to end the tool's children on a time-out too
    try:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace", start_new_session=True)
    except OSError as error:
        raise MappingError(f"{label} cannot be started: {error}") from None
    try:
        output, _ = process.communicate(timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log.write_text(output)
        raise MappingError(f"{label} did not finish within {TIME_LIMIT} s and was stopped (log {log})") from None
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()

    log.write_text(output)
    if process.returncode != 0:
        tail = "\n".join(output.splitlines()[-12:])
        raise MappingError(f"{label} exited with code {process.returncode} (log {log}):\n{tail}")
    return output


def log_problems(text: str) -> list[str]:
    """Warning and error lines of a Yosys log, apart from the known harmless ABC note."""
    problems = []
    for line in text.splitlines():
        line = line.strip()
        if PROBLEM.search(line) and line not in BENIGN:
            problems.append(line)
    return problems


def abc_terminal(folder: Path) -> dict:
    """Terminal settings under which ABC echoes its source command whole."""
    echo = ABC_ECHO.format(folder=(folder / "tmp").resolve())
    if len(echo) >= ABC_COLUMNS:
        raise MappingError(f"the temporary folder under {folder} is too long for ABC's "
                           f"{ABC_COLUMNS}-column echo; use a shorter work folder")
    return {"TERM": "dumb", "COLUMNS": str(ABC_COLUMNS)}


def yosys(script: str, folder: Path, name: str) -> str:
    path = folder / f"{name}.ys"
    path.write_text(script)
    output = run([tool("yosys"), "-s", path.name], folder, folder / f"{name}.log", f"Yosys ({name})",
                 abc_terminal(folder))
    problems = log_problems(output)
    if problems:
        shown = "\n".join(problems[:10])
        raise MappingError(f"Yosys ({name}) reported {len(problems)} warnings or errors "
                           f"(log {folder / f'{name}.log'}):\n{shown}")
    return output


def quoted(path: Path) -> str:
    text = str(Path(path).resolve())
    if '"' in text:
        raise MappingError(f"path {text!r} contains a double quote")
    return f'"{text}"'


# Library side

def abc_library(liberty: Path, path: Path, placeholder: bool = True) -> Path:
    """Liberty file that ABC reads: `liberty` itself, or a copy with the placeholder class added."""
    if not placeholder:
        return Path(liberty)
    text = Path(liberty).read_text()
    if re.search(rf"\bcell\s*\(\s*\"?{PLACEHOLDER}\"?\s*\)", text):
        raise MappingError(f"{liberty} already has a cell named {PLACEHOLDER}")
    body = text.rstrip()
    if not body.endswith("}"):
        raise MappingError(f"{liberty} does not end with the closing brace of its library group")
    end = len(body) - 1
    path.write_text(text[:end] + PLACEHOLDER_CELL + text[end:])
    return path


def is_buffer(module: dict) -> bool:
    """True for a cell module that Yosys built as a plain wire from its one input to its one output."""
    ports = module["ports"].values()
    inputs = [port["bits"] for port in ports if port["direction"] == "input"]
    outputs = [port["bits"] for port in ports if port["direction"] == "output"]
    return len(inputs) == len(outputs) == 1 and inputs == outputs and not module["cells"]


def cell_models(liberty: Path, folder: Path) -> Library:
    """Verilog models built by Yosys from the cell functions, with the library's cell names and buffers."""
    models = folder / "cells.v"
    listing = folder / "cells.json"
    yosys(f"read_liberty {quoted(liberty)}\n"
          f"write_verilog -noattr {quoted(models)}\n"
          f"write_json {quoted(listing)}\n", folder, "cells")
    modules = json.loads(listing.read_text())["modules"]
    if not modules:
        raise MappingError(f"Yosys found no cells in {liberty}")
    buffers = frozenset(name for name, module in modules.items() if is_buffer(module))
    return Library(models, frozenset(modules), buffers)


def foreign_cells(cells: dict[str, int], library: set[str]) -> list[str]:
    return sorted(cell for cell in cells if cell not in library)


def kit_cells(short: str, library: set[str]) -> list[str]:
    """Library cells named `short` after the kit prefix."""
    return sorted(cell for cell in library if cell == short or cell.endswith(f"_{short}"))


def requirements(design: Design, cells: dict[str, int], library: set[str]) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """Required cells that the library holds but the netlist does not use, and those it does not hold."""
    unused, absent = [], []
    for alternatives in design.required:
        held = [cell for short in alternatives for cell in kit_cells(short, library)]
        if not held:
            absent.append(" or ".join(alternatives))
        elif not any(cells.get(cell, 0) > 0 for cell in held):
            unused.append(" or ".join(held))
    return tuple(unused), tuple(absent)


# Synthesis

def ports(module: dict) -> tuple[list[tuple[str, int]], list[tuple[str, int]]]:
    inputs, outputs = [], []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        if port["direction"] == "input":
            inputs.append((name, width))
        elif port["direction"] == "output":
            outputs.append((name, width))
        else:
            raise MappingError(f"port {name} is {port['direction']}; only inputs and outputs can be simulated")
    if not inputs or not outputs:
        raise MappingError(f"the design needs inputs and outputs, not {inputs} and {outputs}")
    return inputs, outputs


def map_design(liberty: Path, folder: Path, design: Design = DESIGN, placeholder: bool = True) -> Mapping:
    """Synthesise `design` onto the cells of `liberty` and write the mapped netlist."""
    liberty = Path(liberty)
    for label, path in (("Liberty file", liberty), ("design", design.path)):
        if not Path(path).is_file():
            raise MappingError(f"{label} {path} does not exist")
    netlist = folder / "mapped.v"
    listing = folder / "mapped.json"
    library = abc_library(liberty, folder / f"abc_{liberty.name}", placeholder)
    mapped_top = design.mapped_top

    # Map each module on its own and flatten afterwards. Flattened first, ABC
    # finds that the carry-select mux only repeats the ripple sum, and maps the
    # adder with no mux at all.
    output = yosys(f"read_verilog {quoted(design.path)}\n"
                   f"synth -top {design.top}\n"
                   f"abc -liberty {quoted(library)}\n"
                   "opt_clean\n"
                   "flatten -noscopeinfo\n"
                   "opt_clean\n"
                   f"rename -top {mapped_top}\n"
                   f"stat -liberty {quoted(liberty)}\n"
                   f"write_verilog -noattr {quoted(netlist)}\n"
                   f"write_json {quoted(listing)}\n", folder, "map")

    # Read the cells and ports back
    modules = json.loads(listing.read_text())["modules"]
    if list(modules) != [mapped_top]:
        raise MappingError(f"the mapped design holds modules {sorted(modules)}, expected only {mapped_top}")
    module = modules[mapped_top]
    cells: dict[str, int] = {}
    for cell in module["cells"].values():
        cells[cell["type"]] = cells.get(cell["type"], 0) + 1
    if not cells:
        raise MappingError("the mapped netlist has no cells")
    inputs, outputs = ports(module)

    # Take the area from stat
    areas = [(name, float(value)) for name, value in AREA.findall(output)]
    if len(areas) != 1 or areas[0][0] != mapped_top:
        raise MappingError(f"Yosys stat printed {len(areas)} chip areas, expected one for {mapped_top}")
    return Mapping(liberty, netlist, mapped_top, cells, areas[0][1], inputs, outputs)


# Simulation

def bench_verilog(top: str, mapped_top: str, inputs: list[tuple[str, int]], outputs: list[tuple[str, int]]) -> str:
    """Testbench that applies every input vector to both designs and counts mismatches."""
    width_in = sum(width for _, width in inputs)
    width_out = sum(width for _, width in outputs)
    if width_in > MAX_INPUTS:
        raise MappingError(f"the design has {width_in} input bits, more than the {MAX_INPUTS} "
                           "for which every vector can be applied")

    # Slice the stimulus and response buses per port
    def connections(bus: str, group: list[tuple[str, int]]) -> list[str]:
        found, low = [], 0
        for name, width in group:
            found.append(f".{name}({bus}[{low + width - 1}:{low}])")
            low += width
        return found

    stimulus = connections("stimulus", inputs)
    rtl = ", ".join(stimulus + connections("expected", outputs))
    mapped = ", ".join(stimulus + connections("actual", outputs))
    total = 2 ** width_in
    return f"""// Exhaustive comparison of {top} and {mapped_top}

module mapping_bench;
  reg [{width_in - 1}:0] stimulus;
  wire [{width_out - 1}:0] expected;
  wire [{width_out - 1}:0] actual;
  integer vector;
  integer applied;
  integer mismatches;

  {top} rtl ({rtl});
  {mapped_top} mapped ({mapped});

  initial begin
    applied = 0;
    mismatches = 0;
    for (vector = 0; vector < {total}; vector = vector + 1) begin
      stimulus = vector;
      #1;
      applied = applied + 1;

      // Count an unknown on either side as a mismatch too
      if (actual !== expected || ^{{expected, actual}} === 1'bx) begin
        mismatches = mismatches + 1;
        $display("mismatch %h rtl %h mapped %h", stimulus, expected, actual);
      end
    end
    $display("result vectors %0d mismatches %0d", applied, mismatches);
    $finish(0);
  end
endmodule
"""


def parse_simulation(text: str, vectors: int) -> tuple[int, int]:
    """Applied vectors and mismatches from the testbench output."""
    listed = 0
    result = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if MISMATCH.fullmatch(line):
            listed += 1
            continue
        match = RESULT.fullmatch(line)
        if not match:
            raise MappingError(f"the simulator printed a line that does not parse: {line!r}")
        if result is not None:
            raise MappingError("the simulator printed two result lines")
        result = (int(match.group(1)), int(match.group(2)))
    if result is None:
        raise MappingError("the simulator printed no result line")
    applied, mismatches = result
    if applied != vectors:
        raise MappingError(f"the testbench applied {applied} vectors, expected {vectors}")
    if mismatches != listed:
        raise MappingError(f"the testbench counted {mismatches} mismatches but listed {listed}")
    return applied, mismatches


def simulate(mapping: Mapping, models: Path, folder: Path, design: Design = DESIGN) -> tuple[int, int]:
    """Run the RTL and the mapped netlist side by side in Icarus Verilog."""
    for label, path in (("design", design.path), ("mapped netlist", mapping.netlist), ("cell models", models)):
        if not Path(path).is_file():
            raise MappingError(f"{label} {path} does not exist")
    bench = folder / "bench.v"
    bench.write_text(bench_verilog(design.top, mapping.top, mapping.inputs, mapping.outputs))
    program = folder / "bench.vvp"
    if program.exists():
        program.unlink()

    # Compile, where any message counts as a failure
    sources = [str(Path(path).resolve()) for path in (design.path, mapping.netlist, models, bench)]
    output = run([tool("iverilog"), "-g2005", "-s", "mapping_bench", "-o", program.name, *sources],
                 folder, folder / "iverilog.log", "iverilog")
    if output.strip():
        raise MappingError(f"iverilog printed messages (log {folder / 'iverilog.log'}):\n{output.strip()}")

    output = run([tool("vvp"), "-n", program.name], folder, folder / "vvp.log", "vvp")
    width = sum(width for _, width in mapping.inputs)
    return parse_simulation(output, 2 ** width)


# Check

def check(liberty, folder=None, design: Design = DESIGN) -> Result:
    """Map one design onto one library and compare the netlist with the RTL on every vector."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"Liberty file {liberty} does not exist")
    folder = Path(folder) if folder else BUILD / "mapping" / liberty.stem / design.name
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("yosys", "iverilog", "vvp"):
        tool(name)
    label = f"{liberty.name}: {design.name}"

    # Read the library
    library = cell_models(liberty, folder)
    if not library.buffers:
        print(f"mapping: {label}: no buffer in the library, so ABC reads it with {PLACEHOLDER} added",
              flush=True)

    # Map the design
    print(f"mapping: {label}: synthesising {design.path.name} in Yosys", flush=True)
    mapping = map_design(liberty, folder, design, placeholder=not library.buffers)
    foreign = foreign_cells(mapping.cells, library.cells)
    if foreign:
        raise MappingError(f"the mapped netlist uses cells that are not in {liberty.name}: {', '.join(foreign)}")
    unused, absent = requirements(design, mapping.cells, library.cells)
    print(f"mapping: {label}: {sum(mapping.cells.values())} cells in {mapping.netlist}", flush=True)

    # Simulate both
    print(f"mapping: {label}: simulating RTL and netlist in Icarus Verilog", flush=True)
    vectors, mismatches = simulate(mapping, library.models, folder, design)
    return Result(liberty.stem, mapping.cells, mapping.area, vectors, mismatches, design.name, unused, absent)


def main(argv=None) -> int:
    names = [design.name for design in DESIGNS]
    parser = argparse.ArgumentParser(
        prog="python -m opvar.checks.mapping",
        description="Map small combinational designs onto a written library in Yosys and compare each "
                    "mapped netlist with its RTL on every input vector in Icarus Verilog.")
    parser.add_argument("--lib", required=True, type=Path, action="append", help="written Liberty library")
    parser.add_argument("--design", choices=names, action="append",
                        help=f"design to map (default every design: {', '.join(names)})")
    parser.add_argument("--work", type=Path, default=BUILD / "mapping", help="folder for the run folders")
    parser.add_argument("--time-limit", type=float, default=TIME_LIMIT,
                        help=f"seconds after which a hung tool is stopped (default {TIME_LIMIT})")
    args = parser.parse_args(argv)
    if not args.time_limit > 0:
        parser.error(f"--time-limit must be positive, not {args.time_limit}")
    set_time_limit(args.time_limit)
    designs = [design for design in DESIGNS if not args.design or design.name in args.design]

    failed = 0
    for liberty in args.lib:
        for design in designs:
            try:
                result = check(liberty, args.work / liberty.stem / design.name, design)
            except (MappingError, OSError, ValueError, KeyError) as error:
                print(f"mapping: {liberty.name}: {design.name}: FAILED to run: {error}", file=sys.stderr)
                failed = max(failed, 2)
                continue
            print(result.line(), flush=True)
            if not result.passed:
                failed = max(failed, 1)
    return failed


if __name__ == "__main__":
    sys.exit(main())
