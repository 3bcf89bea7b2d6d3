# NLDM characterisation

from __future__ import annotations

import argparse
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from opvar import pincap, records
from opvar.arc_measure import ArcMeasure
from opvar.logic import side_states, when_string
from opvar.model import SOURCE, TABLES, Arc, CellModel, Check, NldmError, Table, bilinear
from opvar.spice import pool, render

ROOT = Path(__file__).resolve().parent.parent

# Refinement bound, half the specification's 5 % or 2 ps
MISS_PCT = 2.5
MISS_FLOOR = 1e-12

# Refinement passes. Four were needed to meet the bound in the first IHP load
# interval (1 to 46.8 fF) of inv_2 and nand2_1 and in sky130 nand2_1 B cell_fall,
# and the fifth only runs for tables that still miss.
MAX_PASSES = 5
DIGITS = 6

# Specification's midpoint bound, 5 % or 2 ps, so exactly twice the own target
SPEC_FACTOR = 2.0

# Load groups. The loads of one slew are split into decks where a copy's output
# edge falls under half the edge of the heaviest copy of its deck, because every
# copy is simulated over the window of the heaviest one.
GROUP_RATIO = 2.0

# Counts of window doublings: one rerun for an arc deck, more for the edge probe
RERUNS = 1
PROBE_DOUBLINGS = 3


# Grid refinement

def round_significant(x: float, digits: int = DIGITS) -> float:
    if x == 0:
        return 0.0
    return float(f"{x:.{digits - 1}e}")


def midpoint(a: float, b: float, scale: float) -> float:
    """Arithmetic midpoint, rounded to the digits the Liberty index is written with."""
    return round_significant(0.5 * (a + b) / scale) * scale


def centres(axis, scale: float) -> list[float]:
    return [midpoint(a, b, scale) for a, b in zip(axis, axis[1:])]


def miss_limit(value: float) -> float:
    return max(MISS_PCT / 100 * abs(value), MISS_FLOOR)


def centre_misses(table: Table, simulated: np.ndarray, slew_centres, load_centres):
    """Interpolated minus simulated value at every cell centre, and the bound there."""
    simulated = np.asarray(simulated, dtype=float)
    shape = (len(table.slews) - 1, len(table.loads) - 1)
    if simulated.shape != shape or len(slew_centres) != shape[0] or len(load_centres) != shape[1]:
        raise NldmError(f"centre values have shape {simulated.shape}, expected {shape}")
    misses = np.empty(shape)
    limits = np.empty(shape)
    for i, slew in enumerate(slew_centres):
        for j, load in enumerate(load_centres):
            misses[i, j] = table.at(slew, load) - simulated[i, j]
            limits[i, j] = miss_limit(simulated[i, j])
    return misses, limits


def split_axis(failing: np.ndarray, i: int, j: int) -> str:
    """Axis to split for the failing centre (i, j): "slew" or "load".

    The slew interval is split when it fails at no fewer loads than the load interval
    fails at slews. Ties go to the slew axis, because delay and slew are close to linear
    in load and bend most with slew.
    """
    failing = np.asarray(failing, dtype=bool)
    if failing.ndim != 2:
        raise NldmError("failing map must be two-dimensional")
    return "slew" if failing[i, :].sum() >= failing[:, j].sum() else "load"


def choose_axes(failing: np.ndarray) -> tuple[list[int], list[int]]:
    """Slew and load intervals to split, from a map of failing centres (slew by load interval)."""
    failing = np.asarray(failing, dtype=bool)
    if failing.ndim != 2:
        raise NldmError("failing map must be two-dimensional")
    slew_intervals, load_intervals = set(), set()
    for i, j in zip(*np.nonzero(failing)):
        if split_axis(failing, i, j) == "slew":
            slew_intervals.add(int(i))
        else:
            load_intervals.add(int(j))
    return sorted(slew_intervals), sorted(load_intervals)


def judge(table: Table, simulated: np.ndarray, slew_scale: float, load_scale: float,
          index: int) -> Check:
    """Midpoint check of one table; the added points are set when it fails."""
    slew_centres = centres(table.slews, slew_scale)
    load_centres = centres(table.loads, load_scale)
    misses, limits = centre_misses(table, simulated, slew_centres, load_centres)
    ratio = np.abs(misses) / limits
    i, j = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    failing = ratio > 1
    check = Check(index=index, worst_miss=float(misses[i, j]), worst_limit=float(limits[i, j]),
                  worst_point=(slew_centres[i], load_centres[j]), failing=int(failing.sum()),
                  worst_value=float(simulated[i, j]))
    slew_intervals, load_intervals = choose_axes(failing)
    check.added_slews = [slew_centres[i] for i in slew_intervals]
    check.added_loads = [load_centres[j] for j in load_intervals]
    return check


def slowest(tables: list[Table]) -> Table:
    """Pointwise greatest of tables on one grid."""
    if not tables:
        raise NldmError("no tables to combine")
    first = tables[0]
    for table in tables[1:]:
        if table.slews != first.slews or table.loads != first.loads:
            raise NldmError("tables to combine lie on different grids")
    return Table(first.slews, first.loads, np.max([t.values for t in tables], axis=0))


# Characterisation

@dataclass(frozen=True)
class EdgeCurve:
    """Output edge against load at the grid's largest slew, from the edge probe."""
    loads: tuple[float, ...]
    edges: tuple[float, ...]

    def __post_init__(self):
        if len(self.loads) != len(self.edges) or not self.loads:
            raise NldmError(f"edge curve has {len(self.loads)} loads and {len(self.edges)} edges")
        if any(b <= a for a, b in zip(self.loads, self.loads[1:])):
            raise NldmError(f"edge curve loads are not increasing: {self.loads}")
        if not all(np.isfinite(edge) and edge > 0 for edge in self.edges):
            raise NldmError(f"edge curve holds an edge that is not a positive time: {self.edges}")

    @property
    def heaviest(self) -> float:
        return max(self.edges)

    def at(self, load: float) -> float:
        """Edge at a load, linear between probe loads and never under that of a lighter one."""
        envelope = np.maximum.accumulate(np.asarray(self.edges, dtype=float))
        return float(np.interp(load, self.loads, envelope))


def load_groups(curve: EdgeCurve | None, loads) -> list[list[float]]:
    """Loads of one deck request split by output edge, heaviest group first."""
    loads = sorted(loads)
    if curve is None:
        return [loads] if loads else []
    groups = []
    while loads:
        limit = curve.at(loads[-1]) / GROUP_RATIO
        groups.append([load for load in loads if curve.at(load) >= limit])
        loads = [load for load in loads if curve.at(load) < limit]
    return groups


def deck_edge(sweep, loads) -> float:
    """Window edge of one deck: the curve at its heaviest copy, or the arc's heaviest edge."""
    curve = getattr(sweep, "curve", None)
    return sweep.edge if curve is None else curve.at(max(loads))


@dataclass
class _Sweep:
    pin: str
    side: dict[str, int]
    sense: str
    slews: list[float]
    loads: list[float]
    points: dict = field(default_factory=dict)        # (slew, load) -> {"rise": {...}, "fall": {...}}
    checks: dict = field(default_factory=lambda: {kind: [] for kind in TABLES})
    done: bool = False
    edge: float | None = None                         # heaviest output edge, s
    curve: "EdgeCurve | None" = None                  # output edge at every grid load, largest slew

    def label(self) -> str:
        side = " ".join(f"{name}={level}" for name, level in self.side.items())
        return f"{self.pin}" + (f" ({side})" if side else "")

    def values(self, kind: str, slews, loads) -> np.ndarray:
        edge, quantity = SOURCE[kind]
        return np.array([[self.points[(s, c)][edge][quantity] for c in loads] for s in slews])

    def table(self, kind: str, slews=None, loads=None) -> Table:
        slews = self.slews if slews is None else slews
        loads = self.loads if loads is None else loads
        return Table(slews, loads, self.values(kind, slews, loads))

    def missing(self, slews, loads) -> list[tuple[float, float]]:
        return [(s, c) for s in slews for c in loads if (s, c) not in self.points]


def _unsettled(result) -> bool:
    settled = result.get("settled")
    if settled not in (True, False):
        raise NldmError(f"measurement has settled {settled!r}, not True or False")
    return not settled


def run_settled(kit, cell, requests, step, workers, cache, label, log, reruns: int = RERUNS,
                method=None) -> tuple[list, list]:
    """Decks and settled results of (sweep, slew, loads) requests.

    A deck that has not settled is run again with its window doubled, up to `reruns`
    times, and fails when it still has not.
    """
    decks = [render.arc_deck(kit, cell, sweep.pin, render.edge_pairs(sweep.sense), sweep.side, slew, loads,
                             step=step, edge=deck_edge(sweep, loads), method=method)
             for sweep, slew, loads in requests]
    log(f"{label}: {len(decks)} decks")
    results = pool.run(decks, ArcMeasure(kit), workers=workers, cache=cache, label=label, kit=kit)
    if len(results) != len(decks):
        raise NldmError(f"{label}: {len(results)} results for {len(decks)} decks")

    # Rerun unsettled decks with the window doubled
    for rerun in range(1, reruns + 1):
        late = [k for k, result in enumerate(results) if _unsettled(result)]
        if not late:
            break
        for k in late:
            log(f"{decks[k].name} has not settled: {'; '.join(results[k]['unsettled'])}")
            sweep, slew, loads = requests[k]
            decks[k] = render.arc_deck(kit, cell, sweep.pin, render.edge_pairs(sweep.sense), sweep.side, slew,
                                       loads, step=step, edge=deck_edge(sweep, loads), stretch=2 ** rerun,
                                       method=method)
        again = pool.run([decks[k] for k in late], ArcMeasure(kit), workers=workers, cache=cache,
                         label=f"{label} rerun {rerun}", kit=kit)
        if len(again) != len(late):
            raise NldmError(f"{label}: {len(again)} results for {len(late)} reruns")
        for k, result in zip(late, again):
            results[k] = result

    # Fail on any deck that is still moving
    late = [k for k, result in enumerate(results) if _unsettled(result)]
    if late:
        lines = [f"{decks[k].name}: {'; '.join(results[k]['unsettled'])}" for k in late]
        raise NldmError(f"{label}: {len(late)} decks have not settled after {reruns} reruns at a doubled "
                        f"window\n" + "\n".join(lines))
    return decks, results


def _simulate(kit, cell, requests, step, workers, cache, label, log) -> None:
    """Run one deck per (sweep, slew, loads) request and store the measured points."""
    if not requests:
        return
    decks, results = run_settled(kit, cell, requests, step, workers, cache, label, log)

    # Store every load copy under its own grid point
    for (sweep, slew, loads), deck, result in zip(requests, decks, results):
        found = [float(c) for c in result["loads"]]
        if len(found) != len(loads) or any(abs(a - b) > 1e-9 * b for a, b in zip(found, loads)):
            raise NldmError(f"{deck.name}: measured loads {found} differ from the requested {loads}")
        if result.get("sense") != sweep.sense:
            raise NldmError(f"{deck.name}: output switches {result.get('sense')}, "
                            f"but {kit.function(cell)} gives {sweep.sense} for {sweep.label()}")
        for k, load in enumerate(loads):
            sweep.points[(slew, load)] = {
                edge: {"delay": float(result[edge]["delay"][k]), "slew": float(result[edge]["slew"][k])}
                for edge in ("rise", "fall")}


def copy_edges(kit, result) -> list[float]:
    """Full-swing ramp time of the slower output edge of every measured copy."""
    found = {}
    for edge in ("rise", "fall"):
        try:
            values = [float(value) for value in result[edge]["slew"]]
        except (KeyError, TypeError, ValueError):
            raise NldmError(f"probe result has no usable {edge} slew") from None
        if not values or not all(np.isfinite(value) and value > 0 for value in values):
            raise NldmError(f"probe {edge} slews are {values}, expected positive values")
        found[edge] = values
    if len(found["rise"]) != len(found["fall"]):
        raise NldmError(f"probe has {len(found['rise'])} rise and {len(found['fall'])} fall slews")
    return [render.ramp_time(kit, max(rise, fall)) for rise, fall in zip(found["rise"], found["fall"])]


def heaviest(kit, result) -> float:
    """Full-swing ramp time of the slower output edge of a probe of one copy."""
    edges = copy_edges(kit, result)
    if len(edges) != 1:
        raise NldmError(f"probe has {len(edges)} copies, expected one")
    return edges[0]


def heaviest_edges(kit, cell, arcs, step=None, workers=None, cache=None, log=print) -> list[EdgeCurve]:
    """Output edge against load of each (pin, side, sense) arc of a cell.

    One deck per arc holds every load of the grid at its largest slew, in the probe
    window, which is doubled up to PROBE_DOUBLINGS times until the deck settles.
    """
    step = render.nldm_step(kit) if step is None else step
    slews, loads = kit.grid(cell)
    arcs = list(arcs)
    results: list = [None] * len(arcs)
    pending = list(range(len(arcs)))
    for doubling in range(PROBE_DOUBLINGS + 1):
        decks = [render.arc_deck(kit, cell, arcs[k][0], render.edge_pairs(arcs[k][2]), arcs[k][1], max(slews),
                                 list(loads), step=step, stretch=2 ** doubling) for k in pending]
        label = f"{cell} edge probe" + (f" doubled {doubling} times" if doubling else "")
        found = pool.run(decks, ArcMeasure(kit), workers=workers, cache=cache, label=label, kit=kit)
        if len(found) != len(decks):
            raise NldmError(f"{label}: {len(found)} results for {len(decks)} decks")
        for k, deck, result in zip(pending, decks, found):
            if _unsettled(result):
                log(f"{deck.name} has not settled: {'; '.join(result['unsettled'])}")
                continue
            if result.get("sense") != arcs[k][2]:
                raise NldmError(f"{deck.name}: output switches {result.get('sense')}, expected {arcs[k][2]}")
            results[k] = result
        pending = [k for k in pending if results[k] is None]
        if not pending:
            break
    if pending:
        names = ", ".join(arcs[k][0] for k in pending)
        raise NldmError(f"{cell}: edge probe of {names} has not settled after {PROBE_DOUBLINGS} doublings")

    # Take the slower edge of every copy
    curves = [EdgeCurve(tuple(loads), tuple(copy_edges(kit, result))) for result in results]
    for (pin, side, _), curve in zip(arcs, curves):
        state = " ".join(f"{name}={level}" for name, level in side.items())
        edges = ", ".join(f"{edge * 1e12:.0f}" for edge in curve.edges)
        log(f"{cell} {pin}{f' ({state})' if state else ''}: output edges {edges} ps from the lightest to "
            f"the heaviest load")
    return curves


def heaviest_edge(kit, cell, pin, side, sense, step=None, workers=None, cache=None, log=print) -> float:
    """Heaviest output edge of one arc, from the curve that heaviest_edges gives it."""
    return heaviest_edges(kit, cell, [(pin, side, sense)], step, workers, cache, log)[0].heaviest


def _requests(sweep: _Sweep, points) -> list:
    by_slew: dict[float, list[float]] = {}
    for slew, load in points:
        by_slew.setdefault(slew, []).append(load)
    return [(sweep, slew, group) for slew, loads in sorted(by_slew.items())
            for group in load_groups(sweep.curve, set(loads))]


def _describe(check: Check) -> str:
    slew, load = check.worst_point
    return (f"worst miss {check.worst_miss * 1e12:+.3f} ps (bound {check.worst_limit * 1e12:.3f} ps) "
            f"at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF; {check.failing} centres over")


def _refine(kit, cell, sweeps, step, workers, cache, log) -> None:
    """Simulate grids and cell centres, and split intervals that interpolate badly."""
    time_scale, cap_scale = kit.header.time_scale, kit.header.cap_scale
    for index in range(MAX_PASSES + 1):
        active = [s for s in sweeps if not s.done]
        if not active:
            return

        # Simulate the grid points and centres still missing
        grid, middle = [], []
        for sweep in active:
            grid += _requests(sweep, sweep.missing(sweep.slews, sweep.loads))
            middle += _requests(sweep, sweep.missing(centres(sweep.slews, time_scale),
                                                     centres(sweep.loads, cap_scale)))
        _simulate(kit, cell, grid, step, workers, cache, f"{cell} pass {index} grid", log)
        _simulate(kit, cell, middle, step, workers, cache, f"{cell} pass {index} centres", log)

        # Judge every table at its centres
        for sweep in active:
            slew_centres = centres(sweep.slews, time_scale)
            load_centres = centres(sweep.loads, cap_scale)
            added_slews, added_loads = set(), set()
            for kind in TABLES:
                check = judge(sweep.table(kind), sweep.values(kind, slew_centres, load_centres),
                              time_scale, cap_scale, index)
                if index == MAX_PASSES:
                    check.added_slews, check.added_loads = [], []
                added_slews.update(check.added_slews)
                added_loads.update(check.added_loads)
                sweep.checks[kind].append(check)
                log(f"{cell} {sweep.label()} {kind} pass {index}: {_describe(check)}")
            if not added_slews and not added_loads:
                sweep.done = True
                continue
            for slew in added_slews:
                if not any(a < slew < b for a, b in zip(sweep.slews, sweep.slews[1:])):
                    raise NldmError(f"{cell} {sweep.label()}: added slew {slew:g} is not inside an interval")
            for load in added_loads:
                if not any(a < load < b for a, b in zip(sweep.loads, sweep.loads[1:])):
                    raise NldmError(f"{cell} {sweep.label()}: added load {load:g} is not inside an interval")
            sweep.slews = sorted(set(sweep.slews) | added_slews)
            sweep.loads = sorted(set(sweep.loads) | added_loads)
            log(f"{cell} {sweep.label()}: grid now {len(sweep.slews)} slews by {len(sweep.loads)} loads")


def _combine(kit, cell, pin, sweeps, step, workers, cache, log) -> list[Arc]:
    """Arcs of one pin: a single state as it is, several as the slowest plus one when arc each."""
    if len(sweeps) == 1:
        sweep = sweeps[0]
        return [Arc(pin, sweep.sense, None, dict(sweep.side),
                    {kind: sweep.table(kind) for kind in TABLES}, sweep.checks)]

    # Refine the slowest-state tables on the union grid, because the pointwise
    # greatest bends where the states cross even when each state interpolates well
    time_scale, cap_scale = kit.header.time_scale, kit.header.cap_scale
    slews = sorted(set().union(*(s.slews for s in sweeps)))
    loads = sorted(set().union(*(s.loads for s in sweeps)))
    senses = {s.sense for s in sweeps}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    checks = {kind: [] for kind in TABLES}
    for index in range(MAX_PASSES + 1):

        # Bring every state onto the grid and its centres
        slew_centres, load_centres = centres(slews, time_scale), centres(loads, cap_scale)
        grid, middle = [], []
        for sweep in sweeps:
            grid += _requests(sweep, sweep.missing(slews, loads))
            middle += _requests(sweep, sweep.missing(slew_centres, load_centres))
        _simulate(kit, cell, grid, step, workers, cache, f"{cell} {pin} states pass {index} grid", log)
        _simulate(kit, cell, middle, step, workers, cache, f"{cell} {pin} states pass {index} centres", log)

        # Judge the slowest state at the centres
        tables = {}
        added_slews, added_loads = set(), set()
        for kind in TABLES:
            tables[kind] = slowest([s.table(kind, slews, loads) for s in sweeps])
            centre = np.max([s.values(kind, slew_centres, load_centres) for s in sweeps], axis=0)
            check = judge(tables[kind], centre, time_scale, cap_scale, index)
            if index == MAX_PASSES:
                check.added_slews, check.added_loads = [], []
            added_slews.update(check.added_slews)
            added_loads.update(check.added_loads)
            checks[kind].append(check)
            log(f"{cell} {pin} slowest state {kind} pass {index}: {_describe(check)}")
        if not added_slews and not added_loads:
            break
        slews = sorted(set(slews) | added_slews)
        loads = sorted(set(loads) | added_loads)
        log(f"{cell} {pin} slowest state: grid now {len(slews)} slews by {len(loads)} loads")
    # Give a unate pin of several states the when of the side levels they share (the mux select)
    shared = None
    if sense != "non_unate":
        shared = {name: level for name, level in sweeps[0].side.items()
                  if all(sweep.side.get(name) == level for sweep in sweeps)} or None
    arcs = [Arc(pin, sense, when_string(shared) if shared else None, None, tables, checks)]
    if sense == "non_unate":
        for sweep in sweeps:
            arcs.append(Arc(pin, sweep.sense, when_string(sweep.side), dict(sweep.side),
                            {kind: sweep.table(kind) for kind in TABLES}, sweep.checks))
    return arcs


def characterise(kit, cell, workers=None, cache=None, step=None, log=print) -> CellModel:
    """NLDM tables and pin capacitance of every arc of a cell, nominal models, no mismatch."""
    step = render.nldm_step(kit) if step is None else step
    function = kit.function(cell)
    inputs = kit.inputs(cell)
    output = kit.output(cell)
    slews, loads = kit.grid(cell)
    started = time.monotonic()
    log(f"{kit.name} {cell}: {function}, inputs {' '.join(inputs)}, "
        f"{len(slews)} slews by {len(loads)} loads, step {step * 1e12:g} ps")

    # One sweep per input and sensitising side state
    sweeps = []
    for pin in inputs:
        for side, sense in side_states(function, inputs, pin):
            sweeps.append(_Sweep(pin, side, sense, list(slews), list(loads)))

    # Size every deck from the output edge of its heaviest copy
    curves = heaviest_edges(kit, cell, [(s.pin, s.side, s.sense) for s in sweeps], step, workers, cache, log)
    for sweep, curve in zip(sweeps, curves):
        sweep.curve = curve
        sweep.edge = curve.heaviest
    _refine(kit, cell, sweeps, step, workers, cache, log)

    capacitance = pincap.capacitances(kit, cell, workers=workers, cache=cache, log=log)

    arcs = []
    for pin in inputs:
        arcs += _combine(kit, cell, pin, [s for s in sweeps if s.pin == pin], step, workers, cache, log)
    log(f"{kit.name} {cell}: done in {time.monotonic() - started:.0f} s")
    return CellModel(kit.name, cell, function, output, inputs, kit.area(cell), capacitance, arcs, step)


# Verdicts and unmet rows

@dataclass
class Verdict:
    arc: str
    kind: str
    check: Check
    passes: int

    @property
    def bound(self) -> float:
        return SPEC_FACTOR * self.check.worst_limit

    @property
    def meets_spec(self) -> bool:
        return abs(self.check.worst_miss) <= self.bound

    @property
    def meets_target(self) -> bool:
        return abs(self.check.worst_miss) <= self.check.worst_limit

    def text(self, bound: float) -> str:
        slew, load = self.check.worst_point
        return (f"{self.arc} {self.kind} {self.check.worst_miss * 1e12:+.3f} ps at a {bound * 1e12:.3f} ps bound "
                f"({slew * 1e12:.4g} ps, {load * 1e15:.4g} fF)")


def arc_label(arc) -> str:
    if arc.when:
        return f"{arc.pin} when {arc.when}" + (" slowest state" if arc.side is None else "")
    return arc.pin + (" slowest state" if arc.side is None else "")


def verdicts(model: CellModel) -> list[Verdict]:
    """Worst midpoint of every table after its last pass, judged on both bounds."""
    found = []
    for arc in model.arcs:
        for kind in TABLES:
            checks = arc.checks.get(kind) or []
            if not checks:
                raise NldmError(f"{model.cell} {arc_label(arc)} {kind}: no midpoint check")
            check = checks[-1]
            if not (np.isfinite(check.worst_miss) and np.isfinite(check.worst_limit) and check.worst_limit > 0):
                raise NldmError(f"{model.cell} {arc_label(arc)} {kind}: midpoint check holds "
                                f"{check.worst_miss!r} against {check.worst_limit!r}")
            found.append(Verdict(arc_label(arc), kind, check, len(checks) - 1))
    if not found:
        raise NldmError(f"{model.cell}: no tables to judge")
    return found


def unmet_rows(kit, model: CellModel) -> tuple[bool, list[tuple[str, str]]]:
    """Whether the cell may be written, and its rows for the unmet list."""
    judged = verdicts(model)
    short = model.cell.removeprefix(kit.prefix)

    # Leave the cell out when any table misses the specification
    over = [v for v in judged if not v.meets_spec]
    if over:
        figures = ", ".join(v.text(v.bound) for v in over)
        reason = (f"left out of the library, worst midpoint over the specification's {SPEC_FACTOR * MISS_PCT:g} % or "
                  f"{SPEC_FACTOR * MISS_FLOOR * 1e12:g} ps after the last pass in {len(over)} of {len(judged)} tables: "
                  f"{figures}")
        return False, [(f"{kit.name}:liberty:{model.cell}/{kit.corner}/present", reason)]

    # List misses of the own target
    missed = [v for v in judged if not v.meets_target]
    if missed:
        figures = ", ".join(v.text(v.check.worst_limit) for v in missed)
        reason = (f"midpoint target of {MISS_PCT:g} % or {MISS_FLOOR * 1e12:g} ps missed after the last pass, "
                  f"inside the specification, in {len(missed)} of {len(judged)} tables: {figures}")
        return True, [(f"opvar:refine:{kit.name}/{short}", reason)]
    return True, []


def write_rows(path, cells: list[str], rows: list[tuple[str, str]]) -> Path:
    """Rows file for the unmet list, headed by every cell characterised in the run."""
    if not cells:
        raise NldmError("a rows file needs at least one characterised cell")
    for key, reason in rows:
        if not key or any(c.isspace() for c in key) or not reason or "\n" in reason:
            raise NldmError(f"row {key!r} cannot be written on one line")
    lines = ["# cells " + " ".join(cells)] + [f"{key}  {reason}" for key, reason in rows]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
    return path


def rows_path(kit, root: Path) -> Path:
    return Path(root) / "lib" / kit.name / "unmet.rows"


def summary(model: CellModel) -> list[str]:
    """One line per table: final grid, worst centre miss of every check, and the points it asked for."""
    lines = []
    for arc in model.arcs:
        name = f"{model.cell} {arc.pin}" + (f" when {arc.when}" if arc.when else "")
        if arc.side is None:
            name += " (slowest state)"
        for kind in TABLES:
            table = arc.tables[kind]
            checks = arc.checks.get(kind, [])
            misses = ", ".join(f"{c.worst_miss * 1e12:+.3f}/{c.worst_limit * 1e12:.3f}" for c in checks)
            slews = sum(len(c.added_slews) for c in checks)
            loads = sum(len(c.added_loads) for c in checks)
            verdict = "met" if checks and checks[-1].passed else "NOT MET"
            lines.append(f"{name} {kind}: grid {len(table.slews)}x{len(table.loads)} after "
                         f"{max(len(checks) - 1, 0)} refinement passes, worst centre miss per check "
                         f"{misses} ps, asked for {slews} slews and {loads} loads, {verdict}")
    return lines


# Committed cells

CELLS_COMMAND = "make cells"


def kit_cells(kit) -> list[str]:
    """Every stage cell of a kit, once, in stage order."""
    cells = []
    for stage in kit.stages:
        cells += [cell for cell in stage.cells if cell not in cells]
    return cells


def record_path(kit, cell: str, directory) -> Path:
    return Path(directory) / f"{cell}.json"


def midpoint_entries(model: CellModel) -> list[dict]:
    return [records.midpoint_entry(v.arc, v.kind, v.check, v.passes) for v in verdicts(model)]


def capacitance_entries(model: CellModel) -> dict[str, dict[str, float]]:
    return {pin: {"rise": cap.rise, "fall": cap.fall} for pin, cap in model.capacitance.items()}


def record_cell(kit, cell, directory, command, workers=None, cache=None, log=print):
    """Characterise a cell and write its record; the model and whether it may be written."""
    recorder = records.Recorder(cache)
    model = characterise(kit, cell, workers=workers, cache=recorder, log=log)
    written, _ = unmet_rows(kit, model)
    record = records.Record(record_path(kit, model.cell, directory), command, kit.name, model.cell, written,
                            midpoint_entries(model), capacitance_entries(model), recorder.decks)
    records.write(record)
    log(f"wrote {record.path} with {len(record.decks)} decks")
    return model, written


def replay_cell(kit, path, log=print, spot=False) -> tuple[CellModel, records.Record]:
    """Characterise a cell again from its record, without running ngspice.

    Every deck that the current code renders must be in the record under its key,
    every recorded deck must be rendered, and the midpoint figures must come out
    as recorded.
    """
    record = records.read(path)
    if record.kit != kit.name:
        raise records.RecordError(f"{path}: recorded for {record.kit}, not {kit.name}")
    if Path(path).name != f"{record.cell}.json":
        raise records.RecordError(f"{path}: holds the record of {record.cell}")
    replay = records.Replay(record)
    try:
        model = characterise(kit, record.cell, workers=1, cache=replay, log=log)
    except records.RecordError:
        raise
    except Exception as error:
        raise records.RecordError(f"{path}: replay of {record.cell} failed: {type(error).__name__}: "
                                  f"{str(error).splitlines()[0] if str(error) else ''}") from error
    unused = replay.unused()
    if unused:
        raise records.RecordError(f"{path}: {len(unused)} recorded decks are not rendered by the current "
                                  f"code: {', '.join(unused[:5])}")
    if midpoint_entries(model) != record.midpoints:
        raise records.RecordError(f"{path}: the midpoint figures of the replay differ from the recorded ones")
    if capacitance_entries(model) != record.capacitance:
        raise records.RecordError(f"{path}: the pin capacitance of the replay differs from the recorded one")
    written, _ = unmet_rows(kit, model)
    over = records.midpoint_misses(record.midpoints)
    if written != (not over) or written != record.written:
        raise records.RecordError(f"{path}: recorded as {'written' if record.written else 'left out'}, "
                                  f"but {len(over)} tables are over the specification's bound")

    # Run one recorded deck again, which must measure exactly as recorded
    if spot:
        deck, recorded = replay.spot_deck()
        fresh = pool.run([deck], ArcMeasure(kit), workers=1, label=f"{record.cell} spot check", kit=kit)[0]
        if json.loads(json.dumps(fresh)) != recorded:
            raise records.RecordError(f"{path}: deck {deck.name} run again measures otherwise than recorded")
        print(f"{record.cell}: {deck.name} run again measures as recorded")
    return model, record


def committed_cell(kit, record_file, cell_file, build, log=print, spot=False):
    """Rows of a committed cell, and its rewritten file when it is written.

    The cell file is written again from the recorded measurements with the current
    writer and must equal the committed one; a cell left out must have no file.
    """
    from opvar.writers import liberty

    model, record = replay_cell(kit, record_file, log=log, spot=spot)
    written, rows = unmet_rows(kit, model)
    cell_file = Path(cell_file)
    path = liberty.cell_path(kit, model.cell, build)
    if not written:
        if cell_file.exists():
            raise records.RecordError(f"{cell_file}: committed, but its record leaves {model.cell} out")
        path.unlink(missing_ok=True)
        return model, rows, None
    liberty.write_cell(kit, model, path, command=CELLS_COMMAND)
    if not cell_file.is_file():
        raise records.RecordError(f"{cell_file}: missing, but the record {record_file} writes {model.cell}")
    if path.read_text() != cell_file.read_text():
        raise records.RecordError(f"{cell_file} differs from the file that the current writer makes from "
                                  f"{record_file} ({path})")
    return model, rows, path


def missing_cells(expected: list[str], library_cells: list[str]) -> list[str]:
    return [cell for cell in expected if cell not in library_cells]


def main(argv=None) -> int:
    from opvar.kits import KitError, load_kit
    from opvar.spice.cache import Cache
    from opvar.writers import liberty

    parser = argparse.ArgumentParser(prog="python -m opvar.nldm", description="Characterise NLDM tables")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cells", nargs="*", default=[], help="short cell names to characterise, e.g. inv_2")
    parser.add_argument("--record", type=Path, metavar="DIR",
                        help="write each cell's record and file into DIR instead of the library")
    parser.add_argument("--committed", type=Path, metavar="DIR",
                        help="replay the committed cells of DIR and merge them with the characterised ones")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--no-cache", action="store_true")
    args = parser.parse_args(argv)
    if args.record and args.committed:
        parser.error("--record and --committed do not go together")
    if not args.cells and not args.committed:
        parser.error("give --cells, --committed or both")

    try:
        kit = load_kit(args.kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    cache = None if args.no_cache else Cache(args.build / "cache")

    # Characterise each cell, and write or record those that meet the specification
    files = []
    lines = []
    cells = []
    rows = []
    left_out = []
    for short in args.cells:
        cell = kit.cell_name(short)
        if args.record:
            command = f"{CELLS_COMMAND} (python -m opvar.nldm --kit {kit.name} --record {args.record})"
            path = Path(args.record) / f"{cell}.lib"
        else:
            command = f"{liberty.COMMAND} (python -m opvar.nldm --kit {kit.name})"
            path = liberty.cell_path(kit, cell, args.build)
        model, _ = record_cell(kit, cell, path.parent, command, workers=args.workers, cache=cache)
        cells.append(cell)
        lines += summary(model)
        written, found = unmet_rows(kit, model)
        rows += found
        if not written:
            path.unlink(missing_ok=True)
            left_out.append(cell)
            print(f"left out {cell}: {found[0][1]}")
            continue
        liberty.write_cell(kit, model, path, command=CELLS_COMMAND if args.record else liberty.COMMAND)
        print(f"wrote {path}")
        files.append(path)

    # Check that every record just written replays to its cell file
    if args.record:
        for cell in cells:
            try:
                committed_cell(kit, record_path(kit, cell, args.record), Path(args.record) / f"{cell}.lib",
                               args.build, log=lambda line: None)
            except records.RecordError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            print(f"replayed {record_path(kit, cell, args.record)}")
        for line in lines:
            print(f"  {line}")
        return 0

    # Replay the committed cells
    if args.committed:
        found_records = sorted(Path(args.committed).glob("*.json"))
        if not found_records:
            print(f"error: {args.committed} holds no cell records", file=sys.stderr)
            return 1
        for record_file in found_records:
            cell = record_file.stem
            if cell in cells:
                print(f"error: {cell} is characterised and committed at once", file=sys.stderr)
                return 1
            try:
                model, found, path = committed_cell(kit, record_file, record_file.with_suffix(".lib"), args.build,
                                                    log=lambda line: None, spot=True)
            except records.RecordError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            print(f"replayed {record_file}: {'written' if path else 'left out'}")
            cells.append(model.cell)
            lines += summary(model)
            rows += found
            if path is None:
                left_out.append(model.cell)
                print(f"left out {model.cell}: {found[0][1]}")
            else:
                files.append(path)
        absent = [cell for cell in kit_cells(kit) if cell not in cells]
        if absent:
            print(f"error: {', '.join(absent)} of {kit.name} is neither characterised nor committed",
                  file=sys.stderr)
            return 1

    # Write the unmet rows, then merge what was written
    path = write_rows(rows_path(kit, args.build), cells, rows)
    print(f"wrote {path} with {len(rows)} rows")
    print("refinement per table:")
    for line in lines:
        print(f"  {line}")
    for key, reason in rows:
        print(f"unmet {key}  {reason}")
    library = liberty.library_path(kit, args.build)
    if not files:
        library.unlink(missing_ok=True)
        print(f"error: every cell was left out, so no library was written for {kit.name}", file=sys.stderr)
        return 1
    path = liberty.merge(kit, files, library)
    merged = liberty.cell_names(path)
    absent = missing_cells([file.stem for file in files], merged)
    if absent:
        print(f"error: {path} lacks {', '.join(absent)}", file=sys.stderr)
        return 1
    print(f"wrote {path} with {len(merged)} cells" + (f", without {' '.join(left_out)}" if left_out else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
