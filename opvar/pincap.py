# Pin capacitance

from __future__ import annotations

import dataclasses
from pathlib import Path

import numpy as np

from opvar.logic import side_states
from opvar.measure import MeasureError, Wave, deck_time, levels, vector
from opvar.model import NldmError, PinCapacitance
from opvar.raw import read_raw
from opvar.spice import pool, render
from opvar.spice.render import (Deck, Instance, RenderError, connect, exact, file_safe, number, ramp_time,
                                render_template)

EDGES = ("rise", "fall")

# Settling rule
RAIL_BAND = 0.01
CHARGE_STEP = 1e-3

# Convergence is tested over the measured output edge or SHORTEST_STEP,
# whichever is longer, because an output edge of 30 to 118 ps (inv_2 and
# nand2_1 at the smallest grid load, both kits) is too short a look at a stack
# node that is still creeping.
SHORTEST_STEP = 200e-12

# Deck timing. Each input edge is held for its ramp and HOLD_EDGES guessed
# output edges, which leaves room for four or five shortest steps once the
# input and output have settled. The slowest pin, nand2_1 B falling, converges
# on its third step on sky130 and its fourth on IHP. A deck that has not
# settled is run again with the hold doubled, at most MAX_GROWTHS times.
START = 100e-12
EDGE_GUESS = 200e-12
HOLD_EDGES = 5
MAX_GROWTHS = 3


class PinCapacitanceError(NldmError):
    pass


# Deck

def load(kit, cell: str) -> float:
    """Output load of the pin-capacitance deck: the smallest load of the cell's grid.

    The charge drawn between two settled states depends on the node voltages
    at either end, not on the load, so the lightest load gives the shortest
    deck. On inv_2 and nand2_1 of both kits, the middle grid load moved the
    result by at most 0.2 % (IHP nand2_1 B falling, whose stack node creeps).
    """
    return min(kit.grid(cell)[1])


def deck(kit, cell: str, pin: str, hold_edges: int = HOLD_EDGES, load_value: float | None = None,
         step: float | None = None) -> Deck:
    """One copy of the cell with one load, its pin driven by a straight ramp at the middle grid slew."""
    cell = kit.cell_name(cell)
    inputs = kit.inputs(cell)
    if pin not in inputs:
        raise RenderError(f"{cell} has no input {pin}")
    if not isinstance(hold_edges, int) or isinstance(hold_edges, bool) or hold_edges < 1:
        raise RenderError(f"hold must be a positive count of edges, not {hold_edges!r}")
    side, sense = side_states(kit.function(cell), inputs, pin)[0]
    slews, _ = kit.grid(cell)
    slew = slews[len(slews) // 2]
    capacitance = exact(load(kit, cell) if load_value is None else load_value)
    if not capacitance > 0:
        raise RenderError(f"load must be positive, not {capacitance}")
    step = exact(render.nldm_step(kit) if step is None else step)
    model_lines = list(kit.model_lines("nominal"))

    # Time both edges
    ramp = exact(ramp_time(kit, slew))
    hold = ramp + hold_edges * EDGE_GUESS
    rise_start = exact(START)
    fall_start = exact(rise_start + hold)
    tstop = exact(fall_start + hold)

    # Wire the copy
    tied = {name: "vdd" if level else "0" for name, level in side.items()}
    output = kit.output(cell)
    nets = {pin: "in", output: "y", **tied}
    instance = Instance("x0", connect(kit, cell, nets), cell, "y", "cl0", number(capacitance))

    short = cell.removeprefix(kit.prefix)
    when = "".join(f"{name}{level}" for name, level in sorted(side.items())) or "none"
    name = (f"{kit.name}-pincap-{short}-{pin}-{when}-s{file_safe(slew, 1e-12)}p-"
            f"c{file_safe(capacitance, 1e-15)}f-h{hold_edges}")
    text = render_template("pincap.sp.j2",
        title=f"{kit.name} pin capacitance {short} {pin} with {when}, slew {slew * 1e12:.6g} ps, "
              f"load {capacitance * 1e15:.6g} fF",
        model_lines=model_lines,
        netlist=Path(kit.netlist).resolve(),
        options=kit.options,
        temp=number(kit.temp),
        vdd=number(kit.vdd),
        source="vin",
        input="in",
        rise_start=number(rise_start),
        rise_stop=number(rise_start + ramp),
        fall_start=number(fall_start),
        fall_stop=number(fall_start + ramp),
        instances=[instance],
        saves=["v(in)", "i(vin)", "v(y)"],
        step=number(step),
        tstop=number(tstop),
    )
    meta = {
        "name": name,
        "kit": kit.name,
        "cell": cell,
        "pin": pin,
        "side": dict(sorted(side.items())),
        "sense": sense,
        "slew": slew,
        "ramp": ramp,
        "load": capacitance,
        "hold_edges": hold_edges,
        "vdd": kit.vdd,
        "step": step,
        "t_rise_start": rise_start,
        "t_fall_start": fall_start,
        "tstop": tstop,
        "source": "vin",
        "input": "in",
        "output": "y",
    }
    return Deck(name, kit.name, text, render.deck_includes(kit, model_lines), meta)


# Measurement

def settled_from(t: np.ndarray, v: np.ndarray, rail: float, band: float, start: float,
                 stop: float) -> float | None:
    """First time after which v stays within band of rail up to stop, None if it is outside at stop."""
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    if not len(times):
        return None
    outside = np.flatnonzero(np.abs(values - rail) > band)
    if not len(outside):
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return None
    return float(times[outside[-1] + 1])


def charge(t: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Charge delivered by a source between start and stop, trapezoidal over the raw points."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return -float(np.trapezoid(values, times))


def _edge(raw, meta, vdd, found, edge, start, stop, source, vin, vout, current) -> dict:
    """Charge of one input edge, or the reason why the window has not settled."""
    deck = meta.get("name")
    edges = source.between(start, stop)
    if [e for _, e in edges] != [edge]:
        raise MeasureError(f"{deck}: input should {edge} once after {start * 1e12:.3f} ps, "
                           f"crossed {len(edges)} times")

    # Wait for the input and output rails
    out_edge = edge if meta["sense"] == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
    band = RAIL_BAND * vdd
    in_rail = vdd if edge == "rise" else 0.0
    out_rail = vdd if out_edge == "rise" else 0.0
    record = {"output_edge": out_edge, "settled": False}
    output = Wave(meta["output"], raw.time, vout, found, found.output_rise, found.output_fall, deck)
    crossed = output.between(start, stop)
    if len(crossed) > 1:
        raise MeasureError(f"{deck}: output crosses {len(crossed)} times after the input {edge}, expected once")
    if crossed and crossed[0][1] != out_edge:
        raise MeasureError(f"{deck}: output switches {crossed[0][1]} after the input {edge}, "
                           f"but the arc is {meta['sense']}")
    input_settled = settled_from(raw.time, vin, in_rail, band, start, stop)
    output_settled = settled_from(raw.time, vout, out_rail, band, start, stop)
    for name, when, v in (("input", input_settled, vin), ("output", output_settled, vout)):
        if when is None:
            level = float(np.interp(stop, raw.time, v))
            record["reason"] = (f"{name} is at {level:.4f} V when the input {edge} window closes "
                                f"at {stop * 1e12:.1f} ps")
            return record

    # Take the full-swing time of the one output edge
    if not crossed:
        raise MeasureError(f"{deck}: output rests at its {out_edge} rail but never crosses after the input {edge}")
    out_time = crossed[0][0]
    lower, upper = ((found.lower_rise, found.upper_rise) if out_edge == "rise"
                    else (found.lower_fall, found.upper_fall))
    edge_time = output.slew(out_time, out_edge, start, stop) * found.derate * vdd / (upper - lower)
    record["edge_time"] = edge_time
    end = max(input_settled, output_settled, out_time)

    # Step on until one step adds less than CHARGE_STEP
    step = max(edge_time, SHORTEST_STEP)
    record["step"] = step
    steps = int((stop - end) // step)
    if not steps:
        record["reason"] = (f"window after the input {edge} closes {(stop - end) * 1e12:.1f} ps after "
                            f"settling, short of one step of {step * 1e12:.2f} ps")
        return record
    for _ in range(steps):
        total = charge(raw.time, current, start, end)
        added = charge(raw.time, current, end, end + step)
        if abs(added) < CHARGE_STEP * abs(total):
            break
        end += step
    else:
        record["reason"] = (f"charge after the input {edge} has not converged within its window "
                            f"({steps} steps of {step * 1e12:.2f} ps after settling)")
        return record

    swing = float(np.interp(end, raw.time, vin) - np.interp(start, raw.time, vin))
    if not abs(swing) > 0.5 * vdd:
        raise MeasureError(f"{deck}: input swings {swing:.4f} V by {end * 1e12:.1f} ps after the {edge}")
    capacitance = total / swing
    if not capacitance > 0:
        raise MeasureError(f"{deck}: input {edge} draws {total:.4g} C over {swing:.4g} V from "
                           f"{meta['source']}, its positive node must be the input")
    record.update(settled=True, end=end, charge=total, swing=swing, added=added, capacitance=capacitance,
                  input_settled=input_settled, output_settled=output_settled)
    return record


def measure(raw, meta: dict, vdd: float, header) -> dict:
    """Charge per input edge of a pin-capacitance deck, integrated until it has settled."""
    deck = meta.get("name")
    missing = [key for key in ("input", "output", "source", "sense") if key not in meta]
    if missing:
        raise MeasureError(f"{deck}: deck facts lack {', '.join(missing)}")
    if meta["sense"] not in ("positive_unate", "negative_unate"):
        raise MeasureError(f"{deck}: sense is {meta['sense']!r}")
    rise_start, fall_start = deck_time(meta, "t_rise_start", deck), deck_time(meta, "t_fall_start", deck)
    end = float(raw.time[-1])
    if not rise_start < fall_start < end:
        raise MeasureError(f"{deck}: input rise at {rise_start}, fall at {fall_start}, run ends at {end}")
    found = levels(header, vdd, deck)

    vin = vector(raw, meta["input"], deck)
    vout = vector(raw, meta["output"], deck)
    name = str(meta["source"]).lower()
    current = vector(raw, name if name.startswith("i(") else f"i({name})", deck)
    source = Wave(meta["input"], raw.time, vin, found, found.input_rise, found.input_fall, deck)

    result = {"settled": True}
    windows = {"rise": (rise_start, fall_start), "fall": (fall_start, end)}
    for edge, (start, stop) in windows.items():
        result[edge] = _edge(raw, meta, vdd, found, edge, start, stop, source, vin, vout, current)
        result["settled"] &= result[edge]["settled"]
    return result


class PinMeasure:
    """Measure one pin-capacitance raw file; keyed for the cache."""

    def __init__(self, kit):
        self.vdd = kit.vdd
        self.header = kit.header
        self.settings = {"measure": "pincap", "vdd": kit.vdd, "header": dataclasses.asdict(kit.header),
                         "rail_band": RAIL_BAND, "charge_step": CHARGE_STEP,
                         "shortest_step": SHORTEST_STEP}
        self.version = pool.code_version("opvar.raw", "opvar.measure", "opvar.pincap")

    def __call__(self, raw_path, deck):
        return measure(read_raw(raw_path), deck.meta, self.vdd, self.header)


def reasons(result: dict) -> str:
    return "; ".join(result[edge]["reason"] for edge in EDGES if not result[edge]["settled"])


def capacitances(kit, cell, workers=None, cache=None, log=print) -> dict[str, PinCapacitance]:
    """Rise and fall capacitance of every input of a cell, nominal models."""
    cell = kit.cell_name(cell)
    pins = kit.inputs(cell)
    holds = {pin: HOLD_EDGES for pin in pins}
    found: dict[str, PinCapacitance] = {}
    last: dict[str, str] = {}

    for _ in range(MAX_GROWTHS + 1):
        waiting = [pin for pin in pins if pin not in found]
        if not waiting:
            break
        decks = [deck(kit, cell, pin, holds[pin]) for pin in waiting]
        results = pool.run(decks, PinMeasure(kit), workers=workers, cache=cache,
                           label=f"{cell} pin capacitance", kit=kit)
        if len(results) != len(decks):
            raise PinCapacitanceError(f"{cell}: {len(results)} results for {len(decks)} pin-capacitance decks")

        # Keep settled pins and grow the hold of the others
        for pin, result in zip(waiting, results):
            if result["settled"]:
                found[pin] = PinCapacitance(float(result["rise"]["capacitance"]),
                                            float(result["fall"]["capacitance"]))
                log(f"{kit.name} {cell} {pin}: rise {found[pin].rise * 1e15:.5f} fF, "
                    f"fall {found[pin].fall * 1e15:.5f} fF, hold of {holds[pin]} edges")
                continue
            last[pin] = reasons(result)
            log(f"{kit.name} {cell} {pin}: not settled with a hold of {holds[pin]} edges ({last[pin]})")
            holds[pin] *= 2

    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise PinCapacitanceError(
            f"{kit.name} {cell}: pin capacitance of {', '.join(missing)} has not settled after "
            f"{MAX_GROWTHS} growths of the hold: " + "; ".join(f"{pin}: {last[pin]}" for pin in missing))
    return {pin: found[pin] for pin in pins}
