# Liberty writer

from __future__ import annotations

import re
from pathlib import Path

import jinja2

from opvar.model import TABLES, CellModel, Table

TEMPLATES = Path(__file__).resolve().parent / "templates"
COMMAND = "make lib"
DIGITS = 6
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
TABLE_GROUPS = TABLES


class LibertyError(Exception):
    pass


def number(value: float) -> str:
    text = f"{float(value):.{DIGITS}g}"
    return "0" if text == "-0" else text


_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.filters["number"] = number


# Names

def corner_name(kit) -> str:
    volts = f"{kit.vdd:.2f}".replace(".", "v")
    return f"{kit.corner}_{round(kit.temp):03d}C_{volts}"


def library_name(kit) -> str:
    return f"opvar_{kit.name}_{corner_name(kit)}"


def cell_path(kit, cell: str, root: Path) -> Path:
    return Path(root) / "lib" / kit.name / "cells" / f"{cell}.lib"


def library_path(kit, root: Path) -> Path:
    return Path(root) / "lib" / kit.name / f"{library_name(kit)}.lib"


# Supplies

def supply_types(kit, cell: str) -> dict[str, str]:
    """Liberty pg_type of each supply pin, from how the cell's devices use it.

    A supply that only ever reaches a device body is a well or substrate tie (sky130
    VPB and VNB); one that reaches a source or drain is a primary rail.
    """
    text = kit.netlist.read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise LibertyError(f"{kit.name}: no .subckt {cell} in {kit.netlist}")
    terminals = {}
    for line in match.group(1).splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].lower() not in "xm" or len(words) < 6:
            continue
        for position, node in enumerate(words[1:5]):
            terminals.setdefault(node, set()).add("body" if position == 3 else "channel")

    types = {}
    for supply, level in kit.supplies.items():
        if supply not in terminals:
            raise LibertyError(f"{kit.name}: supply {supply} reaches no device of {cell}")
        if level not in ("vdd", "0"):
            raise LibertyError(f"{kit.name}: supply {supply} has level {level!r}, expected vdd or 0")
        well = terminals[supply] == {"body"}
        if level == "vdd":
            types[supply] = "nwell" if well else "primary_power"
        else:
            types[supply] = "pwell" if well else "primary_ground"
    return types


def _supply_volts(kit) -> list[dict]:
    return [{"name": name, "volts": kit.vdd if level == "vdd" else 0.0}
            for name, level in kit.supplies.items()]


# Header

def _check_header(kit) -> None:
    header = kit.header
    for key, value in (("nom_voltage", kit.vdd), ("nom_temperature", kit.temp)):
        if abs(getattr(header, key) - value) > 1e-9:
            raise LibertyError(f"{kit.name}: header {key} {getattr(header, key)} differs from "
                               f"the characterised {value}")


def _render_library(kit, name: str, templates: list[dict], cells: list[str], command: str) -> str:
    _check_header(kit)
    condition = {"name": corner_name(kit), "process": kit.header.nom_process,
                 "temperature": kit.temp, "voltage": kit.vdd}
    return _environment.get_template("library.lib.j2").render(
        command=command, name=name, header=kit.header, thresholds=THRESHOLDS,
        supplies=_supply_volts(kit), condition=condition, templates=templates, cells=cells)


# Cells

def _axis_text(axis, scale: float) -> str:
    return ", ".join(number(x / scale) for x in axis)


def _render_cell(kit, model: CellModel) -> tuple[str, list[dict]]:
    time_scale = kit.header.time_scale
    cap_scale = kit.header.cap_scale

    # Name one template per distinct grid
    templates: list[dict] = []
    by_grid: dict[tuple[str, str], str] = {}

    def template_of(table: Table) -> str:
        key = (_axis_text(table.slews, time_scale), _axis_text(table.loads, cap_scale))
        if key not in by_grid:
            shape = f"{len(table.slews)}x{len(table.loads)}"
            count = sum(1 for t in templates if t["shape"] == shape) + 1
            by_grid[key] = f"delay_template_{shape}_{count}"
            templates.append({"name": by_grid[key], "shape": shape,
                              "index_1": key[0], "index_2": key[1]})
        return by_grid[key]

    # Collect the timing arcs
    arcs = []
    loads = []
    for arc in model.arcs:
        tables = []
        for kind in TABLE_GROUPS:
            if kind not in arc.tables:
                raise LibertyError(f"{model.cell}: arc from {arc.pin} has no {kind} table")
            table = arc.tables[kind]
            loads.append(table.loads[-1])
            tables.append({
                "kind": kind, "template": template_of(table),
                "index_1": _axis_text(table.slews, time_scale),
                "index_2": _axis_text(table.loads, cap_scale),
                "rows": [", ".join(number(v / time_scale) for v in row) for row in table.values],
            })
        arcs.append({"pin": arc.pin, "sense": arc.sense, "when": arc.when, "tables": tables})
    if not arcs:
        raise LibertyError(f"{model.cell}: no timing arcs")

    # Collect the pins
    inputs = []
    for pin in model.inputs:
        if pin not in model.capacitance:
            raise LibertyError(f"{model.cell}: input {pin} has no capacitance")
        cap = model.capacitance[pin]
        inputs.append({"name": pin, "capacitance": cap.value / cap_scale,
                       "rise_capacitance": cap.rise / cap_scale, "fall_capacitance": cap.fall / cap_scale})
    missing = [pin for pin in model.inputs if not any(a.pin == pin for a in model.arcs)]
    if missing:
        raise LibertyError(f"{model.cell}: no timing arc from {', '.join(missing)}")

    types = supply_types(kit, model.cell)
    supplies = [{"name": name, "pg_type": types[name]} for name in kit.supplies]
    power = [s["name"] for s in supplies if s["pg_type"] == "primary_power"]
    ground = [s["name"] for s in supplies if s["pg_type"] == "primary_ground"]
    if len(power) != 1 or len(ground) != 1:
        raise LibertyError(f"{model.cell}: expected one primary power and one primary ground pin, "
                           f"found {power} and {ground}")

    cell = {
        "name": model.cell, "area": model.area, "supplies": supplies,
        "power": power[0], "ground": ground[0], "inputs": inputs,
        "output": {"name": model.output, "function": model.function,
                   "max_capacitance": min(loads) / cap_scale, "arcs": arcs},
    }
    text = _environment.get_template("cell.lib.j2").render(cell=cell)
    return text.rstrip("\n"), templates


def write_cell(kit, model: CellModel, path, command: str = COMMAND) -> Path:
    """Write one cell as a Liberty library that can be read on its own."""
    if model.kit != kit.name:
        raise LibertyError(f"{model.cell} was characterised on {model.kit}, not {kit.name}")
    text, templates = _render_cell(kit, model)
    name = f"{library_name(kit)}_{model.cell.removeprefix(kit.prefix)}"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    _write(path, _render_library(kit, name, templates, [text], command))
    return path


# Merge

def merge(kit, cell_files, path, command: str = COMMAND) -> Path:
    """Merge one-cell files of a kit into its library, one template per distinct grid."""
    expected = _header_items(_render_library(kit, "x", [], [], command), "generated header")
    templates: list[dict] = []
    by_grid: dict[tuple[str, str], str] = {}
    cells: list[str] = []
    names: list[str] = []

    for file in cell_files:
        file = Path(file)
        if not file.is_file():
            raise LibertyError(f"cell file {file} does not exist")
        text = file.read_text()
        groups = _top_groups(text, str(file))

        # Check the header against the kit
        found = _header_items(text, str(file))
        if found != expected:
            raise LibertyError(f"{file}: library header differs from the one generated for {kit.name}")

        # Rename its templates
        renamed = {}
        for kind, name, body in groups:
            if kind != "lu_table_template":
                continue
            key = (_attribute(body, "index_1", file), _attribute(body, "index_2", file))
            if key not in by_grid:
                shape = f"{len(key[0].split(','))}x{len(key[1].split(','))}"
                count = sum(1 for t in templates if t["shape"] == shape) + 1
                by_grid[key] = f"delay_template_{shape}_{count}"
                templates.append({"name": by_grid[key], "shape": shape, "index_1": key[0], "index_2": key[1]})
            renamed[name] = by_grid[key]

        found_cells = [(name, body) for kind, name, body in groups if kind == "cell"]
        if not found_cells:
            raise LibertyError(f"{file}: no cell group")
        for name, body in found_cells:
            if name in names:
                raise LibertyError(f"{file}: cell {name} is already in the merge")
            names.append(name)

            def rename(match, file=file, renamed=renamed):
                if match.group(2) not in renamed:
                    raise LibertyError(f"{file}: table {match.group(1)} uses unknown template {match.group(2)}")
                return f"{match.group(1)} ({renamed[match.group(2)]})"

            pattern = r"\b(" + "|".join(TABLE_GROUPS) + r')\s*\(\s*"?([^")\s]+)"?\s*\)'
            cells.append("  " + re.sub(pattern, rename, body))

    if not cells:
        raise LibertyError("no cell files to merge")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    _write(path, _render_library(kit, library_name(kit), templates, cells, command))
    return path


def cell_names(path) -> list[str]:
    """Cells of a library file, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error}") from None
    return [name for kind, name, _ in _top_groups(text, str(path)) if kind == "cell"]


def _write(path: Path, text: str) -> None:
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def _attribute(body: str, key: str, file) -> str:
    match = re.search(rf'\b{key}\s*\(\s*"([^"]*)"\s*\)', body)
    if not match:
        raise LibertyError(f"{file}: template without {key}")
    return ", ".join(number(float(x)) for x in match.group(1).split(","))


def _scan(text: str, where: str):
    """Yield (position, character) of every brace and semicolon outside comments and strings."""
    position = 0
    while position < len(text):
        character = text[position]
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{where}: unterminated comment")
            position = end + 2
            continue
        if character == '"':
            end = position + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise LibertyError(f"{where}: unterminated string")
            position = end + 1
            continue
        if character in "{};":
            yield position, character
        position += 1


def _top_groups(text: str, where: str) -> list[tuple[str, str, str]]:
    """Groups directly inside the library group, as (kind, name, text)."""
    groups = []
    depth = 0
    boundary = None
    start = None
    library_seen = False
    for position, character in _scan(text, where):
        if character == "{":
            depth += 1
            if depth == 1:
                if library_seen:
                    raise LibertyError(f"{where}: more than one library group")
                library_seen = True
                boundary = position + 1
            elif depth == 2:
                start = boundary
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{where}: unbalanced braces")
            if depth == 1:
                body = text[start:position + 1].strip("\n")
                head = re.match(r'\s*(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{', body)
                if not head:
                    raise LibertyError(f"{where}: cannot read group header {body[:60]!r}")
                groups.append((head.group(1), head.group(2), body.strip()))
                boundary = position + 1
        elif character == ";" and depth == 1:
            boundary = position + 1
    if depth != 0 or not library_seen:
        raise LibertyError(f"{where}: library group is missing or unbalanced")
    return groups


def _header_items(text: str, where: str) -> list[str]:
    """Library attributes and groups other than templates and cells, whitespace folded."""
    if not text.startswith("/* Generated by OPVAR"):
        raise LibertyError(f"{where}: not a file generated by OPVAR")
    items = []
    depth = 0
    boundary = None
    for position, character in _scan(text, where):
        if character == "{":
            if depth == 0:
                boundary = position + 1
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 1:
                item = text[boundary:position + 1]
                if not re.match(r"\s*(lu_table_template|cell)\b", item):
                    items.append(" ".join(item.split()))
                boundary = position + 1
        elif character == ";" and depth == 1:
            items.append(" ".join(text[boundary:position + 1].split()))
            boundary = position + 1
    return items
