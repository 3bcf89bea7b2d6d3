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

RELTOL_CANDIDATES = (1e-3, 3e-4, 1e-4)
RING_LAP_LIMIT = 0.05e-12
RING_STEP_LENGTH = 7

# The layout before the ring kinds had their own error control; it holds no ring rows
FIRST_CSV_HEADER = ("rule", "method", "step_ps", "half_step_ps", "figure", "value", "limit", "passed")
CSV_HEADER = ("rule", "stage", "reltol", "method", "step_ps", "half_step_ps", "figure", "value", "limit", "passed")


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


# Error control of each ring kind

@dataclass(frozen=True)
class Trial:
    reltol: float
    step_passed: bool
    laps: tuple             # (group, widest lap spread in s), in the order run

    @property
    def laps_passed(self) -> bool:
        return bool(self.laps) and all(spread <= RING_LAP_LIMIT for _, spread in self.laps)


def choose_reltol(trials: Sequence[Trial]) -> float | None:
    """Loosest reltol whose trial passes the step rule and keeps every run's laps within the limit.

    Trials come loosest first. A spread that is not a finite number fails the choice,
    because a comparison written as "fail when over the limit" would pass NaN.
    """
    if not trials:
        raise StepError("no error control was tried")
    reltols = [trial.reltol for trial in trials]
    if any(not 0 < reltol < 1 for reltol in reltols) or reltols != sorted(reltols, reverse=True) \
            or len(set(reltols)) != len(reltols):
        raise StepError(f"reltol candidates {reltols} must be distinct, between 0 and 1 and loosest first")
    for trial in trials:
        for group, spread in trial.laps:
            if not math.isfinite(spread) or spread < 0:
                raise StepError(f"reltol {trial.reltol:g}: lap spread of {group} is {spread!r}")
        if trial.step_passed and trial.laps_passed:
            return trial.reltol
    return None


def ring_groups(kit, stage: str, half_step: float) -> list[tuple[str, list]]:
    """Every ring of one kind at the kit's settings, in the order the lap rule judges them.

    The decks are the Monte Carlo step's own, so the runs of the chosen reltol are
    cached for it; only the half-step set is extra.
    """
    from opvar import montecarlo
    from opvar.spice import render

    seeds = montecarlo.direct_seeds(RING_STEP_LENGTH)
    process_seeds = range(montecarlo.PROCESS_FIRST_SEED, montecarlo.PROCESS_FIRST_SEED + montecarlo.PROCESS_SAMPLES)

    # The nominal rings come first, because the widest spread grows with the arc count
    groups = [
        ("nominal", montecarlo.nominal_decks(kit, stage)),
        (f"direct_{RING_STEP_LENGTH}", montecarlo.direct_decks(kit, stage, RING_STEP_LENGTH, seeds)),
        (f"direct_{RING_STEP_LENGTH}_half_step",
         [render.ring_deck(kit, stage, RING_STEP_LENGTH, "mismatch", seed=seed, step=half_step) for seed in seeds]),
        ("pool", montecarlo.pool_decks(kit, stage)),
        ("process", montecarlo.process_decks(kit, stage, process_seeds)),
    ]
    groups += [(f"direct_{length}", montecarlo.direct_decks(kit, stage, length, montecarlo.direct_seeds(length)))
               for length in montecarlo.DIRECT_LENGTHS if length != RING_STEP_LENGTH]
    return groups


def ring_trial(kit, stage: str, reltol: float, workers, cache) -> tuple[Trial, list]:
    """Step rule and lap rule of one ring kind at one reltol; stops at the first group with a lap miss."""
    from dataclasses import replace

    from opvar import montecarlo
    from opvar.ring_measure import RingMeasure
    from opvar.spice import pool

    trial_kit = replace(kit, ring_reltol={**kit.ring_reltol, stage: reltol})
    step = trial_kit.steps["mc_ps"] * 1e-12
    method = trial_kit.method
    measure = RingMeasure(trial_kit)
    prefix = ("ring", stage, reltol, method, ps(step), ps(step / 2))
    rows, laps, periods = [], [], {}
    for group, decks in ring_groups(trial_kit, stage, step / 2):
        label = f"{kit.name} {stage} reltol {reltol:g} {group}"
        records = pool.run(decks, measure, workers=workers, cache=cache, label=label, kit=trial_kit)
        try:
            spreads = montecarlo.lap_spreads(decks, records)
        except montecarlo.MonteCarloError as error:
            raise StepError(f"{label}: {error}") from None
        worst = int(np.argmax(spreads))
        laps.append((group, spreads[worst]))
        over = sum(not spread <= RING_LAP_LIMIT for spread in spreads)
        passed = over == 0
        rows += [
            (*prefix, f"worst_lap_spread_ps ({group}, {decks[worst].name})", ps(spreads[worst]),
             ps(RING_LAP_LIMIT), passed),
            (*prefix, f"runs_over_lap_limit ({group})", over, 0, passed),
            (*prefix, f"timepoints ({group})", points_of(records, label), "", ""),
            (*prefix, f"cpu_s ({group})", cpu_seconds(decks, trial_kit, measure, cache, label), "", ""),
        ]
        print(f"{label}: {len(decks)} runs, widest lap spread {ps(spreads[worst]):.4f} ps ({decks[worst].name}), "
              f"{over} over {ps(RING_LAP_LIMIT):.2f} ps: {'pass' if passed else 'fail'}", flush=True)
        if group.startswith(f"direct_{RING_STEP_LENGTH}"):
            values = np.array([record["period"] for deck, record in zip(decks, records) if deck.meta["seed"]])
            if len(values) != len(montecarlo.direct_seeds(RING_STEP_LENGTH)) or not np.all(np.isfinite(values)):
                raise StepError(f"{label}: {len(values)} periods, some not finite")
            periods[group] = values
        if not passed:
            break

    # Judge the step rule on the 7-stage set
    at_step = periods.get(f"direct_{RING_STEP_LENGTH}")
    at_half = periods.get(f"direct_{RING_STEP_LENGTH}_half_step")
    step_passed = False
    if at_step is not None and at_half is not None:
        sigma_h, sigma_half = at_step.std(ddof=1) / at_step.mean(), at_half.std(ddof=1) / at_half.mean()
        step_passed, figures = mc_rule(sigma_h, sigma_half, at_step.mean(), at_half.mean())
        sigma_figure, mean_figure = figures["sigma_over_mean"], figures["mean_period"]
        rows += [
            (*prefix, "sigma_over_mean_pct_at_step", 100 * sigma_h, "", ""),
            (*prefix, "sigma_over_mean_pct_at_half_step", 100 * sigma_half, "", ""),
            (*prefix, "mean_period_ps_at_step", ps(at_step.mean()), "", ""),
            (*prefix, "mean_period_ps_at_half_step", ps(at_half.mean()), "", ""),
            (*prefix, "sigma_over_mean_change_pct", 100 * sigma_figure.value, 100 * sigma_figure.limit,
             sigma_figure.passed),
            (*prefix, "mean_period_change_pct", 100 * mean_figure.value, 100 * mean_figure.limit, mean_figure.passed),
        ]
        print(f"{kit.name} {stage} reltol {reltol:g}: step rule, sigma/mean {100 * sigma_h:.4f} % against "
              f"{100 * sigma_half:.4f} % at half the step (change {100 * sigma_figure.value:.3f} %, limit 1 %), "
              f"mean {ps(at_step.mean()):.3f} ps against {ps(at_half.mean()):.3f} ps (change "
              f"{100 * mean_figure.value:.4f} %, limit 0.3 %): {'pass' if step_passed else 'fail'}", flush=True)
    return Trial(reltol, bool(step_passed), tuple(laps)), rows


def cpu_seconds(decks, kit, measure, cache, label: str) -> float:
    """CPU seconds that the cache recorded for a group of runs; without a cache the figure cannot be read."""
    from opvar.spice.pool import deck_key

    if cache is None:
        return math.nan
    total = 0.0
    for deck in decks:
        entry = cache.get(deck_key(deck, kit, measure))
        spent = entry.get("seconds") if isinstance(entry, dict) else None
        if isinstance(spent, bool) or not isinstance(spent, (int, float)) or not 0 < spent < math.inf:
            raise StepError(f"{label}: the cached run of {deck.name} holds no CPU seconds ({spent!r})")
        total += float(spent)
    return total


def chosen_reltols(rows) -> dict[str, float]:
    """The reltol chosen for each ring kind in the rows of a steps.csv; a kind chosen twice fails."""
    chosen = {}
    for row in rows:
        if row[0] != "ring" or not row[6].startswith("chosen_reltol"):
            continue
        stage = row[1]
        if stage in chosen:
            raise StepError(f"ring kind {stage} has two chosen_reltol rows")
        if row[6] != "chosen_reltol" or row[9] != "yes":
            chosen[stage] = None
            continue
        try:
            chosen[stage] = float(row[7])
        except ValueError:
            raise StepError(f"ring kind {stage}: chosen reltol {row[7]!r} is not a number") from None
    return chosen


def config_problems(kit, rows) -> list[str]:
    """Differences between the kit's [steps] ring_reltol and the choices that steps.csv records."""
    chosen = chosen_reltols(rows)
    problems = []
    for stage in kit.stages:
        recorded = chosen.get(stage.name, "missing")
        configured = kit.ring_reltol.get(stage.name)
        if recorded == "missing":
            problems.append(f"{kit.name} {stage.name}: steps.csv records no choice of reltol")
        elif recorded is None:
            problems.append(f"{kit.name} {stage.name}: no reltol candidate passed, yet rings of this kind are run")
        elif configured != recorded:
            problems.append(f"{kit.name} {stage.name}: [steps] ring_reltol is {configured!r}, steps.csv chose "
                            f"{recorded:g}")
    return problems


def choose_ring(kit, stage: str, workers, cache) -> tuple[float | None, list]:
    """Try the candidates loosest first and keep the first that passes both rules."""
    trials, rows = [], []
    chosen = None
    for reltol in RELTOL_CANDIDATES:
        trial, trial_rows = ring_trial(kit, stage, reltol, workers, cache)
        trials.append(trial)
        rows += trial_rows
        chosen = choose_reltol(trials)
        if chosen is not None:
            break
    method, step = kit.method, kit.steps["mc_ps"]
    if chosen is None:
        rows.append(("ring", stage, "", method, step, step / 2, "chosen_reltol (no candidate passes)", "", "", False))
    else:
        rows.append(("ring", stage, chosen, method, step, step / 2, "chosen_reltol", chosen, "", True))
    return chosen, rows


def read_rows(path: Path) -> list[tuple]:
    """Rows of an existing steps.csv, to keep those that a partial run does not measure again."""
    if not path.is_file():
        return []
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if tuple(header or ()) == FIRST_CSV_HEADER:
        return []
    if tuple(header or ()) != CSV_HEADER:
        raise StepError(f"{path}: header {header} is not {list(CSV_HEADER)}; run make steps for every stage")
    rows = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(CSV_HEADER):
            raise StepError(f"{path}: line {number} has {len(row)} fields, expected {len(CSV_HEADER)}")
        rows.append(tuple(row))
    return rows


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


def _ring_errors() -> tuple:
    from opvar.kits import KitError
    from opvar.montecarlo import MonteCarloError
    from opvar.spice.cache import CacheError
    from opvar.spice.pool import RunError
    from opvar.spice.render import RenderError

    return (StepError, KitError, MonteCarloError, CacheError, RunError, RenderError)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m opvar.steps",
                                     description="Measure the step rules with each integration method and choose "
                                                 "the method and transient steps of a kit.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--no-cache", action="store_true", help="simulate every deck again")
    parser.add_argument("--stages", nargs="+", default=None,
                        help="ring kinds whose error control is chosen (default: every stage of the kit)")
    parser.add_argument("--rings-only", action="store_true",
                        help="choose the error control of the ring kinds only, keeping the kit's method and step rows")
    parser.add_argument("--check-config", action="store_true",
                        help="compare the kit's [steps] ring_reltol with the choices in steps.csv, and run nothing")
    arguments = parser.parse_args(argv)

    from opvar.kits import KitError, load_kit
    from opvar.spice.cache import Cache

    kit = load_kit(arguments.kit)
    if arguments.check_config:
        path = RESULTS / kit.name / "steps.csv"
        try:
            rows = read_rows(path)
            if not path.is_file() or not rows:
                raise StepError(f"{path} holds no rows in its current layout; run make steps")
            problems = config_problems(kit, rows)
        except StepError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"FAIL {problem}", file=sys.stderr)
        if not problems:
            print(f"{kit.name}: [steps] ring_reltol equals the choice that {path} records for every ring kind")
        return 1 if problems else 0
    cache = None if arguments.no_cache else Cache()
    path = RESULTS / kit.name / "steps.csv"
    RING_ERRORS = _ring_errors()
    stages = arguments.stages or [stage.name for stage in kit.stages]
    try:
        for stage in stages:
            kit.stage(stage)
        existing = read_rows(path)
        kept = [row for row in existing if row[0] == "ring" and row[1] not in stages]
        if arguments.rings_only:
            if not any(row[0] == "method" for row in existing):
                raise StepError(f"{path} holds no chosen method; run make steps for the whole kit first")
            kept = [row for row in existing if row[0] != "ring"] + kept
    except (KitError, StepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Choose the error control of every ring kind at the recorded method and step
    def rings() -> tuple[list, dict]:
        rows, chosen = [], {}
        for stage in stages:
            print(f"{kit.name} {stage}: error control by the step and lap rules, reltol "
                  f"{', '.join(f'{value:g}' for value in RELTOL_CANDIDATES)}", flush=True)
            chosen[stage], stage_rows = choose_ring(kit, stage, arguments.workers, cache)
            rows += stage_rows
        return rows, chosen

    def failed(error) -> int:
        print(f"error: {error}", file=sys.stderr)
        print(f"FAIL {kit.name}: the error control of the ring kinds could not be chosen", file=sys.stderr)
        return 1

    if arguments.rings_only:
        try:
            ring_rows, chosen = rings()
        except RING_ERRORS as error:
            return failed(error)
        write_csv(path, kit.name, kept + ring_rows)
        print(f"wrote {path}")
        return report_rings(kit, chosen)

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

    # The ring kinds are judged at the recorded method and step, so they wait for those
    rows = [kit_row(row, kit) for row in rows]
    if method is None or (method, choices[method][0].step * 1e-12) != (kit.method, kit.steps.get("mc_ps", 0) * 1e-12):
        write_csv(path, kit.name, rows + kept)
        print(f"wrote {path}")
        print(f"{kit.name}: record the chosen method and steps, then run make steps again for the ring kinds")
        return 1
    try:
        ring_rows, chosen = rings()
    except RING_ERRORS as error:
        write_csv(path, kit.name, rows + kept)
        return failed(error)
    write_csv(path, kit.name, rows + kept + ring_rows)
    print(f"wrote {path}")
    mc, nldm = choices[method]
    print(f"{kit.name}: [steps] method = \"{method}\", mc_ps = {mc.step:g}, nldm_ps = {nldm.step:g} as recorded")
    return report_rings(kit, chosen)


def kit_row(row: tuple, kit) -> tuple:
    """A kit-wide row with its stage (the Monte Carlo rule's ring, none for NLDM) and the kit's reltol."""
    rule = row[0]
    stage = MC_STAGE if rule == "mc" else ""
    return (rule, stage, kit_reltol(kit), *row[1:])


def kit_reltol(kit) -> float:
    found = [word for word in kit.options.split() if word.lower().startswith("reltol=")]
    if len(found) != 1:
        raise StepError(f"{kit.name}: the options line names reltol {len(found)} times")
    return float(found[0].split("=", 1)[1])


def report_rings(kit, chosen: dict) -> int:
    failed = sorted(stage for stage, value in chosen.items() if value is None)
    for stage in failed:
        print(f"FAIL {kit.name} {stage}: no reltol candidate passes both the step rule and the lap rule",
              file=sys.stderr)
    found = ", ".join(f"{stage} = {value:g}" for stage, value in chosen.items() if value is not None)
    if found:
        print(f"{kit.name}: record in [steps] ring_reltol: {found}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
