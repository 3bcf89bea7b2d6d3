# Cell timing model

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SOURCE = {
    "cell_rise": ("rise", "delay"),
    "rise_transition": ("rise", "slew"),
    "cell_fall": ("fall", "delay"),
    "fall_transition": ("fall", "slew"),
}


class NldmError(Exception):
    pass


@dataclass
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: np.ndarray

    def __post_init__(self):
        self.slews = tuple(float(s) for s in self.slews)
        self.loads = tuple(float(c) for c in self.loads)
        self.values = np.asarray(self.values, dtype=float)
        _check_axis(self.slews, "slew")
        _check_axis(self.loads, "load")
        if self.values.shape != (len(self.slews), len(self.loads)):
            raise NldmError(f"table values have shape {self.values.shape}, "
                            f"expected {(len(self.slews), len(self.loads))}")
        if not np.all(np.isfinite(self.values)):
            raise NldmError("table holds a value that is not finite")

    def at(self, slew: float, load: float) -> float:
        return bilinear(self.slews, self.loads, self.values, slew, load)


@dataclass
class Check:
    index: int                      # 0 on the kit grid, then once per refinement pass
    worst_miss: float               # s, interpolated minus simulated at the worst centre
    worst_limit: float              # s, the bound at that centre
    worst_point: tuple[float, float]
    failing: int                    # centres over their bound
    added_slews: list[float] = field(default_factory=list)
    added_loads: list[float] = field(default_factory=list)
    worst_value: float | None = None  # s, the simulated value at the worst centre

    @property
    def passed(self) -> bool:
        return self.failing == 0


@dataclass
class Arc:
    pin: str
    sense: str                      # negative_unate, positive_unate or non_unate
    when: str | None
    side: dict[str, int] | None     # None for the slowest-state arc of several states
    tables: dict[str, Table]
    checks: dict[str, list[Check]] = field(default_factory=dict)


@dataclass
class PinCapacitance:
    rise: float
    fall: float

    # Liberty capacitance is the mean of rise and fall, the average load over a cycle
    @property
    def value(self) -> float:
        return 0.5 * (self.rise + self.fall)


@dataclass
class CellModel:
    kit: str
    cell: str
    function: str
    output: str
    inputs: list[str]
    area: float
    capacitance: dict[str, PinCapacitance]
    arcs: list[Arc]
    step: float



# Interpolation

def bilinear(slews, loads, values, slew: float, load: float) -> float:
    """Bilinear interpolation on the (slew, load) grid; the point must lie on the grid's span."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    return _blend(slews, loads, values, slew, load, _interval(slews, slew, "slew"), _interval(loads, load, "load"))


def lookup(slews, loads, values, slew: float, load: float) -> float:
    """Bilinear inside the grid, and linear from the edge interval of an axis beyond its ends."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (math.isfinite(slew) and math.isfinite(load)):
        raise NldmError(f"lookup point ({slew:g}, {load:g}) is not finite")
    return _blend(slews, loads, values, slew, load, _edge_interval(slews, slew, "slew"),
                  _edge_interval(loads, load, "load"))


def _blend(slews, loads, values, slew: float, load: float, i: int, j: int) -> float:
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    w = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - w) * values[i, j] + u * (1 - w) * values[i + 1, j]
                 + (1 - u) * w * values[i, j + 1] + u * w * values[i + 1, j + 1])


def _edge_interval(axis: np.ndarray, x: float, name: str) -> int:
    if len(axis) < 2:
        raise NldmError(f"{name} axis needs at least two points")
    return int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2))


def _interval(axis: np.ndarray, x: float, name: str) -> int:
    if len(axis) < 2:
        raise NldmError(f"{name} axis needs at least two points")
    if not (axis[0] <= x <= axis[-1]):
        raise NldmError(f"{name} {x:g} lies outside the table ({axis[0]:g} to {axis[-1]:g})")
    return int(min(np.searchsorted(axis, x, side="right") - 1, len(axis) - 2))


def _check_axis(axis: tuple[float, ...], name: str) -> None:
    if len(axis) < 2:
        raise NldmError(f"{name} axis needs at least two points")
    if not all(math.isfinite(x) for x in axis) or any(b <= a for a, b in zip(axis, axis[1:])):
        raise NldmError(f"{name} axis is not strictly increasing: {axis}")
