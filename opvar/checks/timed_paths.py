# Timed-path check

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from opvar.kits import KitError, load_kit
from opvar.measure import MeasureError, crossings, vector
from opvar.raw import RawError, read_raw
from opvar.spice import BUILD, pool
from opvar.spice.pool import RunError
from opvar.spice.render import (Deck, Instance, RenderError, connect, deck_includes, exact, file_safe, number,
                                ramp_time, render_template)
from opvar.spice.subset import SubsetError
from opvar.writers.liberty import LibertyError, cell_names

ROOT = Path(__file__).resolve().parents[2]
TCL = ROOT / "sta" / "chain_arrival.tcl"

LIMIT = 0.10
EDGES = ("rise", "fall")

# Drive every chain with a 50 ps ramp. It lies inside the slew grid of both
# kits and is of the order of the slews inside these chains (14 to 34 ps in
# ngspice), so the first stage runs near the operating point of the rest. The
# middle of the grid (122 ps on sky130, 329 ps on IHP) would make the first
# stage a large part of a 7-stage path.
INPUT_SLEW = 50e-12

# Deck timing. Each input edge is followed by twice the guessed chain delay
# (each stage's guess times its fanout) and a margin, and every node must then
# be within 1 % of a rail. Halving the 1 ps step moved no end arrival of the
# inv_2 and nand2_1 chains by more than 0.04 % and no stage of their mixed
# chains by more than 0.06 ps. On the chains of the other four cells and the
# mixed chains that hold them, it moved no end arrival by more than 0.046 %
# (IHP nor3_1) and no stage by more than 0.14 ps.
STEP = 1e-12
START = 100e-12
SETTLE_GUESSES = 2
SETTLE_MARGIN = 200e-12
SETTLE_TOLERANCE = 0.01

# A chain of 19 stages takes OpenSTA well under a second. The bound only ends a
# hung run, which then fails the check instead of stalling CI.
STA_TIMEOUT = 120

ARRIVAL = re.compile(r"arrival (rise|fall)_in (-?\d+(?:\.\d+)?) ps out_(rise|fall) points (\d+)")
POINT = re.compile(r"point (rise|fall)_in (\S+) (-?\d+(?:\.\d+)?) ps (rise|fall)")


class TimedPathError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    kit: str
    chain: str
    length: int
    edge: str
    out_edge: str
    sta: float
    spice: float
    sta_stages: tuple[float, ...] = ()
    spice_stages: tuple[float, ...] = ()
    cells: tuple[str, ...] = ()

    @property
    def error(self) -> float:
        return relative_error(self.sta, self.spice)

    @property
    def passed(self) -> bool:
        return within_limit(self.error)

    def stage_errors(self) -> list[float]:
        if len(self.sta_stages) != self.length or len(self.spice_stages) != self.length:
            raise TimedPathError(f"{self.kit} {self.chain}: {len(self.sta_stages)} OpenSTA and "
                                 f"{len(self.spice_stages)} ngspice stage delays for {self.length} stages")
        return [relative_error(sta, spice) for sta, spice in zip(self.sta_stages, self.spice_stages)]

    def worst_stage(self) -> tuple[int, float]:
        """Stage number (from 1) and error of the stage that OpenSTA times worst."""
        errors = self.stage_errors()
        index = max(range(len(errors)), key=lambda k: abs(errors[k]))
        return index + 1, errors[index]


def relative_error(sta: float, spice: float) -> float:
    """Error of the OpenSTA arrival over the ngspice arrival."""
    if not (math.isfinite(sta) and math.isfinite(spice)) or not spice > 0:
        raise TimedPathError(f"arrivals must be finite with a positive ngspice value, not {sta!r} and {spice!r}")
    return (sta - spice) / spice


def within_limit(error: float, limit: float = LIMIT) -> bool:
    return math.isfinite(error) and abs(error) <= limit


def worst(rows: list[Row]) -> Row:
    if not rows:
        raise TimedPathError("no timed paths to judge")
    return max(rows, key=lambda row: abs(row.error))


def worst_stage(rows: list[Row]) -> tuple[Row, int, float]:
    if not rows:
        raise TimedPathError("no timed paths to judge")
    found = [(row, *row.worst_stage()) for row in rows]
    return max(found, key=lambda item: abs(item[2]))


# Chains

@dataclass(frozen=True)
class Input:
    cell: str                                   # short name
    pin: str
    ties: tuple[tuple[str, int], ...] = ()

    @property
    def label(self) -> str:
        return ",".join([f"{self.cell}/{self.pin}"] + [f"{pin}={level}" for pin, level in self.ties])


@dataclass(frozen=True)
class Link:
    input: Input
    fanout: tuple[Input, ...] = ()              # further pins on the output, their outputs open


@dataclass(frozen=True)
class Chain:
    name: str
    links: tuple[Link, ...]
    load: Input                                 # copy on the chain output

    @property
    def length(self) -> int:
        return len(self.links)


# Chain entries by key, each a cell, its entry pin and its tied pins. A cell
# named by a ring stage (mux) is the cell that heads that stage in the kit,
# mux2i_1 on sky130 and mux2_1 on IHP, whose pins have the same names.
ENTRIES = {
    "inv": Input("inv_2", "A"),
    "nand_a": Input("nand2_1", "A", (("B", 1),)),
    "nand_b": Input("nand2_1", "B", (("A", 1),)),
    "nor_a": Input("nor3_1", "A", (("B", 0), ("C", 0))),
    "nor_b": Input("nor3_1", "B", (("A", 0), ("C", 0))),
    "nor_c": Input("nor3_1", "C", (("A", 0), ("B", 0))),
    "xor_a": Input("xor2_1", "A", (("B", 1),)),
    "xor_a_b0": Input("xor2_1", "A", (("B", 0),)),
    "xor_b": Input("xor2_1", "B", (("A", 1),)),
    "xor_b_a0": Input("xor2_1", "B", (("A", 0),)),
    "mux_a0": Input("mux", "A0", (("A1", 0), ("S", 0))),
    "mux_a1": Input("mux", "A1", (("A0", 0), ("S", 1))),
    "mux_s": Input("mux", "S", (("A0", 1), ("A1", 0))),
    "mux_s_a1": Input("mux", "S", (("A0", 0), ("A1", 1))),
    "buf": Input("buf_8", "A"),
}
INV = ENTRIES["inv"]
NAND_A = ENTRIES["nand_a"]
NAND_B = ENTRIES["nand_b"]


def _mixed(name: str, pattern: str, fanouts: dict[int, str]) -> Chain:
    links = tuple(Link(ENTRIES[key], tuple(ENTRIES[extra] for extra in fanouts.get(k, "").split()))
                  for k, key in enumerate(pattern.split(), start=1))
    return Chain(name, links, INV)


# Mixed chains, each stage an entry key, with the added fanout pins of some
# stages by stage number. The xor2_1 entries with the other pin low and the
# select entries of the mux follow their input on one kit or both, so these
# chains mix inverting and non-inverting stages.
MIXED = (
    _mixed("mixed_alternate_7", "inv nand_a inv nand_b inv nand_a inv",
           {2: "inv", 4: "nand_a inv", 5: "nand_b inv nand_a"}),
    _mixed("mixed_fanout_7", "inv nand_b inv nand_a inv nand_b nand_a",
           {1: "nand_a nand_b inv", 2: "inv nand_a", 3: "nand_b", 4: "inv inv nand_b", 5: "nand_a nand_b",
            6: "inv", 7: "nand_b nand_a inv"}),
    _mixed("mixed_interleave_19",
           "inv inv nand_a nand_b inv nand_a nand_b nand_a inv nand_b inv inv nand_b nand_a inv nand_b nand_b "
           "inv nand_a",
           {2: "nand_a nand_b", 5: "inv nand_a nand_b", 8: "inv", 11: "nand_b nand_b inv", 14: "nand_a inv",
            17: "nand_b"}),
    _mixed("mixed_nor_7", "inv nor_a nor_b inv nor_c nor_b nor_a", {2: "nor_c", 3: "inv nor_a", 5: "nand_b"}),
    _mixed("mixed_xor_7", "xor_a xor_a_b0 inv xor_b xor_b_a0 xor_a_b0 xor_a", {2: "xor_b", 4: "inv xor_a_b0"}),
    _mixed("mixed_mux_7", "mux_a0 mux_s inv mux_a1 mux_s_a1 mux_a0 mux_s", {2: "mux_a1", 5: "inv mux_s"}),
    _mixed("mixed_buf_fanout_7", "inv buf nand_a buf xor_a buf nor_b",
           {2: "inv nor_a mux_s", 4: "inv nand_b xor_b mux_a0 nor_c", 6: "inv inv nand_a xor_a_b0 mux_s_a1 nor_a buf"}),
    _mixed("mixed_six_19",
           "inv nor_c xor_a buf mux_a0 nand_b xor_b_a0 nor_a mux_s inv buf xor_b nor_b mux_a1 nand_a xor_a_b0 "
           "mux_s_a1 buf inv",
           {3: "nor_b", 4: "inv nand_a xor_b", 9: "inv", 11: "mux_a0 nor_c xor_a nand_b inv", 15: "xor_b"}),
)


def resolve(kit, entry: Input) -> Input:
    """Entry with a cell named by a ring stage replaced by the cell that heads the stage in this kit."""
    if entry.cell not in {stage.name for stage in kit.stages}:
        return entry
    return Input(kit.stage(entry.cell).cells[0].removeprefix(kit.prefix), entry.pin, entry.ties)


def for_kit(kit, chain: Chain) -> Chain:
    links = tuple(Link(resolve(kit, link.input), tuple(resolve(kit, entry) for entry in link.fanout))
                  for link in chain.links)
    return Chain(chain.name, links, resolve(kit, chain.load))


def mixed(kit, names=None) -> list[Chain]:
    """Mixed chains by name, every one when no name is given, with this kit's cells."""
    if names is None:
        return [for_kit(kit, chain) for chain in MIXED]
    known = {chain.name: chain for chain in MIXED}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise TimedPathError(f"no mixed chain {', '.join(unknown)}; known: {', '.join(known)}")
    return [for_kit(kit, known[name]) for name in names]


def wiring(kit, cell: str) -> Input:
    """Chain input pin of a cell and the levels of its side pins, from the stage it heads."""
    for stage in kit.stages:
        if stage.cells[0] == cell:
            break
    else:
        raise TimedPathError(f"{kit.name}: {cell} heads no ring stage, so its chain wiring is unknown")
    inputs = kit.inputs(cell)
    sides = sorted(set(inputs) - {stage.input})
    if stage.input not in inputs or sorted(stage.tied) != sides:
        raise TimedPathError(f"{kit.name}: stage {stage.name} wires {cell} through {stage.input} "
                             f"with {sorted(stage.tied)} tied, but its inputs are {inputs}")
    return Input(cell.removeprefix(kit.prefix), stage.input, tuple(sorted(stage.tied.items())))


def chain_name(kit, cell: str, length: int) -> str:
    return f"chain_{cell.removeprefix(kit.prefix)}_{length}"


def uniform(kit, cell: str, length: int) -> Chain:
    """`length` copies of one cell in series, wired as in its ring stage, and one load copy."""
    if not isinstance(length, int) or isinstance(length, bool) or length < 1:
        raise TimedPathError(f"chain length must be a positive integer, not {length!r}")
    entry = wiring(kit, kit.cell_name(cell))
    return Chain(chain_name(kit, cell, length), (Link(entry),) * length, entry)


def chain_nodes(length: int) -> list[str]:
    if not isinstance(length, int) or isinstance(length, bool) or length < 1:
        raise TimedPathError(f"chain length must be a positive integer, not {length!r}")
    return ["in"] + [f"n{k}" for k in range(1, length)] + ["out"]


def _pins(kit, entry: Input, net: str) -> dict[str, str]:
    """Input nets of one placed cell: the entry pin on net, the others tied."""
    cell = kit.cell_name(entry.cell)
    inputs = kit.inputs(cell)
    ties = dict(entry.ties)
    if entry.pin not in inputs or sorted(ties) != sorted(set(inputs) - {entry.pin}):
        raise TimedPathError(f"{kit.name}: {cell} has inputs {inputs}, entered on {entry.pin} "
                             f"with {sorted(ties)} tied")
    for pin, level in ties.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise TimedPathError(f"{kit.name}: pin {pin} of {cell} must be tied to 0 or 1, not {level!r}")
    return {entry.pin: net, **{pin: str(level) for pin, level in ties.items()}}


def placements(kit, chain: Chain) -> list[tuple[str, str, dict[str, str], str | None]]:
    """Every cell of a chain as (instance, cell, input nets, output net or None when open)."""
    if not chain.links:
        raise TimedPathError(f"chain {chain.name} has no stages")
    nodes = chain_nodes(chain.length)
    placed = []
    for k, link in enumerate(chain.links, start=1):
        placed.append((f"x{k}", kit.cell_name(link.input.cell), _pins(kit, link.input, nodes[k - 1]), nodes[k]))
        for j, entry in enumerate(link.fanout, start=1):
            placed.append((f"xf{k}_{j}", kit.cell_name(entry.cell), _pins(kit, entry, nodes[k]), None))
    placed.append(("xload", kit.cell_name(chain.load.cell), _pins(kit, chain.load, "out"), None))
    return placed


def path_pins(kit, chain: Chain) -> list[str]:
    """Pins that the OpenSTA path from in to out passes, in order."""
    pins = ["in"]
    for k, link in enumerate(chain.links, start=1):
        pins += [f"x{k}/{link.input.pin}", f"x{k}/{kit.output(kit.cell_name(link.input.cell))}"]
    return pins + ["out"]


def _verilog_net(net: str) -> str:
    return f"1'b{net}" if net in ("0", "1") else net


def chain_verilog(kit, chain: Chain) -> str:
    """Verilog of a chain from port in to port out, with its fanout and load copies."""
    nodes = chain_nodes(chain.length)
    lines = [f"module {chain.name} (in, out);", "  input in;", "  output out;"]
    if chain.length > 1:
        lines.append(f"  wire {', '.join(nodes[1:-1])};")
    for name, cell, nets, output in placements(kit, chain):
        pins = "".join(f".{pin}({_verilog_net(net)}), " for pin, net in nets.items())
        lines.append(f"  {cell} {name} ({pins}.{kit.output(cell)}({output or ''}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def delay_guess(kit, cell: str) -> float:
    for stage in kit.stages:
        if cell in stage.cells:
            return stage.delay_guess_ps * 1e-12
    raise TimedPathError(f"{kit.name}: {cell} is in no ring stage, so its delay guess is unknown")


def chain_deck(kit, chain: Chain, slew: float = INPUT_SLEW, step: float = STEP) -> Deck:
    """ngspice deck of the same chain as chain_verilog, driven by one rising and one falling ramp."""
    nodes = chain_nodes(chain.length)
    if not slew > 0 or not step > 0:
        raise TimedPathError(f"slew and step must be positive, not {slew!r} and {step!r}")
    model_lines = list(kit.model_lines("nominal"))

    # Place the chain, its fanout and the load copy
    instances = []
    for name, cell, nets, output in placements(kit, chain):
        levels = {pin: {"0": "0", "1": "vdd"}.get(net, net) for pin, net in nets.items()}
        instances.append(Instance(name, connect(kit, cell, {**levels, kit.output(cell): output or f"open_{name}"}),
                                  cell))

    # Time both edges
    guess = sum(delay_guess(kit, kit.cell_name(link.input.cell)) * (1 + len(link.fanout)) for link in chain.links)
    ramp = exact(ramp_time(kit, slew))
    window = ramp + SETTLE_GUESSES * guess + SETTLE_MARGIN
    rise_start = exact(START)
    fall_start = exact(rise_start + window)
    tstop = exact(fall_start + window)
    step = exact(step)

    name = f"{kit.name}-{chain.name.replace('_', '-')}-s{file_safe(slew, 1e-12)}p"
    text = render_template("chain.sp.j2",
        title=f"{kit.name} {chain.name.replace('_', ' ')}, input slew {slew * 1e12:.6g} ps",
        model_lines=model_lines,
        netlist=Path(kit.netlist).resolve(),
        options=kit.options,
        temp=number(kit.temp),
        vdd=number(kit.vdd),
        rise_start=number(rise_start),
        rise_stop=number(rise_start + ramp),
        fall_start=number(fall_start),
        fall_stop=number(fall_start + ramp),
        instances=instances,
        saves=[f"v({node})" for node in nodes],
        step=number(step),
        tstop=number(tstop),
    )
    meta = {
        "name": name,
        "kit": kit.name,
        "chain": chain.name,
        "length": chain.length,
        "slew": slew,
        "ramp": ramp,
        "step": step,
        "vdd": kit.vdd,
        "nodes": nodes,
        "t_rise_start": rise_start,
        "t_fall_start": fall_start,
        "tstop": tstop,
        "thresholds": {
            "input_rise": kit.header.input_threshold_pct_rise,
            "input_fall": kit.header.input_threshold_pct_fall,
            "output_rise": kit.header.output_threshold_pct_rise,
            "output_fall": kit.header.output_threshold_pct_fall,
        },
    }
    return Deck(name, kit.name, text, deck_includes(kit, model_lines), meta)


# ngspice side

def _settled(deck, name: str, t: np.ndarray, v: np.ndarray, when: float, vdd: float) -> None:
    index = max(int(np.searchsorted(t, when, side="right")) - 1, 0)
    value = float(v[index])
    if min(abs(value), abs(value - vdd)) > SETTLE_TOLERANCE * vdd:
        raise MeasureError(f"{deck.name}: {name} is at {value:.4f} V at {when * 1e12:.1f} ps, "
                           f"not within {SETTLE_TOLERANCE:.0%} of a rail")


def measure_chain(raw_path: Path, deck: Deck) -> dict:
    """Crossing of every chain node after each input edge, and the arrival at out."""
    raw = read_raw(raw_path)
    meta = deck.meta
    vdd = float(meta["vdd"])
    t = raw.time
    percent = meta["thresholds"]
    windows = {"rise": (meta["t_rise_start"], meta["t_fall_start"]), "fall": (meta["t_fall_start"], meta["tstop"])}

    result = {}
    for edge, (start, stop) in windows.items():
        times, edges = [], []
        for index, node in enumerate(meta["nodes"]):
            v = vector(raw, node, deck.name)
            kind = "input" if index == 0 else "output"
            _settled(deck, node, t, v, stop, vdd)

            # Take the one crossing of this node in the window
            found = []
            for direction in EDGES:
                level = percent[f"{kind}_{direction}"] / 100 * vdd
                found += [(float(x), direction) for x in crossings(t, v, level, direction) if start <= x < stop]
            if len(found) != 1:
                raise MeasureError(f"{deck.name}: {node} crosses {len(found)} times after the input {edge}, "
                                   "expected once")
            times.append(found[0][0])
            edges.append(found[0][1])
        if edges[0] != edge:
            raise MeasureError(f"{deck.name}: input crossed {edges[0]} in the {edge} window")
        result[edge] = {"arrival": times[-1] - times[0], "out_edge": edges[-1], "times": times, "edges": edges}
    return result


def spice_arrivals(kit, decks: list[Deck], workers=None, root=None) -> list[dict]:
    return pool.run(decks, measure_chain, workers=workers, label="timed paths", kit=kit, root=root)


# OpenSTA side

@dataclass(frozen=True)
class Timing:
    arrival: float                              # s, at out
    out_edge: str
    stages: tuple[float, ...]                   # s, arrival at the output of every stage
    edges: tuple[str, ...]                      # edge at the output of every stage


def parse_sta(text: str, pins: list[str]) -> dict[str, Timing]:
    """Arrival, output edge and stage arrivals per input edge from the output of the chain Tcl."""
    length = (len(pins) - 2) // 2
    if length < 1 or len(pins) != 2 * length + 2:
        raise TimedPathError(f"a chain path passes 2n + 2 pins, not {len(pins)}")
    found = {}
    points: dict[str, list[tuple[str, float, str]]] = {edge: [] for edge in EDGES}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        point = POINT.fullmatch(line)
        if point:
            edge = point.group(1)
            if edge in found:
                raise TimedPathError(f"OpenSTA printed a point of the {edge} input after its arrival")
            points[edge].append((point.group(2), float(point.group(3)) * 1e-12, point.group(4)))
            continue
        match = ARRIVAL.fullmatch(line)
        if not match:
            raise TimedPathError(f"OpenSTA printed a line that does not parse: {line!r}")
        edge, value, out_edge, count = match.group(1), float(match.group(2)), match.group(3), int(match.group(4))
        if edge in found:
            raise TimedPathError(f"OpenSTA reported the {edge} input twice")
        if count != len(pins):
            raise TimedPathError(f"OpenSTA path from the {edge} input has {count} points, "
                                 f"expected {len(pins)} for {length} cells")

        # Check the path against the wiring
        names = [name for name, _, _ in points[edge]]
        if names != pins:
            raise TimedPathError(f"OpenSTA path from the {edge} input passes {' '.join(names) or 'no pins'}, "
                                 f"expected {' '.join(pins)}")

        # Follow the edge along the path, which a cell may invert or not
        edges = [point_edge for _, _, point_edge in points[edge]]
        if edges[0] != edge or edges[-1] != out_edge:
            raise TimedPathError(f"OpenSTA path from the {edge} input starts {edges[0]} and ends {edges[-1]}, "
                                 f"but its arrival is out_{out_edge}")
        for k in range(0, len(pins), 2):
            if edges[k] != edges[k + 1]:
                raise TimedPathError(f"OpenSTA path from the {edge} input has a {edges[k]} edge at {pins[k]} "
                                     f"but a {edges[k + 1]} edge at {pins[k + 1]}, on the same net")
        stages = tuple(arrival for _, arrival, _ in points[edge][2::2])
        found[edge] = Timing(value * 1e-12, out_edge, stages, tuple(edges[2::2]))
    missing = [edge for edge in EDGES if edge not in found]
    if missing:
        raise TimedPathError(f"OpenSTA reported no arrival for the {' and '.join(missing)} input")
    return found


def sta_arrivals(liberty: Path, netlist: Path, top: str, pins: list[str], slew: float = INPUT_SLEW,
                 folder: Path | None = None, timeout: float | None = None) -> dict[str, Timing]:
    """Run the chain Tcl in OpenSTA on one netlist and return its arrivals."""
    liberty, netlist = Path(liberty), Path(netlist)
    timeout = STA_TIMEOUT if timeout is None else timeout
    executable = shutil.which("sta")
    if executable is None:
        raise TimedPathError("OpenSTA (sta) is not on PATH")
    for label, path in (("Liberty file", liberty), ("netlist", netlist), ("Tcl script", TCL)):
        if not path.is_file():
            raise TimedPathError(f"{label} {path} does not exist")

    environment = dict(os.environ, OPVAR_LIBERTY=str(liberty.resolve()), OPVAR_NETLIST=str(netlist.resolve()),
                       OPVAR_TOP=top, OPVAR_INPUT_SLEW=repr(float(slew)))
    try:
        result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(TCL)],
                                cwd=folder or netlist.parent, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise TimedPathError(f"OpenSTA did not finish {netlist.name} within {timeout:g} s and was stopped, "
                             f"so the check fails") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise TimedPathError(f"OpenSTA exited with code {result.returncode} on {netlist.name}:\n{tail}")
    return parse_sta(output, pins)


# Check

def chains(kit, cells=(), lengths=(), mixed_names=None, with_mixed: bool = False, stages=()) -> list[Chain]:
    """Uniform chains of the named cells and of the cells that head the named ring stages, then mixed chains."""
    heads = []
    for name in stages:
        try:
            heads.append(kit.stage(name).cells[0])
        except KitError as error:
            raise TimedPathError(str(error)) from None
    found = [uniform(kit, cell, int(length)) for cell in [*cells, *heads] for length in lengths]
    if with_mixed or mixed_names:
        found += mixed(kit, mixed_names)
    if not found:
        raise TimedPathError("no chains to time")
    names = [chain.name for chain in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TimedPathError(f"chains named twice: {', '.join(repeated)}")
    return found


def library_cells(liberty: Path) -> set[str]:
    try:
        return set(cell_names(liberty))
    except LibertyError as error:
        raise TimedPathError(f"cannot read the cells of {liberty}: {error}") from None


def chain_cells(kit, chain: Chain) -> set[str]:
    return {cell for _, cell, _, _ in placements(kit, chain)}


def compare(kit_name: str, chain: Chain, sta: dict[str, Timing], spice: dict) -> list[Row]:
    """One row per input edge, after the edge at every stage output agrees between the two tools."""
    cells = tuple(link.input.label for link in chain.links)
    rows = []
    for edge in EDGES:
        if edge not in sta or edge not in spice:
            raise TimedPathError(f"{kit_name} {chain.name}: no {edge} input in "
                                 f"{'OpenSTA' if edge not in sta else 'ngspice'}")
        timing, measured = sta[edge], spice[edge]
        times, spice_edges = measured["times"], tuple(measured["edges"][1:])
        if len(timing.stages) != chain.length or len(times) != chain.length + 1 or len(spice_edges) != chain.length:
            raise TimedPathError(f"{kit_name} {chain.name}: {len(timing.stages)} OpenSTA and {len(times) - 1} "
                                 f"ngspice stages for {chain.length}")
        if timing.out_edge != measured["out_edge"]:
            raise TimedPathError(f"{kit_name} {chain.name}: the {edge} input gives a {timing.out_edge} "
                                 f"output in OpenSTA but a {measured['out_edge']} output in ngspice")
        if timing.edges != spice_edges:
            stage = next(k for k, (a, b) in enumerate(zip(timing.edges, spice_edges), start=1) if a != b)
            raise TimedPathError(f"{kit_name} {chain.name}: the {edge} input gives a {timing.edges[stage - 1]} "
                                 f"edge at stage {stage} ({cells[stage - 1]}) in OpenSTA but a "
                                 f"{spice_edges[stage - 1]} edge in ngspice")
        spice_stages = tuple(float(b - a) for a, b in zip(times, times[1:]))
        arrivals = (0.0,) + timing.stages
        sta_stages = tuple(b - a for a, b in zip(arrivals, arrivals[1:]))
        rows.append(Row(kit_name, chain.name, chain.length, edge, timing.out_edge, timing.arrival,
                        measured["arrival"], sta_stages, spice_stages, cells))
    return rows


def check(kit, liberty, selected: list[Chain], slew: float = INPUT_SLEW, workers=None, folder=None,
          root=None) -> list[Row]:
    """Compare OpenSTA and ngspice arrivals through every chain and return one row per input edge."""
    kit = load_kit(kit) if isinstance(kit, str) else kit
    liberty = Path(liberty)
    if not liberty.is_file():
        raise TimedPathError(f"Liberty file {liberty} does not exist")
    if not selected:
        raise TimedPathError("no chains to time")
    folder = Path(folder) if folder else BUILD / "timed_paths" / kit.name
    folder.mkdir(parents=True, exist_ok=True)

    # Check that the library holds every cell placed
    written = library_cells(liberty)
    lacking = {chain.name: sorted(chain_cells(kit, chain) - written) for chain in selected}
    lacking = {name: cells for name, cells in lacking.items() if cells}
    if lacking:
        raise TimedPathError(f"{liberty} has no " + "; ".join(f"{', '.join(cells)} for {name}"
                                                              for name, cells in lacking.items()))

    # Time every chain in OpenSTA
    timed = []
    for chain in selected:
        netlist = folder / f"{chain.name}.v"
        netlist.write_text(chain_verilog(kit, chain))
        timed.append(sta_arrivals(liberty, netlist, chain.name, path_pins(kit, chain), slew, folder))
        print(f"timed paths: OpenSTA timed {chain.name}", flush=True)

    # Simulate the same chains
    decks = [chain_deck(kit, chain, slew) for chain in selected]
    simulated = spice_arrivals(kit, decks, workers=workers, root=root)

    rows = []
    for chain, sta, spice in zip(selected, timed, simulated):
        rows += compare(kit.name, chain, sta, spice)
    return rows


def table(rows: list[Row]) -> str:
    lines = [f"{'kit':<8} {'chain':<20} {'stages':>6} {'input':<5} {'output':<6} "
             f"{'OpenSTA ps':>11} {'ngspice ps':>11} {'error %':>8}  {'worst stage':<24} {'error %':>8} "
             f"{'ps':>7}  result"]
    for row in rows:
        stage, error = row.worst_stage()
        label = f"{stage} {row.cells[stage - 1]}" if row.cells else str(stage)
        difference = row.sta_stages[stage - 1] - row.spice_stages[stage - 1]
        lines.append(f"{row.kit:<8} {row.chain:<20} {row.length:>6} {row.edge:<5} {row.out_edge:<6} "
                     f"{row.sta * 1e12:>11.3f} {row.spice * 1e12:>11.3f} {row.error * 100:>8.3f}  "
                     f"{label:<24} {error * 100:>8.3f} {difference * 1e12:>7.3f}  "
                     f"{'pass' if row.passed else 'MISS'}")
    return "\n".join(lines)


def by_chain(rows: list[Row]) -> list[tuple[Row, Row, Row, int, float]]:
    """Rise row, fall row and the row, stage and error of the worst stage of each chain, in order."""
    found = {}
    for row in rows:
        pair = found.setdefault((row.kit, row.chain), {})
        if row.edge in pair:
            raise TimedPathError(f"{row.kit} {row.chain}: two rows for the {row.edge} input")
        pair[row.edge] = row
    result = []
    for (kit, chain), pair in found.items():
        missing = [edge for edge in EDGES if edge not in pair]
        if missing:
            raise TimedPathError(f"{kit} {chain}: no row for the {' and '.join(missing)} input")
        stage_row, stage, error = worst_stage([pair[edge] for edge in EDGES])
        result.append((pair["rise"], pair["fall"], stage_row, stage, error))
    return result


def summary(rows: list[Row]) -> str:
    """One line per chain: the end error of each input edge and the worst stage of either."""
    lines = [f"{'kit':<8} {'chain':<20} {'stages':>6} {'rise %':>8} {'fall %':>8}  "
             f"{'worst stage':<24} {'input':<5} {'error %':>8}  result"]
    for rise, fall, stage_row, stage, error in by_chain(rows):
        label = f"{stage} {stage_row.cells[stage - 1]}" if stage_row.cells else str(stage)
        lines.append(f"{rise.kit:<8} {rise.chain:<20} {rise.length:>6} {rise.error * 100:>8.3f} "
                     f"{fall.error * 100:>8.3f}  {label:<24} {stage_row.edge:<5} {error * 100:>8.3f}  "
                     f"{'pass' if rise.passed and fall.passed else 'MISS'}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m opvar.checks.timed_paths",
        description="Compare OpenSTA arrivals through open cell chains with ngspice on the same chains.")
    parser.add_argument("--kit", required=True, help="kit name or configuration file")
    parser.add_argument("--lib", required=True, type=Path, help="written Liberty library")
    parser.add_argument("--cells", nargs="*", default=[], help="short cell names, e.g. inv_2 nand2_1")
    parser.add_argument("--stages", nargs="*", default=[],
                        help="ring stages whose first cell is chained, e.g. inv nand nor xor mux buf")
    parser.add_argument("--lengths", nargs="+", type=int, default=[7, 19], help="cells per chain")
    parser.add_argument("--mixed", nargs="*", default=None, metavar="CHAIN",
                        help="add mixed chains of the six cells, every one when no name is given "
                             f"({', '.join(chain.name for chain in MIXED)})")
    parser.add_argument("--slew-ps", type=float, default=INPUT_SLEW * 1e12, help="input slew, 20-80 %% in ps")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once")
    parser.add_argument("--work", type=Path, default=BUILD, help="folder for netlists and run folders")
    args = parser.parse_args(argv)

    try:
        kit = load_kit(args.kit)
        selected = chains(kit, args.cells, args.lengths, args.mixed or None, args.mixed is not None, args.stages)
        rows = check(kit, args.lib, selected, args.slew_ps * 1e-12, workers=args.workers,
                     folder=args.work / "timed_paths" / kit.name, root=args.work / "run")
        print(table(rows))
        print()
        print(summary(rows))
        bad = worst(rows)
        stage_row, stage, stage_error = worst_stage(rows)
    except (TimedPathError, KitError, RenderError, SubsetError, RunError, MeasureError, RawError, OSError) as error:
        print(f"timed paths: FAILED to run: {error}", file=sys.stderr)
        return 2

    misses = [row for row in rows if not row.passed]
    print(f"timed paths: worst {bad.kit} {bad.chain}, {bad.edge} input, "
          f"error {bad.error * 100:+.3f} % (limit {LIMIT:.0%})")
    print(f"timed paths: worst stage {stage_row.kit} {stage_row.chain} stage {stage}, {stage_row.edge} input, "
          f"error {stage_error * 100:+.3f} % (reported only, the limit applies to whole paths)")
    if misses:
        print(f"timed paths: {len(misses)} of {len(rows)} arrivals miss the {LIMIT:.0%} limit")
        return 1
    print(f"timed paths: all {len(rows)} arrivals within {LIMIT:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
