# Kit discovery

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"
MODES = ("nominal", "mismatch", "global")
METHODS = ("gear", "trap")

TIME_PREFIX = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAP_PREFIX = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6}
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")

# Messages already printed in this process
_told: set[str] = set()


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    cells: tuple[str, ...]
    input: str
    tied: dict[str, int]
    delay_guess_ps: float


@dataclass(frozen=True)
class Sections:
    typical: str
    mismatch: str | None
    global_: str | None


@dataclass(frozen=True)
class Header:
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    time_scale: float
    cap_scale: float


@dataclass
class Kit:
    name: str
    signoff_kit: str
    vdd: float
    temp: float
    corner: str
    models: Path
    netlist: Path
    liberty: Path
    lef: Path
    prefix: str
    enable: str
    model_subset: bool
    supplies: dict[str, str]
    spice_init: list[str]
    osdi: list[Path]
    options: str
    sections: Sections
    synthetic: dict
    stages: list[Stage]
    header: Header
    cell_table: dict[str, dict]
    steps: dict[str, float] = field(default_factory=dict)
    method: str = ""
    ring_reltol: dict[str, float] = field(default_factory=dict)
    _files: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    _pins: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def stage(self, name: str) -> Stage:
        for stage in self.stages:
            if stage.name == name:
                return stage
        known = ", ".join(stage.name for stage in self.stages)
        raise KitError(f"{self.name}: no stage '{name}'; known stages: {known}")

    def cell_name(self, short: str) -> str:
        return short if short.startswith(self.prefix) else self.prefix + short

    def pins(self, cell: str) -> list[str]:
        # Keep each cell's ports, because joining the continuation lines of a
        # whole kit netlist takes most of a deck's render time
        if cell not in self._pins:
            self._pins[cell] = self._read_pins(cell)
        return list(self._pins[cell])

    def _read_pins(self, cell: str) -> list[str]:
        text = re.sub(r"\n\s*\+", " ", self._text(self.netlist))
        match = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(cell)}[ \t]+(.*)$", text, re.M | re.I)
        if not match:
            raise KitError(f"{self.name}: no .subckt {cell} in {self.netlist}")
        pins = []
        for token in match.group(1).split():
            if "=" in token or token.lower() == "params:":
                break
            pins.append(token)
        return pins

    def output(self, cell: str) -> str:
        return self._cell_entry(cell, "output")

    def function(self, cell: str) -> str:
        return self._cell_entry(cell, "function")

    def inputs(self, cell: str) -> list[str]:
        pins = self.pins(cell)
        output = self.output(cell)
        if output not in pins:
            raise KitError(f"{self.name}: output {output} of {cell} is not a port of its .subckt")
        return [pin for pin in pins if pin != output and pin not in self.supplies]

    def grid(self, cell: str) -> tuple[list[float], list[float]]:
        text = self._text(self.liberty)
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.M)
        if not match:
            raise KitError(f"{self.name}: no cell {cell} in {self.liberty}")
        body = text[match.start():_group_end(text, match.end() - 1)]

        # Parse only the first cell_rise group of the cell
        table = re.search(r"\bcell_rise\s*\(([^)]*)\)\s*\{", body)
        if not table:
            raise KitError(f"{self.name}: no cell_rise table for {cell} in {self.liberty}")
        where = f"cell_rise of {cell} in {self.liberty}"
        group = _parse(body[table.start():_group_end(body, table.end() - 1)], where)

        # Check the axes against the table template
        template = table.group(1).strip().strip('"')
        match = re.search(rf'^\s*lu_table_template\s*\(\s*"?{re.escape(template)}"?\s*\)\s*\{{', text, re.M)
        if not match:
            raise KitError(f"{where}: no lu_table_template {template}")
        variables = _parse(text[match.start():_group_end(text, match.end() - 1)], where)
        axes = tuple(_plain(variables.get_attributes(key)[0]) if variables.get_attributes(key) else None
                     for key in ("variable_1", "variable_2"))
        if axes != ("input_net_transition", "total_output_net_capacitance"):
            raise KitError(f"{where}: template {template} has axes {axes}, "
                           "expected input_net_transition and total_output_net_capacitance")
        slews = _index(group, "index_1", where)
        loads = _index(group, "index_2", where)

        # Round off the binary noise of the unit scaling (0.01 * 1e-9)
        return ([float(f"{v * self.header.time_scale:.12g}") for v in slews],
                [float(f"{v * self.header.cap_scale:.12g}") for v in loads])

    def area(self, cell: str) -> float:
        text = self._text(self.lef)
        match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                          text, re.M | re.S)
        if not match:
            raise KitError(f"{self.name}: no MACRO {cell} in {self.lef}")
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{self.name}: MACRO {cell} has no SIZE in {self.lef}")
        return float(size.group(1)) * float(size.group(2))

    def spiceinit_text(self) -> str:
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += self.spice_init
        lines += [f"osdi {path}" for path in self.osdi]
        return "\n".join(lines) + "\n"

    def model_lines(self, mode: str) -> list[str]:
        if mode not in MODES:
            raise KitError(f"{self.name}: unknown model mode '{mode}'; known modes: {', '.join(MODES)}")
        section = {"nominal": self.sections.typical, "mismatch": self.sections.mismatch,
                   "global": self.sections.global_}[mode]
        if section is None:
            raise KitError(f"{self.name}: {self.models} has no {mode} section; "
                           f"the deck must apply the synthetic {mode} sigmas to the typical section")
        if self.model_subset:
            from opvar.spice.subset import subset_lines
            return subset_lines(self, section)
        return [f".lib {self.models} {section}"]

    def _cell_entry(self, cell: str, key: str) -> str:
        short = cell.removeprefix(self.prefix)
        entry = self.cell_table.get(short)
        if entry is None or key not in entry:
            raise KitError(f"{self.name}: no {key} for {short} in the [cells] table")
        return entry[key]

    def _text(self, path: Path) -> str:
        if path not in self._files:
            self._files[path] = path.read_text(errors="replace")
        return self._files[path]


def load_kit(name_or_path) -> Kit:
    config = _config_path(name_or_path)
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{config}: {error}") from None

    # Read the kit table
    kit = _table(data, "kit", config)
    name = _key(kit, "name", config)
    corner = _key(kit, "corner", config)
    paths = {key: _path(_key(kit, key, config), config) for key in ("models", "netlist", "liberty", "lef")}
    prefix = _key(kit, "cell_prefix", config)
    spice = _table(data, "spice", config)
    osdi = [_path(path, config) for path in _key(spice, "osdi", config)]
    cell_table = _table(data, "cells", config)

    # Wire the stages
    stages = []
    for entry in data.get("stage", []):
        for short in _key(entry, "cells", config):
            if short not in cell_table:
                raise KitError(f"{config}: stage cell {short} has no entry in [cells]")
        stages.append(Stage(
            name=_key(entry, "name", config),
            cells=tuple(prefix + short for short in entry["cells"]),
            input=_key(entry, "input", config),
            tied={pin: int(level) for pin, level in _key(entry, "tied", config).items()},
            delay_guess_ps=float(_key(entry, "delay_guess_ps", config)),
        ))

    # Find the model sections
    sections = find_sections(paths["models"], corner)
    synthetic = {}
    missing = {"mismatch": sections.mismatch is None, "global": sections.global_ is None}
    for kind, label in (("mismatch", "mismatch"), ("global", "global statistical")):
        if not missing[kind]:
            continue
        sigmas = _table(data, "synthetic", config)
        synthetic[kind] = {key: float(_key(sigmas, key, config)) for key in ("vth_sigma_mv", "length_sigma_pct")}
        message = (f"{name}: no {label} section in {paths['models']}; "
                   "using synthetic Vth and L sigma from the configuration")
        if message not in _told:
            _told.add(message)
            print(message)

    # Put the integration method on the options line
    steps, method, ring_reltol = _steps(data.get("steps", {}), config)
    options, method = _options(_key(spice, "options", config), method, config)
    unknown = sorted(set(ring_reltol) - {stage.name for stage in stages})
    if unknown:
        raise KitError(f"{config}: [steps] ring_reltol names {', '.join(unknown)}, which are not stages")

    # Read the Liberty header
    header = read_header(paths["liberty"])
    vdd = float(_key(kit, "vdd", config))
    temp = float(_key(kit, "temp", config))
    if abs(header.nom_voltage - vdd) > 1e-6 or abs(header.nom_temperature - temp) > 1e-6:
        raise KitError(f"{config}: vdd {vdd} V and temp {temp} C differ from nom_voltage "
                       f"{header.nom_voltage} and nom_temperature {header.nom_temperature} of {paths['liberty']}")

    return Kit(
        name=name,
        signoff_kit=_key(kit, "signoff_kit", config),
        vdd=vdd,
        temp=temp,
        corner=corner,
        models=paths["models"],
        netlist=paths["netlist"],
        liberty=paths["liberty"],
        lef=paths["lef"],
        prefix=prefix,
        enable=prefix + _key(kit, "enable", config),
        model_subset=bool(_key(kit, "model_subset", config)),
        supplies=dict(_table(data, "supplies", config)),
        spice_init=list(_key(spice, "init", config)),
        osdi=osdi,
        options=options,
        sections=sections,
        synthetic=synthetic,
        stages=stages,
        header=header,
        cell_table=cell_table,
        steps=steps,
        method=method,
        ring_reltol=ring_reltol,
    )


def _steps(table: dict, config: Path) -> tuple[dict[str, float], str | None, dict[str, float]]:
    if not isinstance(table, dict):
        raise KitError(f"{config}: [steps] must be a table")
    steps = {}
    method = None
    ring_reltol = {}
    for key, value in table.items():
        if key == "ring_reltol":
            if not isinstance(value, dict):
                raise KitError(f"{config}: [steps] ring_reltol must be a table of stage names")
            for stage, reltol in value.items():
                if isinstance(reltol, bool) or not isinstance(reltol, (int, float)) or not 0 < reltol < 1:
                    raise KitError(f"{config}: [steps] ring_reltol of {stage} must lie between 0 and 1, "
                                   f"not {reltol!r}")
                ring_reltol[stage] = float(reltol)
            continue
        if key == "method":
            if value not in METHODS:
                raise KitError(f"{config}: [steps] method must be one of {', '.join(METHODS)}, not {value!r}")
            method = value
            continue
        if key not in ("mc_ps", "nldm_ps"):
            raise KitError(f"{config}: unknown key '{key}' in [steps]")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise KitError(f"{config}: [steps] {key} must be a positive number of ps, not {value!r}")
        steps[key] = float(value)
    return steps, method, ring_reltol


def _options(line, method: str | None, config: Path) -> tuple[str, str]:
    """The .option line with exactly one integration method, and that method."""
    if not isinstance(line, str):
        raise KitError(f"{config}: [spice] options must be a string")
    named = re.findall(r"(?i)\bmethod=(\S+)", line)
    if method is not None and named:
        raise KitError(f"{config}: the integration method is set in both [spice] options and [steps]; "
                       "keep it in [steps]")
    if method is None:
        if len(named) != 1 or named[0].lower() not in METHODS:
            raise KitError(f"{config}: no integration method; set [steps] method to one of {', '.join(METHODS)}")
        return line, named[0].lower()
    return f"{line} method={method}", method


def find_sections(models: Path, corner: str) -> Sections:
    kinds = {"typical": [], "mismatch": [], "global": []}
    for name, body in _library_sections(models):
        kinds[_classify(body)].append(name)

    # Pick the sections of the corner
    def tokens(name):
        return name.lower().split("_")

    typical = [name for name in kinds["typical"]
               if tokens(name) == [corner] or (len(tokens(name)) == 2 and tokens(name)[1] == corner)]
    mismatch = [name for name in kinds["mismatch"]
                if corner in tokens(name) and {"mm", "mismatch"} & set(tokens(name))]
    global_ = [name for name in kinds["global"] if corner in tokens(name)] or kinds["global"]

    if not typical:
        raise KitError(f"{models}: no typical section for corner {corner}")
    for kind, found in (("typical", typical), ("mismatch", mismatch), ("global statistical", global_)):
        if len(found) > 1:
            raise KitError(f"{models}: {kind} section for corner {corner} is ambiguous: {', '.join(found)}")
    return Sections(typical[0], mismatch[0] if mismatch else None, global_[0] if global_ else None)


def read_header(path: Path) -> Header:
    # Stop at the first cell group, because the sky130 library is 13 MB
    head = ""
    with open(path, errors="replace") as stream:
        while True:
            chunk = stream.read(1 << 16)
            head += chunk
            match = re.search(r"^\s*cell\s*\(", head, re.M)
            if match or not chunk:
                break
    if not match:
        raise KitError(f"{path}: no cell group found")
    library = _parse(head[:match.start()] + "\n}\n", f"{path}: library header")

    values = {}
    for key in UNITS + THRESHOLDS:
        found = library.get_attributes(key)
        if len(found) != 1:
            raise KitError(f"{path}: header attribute {key} is missing or repeated")
        values[key] = _plain(found[0])
    for key in THRESHOLDS:
        try:
            values[key] = float(values[key])
        except (TypeError, ValueError):
            raise KitError(f"{path}: header attribute {key} is not a number: {values[key]}") from None

    # Convert the units
    load = library.get_attributes("capacitive_load_unit")
    if len(load) != 1 or len(load[0]) != 2:
        raise KitError(f"{path}: header attribute capacitive_load_unit is missing or garbled")
    scale, unit = float(load[0][0]), _plain(load[0][1])
    if unit.lower() not in CAP_PREFIX:
        raise KitError(f"{path}: unknown capacitive_load_unit {unit}")
    time = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", values["time_unit"])
    if not time or time.group(2).lower() not in TIME_PREFIX:
        raise KitError(f"{path}: unknown time_unit {values['time_unit']}")

    return Header(
        capacitive_load_unit=(scale, unit),
        time_scale=float(time.group(1)) * TIME_PREFIX[time.group(2).lower()],
        cap_scale=scale * CAP_PREFIX[unit.lower()],
        **values,
    )


def _config_path(name_or_path) -> Path:
    text = str(name_or_path)
    if isinstance(name_or_path, Path) or text.endswith(".toml") or os.sep in text:
        path = Path(name_or_path).resolve()
        if not path.is_file():
            raise KitError(f"kit configuration {path} does not exist")
        return path
    path = CONFIG / f"{text}.toml"
    if not path.is_file():
        known = ", ".join(sorted(p.stem for p in CONFIG.glob("*.toml")))
        raise KitError(f"unknown kit '{text}'; known kits: {known}")
    return path


def pdk_root() -> str:
    """The PDK folder from $PDK_ROOT, which the machine's kit installation sets."""
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A and ihp-sg13g2")
    return root


def _path(text: str, config: Path) -> Path:
    root = pdk_root()
    path = Path(text.replace("${PDK_ROOT}", root).replace("$PDK_ROOT", root))
    if not path.is_absolute():
        path = config.parent / path
    if not path.exists():
        raise KitError(f"{config}: file {path} does not exist")
    return path


def _table(data: dict, key: str, config: Path) -> dict:
    if not isinstance(data.get(key), dict):
        raise KitError(f"{config}: table [{key}] is missing")
    return data[key]


def _key(table: dict, key: str, config: Path):
    if key not in table:
        raise KitError(f"{config}: key {key} is missing")
    return table[key]


def _library_sections(models: Path) -> list[tuple[str, list[str]]]:
    sections = []
    current = None
    for line in models.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()

        # A section definition has one name, a call has a file and a name
        if keyword == ".lib" and len(words) == 2 and current is None:
            current = (words[1], [])
        elif keyword == ".endl" and current is not None:
            sections.append(current)
            current = None
        elif current is not None:
            current[1].append(line)
    if current is not None:
        raise KitError(f"{models}: section {current[0]} has no .endl")
    return sections


def _classify(body: list[str]) -> str:
    switches = {}
    files = []
    for line in body:
        if line.lstrip().startswith("*"):
            continue
        for name, value in re.findall(r"\b(MC_MM_SWITCH|MC_PR_SWITCH)\s*=\s*([0-9.eE+-]+)", line, re.I):
            switches[name.upper()] = float(value)
        words = line.split()
        if words and words[0].lower() in (".include", ".inc", ".lib") and len(words) >= 2:
            files.append(Path(words[1].strip("\"'")).name.lower())

    if switches.get("MC_MM_SWITCH") == 1 or any("mismatch" in name for name in files):
        return "mismatch"
    if switches.get("MC_PR_SWITCH") == 1 or any("stat" in name for name in files):
        return "global"
    return "typical"


def _group_end(text: str, brace: int) -> int:
    depth = 0
    for match in re.finditer(r"[{}]", text[brace:]):
        depth += 1 if match.group() == "{" else -1
        if depth == 0:
            return brace + match.end()
    raise KitError("unbalanced braces in a Liberty group")


def _parse(text: str, where: str):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"{where}: cannot parse: {error}") from None


def _index(group, key: str, where: str) -> list[float]:
    found = group.get_attributes(key)
    if len(found) != 1:
        raise KitError(f"{where}: {key} is missing or repeated")
    try:
        return [float(v) for v in _plain(found[0][0]).split(",")]
    except (TypeError, ValueError, IndexError):
        raise KitError(f"{where}: {key} is garbled") from None


def _plain(value):
    return value.value if isinstance(value, EscapedString) else value
