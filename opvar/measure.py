# Crossings, ring periods and arc delays

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from opvar.raw import Raw

# Ring laps
SETTLE_PERIODS = 1
MEASURED_LAPS = 2
LAP_TOLERANCE = 0.05e-12
TELESCOPE_TOLERANCE = 0.1e-12

# Settle band of an arc deck, as a fraction of the supply
SETTLE_BAND = 0.01


class MeasureError(Exception):
    pass


def crossings(t, v, level, edge) -> np.ndarray:
    """Times at which v crosses level on the given edge, interpolated linearly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"time and value vectors differ in shape ({t.shape} against {v.shape})")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    # A sample exactly at the level counts as above it, so it is found once
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass(frozen=True)
class Levels:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float


def levels(header, vdd: float, deck=None) -> Levels:
    """Threshold voltages and slew derate from the kit Liberty header."""
    names = ("input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
    try:
        values = [float(getattr(header, name)) / 100.0 * vdd for name in names]
        derate = float(header.slew_derate_from_library)
    except (AttributeError, TypeError, ValueError) as error:
        raise MeasureError(f"{deck}: header incomplete ({error})") from None
    found = Levels(*values, derate)
    if not (derate > 0 and np.isfinite(derate)):
        raise MeasureError(f"{deck}: slew_derate_from_library is {derate}, must be positive")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{deck}: header thresholds are not all finite ({values})")
    if not (found.lower_rise < found.upper_rise and found.lower_fall < found.upper_fall):
        raise MeasureError(f"{deck}: slew lower threshold is not below the upper one")
    return found


class Wave:
    """Crossings of one node, with the slew of each edge."""

    def __init__(self, name: str, t: np.ndarray, v: np.ndarray, levels: Levels, mid_rise: float,
                 mid_fall: float, deck=None):
        self.name = name
        self.deck = deck
        self.derate = levels.derate
        self.rise = crossings(t, v, mid_rise, "rise")
        self.fall = crossings(t, v, mid_fall, "fall")
        self.lower_rise = crossings(t, v, levels.lower_rise, "rise")
        self.upper_rise = crossings(t, v, levels.upper_rise, "rise")
        self.lower_fall = crossings(t, v, levels.lower_fall, "fall")
        self.upper_fall = crossings(t, v, levels.upper_fall, "fall")

        # Merge both edges in time order
        times = np.concatenate((self.rise, self.fall))
        order = np.argsort(times, kind="stable")
        self.times = times[order]
        self.edges = np.array(["rise"] * len(self.rise) + ["fall"] * len(self.fall))[order]

    def next(self, after: float, before: float = np.inf) -> tuple[float, str] | None:
        """First crossing strictly after `after` and before `before`."""
        i = np.searchsorted(self.times, after, side="right")
        if i >= len(self.times) or self.times[i] >= before:
            return None
        return float(self.times[i]), str(self.edges[i])

    def between(self, start: float, stop: float) -> list[tuple[float, str]]:
        inside = (self.times >= start) & (self.times < stop)
        return [(float(t), str(e)) for t, e in zip(self.times[inside], self.edges[inside])]

    def slew(self, crossing: float, edge: str, start: float = -np.inf, stop: float = np.inf) -> float:
        """Slew of the edge through `crossing`, which must lie within start and stop."""
        opposite = self.fall if edge == "rise" else self.rise
        i = np.searchsorted(opposite, crossing)
        if i > 0:
            start = max(start, opposite[i - 1])
        if i < len(opposite):
            stop = min(stop, opposite[i])
        if edge == "rise":
            first, last = self.lower_rise, self.upper_rise
        else:
            first, last = self.upper_fall, self.lower_fall

        # Take the first threshold before the crossing and the last after it
        j = np.searchsorted(first, crossing, side="right") - 1
        k = np.searchsorted(last, crossing, side="left")
        if j < 0 or k >= len(last) or first[j] < start or last[k] > stop:
            raise MeasureError(
                f"{self.deck}: {edge} edge of {self.name} at {crossing * 1e12:.3f} ps "
                f"does not pass both slew thresholds")
        return float(last[k] - first[j]) / self.derate


def vector(raw: Raw, name: str, deck=None) -> np.ndarray:
    key = raw.key(name)
    if key is None:
        raise MeasureError(f"{deck}: raw file has no vector {name!r} (has {', '.join(raw.names)})")
    return raw.vectors[key]


def _need(meta: dict, keys, deck) -> None:
    missing = [key for key in keys if key not in meta]
    if missing:
        raise MeasureError(f"{deck}: deck facts lack {', '.join(missing)}")


def deck_time(meta: dict, key: str, deck) -> float:
    try:
        value = float(meta[key])
    except KeyError:
        raise MeasureError(f"{deck}: deck facts lack {key}") from None
    except (TypeError, ValueError):
        raise MeasureError(f"{deck}: {key} is {meta[key]!r}, not a time") from None
    if not np.isfinite(value):
        raise MeasureError(f"{deck}: {key} is {value}")
    return value


def telescope(deck, periods, arcs, tolerance: float = TELESCOPE_TOLERANCE) -> float:
    """Check that the arc delays of each lap add up to that lap's period; return the worst error."""
    if not periods:
        raise MeasureError(f"{deck}: no laps to check")
    worst = 0.0
    for k, period in enumerate(periods):
        total = sum(arc["rise"][k] + arc["fall"][k] for arc in arcs)
        error = abs(total - period)
        if not error <= tolerance:
            raise MeasureError(
                f"{deck}: period {k + 1} is {period * 1e12:.4f} ps but its arc delays sum to "
                f"{total * 1e12:.4f} ps (limit {tolerance * 1e12:.2f} ps)")
        worst = max(worst, error)
    return worst


def laps(deck, arcs, tolerance: float = LAP_TOLERANCE) -> float:
    """Check that every arc delay agrees between the measured laps; return the widest spread."""
    worst = 0.0
    for j, arc in enumerate(arcs):
        name = f"{arc.get('from', j - 1)} to {arc.get('to', j)}"
        for edge in ("rise", "fall"):
            try:
                values = np.asarray(arc.get(edge, []), dtype=float)
            except (TypeError, ValueError):
                raise MeasureError(f"{deck}: arc {name} {edge} delays are not numbers") from None
            if values.ndim != 1 or len(values) < 2:
                raise MeasureError(f"{deck}: arc {name} has {values.size} {edge} laps, at least 2 are needed")
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{deck}: arc {name} has a non-finite {edge} delay")
            spread = float(values.max() - values.min())
            if not spread <= tolerance:
                raise MeasureError(
                    f"{deck}: {edge} delay of arc {name} differs by {spread * 1e12:.4f} ps between laps "
                    f"(limit {tolerance * 1e12:.2f} ps), so the ring has not settled")
            worst = max(worst, spread)
    return worst


def ring(raw: Raw, meta: dict, vdd: float, header, skip: int = SETTLE_PERIODS,
         periods: int = MEASURED_LAPS, lap_limit: float | None = LAP_TOLERANCE) -> dict:
    """Period and every arc delay and slew of each measured lap of a ring run.

    With lap_limit None the widest lap spread is returned without a verdict, so that a
    caller that judges many runs can report every spread before it fails.
    """
    deck = meta.get("name")
    for name, value, least in (("skip", skip, 0), ("periods", periods, 2)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise MeasureError(f"{deck}: {name} is {value!r}, must be an integer of at least {least}")
    _need(meta, ("nodes", "arcs", "t_enable"), deck)
    nodes = list(meta["nodes"])
    arcs = meta["arcs"]
    count = len(nodes)

    # Check the wiring facts
    if count < 2 or len(arcs) != count:
        raise MeasureError(f"{deck}: {count} nodes but {len(arcs)} arcs")
    for j, arc_meta in enumerate(arcs):
        if arc_meta.get("from") != nodes[j - 1] or arc_meta.get("to") != nodes[j]:
            raise MeasureError(
                f"{deck}: arc {j} runs {arc_meta.get('from')} to {arc_meta.get('to')}, "
                f"expected {nodes[j - 1]} to {nodes[j]}")

    # Delays telescope only when input and output thresholds agree
    found = levels(header, vdd, deck)
    if found.input_rise != found.output_rise or found.input_fall != found.output_fall:
        raise MeasureError(f"{deck}: ring delays need equal input and output thresholds")
    waves = {node: Wave(node, raw.time, vector(raw, node, deck), found, found.output_rise,
                        found.output_fall, deck) for node in nodes}

    # Find whole periods of n0 after the enable edge
    starts = waves[nodes[0]].rise
    starts = starts[starts > deck_time(meta, "t_enable", deck)]
    needed = skip + periods
    if len(starts) < needed + 1:
        raise MeasureError(
            f"{deck}: {max(len(starts) - 1, 0)} whole periods of {nodes[0]} after the enable, "
            f"{needed} needed ({skip} skipped, {periods} measured)")

    # Follow the edge twice around the ring in every period
    records = [{key: [] for key in ("rise", "fall", "slew_in_rise", "slew_in_fall",
                                     "slew_out_rise", "slew_out_fall")} for _ in arcs]
    senses: list[set] = [set() for _ in arcs]
    lengths = []
    for k in range(periods):
        start, stop = float(starts[skip + k]), float(starts[skip + k + 1])
        lengths.append(stop - start)

        # Every node must switch exactly once each way in a period
        for wave in waves.values():
            switched = np.count_nonzero((wave.times > start) & (wave.times <= stop))
            if switched != 2:
                raise MeasureError(
                    f"{deck}: {wave.name} crosses {switched} times in period {k + 1} "
                    f"({start * 1e12:.3f} to {stop * 1e12:.3f} ps), expected 2")

        time, edge = start, "rise"
        seen = [set() for _ in arcs]
        for step in range(2 * count):
            j = (step + 1) % count
            source, target = waves[nodes[j - 1]], waves[nodes[j]]
            found_next = target.next(time)
            if found_next is None:
                raise MeasureError(
                    f"{deck}: {target.name} does not switch after {source.name} at "
                    f"{time * 1e12:.3f} ps (period {k + 1}), the ring stopped")
            out_time, out_edge = found_next
            if out_edge in seen[j]:
                raise MeasureError(
                    f"{deck}: arc {source.name} to {target.name} switched {out_edge} twice in period {k + 1}, "
                    f"so an edge was lost (an output that switches before its input)")
            seen[j].add(out_edge)
            senses[j].add("negative_unate" if out_edge != edge else "positive_unate")
            record = records[j]
            record[out_edge].append(out_time - time)
            record[f"slew_in_{out_edge}"].append(source.slew(time, edge))
            record[f"slew_out_{out_edge}"].append(target.slew(out_time, out_edge))
            time, edge = out_time, out_edge

    # Report every arc with its derived sense
    results = []
    for j, arc_meta in enumerate(arcs):
        if len(senses[j]) != 1:
            raise MeasureError(f"{deck}: arc {nodes[j - 1]} to {nodes[j]} changes sense between periods")
        entry = {key: arc_meta.get(key) for key in ("cell", "pin", "from", "to", "position")}
        entry["sense"] = senses[j].pop()
        entry.update(records[j])
        results.append(entry)
    telescope_error = telescope(deck, lengths, results)
    spread = laps(deck, results, np.inf if lap_limit is None else lap_limit)
    return {"period": float(np.mean(lengths)), "periods": lengths, "arcs": results,
            "lap_spread": spread, "telescope_error": telescope_error, "points": int(len(raw.time))}


def rail_misses(raw: Raw, nodes, times: dict[str, float], vdd: float, band: float = SETTLE_BAND,
                deck=None) -> tuple[list[str], float]:
    """Nodes that are off their nearest rail by more than band times vdd at the given times.

    Returns one line per miss and the largest distance from a rail, as a fraction of vdd.
    """
    if not (vdd > 0 and 0 < band < 0.5):
        raise MeasureError(f"{deck}: settle check needs a positive supply and a band below half of it")
    end = float(raw.time[-1])
    misses = []
    worst = 0.0
    for node in nodes:
        values = vector(raw, node, deck)
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{deck}: {node} holds a value that is not finite")
        for label, moment in times.items():
            if not raw.time[0] <= moment <= end:
                raise MeasureError(f"{deck}: settle time {label} at {moment:g} s lies outside the run")
            level = float(np.interp(moment, raw.time, values))
            rail = vdd if level > vdd / 2 else 0.0
            off = abs(level - rail) / vdd
            worst = max(worst, off)
            if off > band:
                misses.append(f"{node} is at {level:.4g} V {label} ({moment * 1e12:.1f} ps), "
                              f"{100 * off:.2f} % of the supply from its rail")
    return misses, worst
