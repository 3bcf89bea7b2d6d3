# Transient step rules

from __future__ import annotations

import argparse
import csv
import math
import sys
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RESULTS = Path(__file__).resolve().parents[1] / "results"

MC_SIGMA_LIMIT = 0.01
MC_MEAN_LIMIT = 0.003
NLDM_RELATIVE_LIMIT = 0.001
NLDM_ABSOLUTE_LIMIT = 0.1e-12

MC_CANDIDATES_PS = (5.0, 2.0, 1.0, 0.5)
NLDM_CANDIDATES_PS = (2.0, 1.0, 0.5, 0.25)

MC_STAGE = "inv"
MC_LENGTH = 7
MC_SEEDS = range(2001, 2101)
NLDM_CELL = "inv_2"

METHODS = ("gear", "trap")

CSV_HEADER = ("rule", "method", "step_ps", "half_step_ps", "figure", "value", "limit", "passed")


class StepError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    value: float
    limit: float
    passed: bool


@dataclass(frozen=True)
class Worst:
    name: str
    value_h: float
    value_half: float
    change: float
    limit: float
    passed: bool

    @property
    def ratio(self) -> float:
        return self.change / self.limit if math.isfinite(self.change) else math.inf


def relative_change(value_h: float, value_half: float) -> float:
    """Change of a figure over its half-step value; NaN when either is unusable."""
    if not (math.isfinite(value_h) and math.isfinite(value_half)) or value_half == 0:
        return math.nan
    return abs(value_h - value_half) / abs(value_half)


def mc_rule(sigma_h: float, sigma_half: float, mean_h: float, mean_half: float) -> tuple[bool, dict[str, Figure]]:
    """Compare the period sigma over mean and the mean period of one sample set at step h and h/2.

    A NaN change (non-finite input or a zero reference) fails, because a comparison written as
    "fail when over the limit" would pass it.
    """
    figures = {}
    for name, value_h, value_half, limit in (
        ("sigma_over_mean", sigma_h, sigma_half, MC_SIGMA_LIMIT),
        ("mean_period", mean_h, mean_half, MC_MEAN_LIMIT),
    ):
        change = relative_change(float(value_h), float(value_half))
        figures[name] = Figure(change, limit, bool(change < limit))
    return all(figure.passed for figure in figures.values()), figures


def nldm_limit(value_half: float) -> float:
    return max(NLDM_RELATIVE_LIMIT * abs(value_half), NLDM_ABSOLUTE_LIMIT)


def nldm_rule(values_h: Mapping[str, float] | Sequence[float],
              values_half: Mapping[str, float] | Sequence[float]) -> tuple[bool, Worst]:
    """Compare every delay and slew at step h and h/2; return the verdict and the worst point.

    Values are in seconds. Each point must move by less than 0.1 % of its half-step value or
    0.1 ps, whichever is larger. The worst point is the one with the largest change over its limit.
    """
    if isinstance(values_h, Mapping) != isinstance(values_half, Mapping):
        raise StepError("step and half-step values must both be mappings or both be sequences")
    if isinstance(values_h, Mapping):
        if set(values_h) != set(values_half):
            raise StepError("step and half-step values name different points")
        pairs = [(str(name), values_h[name], values_half[name]) for name in values_h]
    else:
        if len(values_h) != len(values_half):
            raise StepError(f"{len(values_h)} values at the step against {len(values_half)} at half the step")
        pairs = [(str(index), value_h, value_half) for index, (value_h, value_half) in enumerate(zip(values_h, values_half))]
    if not pairs:
        raise StepError("no values to compare")

    # Rank every point
    points = []
    for name, value_h, value_half in pairs:
        value_h, value_half = float(value_h), float(value_half)
        if math.isfinite(value_h) and math.isfinite(value_half):
            change = abs(value_h - value_half)
            limit = nldm_limit(value_half)
        else:
            change, limit = math.nan, NLDM_ABSOLUTE_LIMIT
        points.append(Worst(name, value_h, value_half, change, limit, bool(change < limit)))
    worst = max(points, key=lambda point: point.ratio)
    return all(point.passed for point in points), worst


# Configured steps

def recorded_steps(kit) -> dict[str, float]:
    """Both recorded steps of a kit, in seconds; a kit without them fails."""
    missing = [key for key in ("mc_ps", "nldm_ps") if key not in kit.steps]
    if missing:
        raise StepError(f"{kit.name}: [steps] has no {', '.join(missing)}; run make steps and record the chosen steps")
    return {key: kit.steps[key] * 1e-12 for key in ("mc_ps", "nldm_ps")}


# Measurements for the comparisons

class RingPeriod:
    """Period and timepoints of one ring run, cached apart from the Monte Carlo records."""

    def __init__(self, kit):
        from dataclasses import asdict

        from opvar import measure
        from opvar.spice.pool import code_version

        self.kit = kit
        self.settings = {"use": "steps", "measure": "ring period", "skip": measure.SETTLE_PERIODS,
                         "periods": measure.MEASURED_LAPS, "header": asdict(kit.header)}
        self.version = code_version("opvar.raw", "opvar.measure")

    def __call__(self, raw_path: Path, deck) -> dict:
        from opvar import measure
        from opvar.raw import read_raw

        result = measure.ring(read_raw(raw_path), deck.meta, self.kit.vdd, self.kit.header)
        return {key: result[key] for key in ("period", "points", "lap_spread")}


def ps(seconds: float) -> float:
    return seconds * 1e12


def points_of(records, what: str) -> int:
    """Total timepoints of a set of runs; a record without a count fails."""
    total = 0
    for record in records:
        value = record.get("points") if isinstance(record, dict) else None
        if isinstance(value, bool) or not isinstance(value, int) or value < 2:
            raise StepError(f"{what}: a run has no timepoint count ({value!r})")
        total += value
    return total


@dataclass(frozen=True)
class RingSet:
    sigma_over_mean: float
    mean: float
    points: int
    lap_spread: float


def mc_set(kit, step: float, method: str, workers: int, cache) -> RingSet:
    """Period sigma over mean, mean period and timepoints of the direct 7-stage inv ring."""
    from opvar.spice import pool, render

    decks = [render.ring_deck(kit, MC_STAGE, MC_LENGTH, "mismatch", seed=seed, step=step, method=method)
             for seed in MC_SEEDS]
    label = f"{kit.name} mc {method} {ps(step):g} ps"
    records = pool.run(decks, RingPeriod(kit), workers=workers, cache=cache, label=label, kit=kit)
    periods = np.array([record["period"] for record in records], dtype=float)
    if len(periods) != len(MC_SEEDS) or not np.all(np.isfinite(periods)):
        raise StepError(f"{label}: {len(periods)} periods, some not finite")
    mean = float(periods.mean())
    spread = max(float(record["lap_spread"]) for record in records)
    return RingSet(float(periods.std(ddof=1)) / mean, mean, points_of(records, label), spread)


def nldm_set(kit, step: float, method: str, workers: int, cache) -> tuple[dict[str, float], int]:
    """Every delay and slew of the inv_2 arc at every grid slew and load, keyed by point, and the timepoints.

    The decks are the production ones, each sized from the arc's heaviest output
    edge and run again at a doubled window where it has not settled.
    """
    from types import SimpleNamespace

    from opvar.logic import side_states
    from opvar.nldm import heaviest_edge, run_settled

    cell = kit.cell_name(NLDM_CELL)
    pin = kit.stage(MC_STAGE).input
    states = side_states(kit.function(cell), kit.inputs(cell), pin)
    if len(states) != 1:
        raise StepError(f"{cell} pin {pin} has {len(states)} side states, expected one")
    side, sense = states[0]
    slews, loads = kit.grid(cell)
    edge = heaviest_edge(kit, cell, pin, side, sense, step=step, workers=workers, cache=cache)
    arc = SimpleNamespace(pin=pin, side=side, sense=sense, edge=edge)
    label = f"{kit.name} nldm {method} {ps(step):g} ps"
    _, records = run_settled(kit, cell, [(arc, slew, loads) for slew in slews], step, workers, cache, label,
                             print, method=method)

    # Label every point
    values = {}
    for slew, record in zip(slews, records):
        if len(record["loads"]) != len(loads):
            raise StepError(f"{kit.name}: arc deck at slew {ps(slew):g} ps measured {len(record['loads'])} loads")
        for edge in ("rise", "fall"):
            for kind in ("delay", "slew"):
                for load, value in zip(loads, record[edge][kind], strict=True):
                    values[f"{edge} {kind} at {ps(slew):.4g} ps, {load * 1e15:.4g} fF"] = float(value)
    return values, points_of(records, label)


# Step choice

@dataclass(frozen=True)
class Choice:
    step: float
    passed: bool
    points: int
    rows: list


def choose_mc(kit, method: str, workers: int, cache) -> Choice:
    rows = []
    sets = {}

    def measured(step):
        if step not in sets:
            sets[step] = mc_set(kit, step * 1e-12, method, workers, cache)
        return sets[step]

    for step in MC_CANDIDATES_PS:
        half = step / 2
        at_step, at_half = measured(step), measured(half)
        passed, figures = mc_rule(at_step.sigma_over_mean, at_half.sigma_over_mean, at_step.mean, at_half.mean)
        sigma_figure, mean_figure = figures["sigma_over_mean"], figures["mean_period"]
        rows += [
            ("mc", method, step, half, "sigma_over_mean_pct_at_step", 100 * at_step.sigma_over_mean, "", ""),
            ("mc", method, step, half, "sigma_over_mean_pct_at_half_step", 100 * at_half.sigma_over_mean, "", ""),
            ("mc", method, step, half, "mean_period_ps_at_step", ps(at_step.mean), "", ""),
            ("mc", method, step, half, "mean_period_ps_at_half_step", ps(at_half.mean), "", ""),
            ("mc", method, step, half, "timepoints_at_step", at_step.points, "", ""),
            ("mc", method, step, half, "timepoints_at_half_step", at_half.points, "", ""),
            ("mc", method, step, half, "worst_lap_spread_ps_at_step", ps(at_step.lap_spread), "", ""),
            ("mc", method, step, half, "worst_lap_spread_ps_at_half_step", ps(at_half.lap_spread), "", ""),
            ("mc", method, step, half, "sigma_over_mean_change_pct", 100 * sigma_figure.value,
             100 * sigma_figure.limit, sigma_figure.passed),
            ("mc", method, step, half, "mean_period_change_pct", 100 * mean_figure.value,
             100 * mean_figure.limit, mean_figure.passed),
        ]
        print(f"{kit.name} mc {method} {step:g} ps against {half:g} ps: sigma/mean "
              f"{100 * at_step.sigma_over_mean:.4f} % and {100 * at_half.sigma_over_mean:.4f} %, change "
              f"{100 * sigma_figure.value:.3f} % (limit 1 %); mean period {ps(at_step.mean):.3f} ps and "
              f"{ps(at_half.mean):.3f} ps, change {100 * mean_figure.value:.4f} % (limit 0.3 %); "
              f"{at_step.points} timepoints: {'pass' if passed else 'fail'}", flush=True)
        if passed:
            rows.append(("mc", method, step, half, "chosen_step_ps", step, "", True))
            return Choice(step, True, at_step.points, rows)

    # Keep the finest when none passes
    step = MC_CANDIDATES_PS[-1]
    rows.append(("mc", method, step, step / 2, "chosen_step_ps (finest candidate; fails the rule)", step, "", False))
    return Choice(step, False, measured(step).points, rows)


def choose_nldm(kit, method: str, workers: int, cache) -> Choice:
    rows = []
    sets = {}

    def measured(step):
        if step not in sets:
            sets[step] = nldm_set(kit, step * 1e-12, method, workers, cache)
        return sets[step]

    for step in NLDM_CANDIDATES_PS:
        half = step / 2
        (values_h, points), (values_half, _) = measured(step), measured(half)
        passed, worst = nldm_rule(values_h, values_half)
        failing = sum(not nldm_rule({key: value}, {key: values_half[key]})[0] for key, value in values_h.items())
        rows += [
            ("nldm", method, step, half, "points", len(values_h), "", ""),
            ("nldm", method, step, half, "points_over_limit", failing, 0, failing == 0),
            ("nldm", method, step, half, f"worst_change_ps ({worst.name})", ps(worst.change), ps(worst.limit),
             worst.passed),
            ("nldm", method, step, half, "worst_change_over_limit", worst.ratio, 1, worst.passed),
            ("nldm", method, step, half, "timepoints_at_step", points, "", ""),
        ]
        print(f"{kit.name} nldm {method} {step:g} ps against {half:g} ps: worst {worst.name} moved "
              f"{ps(worst.change):.4f} ps (limit {ps(worst.limit):.4f} ps), {failing} of "
              f"{len(values_h)} points over the limit; {points} timepoints: {'pass' if passed else 'fail'}",
              flush=True)
        if passed:
            rows.append(("nldm", method, step, half, "chosen_step_ps", step, "", True))
            return Choice(step, True, points, rows)

    # Keep the finest when none passes
    step = NLDM_CANDIDATES_PS[-1]
    rows.append(("nldm", method, step, step / 2, "chosen_step_ps (finest candidate; fails the rule)", step, "",
                 False))
    return Choice(step, False, measured(step)[1], rows)


def choose_method(choices: Mapping[str, tuple[Choice, Choice]]) -> str:
    """Method whose steps pass both rules, then the one with the fewest timepoints at its steps.

    A tie keeps the earlier method in METHODS. When no method passes both rules, none is chosen.
    """
    if not choices:
        raise StepError("no method was measured")
    unknown = sorted(set(choices) - set(METHODS))
    if unknown:
        raise StepError(f"unknown integration methods {', '.join(unknown)}")
    passing = [method for method in METHODS if method in choices and all(c.passed for c in choices[method])]
    if not passing:
        raise StepError(f"no method passes both step rules ({', '.join(choices)} measured)")
    return min(passing, key=lambda method: sum(choice.points for choice in choices[method]))


def cell(value) -> str:
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_csv(path: Path, kit_name: str, rows: list[tuple]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by make steps (python -m opvar.steps --kit {kit_name}); do not edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_HEADER)
        for row in rows:
            writer.writerow([cell(value) for value in row])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m opvar.steps",
                                     description="Measure the step rules with each integration method and choose "
                                                 "the method and transient steps of a kit.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--no-cache", action="store_true", help="simulate every deck again")
    arguments = parser.parse_args(argv)

    from opvar.kits import load_kit
    from opvar.spice.cache import Cache

    kit = load_kit(arguments.kit)
    cache = None if arguments.no_cache else Cache()

    # Measure both rules with each method
    choices = {}
    rows = []
    for method in METHODS:
        print(f"{kit.name} {method}: Monte Carlo rule on the {MC_LENGTH}-stage {MC_STAGE} ring, seeds "
              f"{MC_SEEDS[0]} to {MC_SEEDS[-1]}", flush=True)
        mc = choose_mc(kit, method, arguments.workers, cache)
        print(f"{kit.name} {method}: NLDM rule on {kit.cell_name(NLDM_CELL)} at every grid slew and load",
              flush=True)
        nldm = choose_nldm(kit, method, arguments.workers, cache)
        choices[method] = (mc, nldm)
        rows += mc.rows + nldm.rows
        rows.append(("cost", method, "", "", "timepoints_at_chosen_steps", mc.points + nldm.points, "", ""))
        print(f"{kit.name} {method}: mc_ps {mc.step:g} ({'pass' if mc.passed else 'FAIL'}), nldm_ps "
              f"{nldm.step:g} ({'pass' if nldm.passed else 'FAIL'}), {mc.points} + {nldm.points} timepoints",
              flush=True)

    # Choose the method by the rules, then by cost
    try:
        method = choose_method(choices)
    except StepError as error:
        method = None
        print(f"{kit.name}: {error}", flush=True)
    if method is not None:
        rows.append(("method", method, "", "", "chosen_method", method, "", True))

    # Write the figures
    path = RESULTS / kit.name / "steps.csv"
    write_csv(path, kit.name, rows)
    print(f"wrote {path}")
    if method is None:
        return 1
    mc, nldm = choices[method]
    print(f"{kit.name}: record in [steps] method = \"{method}\", mc_ps = {mc.step:g}, nldm_ps = {nldm.step:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
