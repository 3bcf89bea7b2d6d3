# Committed cell records

from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

FORMAT = "opvar cell record 1"
KEY = re.compile(r"^[0-9a-f]{64}$")

# Specification's midpoint bound: 5 % of the simulated value, and never under 2 ps
SPEC_PCT = 5.0
SPEC_FLOOR = 2e-12

# Roles of the pool labels, in the order the bench prints them
ROLES = ("edge probe", "grid", "midpoints", "refinement 1", "refinement 2", "refinement 3", "refinement 4",
         "refinement 5", "slowest state", "reruns", "pin capacitance")
ROLE_PATTERNS = (
    (re.compile(r" rerun \d+$"), "reruns"),
    (re.compile(r" edge probe( doubled \d+ times)?$"), "edge probe"),
    (re.compile(r" pin capacitance$"), "pin capacitance"),
    (re.compile(r" states pass \d+ (grid|centres)$"), "slowest state"),
    (re.compile(r" pass 0 grid$"), "grid"),
    (re.compile(r" pass 0 centres$"), "midpoints"),
    (re.compile(r" pass ([1-5]) (grid|centres)$"), "refinement {0}"),
)


class RecordError(Exception):
    pass


def role(label: str) -> str:
    """Share of the NLDM time that a pool label belongs to."""
    for pattern, name in ROLE_PATTERNS:
        match = pattern.search(label)
        if match:
            return name.format(*match.groups())
    raise RecordError(f"pool label {label!r} belongs to no share of the NLDM time")


# Recording

class Recorder:
    """Cache in front of the real one (or none) that keeps every deck a characterisation used."""

    closed = False

    def __init__(self, inner=None):
        self.inner = inner
        self.decks: list[dict] = []
        self.keys: set[str] = set()

    def __str__(self) -> str:
        return f"the recorder in front of {self.inner}"

    def get(self, key: str):
        return None if self.inner is None else self.inner.get(key)

    def put(self, key: str, value: dict):
        if self.inner is not None:
            self.inner.put(key, value)

    def note(self, deck, key, measurement, seconds, label) -> None:
        if key in self.keys:
            return
        self.keys.add(key)
        self.decks.append({"role": role(label), "name": deck.name, "key": key, "seconds": seconds,
                           "measurement": measurement})


class Replay:
    """Closed cache over a record: every deck must be in it, and every recorded deck used."""

    closed = True

    def __init__(self, record: "Record"):
        self.record = record
        self.entries = {deck["key"]: deck for deck in record.decks}
        self.used: set[str] = set()
        self.rendered: dict[str, object] = {}

    def __str__(self) -> str:
        return f"the record {self.record.path}"

    def get(self, key: str):
        deck = self.entries.get(key)
        if deck is None:
            return None
        return {"measurement": deck["measurement"], "seconds": deck["seconds"]}

    def put(self, key: str, value: dict):
        raise RecordError(f"{self}: a replay runs no deck, so it stores none")

    def note(self, deck, key, measurement, seconds, label) -> None:
        recorded = self.entries[key]
        if recorded["name"] != deck.name:
            raise RecordError(f"{self}: deck {deck.name} has the key recorded for {recorded['name']}")
        self.used.add(key)
        self.rendered[key] = deck

    def spot_deck(self):
        """Grid deck with the fewest loads, the first such in the record, as the replay rendered it."""
        grid = [deck for deck in self.record.decks if deck["role"] == "grid" and deck["key"] in self.rendered]
        if not grid:
            raise RecordError(f"{self}: no grid deck to run again")
        chosen = min(grid, key=lambda deck: len(deck["measurement"].get("loads", [])) or float("inf"))
        return self.rendered[chosen["key"]], chosen["measurement"]

    def unused(self) -> list[str]:
        return [deck["name"] for deck in self.record.decks if deck["key"] not in self.used]


# Midpoints

def midpoint_entry(arc: str, table: str, check, passes: int) -> dict:
    if check.worst_value is None:
        raise RecordError(f"{arc} {table}: the midpoint check holds no simulated value")
    slew, load = check.worst_point
    return {"arc": arc, "table": table, "passes": passes, "miss": check.worst_miss, "value": check.worst_value,
            "slew": slew, "load": load}


def spec_bound(value: float) -> float:
    return max(SPEC_PCT / 100 * abs(value), SPEC_FLOOR)


def midpoint_misses(midpoints: list[dict]) -> list[str]:
    """Tables whose recorded worst midpoint is over the specification's bound."""
    over = []
    for entry in midpoints:
        miss, value = entry["miss"], entry["value"]
        if abs(miss) > spec_bound(value):
            over.append(f"{entry['arc']} {entry['table']} {miss * 1e12:+.3f} ps against "
                        f"{spec_bound(value) * 1e12:.3f} ps ({abs(miss) / abs(value) * 100:.2f} % of "
                        f"{value * 1e12:.3f} ps)")
    return over


# Files

@dataclass
class Record:
    path: Path
    command: str
    kit: str
    cell: str
    written: bool
    midpoints: list[dict]
    capacitance: dict[str, dict[str, float]]
    decks: list[dict]

    def seconds(self) -> dict[str, float]:
        """CPU seconds of the recorded decks by share; a deck with no time fails."""
        shares = {name: 0.0 for name in ROLES}
        for deck in self.decks:
            seconds = deck["seconds"]
            if seconds is None:
                raise RecordError(f"{self.path}: deck {deck['name']} has no recorded time")
            shares[deck["role"]] += seconds
        return shares


def record_text(record: Record) -> str:
    """JSON with the generator on the first line and one deck a line."""
    head = {
        "format": FORMAT, "kit": record.kit, "cell": record.cell, "written": record.written,
        "midpoints": record.midpoints, "capacitance": record.capacitance,
    }
    lines = ['{"generated": ' + json.dumps(f"generated by {record.command}; do not edit") + ",",
             *(f" {json.dumps(name)}: {json.dumps(value, allow_nan=False)}," for name, value in head.items()),
             ' "decks": [']
    decks = [" " + json.dumps(deck, sort_keys=True, allow_nan=False) for deck in record.decks]
    lines.append(",\n".join(decks))
    lines.append(" ]}")
    return "\n".join(lines) + "\n"


def write(record: Record) -> Path:
    path = Path(record.path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(record_text(record))
    temporary.replace(path)
    return path


def _require(condition: bool, path, what: str) -> None:
    if not condition:
        raise RecordError(f"{path}: {what}")


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read(path) -> Record:
    """Read a record and check its layout; a garbled record fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read the cell record {path}: {error}") from None
    first = text.split("\n", 1)[0]
    match = re.match(r'^\{"generated": "generated by (.+); do not edit",$', first)
    _require(match is not None, path, "the first line does not say by which command the record was generated")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON: {error}") from None
    _require(isinstance(data, dict), path, "not a JSON object")
    _require(data.get("format") == FORMAT, path, f"format is {data.get('format')!r}, not {FORMAT!r}")
    for name, kind in (("kit", str), ("cell", str), ("written", bool), ("midpoints", list),
                       ("capacitance", dict), ("decks", list)):
        _require(isinstance(data.get(name), kind), path, f"{name} is missing or not a {kind.__name__}")

    # Midpoints
    for entry in data["midpoints"]:
        _require(isinstance(entry, dict) and isinstance(entry.get("arc"), str)
                 and isinstance(entry.get("table"), str) and isinstance(entry.get("passes"), int)
                 and all(_number(entry.get(name)) for name in ("miss", "value", "slew", "load")),
                 path, f"garbled midpoint entry {entry!r}")
    _require(bool(data["midpoints"]), path, "no midpoint entries")

    # Pin capacitance
    for pin, value in data["capacitance"].items():
        _require(isinstance(value, dict) and sorted(value) == ["fall", "rise"]
                 and all(_number(v) and v > 0 for v in value.values()),
                 path, f"garbled capacitance of pin {pin}: {value!r}")

    # Decks
    keys = set()
    for deck in data["decks"]:
        _require(isinstance(deck, dict) and sorted(deck) == ["key", "measurement", "name", "role", "seconds"],
                 path, f"garbled deck entry {str(deck)[:120]}")
        _require(isinstance(deck["key"], str) and KEY.match(deck["key"]) is not None, path,
                 f"deck {deck.get('name')} has a garbled key {deck['key']!r}")
        _require(deck["key"] not in keys, path, f"deck key {deck['key']} is recorded twice")
        keys.add(deck["key"])
        _require(isinstance(deck["name"], str) and deck["role"] in ROLES, path,
                 f"deck {deck.get('name')!r} has the role {deck.get('role')!r}")
        _require(deck["seconds"] is None or (_number(deck["seconds"]) and deck["seconds"] >= 0), path,
                 f"deck {deck['name']} has the time {deck['seconds']!r}")
        _require(isinstance(deck["measurement"], dict), path, f"deck {deck['name']} has no measurement")
    _require(bool(data["decks"]), path, "no decks")
    return Record(path, match.group(1), data["kit"], data["cell"], data["written"], data["midpoints"],
                  data["capacitance"], data["decks"])
