# Stage consistency check

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from opvar import model
from opvar.checks import pending
from opvar.checks.figures import Figure, FigureError, mismatch
from opvar.checks.pending import PendingError
from opvar.kits import CAP_PREFIX, TIME_PREFIX, KitError, load_kit
from opvar.measure import MeasureError
from opvar.montecarlo import MonteCarloError, RingMeasure, check_laps
from opvar.raw import RawError
from opvar.spice import BUILD
from opvar.spice import cache as spice_cache
from opvar.spice import pool as spice_pool
from opvar.spice import render
from opvar.spice.cache import CacheError
from opvar.spice.pool import RunError
from opvar.spice.render import RenderError
from opvar.spice.subset import SubsetError

LIMIT = 0.05
FLOOR = 2e-12

# Class bound of the arcs between test cells in the nor, xor, mux and buf rings, twice the
# specification's, for the ring history and receiver terms that the user guide gives
CLASS_LIMIT = 0.10
CLASS_FLOOR = 4e-12
LENGTHS = (7, 19)
EDGES = ("rise", "fall")
TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
HEADER_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
               "output_threshold_pct_rise", "output_threshold_pct_fall",
               "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
               "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
MISS_WORDS = "outside both 5% and 2 ps"
ENABLE_KEY = "opvar:enable_stages:{kit}/{stage}"
ENABLE_FIGURE = Figure("N={length} stage {position} {edge} {error:+.2f} ps ({percent:+.1f}%)", edge=EDGES)
LISTED_KEY = "opvar:consistency:{kit}/{stage}"
LISTED_FIGURE = Figure("N={length} worst stage {position} arc {arc} {edge} {error:+.2f} ps ({percent:+.1f}%), "
                       "{misses} of {edges} edges miss", edge=EDGES)


class ConsistencyError(Exception):
    pass


# Liberty text

TOKEN = re.compile(r"""
    (?P<space>\s+|\\\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.X | re.S)


@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attributes: dict[str, list[str]] = field(default_factory=dict)    # simple and complex, by name
    groups: list[Group] = field(default_factory=list)

    def simple(self, name: str, where: str) -> str | None:
        values = self.attributes.get(name)
        if values is None:
            return None
        if len(values) != 1:
            raise ConsistencyError(f"{where}: {name} of {self.kind} ({', '.join(self.args)}) at line {self.line} "
                                   f"has {len(values)} values, expected one")
        return values[0]

    def children(self, kind: str) -> list[Group]:
        return [group for group in self.groups if group.kind == kind]


def _tokens(text: str, where: str) -> list[tuple[str, str, int]]:
    """(kind, text, line) of every token; strings become words without their quotes."""
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:]
            what = ("an unterminated comment" if rest.startswith("/*")
                    else "an unterminated string" if rest.startswith('"') else repr(rest[:20]))
            raise ConsistencyError(f"{where}:{line}: cannot read {what}")
        kind = match.lastgroup
        value = match.group()
        if kind == "string":
            tokens.append(("word", re.sub(r"\\\r?\n", "", value[1:-1]), line))
        elif kind == "word":
            tokens.append(("word", value, line))
        elif kind == "punct":
            tokens.append((value, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def parse_liberty(text: str, where: str) -> Group:
    """Group tree of a Liberty file with one library group; every statement must be well formed."""
    tokens = _tokens(text, where)
    position = 0

    def peek() -> str | None:
        return tokens[position][0] if position < len(tokens) else None

    def expect(kind: str) -> tuple[str, str, int]:
        nonlocal position
        if position >= len(tokens):
            raise ConsistencyError(f"{where}: the file ends where {kind!r} was expected")
        token = tokens[position]
        if token[0] != kind:
            raise ConsistencyError(f"{where}:{token[2]}: found {token[1]!r} where {kind!r} was expected")
        position += 1
        return token

    def statements(group: Group, closing: str | None) -> None:
        while peek() != closing:
            if peek() is None:
                raise ConsistencyError(f"{where}: group {group.kind} from line {group.line} is not closed")
            _, name, line = expect("word")

            # Read a simple attribute
            if peek() == ":":
                expect(":")
                group.attributes.setdefault(name, []).append(expect("word")[1])
                expect(";")
                continue

            # Read a group or a complex attribute
            expect("(")
            args = []
            while peek() != ")":
                args.append(expect("word")[1])
                if peek() != ")":
                    expect(",")
            expect(")")
            if peek() == "{":
                expect("{")
                child = Group(name, args, line)
                statements(child, "}")
                expect("}")
                group.groups.append(child)
            else:
                expect(";")
                group.attributes.setdefault(name, []).extend(args)

    root = Group("file", [], 1)
    statements(root, None)
    if root.attributes or len(root.groups) != 1 or root.groups[0].kind != "library":
        found = [group.kind for group in root.groups] + list(root.attributes)
        raise ConsistencyError(f"{where}: expected one library group, found {', '.join(found) or 'nothing'}")
    return root.groups[0]


def _number(text: str | None, what: str, where: str) -> float:
    if text is None:
        raise ConsistencyError(f"{where}: no {what}")
    try:
        value = float(text)
    except ValueError:
        raise ConsistencyError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ConsistencyError(f"{where}: {what} {text!r} is not finite")
    return value


def _numbers(text: str, what: str, where: str) -> list[float]:
    return [_number(item.strip(), what, where) for item in text.split(",")]


# Liberty model

@dataclass(frozen=True)
class Pin:
    cell: str
    name: str
    capacitance: float | None          # F
    rise_capacitance: float | None
    fall_capacitance: float | None

    def load(self, edge: str) -> float:
        """Capacitance that the pin shows to a driver whose output makes this edge."""
        value = self.rise_capacitance if edge == "rise" else self.fall_capacitance
        value = self.capacitance if value is None else value
        if value is None:
            raise ConsistencyError(f"cell {self.cell} pin {self.name} has no capacitance")
        return value


@dataclass
class Timing:
    related_pin: str
    sense: str | None
    when: str | None
    tables: dict[str, model.Table]


@dataclass
class Cell:
    name: str
    pins: dict[str, Pin]
    timings: list[Timing]

    def pin(self, name: str) -> Pin:
        if name not in self.pins:
            raise ConsistencyError(f"cell {self.name} has no pin {name}")
        return self.pins[name]

    def timing(self, pin: str, side: dict[str, int]) -> Timing:
        """Timing group of an input pin at the ring's side state.

        Where the pin has groups with a when, the one whose when equals the side
        state is taken, and a state without one fails instead of falling back to
        the default group, which may hold another state's delays.
        """
        found = [timing for timing in self.timings if timing.related_pin == pin]
        if not found:
            raise ConsistencyError(f"cell {self.name} has no timing group for pin {pin}")
        condition = "&".join(name if level else f"!{name}" for name, level in sorted(side.items()))
        conditional = [timing for timing in found if timing.when is not None]
        if conditional:
            chosen = [timing for timing in conditional if when_state(timing.when, self.name) == side]
        else:
            chosen = found
        if len(chosen) != 1:
            kind = "timing groups with when" if conditional else "timing groups"
            raise ConsistencyError(f"cell {self.name} has {len(chosen)} {kind} for pin {pin} "
                                   f"at side state {condition or 'none'}")
        return chosen[0]


def when_state(text: str, cell: str) -> dict[str, int]:
    """Pin levels of a when that is a product of single pins, such as !A1&!S."""
    state = {}
    for term in text.replace(" ", "").split("&"):
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", term)
        if not match or match.group(2) in state:
            raise ConsistencyError(f"cell {cell}: cannot read when {text!r} as a product of pin levels")
        state[match.group(2)] = 0 if match.group(1) else 1
    return state


@dataclass
class Library:
    path: Path
    name: str
    time_scale: float                  # s per time unit
    cap_scale: float                   # F per capacitance unit
    derate: float
    thresholds: dict[str, float]
    cells: dict[str, Cell]

    def cell(self, name: str) -> Cell:
        if name not in self.cells:
            raise ConsistencyError(f"{self.path}: no cell {name}")
        return self.cells[name]


def _time_scale(text: str | None, where: str) -> float:
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-zA-Z]+)\s*", text or "")
    if not match or match.group(2).lower() not in TIME_PREFIX:
        raise ConsistencyError(f"{where}: time_unit {text!r} is not a time")
    return float(match.group(1)) * TIME_PREFIX[match.group(2).lower()]


def _cap_scale(values: list[str] | None, where: str) -> float:
    if not values or len(values) != 2 or values[1].strip().lower() not in CAP_PREFIX:
        raise ConsistencyError(f"{where}: capacitive_load_unit {values!r} is not a capacitance")
    return _number(values[0], "capacitive_load_unit", where) * CAP_PREFIX[values[1].strip().lower()]


def _table(group: Group, time_scale: float, cap_scale: float, where: str) -> model.Table:
    label = f"{where} {group.kind} at line {group.line}"
    found = {}
    for key in ("index_1", "index_2"):
        values = group.attributes.get(key)
        if not values or len(values) != 1:
            raise ConsistencyError(f"{label}: no single {key}")
        found[key] = _numbers(values[0], key, label)
    rows = group.attributes.get("values")
    if not rows:
        raise ConsistencyError(f"{label}: no values")
    values = [_numbers(row, "value", label) for row in rows]
    if any(len(row) != len(found["index_2"]) for row in values) or len(values) != len(found["index_1"]):
        raise ConsistencyError(f"{label}: values are not {len(found['index_1'])} rows of "
                               f"{len(found['index_2'])}")
    try:
        return model.Table([x * time_scale for x in found["index_1"]], [x * cap_scale for x in found["index_2"]],
                           np.array(values) * time_scale)
    except model.NldmError as error:
        raise ConsistencyError(f"{label}: {error}") from None


def read_library(path) -> Library:
    """Units, thresholds, pins and delay tables of a written Liberty library."""
    path = Path(path)
    if not path.is_file():
        raise ConsistencyError(f"Liberty file {path} does not exist")
    where = str(path)
    library = parse_liberty(path.read_text(errors="replace"), where)

    # Read the header
    time_scale = _time_scale(library.simple("time_unit", where), where)
    cap_scale = _cap_scale(library.attributes.get("capacitive_load_unit"), where)
    derate = _number(library.simple("slew_derate_from_library", where), "slew_derate_from_library", where)
    if not derate > 0:
        raise ConsistencyError(f"{where}: slew_derate_from_library is {derate}, must be positive")
    thresholds = {key: _number(library.simple(key, where), key, where) for key in HEADER_KEYS}

    # Read every cell
    cells = {}
    for group in library.children("cell"):
        if len(group.args) != 1:
            raise ConsistencyError(f"{where}:{group.line}: cell group without one name")
        name = group.args[0]
        label = f"{where} cell {name}"
        pins = {}
        timings = []
        for pin_group in group.children("pin"):
            if len(pin_group.args) != 1:
                raise ConsistencyError(f"{label}: pin group at line {pin_group.line} without one name")
            pin_name = pin_group.args[0]
            pin_label = f"{label} pin {pin_name}"
            caps = {}
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                text = pin_group.simple(key, pin_label)
                caps[key] = None if text is None else _number(text, key, pin_label) * cap_scale
            pins[pin_name] = Pin(name, pin_name, **caps)
            for timing in pin_group.children("timing"):
                related = timing.simple("related_pin", pin_label)
                if related is None:
                    raise ConsistencyError(f"{pin_label}: timing group at line {timing.line} has no related_pin")
                tables = {}
                for kind in TABLES.values():
                    found = timing.children(kind)
                    if len(found) > 1:
                        raise ConsistencyError(f"{pin_label}: timing group at line {timing.line} has "
                                               f"{len(found)} {kind} tables")
                    if found:
                        tables[kind] = _table(found[0], time_scale, cap_scale, pin_label)
                timings.append(Timing(related, timing.simple("timing_sense", pin_label),
                                      timing.simple("when", pin_label), tables))
        if name in cells:
            raise ConsistencyError(f"{where}: cell {name} is given twice")
        cells[name] = Cell(name, pins, timings)
    return Library(path, library.args[0] if library.args else "", time_scale, cap_scale, derate, thresholds, cells)


# Comparison

@dataclass(frozen=True)
class StageRow:
    kit: str
    stage: str
    length: int
    position: int
    cell: str
    edge: str                          # output edge
    slew: float                        # s, Liberty input transition
    load: float                        # F
    ring: float                        # s, mean over the measured laps
    liberty: float                     # s
    gated: bool = True                 # False for the arcs that touch the enable
    arc: int = 0                       # cell arc within its stage, 0 for the first cell
    limit: float = LIMIT               # relative bound of this edge
    floor: float = FLOOR               # absolute bound of this edge (s)

    @property
    def error(self) -> float:
        return self.liberty - self.ring

    @property
    def relative(self) -> float:
        return relative_error(self.liberty, self.ring)

    @property
    def passed(self) -> bool:
        return within_limit(self.liberty, self.ring, self.limit, self.floor)

    @property
    def score(self) -> float:
        return limit_ratio(self.liberty, self.ring, self.limit, self.floor)

    @property
    def outside(self) -> str:
        return f"outside both {self.limit:.0%} and {self.floor * 1e12:g} ps"

    @property
    def within(self) -> str:
        return f"within {self.limit:.0%} or {self.floor * 1e12:g} ps"


def relative_error(liberty: float, ring: float) -> float:
    if not (math.isfinite(liberty) and math.isfinite(ring)) or not ring > 0:
        raise ConsistencyError(f"delays must be finite with a positive ring delay, not {liberty!r} and {ring!r}")
    return (liberty - ring) / ring


def limit_ratio(liberty: float, ring: float, limit: float = LIMIT, floor: float = FLOOR) -> float:
    """Error over the looser of the two bounds, so a stage passes at 1 or less."""
    relative = relative_error(liberty, ring)
    return min(abs(liberty - ring) / floor, abs(relative) / limit)


def within_limit(liberty: float, ring: float, limit: float = LIMIT, floor: float = FLOOR) -> bool:
    return limit_ratio(liberty, ring, limit, floor) <= 1


def worst(rows: list[StageRow]) -> StageRow:
    if not rows:
        raise ConsistencyError("no stages to judge")
    return max(rows, key=lambda row: row.score)


def _mean(arc: dict, name: str, where: str) -> float:
    values = arc.get(name)
    if not isinstance(values, list) or not values:
        raise ConsistencyError(f"{where}: the measurement has no {name} values")
    try:
        result = float(np.mean(np.asarray(values, dtype=float)))
    except (TypeError, ValueError):
        raise ConsistencyError(f"{where}: {name} values are not numbers") from None
    if not math.isfinite(result):
        raise ConsistencyError(f"{where}: {name} is not finite")
    return result


def side_state(kit, stage, arc: dict) -> dict[str, int]:
    """Levels of the inputs of an arc's cell other than its ring pin."""
    cell, pin = arc["cell"], arc["pin"]
    others = sorted(set(kit.inputs(cell)) - {pin})
    if arc["position"] == 0:
        found = {name: 1 for name in others}
    elif cell == stage.cells[0] and pin == stage.input:
        found = dict(stage.tied)
    else:
        found = {}
    if sorted(found) != others:
        raise ConsistencyError(f"{kit.name}: {cell} at position {arc['position']} has side inputs {others}, "
                               f"but the ring ties {sorted(found)}")
    return found


def compare(kit, library: Library, deck, record: dict, class_bound: bool = False) -> list[StageRow]:
    """One row per stage arc and output edge of a measured nominal ring.

    With class_bound the arcs between test cells are judged at the class bound,
    while the arcs that touch the enable keep the specification's.
    """
    stage = kit.stage(deck.meta["stage"])
    layout = deck.meta["arcs"]
    measured = record.get("arcs") if isinstance(record, dict) else None
    period = record.get("period") if isinstance(record, dict) else None
    if not isinstance(period, (int, float)) or not math.isfinite(period) or period <= 0:
        raise ConsistencyError(f"{deck.name}: the measurement has no valid period")
    if not isinstance(measured, list) or len(measured) != len(layout):
        raise ConsistencyError(f"{deck.name}: measured {len(measured) if isinstance(measured, list) else 0} arcs, "
                               f"the deck has {len(layout)}")

    # Turn the measured slews back into 20 to 80 % times, then into the library's transition
    slew_factor = kit.header.slew_derate_from_library / library.derate

    rows = []
    for index, (expected, arc) in enumerate(zip(layout, measured)):
        where = f"{deck.name} arc {index}"
        for name in ("cell", "pin", "from", "to", "position"):
            if arc.get(name) != expected[name]:
                raise ConsistencyError(f"{where}: {name} is {arc.get(name)!r}, the deck has {expected[name]!r}")
        driven = layout[(index + 1) % len(layout)]
        cell = library.cell(expected["cell"])
        timing = cell.timing(expected["pin"], side_state(kit, stage, expected))
        sense = arc.get("sense")
        if timing.sense is not None and sense is not None and timing.sense != sense:
            raise ConsistencyError(f"{where}: the ring measured {sense}, the Liberty says {timing.sense}")
        pin = library.cell(driven["cell"]).pin(driven["pin"])
        for edge in EDGES:
            table = timing.tables.get(TABLES[edge])
            if table is None:
                raise ConsistencyError(f"{library.path}: cell {cell.name} pin {expected['pin']} has no "
                                       f"{TABLES[edge]} table")
            slew = _mean(arc, f"slew_in_{edge}", where) * slew_factor
            load = pin.load(edge)
            ring = _mean(arc, edge, where)
            try:
                liberty = model.lookup(table.slews, table.loads, table.values, slew, load)
            except model.NldmError as error:
                raise ConsistencyError(f"{where}: {error}") from None
            gated = not touches_enable(index, layout)
            wide = class_bound and gated
            rows.append(StageRow(kit.name, stage.name, int(deck.meta["length"]), int(expected["position"]),
                                 cell.name, edge, slew, load, ring, liberty, gated=gated,
                                 arc=sum(1 for other in layout[:index] if other["position"] == expected["position"]),
                                 limit=CLASS_LIMIT if wide else LIMIT, floor=CLASS_FLOOR if wide else FLOOR))
    return rows


def touches_enable(index: int, layout: list) -> bool:
    """Whether an arc is the enable, is driven by it or drives it."""
    return index in (0, 1, len(layout) - 1)


def check_header(kit, library: Library) -> None:
    """The ring was measured at the kit's thresholds, which the library must share."""
    for key in HEADER_KEYS:
        expected = float(getattr(kit.header, key))
        if library.thresholds[key] != expected:
            raise ConsistencyError(f"{library.path}: {key} is {library.thresholds[key]:g}, the ring is measured "
                                   f"at the kit's {expected:g}")


def ring_decks(kit, stages, lengths) -> list:
    return [render.ring_deck(kit, stage, int(length), "nominal") for stage in stages for length in lengths]


def run_rings(kit, decks, workers=None, cache=None, root=None) -> list[dict]:
    """Nominal ring records, keyed as the Monte Carlo step keys them; check() holds them to the lap rule."""
    return spice_pool.run(decks, RingMeasure(kit), workers=workers, cache=cache, label=f"{kit.name} consistency",
                          kit=kit, root=root)


# Report

def table_header() -> str:
    return (f"  {'stage':>5}  {'cell':<26} {'edge':<4} {'slew ps':>9} {'load fF':>8} {'ring ps':>9} "
            f"{'Liberty ps':>10} {'error ps':>9} {'error %':>8}  result")


def table_line(row: StageRow) -> str:
    result = ("pass" if row.passed else "MISS") + ("" if row.gated else " (enable, reported)")
    return (f"  {row.position:>5}  {row.cell:<26} {row.edge:<4} {row.slew * 1e12:>9.3f} {row.load * 1e15:>8.4f} "
            f"{row.ring * 1e12:>9.3f} {row.liberty * 1e12:>10.3f} {row.error * 1e12:>+9.3f} "
            f"{row.relative * 100:>+8.3f}  {result}")


def verdict(rows: list[StageRow]) -> str:
    """Verdict of the gated stages of one ring."""
    gated = [row for row in rows if row.gated]
    bad = worst(gated)
    misses = sum(1 for row in gated if not row.passed)
    words = bad.outside
    state = "pass" if misses == 0 else f"MISS, {misses} of {len(gated)} stage edges {words}"
    return (f"consistency: {bad.kit} {bad.stage} {bad.length}-stage ring: worst gated stage {bad.position} "
            f"({bad.cell} {bad.edge}) {bad.error * 1e12:+.3f} ps, {bad.relative * 100:+.3f} %: {state}")


def enable_verdict(rows: list[StageRow]) -> str:
    """Report line of the arcs that touch the enable, which do not gate."""
    reported = [row for row in rows if not row.gated]
    bad = worst(reported)
    misses = sum(1 for row in reported if not row.passed)
    return (f"consistency: {bad.kit} {bad.stage} {bad.length}-stage ring: stages next to the enable, reported: "
            f"worst stage {bad.position} ({bad.cell} {bad.edge}) {bad.error * 1e12:+.3f} ps, "
            f"{bad.relative * 100:+.3f} %, {misses} of {len(reported)} edges outside 5% or 2 ps")


def enable_figure_list(rows: list[StageRow]) -> list[str]:
    """Misses of the stages next to the enable in ring order, as the unmet list must give them."""
    misses = sorted((row for row in rows if not row.gated and not row.passed),
                    key=lambda row: (row.length, row.position, row.edge != "rise"))
    return [ENABLE_FIGURE.format(length=row.length, position=row.position, edge=row.edge, error=row.error * 1e12,
                                 percent=row.relative * 100) for row in misses]


def enable_figures(rows: list[StageRow]) -> str:
    return ", ".join(enable_figure_list(rows))


def enable_row_problems(rows: list[StageRow], listed: dict[str, str]) -> list[str]:
    """Compare the enable-stage misses of every checked ring with the rows of the unmet list.

    `listed` maps row keys, in lower case, to their reasons. A miss needs a row
    whose figures equal the printed ones, and a row with no miss under it must go.
    """
    problems = []
    for kit, stage in sorted({(row.kit, row.stage) for row in rows}):
        key = ENABLE_KEY.format(kit=kit, stage=stage)
        figures = enable_figure_list([row for row in rows if (row.kit, row.stage) == (kit, stage)])
        problems += held_row(key, figures, listed.get(key.lower()), ENABLE_FIGURE, "the stages next to the enable miss",
                             "no stage next to the enable misses")
    return problems


def held_row(key: str, figures: list[str], reason: str | None, form: Figure, missed: str, met: str) -> list[str]:
    """What is wrong with one row of the unmet list against the figures that the check printed."""
    if figures and reason is None:
        return [f"{key}: {missed} ({', '.join(figures)}) and the unmet list has no row"]
    if figures:
        wrong = mismatch(figures, reason, [form])
        return [f"{key}: the unmet row {wrong}"] if wrong else []
    if reason is not None:
        return [f"{key}: the unmet list has a row, but {met}"]
    return []


def listed_figure_list(rows: list[StageRow]) -> list[str]:
    """Worst gated miss of every ring with one, in ring order, as the unmet list must give it."""
    figures = []
    for length in sorted({row.length for row in rows}):
        gated = [row for row in rows if row.length == length and row.gated]
        misses = [row for row in gated if not row.passed]
        if not misses:
            continue
        bad = worst(misses)
        figures.append(LISTED_FIGURE.format(length=length, position=bad.position, arc=bad.arc, edge=bad.edge,
                                            error=bad.error * 1e12, percent=bad.relative * 100,
                                            misses=len(misses), edges=len(gated)))
    return figures


def listed_row_problems(rows: list[StageRow], listed_stages, listed: dict[str, str]) -> list[str]:
    """Hold the gated misses of the listed ring kinds to their rows, as the enable rows are held."""
    problems = []
    for kit, stage in sorted({(row.kit, row.stage) for row in rows if row.stage in listed_stages}):
        key = LISTED_KEY.format(kit=kit, stage=stage)
        figures = listed_figure_list([row for row in rows if (row.kit, row.stage) == (kit, stage)])
        problems += held_row(key, figures, listed.get(key.lower()), LISTED_FIGURE, "arcs between test cells miss",
                             "every arc between test cells is within the bound")
    return problems


def check(kit, liberty, stages, lengths, workers=None, cache=None, root=None, out=print,
          class_stages=()) -> list[StageRow]:
    """Compare the stages of the nominal rings with the Liberty and print each ring as it is judged."""
    kit = load_kit(kit) if isinstance(kit, (str, Path)) else kit
    library = read_library(liberty)
    check_header(kit, library)
    if not stages or not lengths:
        raise ConsistencyError("no stages or ring lengths to check")
    if min(int(length) for length in lengths) < 5:
        raise ConsistencyError(f"ring lengths {list(lengths)} leave no stage between the enable's neighbours")
    decks = ring_decks(kit, stages, lengths)

    # Start the longest rings first, so that none of them runs alone at the end
    order = sorted(range(len(decks)), key=lambda index: -int(decks[index].meta["length"]))
    found = run_rings(kit, [decks[index] for index in order], workers=workers, cache=cache, root=root)
    if len(found) != len(decks):
        raise ConsistencyError(f"{len(found)} measurements for {len(decks)} rings")
    records = [None] * len(decks)
    for index, record in zip(order, found):
        records[index] = record

    rows = []
    for deck, record in zip(decks, records):
        found = compare(kit, library, deck, record, class_bound=deck.meta["stage"] in class_stages)
        out(f"consistency: {kit.name} {deck.meta['stage']} {deck.meta['length']}-stage nominal ring, "
            f"period {record['period'] * 1e12:.3f} ps, every stage against {library.path.name}")
        out(table_header())
        for row in found:
            out(table_line(row))
        out(verdict(found))
        out(enable_verdict(found))
        rows += found

    # Judge the laps once every ring is printed, so a run that has not settled still shows its delays
    try:
        check_laps(decks, records, f"{kit.name} consistency")
    except MonteCarloError as error:
        raise ConsistencyError(str(error)) from None
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m opvar.checks.consistency",
        description="Compare the nominal in-ring delay of every stage with the written Liberty.")
    parser.add_argument("--kit", required=True, help="kit name or configuration file")
    parser.add_argument("--lib", required=True, type=Path, help="written Liberty library")
    parser.add_argument("--stages", nargs="+", required=True, help="ring stages, e.g. inv nand")
    parser.add_argument("--lengths", nargs="+", type=int, default=list(LENGTHS), help="ring lengths")
    parser.add_argument("--pending", type=Path, default=None,
                        help="unmet list whose opvar:enable_stages rows must give the misses next to the enable")
    parser.add_argument("--class-bound", nargs="*", default=[],
                        help="stages whose arcs between test cells are judged at the class bound of "
                             f"{CLASS_LIMIT:.0%} or {CLASS_FLOOR * 1e12:g} ps")
    parser.add_argument("--listed", nargs="*", default=[],
                        help="stages whose misses between test cells stand on the unmet list under "
                             "opvar:consistency:KIT/STAGE instead of failing the check")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once")
    parser.add_argument("--no-cache", action="store_true")
    args = parser.parse_args(argv)
    unknown = sorted((set(args.listed) | set(args.class_bound)) - set(args.stages))
    if unknown:
        parser.error(f"--listed or --class-bound names {', '.join(unknown)}, which --stages does not check")
    if args.listed and args.pending is None:
        parser.error("--listed needs --pending, which holds the rows of the listed stages")

    try:
        listed = None
        if args.pending is not None:
            found, problems = pending.read(args.pending)
            if problems:
                raise ConsistencyError(f"{args.pending}: " + "; ".join(problems))
            listed = {row.key.lower(): row.reason for row in found}
        cache = None if args.no_cache else spice_cache.Cache()
        rows = check(args.kit, args.lib, args.stages, args.lengths, workers=args.workers, cache=cache,
                     root=BUILD / "run", out=lambda line: print(line, flush=True), class_stages=set(args.class_bound))
        gated = [row for row in rows if row.gated and row.stage not in args.listed]
        bad = worst(gated)

        # Hold the stages next to the enable, and the listed stages, to the unmet list
        missed = sorted({(row.kit, row.stage) for row in rows if not row.gated and not row.passed})
        reported = {ENABLE_KEY.format(kit=kit, stage=stage):
                    enable_figures([row for row in rows if (row.kit, row.stage) == (kit, stage)])
                    for kit, stage in missed}
        problems = [] if listed is None else enable_row_problems(rows, listed)
        if listed is not None:
            problems += listed_row_problems(rows, set(args.listed), listed)
        listed_figures = {LISTED_KEY.format(kit=kit, stage=stage):
                          listed_figure_list([row for row in rows if (row.kit, row.stage) == (kit, stage)])
                          for kit, stage in sorted({(row.kit, row.stage) for row in rows if row.stage in args.listed})}
    except (ConsistencyError, PendingError, KitError, RenderError, SubsetError, RunError, MeasureError, RawError,
            CacheError, FigureError, OSError) as error:
        print(f"consistency: FAILED to run: {error}", file=sys.stderr)
        return 2

    # Report the stages next to the enable
    for key, text in reported.items():
        print(f"consistency: {key} reported, not gated: {text}")
    for key, figures in listed_figures.items():
        print(f"consistency: {key} listed, not gated: {', '.join(figures) if figures else 'no miss'}")
    for problem in problems:
        print(f"consistency: {problem}", file=sys.stderr)
    status = 1 if problems else 0

    misses = [row for row in gated if not row.passed]
    print(f"consistency: worst gated {bad.kit} {bad.stage} {bad.length}-stage ring stage {bad.position} "
          f"({bad.cell} {bad.edge}), {bad.error * 1e12:+.3f} ps, {bad.relative * 100:+.3f} %")
    if misses:
        print(f"consistency: {len(misses)} of {len(gated)} gated stage edges "
              f"{' or '.join(sorted({row.outside for row in misses}))}")
        return 1
    print(f"consistency: all {len(gated)} gated stage edges {' or '.join(sorted({row.within for row in gated}))}")
    return status


if __name__ == "__main__":
    sys.exit(main())
