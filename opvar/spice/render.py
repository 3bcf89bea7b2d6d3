# Deck rendering

import hashlib
import json
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from opvar.measure import MEASURED_LAPS, SETTLE_PERIODS
from opvar.spice.subset import deck_files

TEMPLATES = Path(__file__).resolve().parent / "templates"

MODES = {"nominal": "nom", "mismatch": "mm", "global": "gl"}
EDGES = ("rise", "fall")
METHODS = ("gear", "trap")

DEFAULT_STEP = 1e-12

# Ring timing. The first rise of n0 comes half a period after the enable, and
# the measurement needs the settling period and the laps after it.
ENABLE_START = 200e-12
ENABLE_RISE = 20e-12
FIRST_RISE_PERIODS = 0.5
SPARE_PERIODS = 0.5
RING_PERIODS = FIRST_RISE_PERIODS + SETTLE_PERIODS + MEASURED_LAPS + SPARE_PERIODS

# Arc deck timing. Every copy sees one input edge from the operating point, so
# the window only has to hold the output edge up to its rail: the ramp plus
# EDGE_MULTIPLE times the full-swing output edge of the deck's heaviest copy.
# Over every arc of the six stage cells on both kits, at four slews and the
# largest load, the outputs were within 1 % of their rails at most 1.62 edges
# after the ramp. The window does not enter the measured figures, because no
# later edge starts from the state it leaves.
ARC_START = 100e-12
EDGE_MULTIPLE = 2.0

# Probe window, used when no heaviest edge is given. An output edge is guessed
# as 200 ps plus twice the cell's largest index slew, scaled by the load over
# its largest index load, and five such edges follow each input ramp.
EDGE_BASE = 200e-12
EDGE_GAIN = 2.0
SETTLE_EDGES = 5

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(TEMPLATES),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
    autoescape=False,
)


class RenderError(Exception):
    pass


def render_template(name: str, **values) -> str:
    return _environment.get_template(name).render(**values)


@dataclass
class Deck:
    name: str
    kit: str
    text: str
    includes: list[Path]
    meta: dict = field(default_factory=dict)


@dataclass
class Instance:
    name: str
    nets: list[str]
    cell: str
    output: str = ""
    load_name: str = ""
    load: str = ""


def number(value: float) -> str:
    """SPICE number in plain SI units, short and exactly reproducible."""
    return f"{float(value):.10g}"


def exact(value: float) -> float:
    """Value as the deck text gives it."""
    return float(number(value))


def file_safe(value: float, scale: float) -> str:
    return f"{value / scale:.6g}".replace(".", "p").replace("-", "m").replace("+", "")


def edge_pairs(sense: str) -> tuple[tuple[str, str], tuple[str, str]]:
    """Input edge to output edge for a unate arc."""
    if sense == "negative_unate":
        return (("rise", "fall"), ("fall", "rise"))
    if sense == "positive_unate":
        return (("rise", "rise"), ("fall", "fall"))
    raise RenderError(f"unknown timing sense {sense!r}")


def nldm_step(kit) -> float:
    """Transient step of NLDM decks: [steps] nldm_ps of the kit configuration, else 1 ps."""
    return _step(kit, None, "nldm_ps")


def _step(kit, step, key: str) -> float:
    if step is None:
        steps = getattr(kit, "steps", None) or {}
        step = steps[key] * 1e-12 if key in steps else DEFAULT_STEP
    step = exact(step)
    if not step > 0:
        raise RenderError(f"step must be positive, not {step}")
    return step


def options(kit, method=None, reltol=None) -> str:
    """The kit's .option line, with the integration method and reltol replaced when given.

    A reltol equal to the kit's own leaves the line as it is, so that the decks of a
    stage that keeps the kit's error control do not change.
    """
    line = kit.options
    if method is not None:
        if method not in METHODS:
            raise RenderError(f"unknown integration method {method!r}; methods are {', '.join(METHODS)}")
        words = [word for word in line.split() if not word.lower().startswith("method=")]
        line = " ".join(words + [f"method={method}"])
    if reltol is None:
        return line
    if isinstance(reltol, bool) or not isinstance(reltol, (int, float)) or not 0 < reltol < 1:
        raise RenderError(f"reltol must lie between 0 and 1, not {reltol!r}")
    words = line.split()
    named = [index for index, word in enumerate(words) if word.lower().startswith("reltol=")]
    if len(named) != 1:
        raise RenderError(f"{kit.name}: the options line names reltol {len(named)} times, expected once")
    try:
        own = float(words[named[0]].split("=", 1)[1])
    except ValueError:
        raise RenderError(f"{kit.name}: cannot read {words[named[0]]!r} on the options line") from None
    if own != reltol:
        words[named[0]] = f"reltol={reltol:g}"
    return " ".join(words)


def ring_reltol(kit, stage) -> float:
    """Error control chosen by make steps for the rings of one stage."""
    chosen = getattr(kit, "ring_reltol", None) or {}
    if stage.name not in chosen:
        raise RenderError(f"{kit.name}: no reltol is chosen for {stage.name} rings; run make steps and record "
                          f"it in [steps] ring_reltol")
    return chosen[stage.name]


def connect(kit, cell: str, nets: dict[str, str]) -> list[str]:
    """Nets in port order, with the supplies of the kit."""
    ports = kit.pins(cell)
    known = set(ports)
    extra = sorted(set(nets) - known)
    if extra:
        raise RenderError(f"{cell} has no pins {', '.join(extra)}")
    result = []
    for port in ports:
        if port in nets:
            result.append(nets[port])
        elif port in kit.supplies:
            result.append(kit.supplies[port])
        else:
            raise RenderError(f"pin {port} of {cell} is not connected")
    return result


def _level(pin: str, value) -> str:
    if value not in (0, 1) or isinstance(value, bool):
        raise RenderError(f"pin {pin} must be tied to 0 or 1, not {value!r}")
    return "vdd" if value else "0"


def _models(kit, mode: str) -> list[str]:
    if mode not in MODES:
        raise RenderError(f"unknown mode {mode!r}; modes are {', '.join(MODES)}")
    return list(kit.model_lines(mode))


def deck_includes(kit, model_lines: list[str]) -> list[Path]:
    files = deck_files(model_lines)
    netlist = Path(kit.netlist).resolve()
    return files + ([netlist] if netlist not in files else [])


def ring_deck(kit, stage, length, mode, seed=None, step=None, tstop=None, method=None, reltol=None) -> Deck:
    """Deck of one ring of `length` stages: the enable and length - 1 copies of the stage.

    Without reltol the deck takes the error control chosen for its stage.
    """
    stage = kit.stage(stage) if isinstance(stage, str) else stage
    if mode not in MODES:
        raise RenderError(f"unknown mode {mode!r}; modes are {', '.join(MODES)}")
    if not isinstance(length, int) or isinstance(length, bool) or length < 3 or length % 2 == 0:
        raise RenderError(f"ring length must be an odd integer of at least 3, not {length!r}")
    if mode == "nominal" and seed is not None:
        raise RenderError("a nominal ring takes no seed")
    if mode != "nominal" and (not isinstance(seed, int) or isinstance(seed, bool) or seed < 1):
        raise RenderError(f"a {mode} ring needs a positive integer seed, not {seed!r}")
    if len(stage.cells) not in (1, 2):
        raise RenderError(f"stage {stage.name} has {len(stage.cells)} cells; one or two are supported")
    model_lines = _models(kit, mode)
    given_step = step
    step = _step(kit, step, "mc_ps")
    given_reltol = reltol
    reltol = ring_reltol(kit, stage) if reltol is None else reltol
    option_line = options(kit, method, reltol)

    # Wire the enable stage
    last = f"n{length - 1}"
    enable_inputs = sorted(kit.inputs(kit.enable))
    if enable_inputs != ["A", "B"]:
        raise RenderError(f"enable cell {kit.enable} must have inputs A and B, has {', '.join(enable_inputs)}")
    enable_output = kit.output(kit.enable)
    instances = [Instance("xs0", connect(kit, kit.enable, {"A": last, "B": "en", enable_output: "n0"}),
                          kit.enable)]
    nodes = ["n0"]
    arcs = [{"cell": kit.enable, "pin": "A", "from": last, "to": "n0", "position": 0}]

    # Check the side pins of the stage
    first = stage.cells[0]
    inputs = kit.inputs(first)
    if stage.input not in inputs:
        raise RenderError(f"{first} has no input {stage.input}")
    sides = sorted(set(inputs) - {stage.input})
    if sorted(stage.tied) != sides:
        raise RenderError(f"stage {stage.name}: {first} side inputs {sides} but tied {sorted(stage.tied)}")
    tied = {pin: _level(pin, value) for pin, value in stage.tied.items()}
    if len(stage.cells) == 2:
        second = stage.cells[1]
        second_inputs = kit.inputs(second)
        if len(second_inputs) != 1:
            raise RenderError(f"stage {stage.name}: second cell {second} must have one input")

    # Wire the test stages
    for k in range(1, length):
        previous, node = f"n{k - 1}", f"n{k}"
        if len(stage.cells) == 1:
            nets = {stage.input: previous, kit.output(first): node, **tied}
            instances.append(Instance(f"xs{k}", connect(kit, first, nets), first))
            arcs.append({"cell": first, "pin": stage.input, "from": previous, "to": node, "position": k})
            nodes.append(node)
            continue
        middle = f"m{k}"
        nets = {stage.input: previous, kit.output(first): middle, **tied}
        instances.append(Instance(f"xs{k}a", connect(kit, first, nets), first))
        nets = {second_inputs[0]: middle, kit.output(second): node}
        instances.append(Instance(f"xs{k}b", connect(kit, second, nets), second))
        arcs.append({"cell": first, "pin": stage.input, "from": previous, "to": middle, "position": k})
        arcs.append({"cell": second, "pin": second_inputs[0], "from": middle, "to": node, "position": k})
        nodes += [middle, node]

    # Size the run from the guessed stage delay
    t_enable = exact(ENABLE_START + ENABLE_RISE / 2)
    if tstop is None:
        period = 2 * len(arcs) * stage.delay_guess_ps * 1e-12
        tstop = t_enable + RING_PERIODS * period
    tstop = exact(tstop)
    if not tstop > ENABLE_START + ENABLE_RISE:
        raise RenderError(f"tstop {tstop} s ends before the enable has risen")

    # Name the deck
    tag = MODES[mode]
    name = f"{kit.name}-ring-{stage.name}-{length}-{tag}"
    if seed is not None:
        name += f"-{seed}"
    if given_step is not None:
        name += f"-step{file_safe(step, 1e-12)}p"
    if method is not None:
        name += f"-{method}"
    if given_reltol is not None:
        name += f"-reltol{reltol:g}"
    title = f"{kit.name} ring of {stage.name}, {length} stages, {mode}"
    if seed is not None:
        title += f", seed {seed}"

    text = render_template("ring.sp.j2",
        title=title,
        model_lines=model_lines,
        netlist=Path(kit.netlist).resolve(),
        options=option_line,
        seed=seed,
        temp=number(kit.temp),
        vdd=number(kit.vdd),
        enable_start=number(ENABLE_START),
        enable_stop=number(ENABLE_START + ENABLE_RISE),
        instances=instances,
        saves=[f"v({node})" for node in nodes] + ["v(en)"],
        step=number(step),
        tstop=number(tstop),
    )
    meta = {
        "name": name,
        "kit": kit.name,
        "stage": stage.name,
        "length": length,
        "mode": mode,
        "seed": seed,
        "vdd": kit.vdd,
        "step": step,
        "method": method,
        "reltol": reltol,
        "tstop": tstop,
        "t_enable": t_enable,
        "nodes": nodes,
        "arcs": arcs,
    }
    return Deck(name, kit.name, text, deck_includes(kit, model_lines), meta)


def ramp_time(kit, slew: float) -> float:
    """0-100 % time of a straight ramp whose Liberty slew is `slew`."""
    header = kit.header
    rise = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100
    fall = (header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100
    if rise != fall or not 0 < rise < 1:
        raise RenderError(f"{kit.name}: slew thresholds give {rise} rising and {fall} falling")
    derate = header.slew_derate_from_library
    if isinstance(derate, bool) or not isinstance(derate, (int, float)) or not 0 < derate < float("inf"):
        raise RenderError(f"{kit.name}: slew_derate_from_library is {derate!r}, must be a positive number")
    return slew * derate / rise


def arc_deck(kit, cell, pin, edge_pairs, side, slew, loads, step=None, edge=None, stretch=1,
             method=None) -> Deck:
    """Deck of one arc at one input slew, with two cell copies per load.

    One copy of each pair sees a rising ramp and the other a falling one, both
    from the operating point, so no edge inherits the state that another left.
    The ramp is followed by EDGE_MULTIPLE times `edge`, the output edge of the
    heaviest copy, and the window is multiplied by `stretch`. Without `edge`
    the window is the generous probe window.
    """
    cell = kit.cell_name(cell)
    inputs = kit.inputs(cell)
    output = kit.output(cell)
    if pin not in inputs:
        raise RenderError(f"{cell} has no input {pin}")
    sides = sorted(set(inputs) - {pin})
    if sorted(side) != sides:
        raise RenderError(f"{cell} pin {pin}: side inputs are {sides}, given {sorted(side)}")
    tied = {name: _level(name, value) for name, value in side.items()}

    # Check the edges
    pairs = [tuple(pair) for pair in edge_pairs]
    if sorted(pair[0] for pair in pairs) != sorted(EDGES) or any(len(pair) != 2 for pair in pairs):
        raise RenderError(f"edge pairs {edge_pairs!r} must map each input edge once")
    if any(pair[1] not in EDGES for pair in pairs) or pairs[0][1] == pairs[1][1]:
        raise RenderError(f"edge pairs {edge_pairs!r} must give opposite output edges")

    # Check slew and loads
    slew = float(slew)
    loads = [float(load) for load in loads]
    if not slew > 0:
        raise RenderError(f"slew must be positive, not {slew}")
    if not loads or not all(load > 0 for load in loads):
        raise RenderError(f"loads must be a non-empty list of positive values, not {loads}")
    given_step = step
    step = _step(kit, step, "nldm_ps")
    option_line = options(kit, method)
    model_lines = _models(kit, "nominal")

    # Check the window
    if edge is not None:
        edge = float(edge)
        if not (edge > 0 and edge < 1):
            raise RenderError(f"heaviest edge must be a positive time in seconds, not {edge}")
    if not isinstance(stretch, int) or isinstance(stretch, bool) or stretch < 1:
        raise RenderError(f"stretch must be a whole number of at least 1, not {stretch!r}")

    # Time the ramps and their settle window
    ramp = ramp_time(kit, slew)
    if edge is None:
        grid_slews, grid_loads = kit.grid(cell)
        guess = EDGE_BASE + EDGE_GAIN * max(grid_slews) * max(loads) / max(grid_loads)
        window = SETTLE_EDGES * guess
    else:
        window = EDGE_MULTIPLE * edge
    start = exact(ARC_START)
    stop = exact(start + ramp)
    tstop = exact(start + stretch * (ramp + window))

    # Place one copy per load and input edge
    nets = {"rise": "in", "fall": "inf"}
    instances = []
    outputs = {"rise": [], "fall": []}
    for edge_name, prefix in (("rise", "r"), ("fall", "f")):
        for index, load in enumerate(loads):
            node = f"y{prefix}{index}"
            pins = {pin: nets[edge_name], output: node, **tied}
            instances.append(Instance(f"x{prefix}{index}", connect(kit, cell, pins), cell, node,
                                      f"c{prefix}{index}", number(load)))
            outputs[edge_name].append(node)
    sources = [{"name": "vin", "net": "in", "first": "0", "last": number(kit.vdd)},
               {"name": "vinf", "net": "inf", "first": number(kit.vdd), "last": "0"}]

    # Name the deck
    short = cell.removeprefix(kit.prefix)
    when = "".join(f"{name}{value}" for name, value in sorted(side.items())) or "none"
    identity = json.dumps([loads, pairs, step if given_step is not None else None, edge])
    name = (f"{kit.name}-arc-{short}-{pin}-{when}-s{file_safe(slew, 1e-12)}p-"
            f"c{len(loads)}-{hashlib.sha256(identity.encode()).hexdigest()[:8]}")
    if stretch > 1:
        name += f"-x{stretch}"
    if method is not None:
        name += f"-{method}"
    title = f"{kit.name} arc {short} {pin} with {when}, slew {slew * 1e12:.6g} ps, {len(loads)} loads"

    text = render_template("arc.sp.j2",
        title=title,
        model_lines=model_lines,
        netlist=Path(kit.netlist).resolve(),
        options=option_line,
        temp=number(kit.temp),
        vdd=number(kit.vdd),
        sources=sources,
        start=number(start),
        stop=number(stop),
        instances=instances,
        saves=["v(in)", "v(inf)"] + [f"v({node})" for edge_name in EDGES for node in outputs[edge_name]],
        step=number(step),
        tstop=number(tstop),
    )
    meta = {
        "name": name,
        "kit": kit.name,
        "cell": cell,
        "pin": pin,
        "side": dict(sorted(side.items())),
        "edge_pairs": [list(pair) for pair in pairs],
        "slew": slew,
        "ramp": ramp,
        "loads": loads,
        "copies": 2 * len(loads),
        "vdd": kit.vdd,
        "step": step,
        "tstop": tstop,
        "edge": edge,
        "stretch": stretch,
        "window": tstop - start,
        "t_start": start,
        "sources": {"rise": "vin", "fall": "vinf"},
        "inputs": dict(nets),
        "outputs": outputs,
    }
    return Deck(name, kit.name, text, deck_includes(kit, model_lines), meta)
