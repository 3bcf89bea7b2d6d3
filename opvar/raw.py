# ngspice raw file reader

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")
HANDLED_FLAGS = {"real", "padded"}


class RawError(Exception):
    pass


@dataclass
class Raw:
    time: np.ndarray
    vectors: dict[str, np.ndarray]
    title: str = ""
    plotname: str = ""
    path: Path | None = None
    plots: int = 1
    header: dict[str, str] = field(default_factory=dict)

    @property
    def names(self) -> list[str]:
        return list(self.vectors)

    def key(self, name: str) -> str | None:
        """Vector key for a full name ("v(n1)", "i(vin)") or a bare node name ("n1")."""
        name = name.strip().lower()
        if name in self.vectors:
            return name
        if f"v({name})" in self.vectors:
            return f"v({name})"
        return None

    def __contains__(self, name: str) -> bool:
        return self.key(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self.key(name)
        if key is None:
            raise KeyError(f"{self.source}: no vector {name!r} (have {', '.join(self.vectors)})")
        return self.vectors[key]

    @property
    def source(self) -> str:
        return str(self.path) if self.path else "raw data"


def read_raw(path) -> Raw:
    """Read the first plot of an ngspice raw file (binary or ASCII, real data only)."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data.strip():
        raise RawError(f"{path}: raw file is empty")

    # Walk every plot so that a garbled tail is reported too
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(path, data, offset, len(plots))
        plots.append(plot)
        if not data[offset:].strip():
            break

    first = plots[0]
    first.plots = len(plots)
    return first


def _read_plot(path: Path, data: bytes, offset: int, index: int) -> tuple[Raw, int]:
    where = f"{path} plot {index + 1}"

    # Read header lines up to the variable list
    header: dict[str, str] = {}
    while True:
        line, offset = _line(path, data, offset, where)
        if not line.strip():
            continue
        if line.strip().lower() == "variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{where}: unexpected header line {line[:60]!r}")
        header[key.strip().lower()] = value.strip()
    missing = [key for key in REQUIRED if key not in header]
    if missing:
        raise RawError(f"{where}: header lacks {', '.join(missing)}")

    # Padded real data is the only layout read here
    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{where}: complex plot ({header['plotname']}) is not supported")
    if "real" not in flags or not set(flags) <= HANDLED_FLAGS:
        raise RawError(f"{where}: flags {header['flags']!r} are not handled (only real, padded data)")
    if index == 0 and header["plotname"].lower() != "transient analysis":
        raise RawError(f"{where}: first plot is {header['plotname']!r}, not a transient analysis")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawError(f"{where}: bad variable or point count") from None
    if count < 1 or points < 1:
        raise RawError(f"{where}: {count} variables and {points} points, nothing to read")

    # Read variable names
    names = []
    for number in range(count):
        line, offset = _line(path, data, offset, where)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise RawError(f"{where}: bad variable line {line[:60]!r}")
        names.append(fields[1].lower())
    if len(set(names)) != count:
        raise RawError(f"{where}: repeated vector names")

    # Read the data block
    line, offset = _line(path, data, offset, where)
    kind = line.strip().lower()
    if kind == "binary:":
        size = points * count * 8
        if len(data) - offset < size:
            raise RawError(
                f"{where}: data block truncated ({len(data) - offset} bytes, "
                f"{size} needed for {points} points of {count} variables)")
        table = np.frombuffer(data, dtype="<f8", count=points * count, offset=offset)
        table = table.reshape(points, count).copy()
        offset += size
    elif kind == "values:":
        table, offset = _ascii(where, data, offset, points, count)
    else:
        raise RawError(f"{where}: expected Binary: or Values: after the variables, got {line[:60]!r}")

    # Check the numbers
    if not np.all(np.isfinite(table)):
        raise RawError(f"{where}: data block holds non-finite values")
    time = table[:, 0]
    if names[0] != "time":
        raise RawError(f"{where}: first vector is {names[0]!r}, not time")
    if np.any(np.diff(time) < 0):
        raise RawError(f"{where}: time is not monotonic")

    vectors = {name: table[:, i] for i, name in enumerate(names)}
    raw = Raw(time=vectors["time"], vectors=vectors, title=header["title"],
              plotname=header["plotname"], path=path, header=header)
    return raw, offset


def _line(path: Path, data: bytes, offset: int, where: str) -> tuple[str, int]:
    end = data.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{where}: header ends early (no Binary: or Values: line)")
    try:
        text = data[offset:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{where}: header is not text near byte {offset}") from None
    return text.rstrip("\r"), end + 1


NUMBER = re.compile(rb"\S+")


def _ascii(where: str, data: bytes, offset: int, points: int, count: int) -> tuple[np.ndarray, int]:
    # Each point is its index followed by one value per variable
    table = np.empty((points, count))
    tokens = NUMBER.finditer(data, offset)
    point = 0
    try:
        for point in range(points):
            token = next(tokens)
            if token.group() != str(point).encode():
                raise RawError(f"{where}: point {point} is numbered {token.group()[:20]!r}")
            for column in range(count):
                token = next(tokens)
                table[point, column] = float(token.group())
    except StopIteration:
        raise RawError(f"{where}: ASCII data truncated before point {point + 1} of {points}") from None
    except ValueError:
        raise RawError(f"{where}: bad number in ASCII data at point {point}") from None
    end = data.find(b"\n", token.end())
    return table, (end + 1 if end >= 0 else len(data))
