# Pin capacitance check

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from opvar import pincap
from opvar.measure import crossings, levels, vector
from opvar.raw import read_raw
from opvar.spice import pool, render
from opvar.spice.render import number

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "liberty"

EDGES = ("rise", "fall")
LIMIT = 0.01
WRITTEN_LIMIT = 0.001
DISTINCT = 0.01

# ngspice prints measured charges as `pcap_rise = -5.473602000e-14`
PREFIX = "pcap_"
PRINTED = re.compile(rf"^\s*{PREFIX}(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)

CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class PinCapacitanceError(Exception):
    pass


@dataclass
class Result:
    kit: str
    cell: str
    pin: str
    slew: float
    load: float
    hold_edges: int
    windows: dict[str, tuple[float, float]]
    first: dict[str, float]      # pincap.measure, F
    second: dict[str, float]     # ngspice integ of i(vin) over the whole hold, F
    written: dict[str, float]    # committed Liberty, F; "mean" is its capacitance attribute


# Figures

def relative(value: float, reference: float) -> float:
    if not (math.isfinite(value) and math.isfinite(reference) and reference > 0):
        raise PinCapacitanceError(f"cannot compare {value!r} with {reference!r}")
    return value / reference - 1


def distinct(rise: float, fall: float) -> bool:
    """Rise and fall differ by more than DISTINCT of their mean."""
    return abs(rise - fall) > DISTINCT * 0.5 * (rise + fall)


def failures(result: Result) -> list[str]:
    """Every broken limit of one pin, empty when it passes."""
    found = []
    name = f"{result.kit} {result.cell} {result.pin}"

    # Compare both calculations and the written value edge by edge
    for edge in EDGES:
        first = result.first[edge]
        second = relative(result.second[edge], first)
        if not abs(second) <= LIMIT:
            found.append(f"{name} input {edge}: ngspice integral differs by {second:+.3%} "
                         f"(limit {LIMIT:.0%})")
        written = relative(result.written[edge], first)
        if not abs(written) <= WRITTEN_LIMIT:
            found.append(f"{name} input {edge}: written value differs by {written:+.3%} "
                         f"(limit {WRITTEN_LIMIT:.1%})")
    mean = 0.5 * (result.first["rise"] + result.first["fall"])
    written = relative(result.written["mean"], mean)
    if not abs(written) <= WRITTEN_LIMIT:
        found.append(f"{name}: written capacitance differs from the rise and fall mean by {written:+.3%}")

    # Check that rise and fall are not swapped
    if distinct(result.first["rise"], result.first["fall"]):
        first = result.first["rise"] > result.first["fall"]
        second = result.second["rise"] > result.second["fall"]
        if first != second:
            found.append(f"{name}: rise and fall are in opposite order in the two calculations")
    return found


# Deck

def windows(meta: dict) -> dict[str, tuple[float, float]]:
    """Charge windows of the second calculation: each ramp start to the end of its hold."""
    try:
        ramp = float(meta["ramp"])
        starts = {"rise": float(meta["t_rise_start"]), "fall": float(meta["t_fall_start"])}
        stops = {"rise": starts["fall"], "fall": float(meta["tstop"])}
    except (KeyError, TypeError, ValueError) as error:
        raise PinCapacitanceError(f"{meta.get('name')}: deck facts unusable ({error!r})") from None
    if not (ramp > 0 and starts["rise"] + ramp < starts["fall"] and starts["fall"] + ramp < stops["fall"]):
        raise PinCapacitanceError(f"{meta.get('name')}: ramp {ramp} s and edges {starts} do not fit")

    # Both limits go into the deck, so they are rounded as the deck writes them
    return {edge: (render.exact(starts[edge]), render.exact(stops[edge])) for edge in EDGES}


def with_measures(text: str, source: str, found: dict[str, tuple[float, float]]) -> str:
    """Deck text with an integral of the source current per edge after its tran line."""
    lines = text.splitlines()
    index = [k for k, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(index) != 1:
        raise PinCapacitanceError(f"deck has {len(index)} tran lines, expected 1")
    added = [f"meas tran {PREFIX}{edge} integ i({source}) from={number(start)} to={number(stop)}"
             for edge, (start, stop) in found.items()]
    added.append("print " + " ".join(f"{PREFIX}{edge}" for edge in found))
    return "\n".join(lines[:index[0] + 1] + added + lines[index[0] + 1:]) + "\n"


def deck(kit, cell: str, pin: str, hold_edges: int = pincap.HOLD_EDGES, load=None):
    """Pin-capacitance deck of pincap.capacitances, with the two integrals added."""
    found = pincap.deck(kit, cell, pin, hold_edges, load_value=load)
    found.text = with_measures(found.text, found.meta["source"], windows(found.meta))
    return found


# Second calculation

def charges(log: str) -> dict[str, float]:
    """Charge integrals that the deck printed, one per edge."""
    found: dict[str, list[str]] = {}
    for edge, value in PRINTED.findall(log):
        found.setdefault(edge, []).append(value)
    result = {}
    for edge in EDGES:
        values = found.get(edge, [])
        if len(values) != 1:
            raise PinCapacitanceError(f"log prints {PREFIX}{edge} {len(values)} times, expected once")
        try:
            result[edge] = float(values[0])
        except ValueError:
            raise PinCapacitanceError(f"{PREFIX}{edge} is {values[0]!r}, not a number") from None
        if not math.isfinite(result[edge]):
            raise PinCapacitanceError(f"{PREFIX}{edge} is {values[0]!r}")
    return result


def second(found: dict[str, float], vdd: float) -> dict[str, float]:
    """Capacitance from the printed charges: rail to rail swing, charge drawn from the source."""
    if not vdd > 0:
        raise PinCapacitanceError(f"supply is {vdd} V")
    swings = {"rise": vdd, "fall": -vdd}
    return {edge: -found[edge] / swings[edge] for edge in EDGES}


def check_windows(raw, meta: dict, header, vdd: float, found: dict[str, tuple[float, float]]) -> None:
    """Check that the simulated input ramp ends where the deck windows assume it does."""
    thresholds = levels(header, vdd, meta.get("name"))
    node = vector(raw, meta["input"], meta.get("name"))
    spans = {"rise": (thresholds.lower_rise, thresholds.upper_rise),
             "fall": (thresholds.upper_fall, thresholds.lower_fall)}
    step = float(meta["step"])
    for edge, (first_level, last_level) in spans.items():
        start, stop = found[edge]
        first = crossings(raw.time, node, first_level, edge)
        last = crossings(raw.time, node, last_level, edge)
        first, last = first[first >= start], last[last >= start]
        if not len(first) or not len(last):
            raise PinCapacitanceError(f"{meta.get('name')}: input {edge} not found after {start:g} s")
        ramp = (last[0] - first[0]) * vdd / abs(last_level - first_level)
        if not abs(ramp - float(meta["ramp"])) <= 1e-3 * step:
            raise PinCapacitanceError(
                f"{meta.get('name')}: simulated input {edge} ramp is {ramp * 1e12:.4f} ps, "
                f"deck gives {float(meta['ramp']) * 1e12:.4f} ps")


# Written value

def written(path, cell: str, pin: str) -> dict[str, float]:
    """rise_capacitance, fall_capacitance and capacitance of a pin in farads."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise PinCapacitanceError(f"cannot read {path}: {error.strerror}") from None
    except Exception as error:
        raise PinCapacitanceError(f"{path}: does not parse ({error})") from None

    # Take the unit from the library header
    unit = library.get("capacitive_load_unit")
    try:
        scale = float(unit[0]) * CAP_UNITS[str(unit[1]).lower()]
    except (TypeError, IndexError, KeyError, ValueError):
        raise PinCapacitanceError(f"{path}: capacitive_load_unit is {unit!r}") from None

    cells = [group for group in library.get_groups("cell") if group.args == [cell]]
    if len(cells) != 1:
        raise PinCapacitanceError(f"{path}: {len(cells)} cells named {cell}")
    pins = [group for group in cells[0].get_groups("pin") if group.args == [pin]]
    if len(pins) != 1:
        raise PinCapacitanceError(f"{path}: {cell} has {len(pins)} pins named {pin}")
    result = {}
    for key, name in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"), ("mean", "capacitance")):
        value = pins[0].get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise PinCapacitanceError(f"{path}: {cell} {pin} {name} is {value!r}")
        result[key] = float(value) * scale
    return result


def library_path(kit) -> Path:
    from opvar.writers.liberty import library_name

    return LIBERTY / f"{library_name(kit)}.lib"


# Check

class _Measure:
    """Both calculations from one run: pincap.measure on the raw file, integrals from the log."""

    def __init__(self, kit, found: dict[str, tuple[float, float]]):
        self.kit = kit
        self.windows = found

    def __call__(self, raw_path: Path, deck) -> dict:
        raw = read_raw(raw_path)
        first = pincap.measure(raw, deck.meta, self.kit.vdd, self.kit.header)
        check_windows(raw, deck.meta, self.kit.header, self.kit.vdd, self.windows)
        log = Path(raw_path).parent / "deck.log"
        if not log.is_file():
            raise PinCapacitanceError(f"{deck.name}: no ngspice log next to {raw_path}")
        found = charges(log.read_text(errors="replace"))
        if not first["settled"]:
            return {"settled": False, "reason": pincap.reasons(first)}
        return {"settled": True,
                "first": {edge: float(first[edge]["capacitance"]) for edge in EDGES},
                "second": second(found, self.kit.vdd)}


def simulate(kit, deck, root) -> dict:
    """Run one deck in a run folder under root and return both calculations per input edge."""
    spans = windows(deck.meta)
    return pool.run([deck], _Measure(kit, spans), workers=1, cache=None, label=kit.name, kit=kit,
                    root=root)[0]


def check(kit, cell: str, pin: str, root, library=None, log=print) -> Result:
    """Simulate one pin and gather both calculations and the written value.

    The hold grows as in pincap.capacitances, so the first calculation is the
    value that the characterisation writes.
    """
    cell = kit.cell_name(cell)
    library = library_path(kit) if library is None else Path(library)
    hold = pincap.HOLD_EDGES
    for _ in range(pincap.MAX_GROWTHS + 1):
        found = deck(kit, cell, pin, hold)
        log(f"{kit.name} {cell} {pin}: slew {found.meta['slew'] * 1e12:.4g} ps, "
            f"load {found.meta['load'] * 1e15:.4g} fF, hold of {hold} edges, step {found.meta['step'] * 1e12:g} ps")
        value = simulate(kit, found, root)
        if value["settled"]:
            break
        log(f"{kit.name} {cell} {pin}: not settled ({value['reason']})")
        hold *= 2
    else:
        raise PinCapacitanceError(f"{kit.name} {cell} {pin}: not settled after {pincap.MAX_GROWTHS} growths "
                                  f"({value['reason']})")
    return Result(kit.name, cell, pin, found.meta["slew"], found.meta["load"], hold, windows(found.meta),
                  value["first"], value["second"], written(library, cell, pin))


def describe(result: Result) -> list[str]:
    lines = []
    for edge in EDGES:
        first, second, value = result.first[edge], result.second[edge], result.written[edge]
        lines.append(f"{result.kit} {result.cell} {result.pin} input {edge}: pincap "
                     f"{first * 1e15:.5f} fF, ngspice integ over the hold {second * 1e15:.5f} fF "
                     f"({relative(second, first):+.4%}), written {value * 1e15:.5f} fF "
                     f"({relative(value, first):+.4%})")
    return lines


def main(argv=None) -> int:
    import argparse
    import sys

    from opvar.kits import KitError, load_kit
    from opvar.spice import BUILD

    parser = argparse.ArgumentParser(prog="python -m opvar.checks.pin_capacitance",
                                     description="Check the written pin capacitance of every pin against a second "
                                                 "calculation from the same ngspice run")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--lib", required=True, type=Path, help="written Liberty library")
    parser.add_argument("--cells", nargs="+", help="short cell names; every stage cell of the kit by default")
    parser.add_argument("--work", type=Path, default=BUILD / "pin_capacitance")
    args = parser.parse_args(argv)

    try:
        kit = load_kit(args.kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.cells:
        cells = [kit.cell_name(cell) for cell in args.cells]
    else:
        cells = list(dict.fromkeys(cell for stage in kit.stages for cell in stage.cells))

    # Run every pin, then fail on any broken limit
    problems = []
    for cell in cells:
        for pin in kit.inputs(cell):
            try:
                result = check(kit, cell, pin, args.work, library=args.lib, log=lambda line: None)
            except Exception as error:
                problems.append(f"{kit.name} {cell} {pin}: {error}")
                print(f"error: {kit.name} {cell} {pin}: {error}", file=sys.stderr)
                continue
            for line in describe(result):
                print(line, flush=True)
            problems += failures(result)
    for line in problems:
        print(f"FAIL {line}")
    print(f"{kit.name}: {'pin capacitance of every pin within its limits' if not problems else f'{len(problems)} problems'}")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
