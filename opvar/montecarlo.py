# Ring Monte Carlo

import argparse
import csv
import math
import re
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from opvar import bootstrap, kits, measure
from opvar.ring_measure import RingMeasure
from opvar.spice import cache as spice_cache
from opvar.spice import pool as spice_pool
from opvar.spice import render

POOL_LENGTH = 13
POOL_FIRST_SEED = 1001
DIRECT_FIRST_SEEDS = {7: 2001, 19: 3001, 59: 4001}
DIRECT_LENGTHS = (7, 19)
NOMINAL_LENGTHS = (7, 13, 19, 29, 59)
PROCESS_LENGTH = POOL_LENGTH
PROCESS_FIRST_SEED = 5001
PROCESS_SAMPLES = 20
EDGES = ("rise", "fall")
QUANTITIES = ("rise", "fall", "slew_in_rise", "slew_in_fall", "slew_out_rise", "slew_out_fall")
LAGS = (0, 1, 2)
RESULTS = Path(__file__).resolve().parents[1] / "results"

POOL_COLUMNS = ["seed", "position", "arc", "cell"] + [f"{name}_ps" for name in QUANTITIES] + ["lap_spread_ps", "key"]
DIRECT_COLUMNS = ["seed", "period_ps", "lap_spread_ps", "key"]
SUMMARY_COLUMNS = ["quantity", "cell", "arc", "edge", "lag", "value", "unit"]
DIRECT_SUMMARY_COLUMNS = ["quantity", "value", "unit", "key"]
NOMINAL_COLUMNS = ["length", "period_ps", "lap_spread_ps", "key"]
PROCESS_COLUMNS = ["seed", "period_ps", "shift", "lap_spread_ps", "key"]
PREDICTION_COLUMNS = ["length", "direct_pct", "direct_standard_error_pp", "predicted_pct",
                      "predicted_standard_error_pp", "independent_pct", "independent_standard_error_pp",
                      "difference_pp", "limit_pp", "passed"]
KEY_PATTERN = re.compile(r"[0-9a-f]{64}")


class MonteCarloError(Exception):
    pass


# Ring prediction limit

PREDICTION_LIMIT_PP = 0.25


class PredictionError(Exception):
    pass


def judge_prediction(direct_pct, predicted_pct, limit_pp=PREDICTION_LIMIT_PP):
    """Difference predicted minus direct in percentage points, and whether it is within the limit."""
    values = (direct_pct, predicted_pct, limit_pp)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise PredictionError(f"direct {direct_pct!r} %, predicted {predicted_pct!r} % or limit {limit_pp!r} pp "
                              "is not a finite number")
    difference = predicted_pct - direct_pct
    return difference, abs(difference) <= limit_pp


@dataclass(frozen=True)
class Arc:
    position: int              # ring stage index, 0 is the enable
    index: int                 # arc within its stage, 0 for the first cell
    cell: str


@dataclass
class PoolData:
    kit: str
    stage: str
    length: int
    seeds: list[int]
    keys: list[str]
    arcs: list[Arc]
    values: dict[str, np.ndarray]   # quantity -> (samples, arcs) in seconds
    spreads: np.ndarray | None = None   # (samples, arcs), widest lap difference of each arc (s)

    def __post_init__(self):
        shape = (len(self.seeds), len(self.arcs))
        self.spreads = held_spreads(self.spreads, shape, f"pool {self.stage}")

    def contributions(self):
        """Period contribution of every stage, (samples, positions)."""
        per_arc = self.values["rise"] + self.values["fall"]
        result = np.zeros((len(self.seeds), self.length))
        for column, arc in enumerate(self.arcs):
            result[:, arc.position] += per_arc[:, column]
        return result


@dataclass
class ArcSigma:
    cell: str
    index: int
    edge: str
    mean: float                # interior mean delay (s)
    sigma: float               # pooled interior residual sigma (s)

    @property
    def relative(self):
        return self.sigma / self.mean


@dataclass
class PoolStats:
    interior: list[int]
    sigmas: list[ArcSigma]
    stage_mean: np.ndarray     # mean period contribution by position (s)
    stage_cov: np.ndarray      # positions x positions (s^2)
    stage_lags: np.ndarray     # interior covariance at LAGS (s^2)
    arc_cov: np.ndarray        # arcs x arcs, rise plus fall of each arc (s^2)
    arc_lags: np.ndarray
    worst_position: int
    worst_offset: float        # stage mean minus interior mean (s)
    period_mean: float
    period_sigma: float

    @property
    def stage_interior_mean(self):
        return float(self.stage_mean[self.interior].mean())

    @property
    def stage_sigma(self):
        """Pooled interior sigma of a stage's period contribution (the lag 0 covariance)."""
        return math.sqrt(self.stage_lags[0])

    @property
    def covariance_ratio(self):
        """Period sigma over the root-sum-square of the stage sigmas."""
        return self.period_sigma / math.sqrt(np.trace(self.stage_cov))


@dataclass
class PoolResult:
    data: PoolData
    stats: PoolStats


@dataclass
class DirectResult:
    kit: str
    stage: str
    length: int
    seeds: list[int]
    keys: list[str]
    periods: np.ndarray        # seconds, one per sample
    nominal_period: float
    nominal_key: str
    spreads: np.ndarray | None = None   # widest lap difference of each sample (s)
    mean: float = field(init=False)
    sigma: float = field(init=False)
    standard_error: float = field(init=False)     # of the sigma over mean, by bootstrap over the samples

    def __post_init__(self):
        self.periods = np.asarray(self.periods, dtype=float)
        if len(self.periods) < 2:
            raise MonteCarloError(f"direct {self.stage} {self.length}: {len(self.periods)} samples, need at least 2")
        if not np.all(np.isfinite(self.periods)):
            raise MonteCarloError(f"direct {self.stage} {self.length}: non-finite period")
        if not np.all(self.periods > 0) or not 0 < self.nominal_period < math.inf:
            raise MonteCarloError(f"direct {self.stage} {self.length}: a period is not positive")
        self.spreads = held_spreads(self.spreads, self.periods.shape, f"direct {self.stage} {self.length}")
        self.mean = float(self.periods.mean())
        self.sigma = float(self.periods.std(ddof=1))
        self.standard_error = _standard_error(self.periods, bootstrap.relative_sigma,
                                              f"direct {self.stage} {self.length}")

    @property
    def relative(self):
        return self.sigma / self.mean


@dataclass
class NominalResult:
    kit: str
    stage: str
    periods: dict[int, float]      # ring length -> period without mismatch (s)
    keys: dict[int, str]
    spreads: dict[int, float] | None = None   # ring length -> widest lap difference (s)

    def __post_init__(self):
        spreads = self.spreads if self.spreads is not None else dict.fromkeys(self.periods, 0.0)
        if sorted(spreads) != sorted(self.periods):
            raise MonteCarloError(f"nominal {self.stage}: lap spreads for {sorted(spreads)}, periods for "
                                  f"{sorted(self.periods)}")
        lengths = sorted(spreads)
        held = held_spreads(np.array([spreads[length] for length in lengths]), (len(lengths),), f"nominal {self.stage}")
        self.spreads = dict(zip(lengths, (float(value) for value in held)))
        if sorted(self.periods) != sorted(self.keys) or not self.periods:
            raise MonteCarloError(f"nominal {self.stage}: lengths {sorted(self.periods)} with keys for {sorted(self.keys)}")
        for length, period in self.periods.items():
            if not isinstance(period, float) or not 0 < period < math.inf:
                raise MonteCarloError(f"nominal {self.stage} {length}: period {period!r} is not positive")


@dataclass
class ProcessResult:
    kit: str
    stage: str
    length: int
    seeds: list[int]
    keys: list[str]
    periods: np.ndarray        # seconds, one per chip
    nominal_period: float
    nominal_key: str
    spreads: np.ndarray | None = None   # widest lap difference of each chip (s)
    shifts: np.ndarray = field(init=False)
    d2d_sigma: float = field(init=False)
    d2d_standard_error: float = field(init=False)

    def __post_init__(self):
        self.periods = np.asarray(self.periods, dtype=float)
        if not 0 < self.nominal_period < math.inf:
            raise MonteCarloError(f"process {self.stage} {self.length}: nominal period {self.nominal_period!r} is not positive")
        if not np.all(np.isfinite(self.periods)) or not np.all(self.periods > 0):
            raise MonteCarloError(f"process {self.stage} {self.length}: a period is not positive and finite")
        self.spreads = held_spreads(self.spreads, self.periods.shape, f"process {self.stage} {self.length}")
        self.shifts = self.periods / self.nominal_period
        self.d2d_sigma = d2d_sigma(self.shifts)
        self.d2d_standard_error = _standard_error(self.shifts, bootstrap.sigma, f"process {self.stage} {self.length}")


@dataclass
class Prediction:
    length: int
    direct: float              # direct sigma over mean
    predicted: float           # sqrt of the sum of the ring covariance over the nominal period
    independent: float         # sqrt of its trace over the nominal period
    direct_error: float        # bootstrap standard errors of the three figures above
    predicted_error: float
    independent_error: float
    limit_pp: float = PREDICTION_LIMIT_PP
    difference_pp: float = field(init=False)
    passed: bool = field(init=False)

    def __post_init__(self):
        self.difference_pp, self.passed = judge_prediction(100 * self.direct, 100 * self.predicted, self.limit_pp)
        errors = (self.direct_error, self.predicted_error, self.independent_error)
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and 0 <= value < math.inf
                   for value in errors):
            raise PredictionError(f"N = {self.length}: standard errors {errors} are not finite and non-negative")


@dataclass
class StageResults:
    pool: PoolResult
    direct: list[DirectResult]
    nominal: NominalResult
    process: ProcessResult
    predictions: list[Prediction] = field(init=False)

    def __post_init__(self):
        self.predictions = predictions(self.pool, self.direct)


def held_spreads(spreads, shape, what, limit=measure.LAP_TOLERANCE):
    """Lap spreads of committed or fresh runs, zero where none are given, each within the lap limit."""
    values = np.zeros(shape) if spreads is None else np.asarray(spreads, dtype=float)
    if values.shape != tuple(shape):
        raise MonteCarloError(f"{what}: lap spreads of shape {values.shape}, expected {tuple(shape)}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MonteCarloError(f"{what}: a lap spread is negative or not finite")
    over = np.argwhere(values > limit + 5e-18)
    if len(over):
        worst = float(values.max())
        raise MonteCarloError(f"{what}: {len(over)} lap spreads over {limit * 1e12:.2f} ps, the widest "
                              f"{worst * 1e12:.5f} ps, so those runs had not settled")
    return values


# Statistics

def interior_positions(length):
    """Stages 3 to N - 2: the third after the enable up to the second before it."""
    if length < 5:
        raise MonteCarloError(f"ring of {length} stages has no interior")
    return list(range(3, length - 1))


def residuals(values):
    values = np.asarray(values, dtype=float)
    return values - values.mean(axis=0)


def pooled_sigma(values, columns):
    """Mean and pooled standard deviation (ddof=1 in every column) of the given columns."""
    values = np.asarray(values, dtype=float)
    if values.shape[0] < 2:
        raise MonteCarloError(f"{values.shape[0]} samples, need at least 2")
    if len(columns) == 0:
        raise MonteCarloError("no columns to pool")
    chosen = values[:, list(columns)]
    if not np.all(np.isfinite(chosen)):
        raise MonteCarloError("non-finite value in pooled columns")
    variance = chosen.var(axis=0, ddof=1).mean()
    return float(chosen.mean()), float(math.sqrt(variance))


def covariance(values):
    """Column-by-column covariance with ddof=1."""
    values = np.asarray(values, dtype=float)
    if values.shape[0] < 2:
        raise MonteCarloError(f"{values.shape[0]} samples, need at least 2")
    return np.atleast_2d(np.cov(values, rowvar=False, ddof=1))


def lag_covariances(cov, members, lags=LAGS):
    """Mean of cov[i, i + lag] over pairs whose both ends are members, for one matrix or a stack of them."""
    cov = np.asarray(cov, dtype=float)
    chosen = set(members)
    result = []
    for lag in lags:
        pairs = [(i, i + lag) for i in sorted(chosen) if i + lag in chosen]
        if not pairs:
            raise MonteCarloError(f"no member pairs at lag {lag}")
        result.append(np.mean([cov[..., i, j] for i, j in pairs], axis=0))
    return np.stack(result, axis=-1)


def worst_position(means, interior):
    """Position whose mean lies furthest from the interior mean, with its offset."""
    means = np.asarray(means, dtype=float)
    offsets = means - means[list(interior)].mean()
    position = int(np.argmax(np.abs(offsets)))
    return position, float(offsets[position])


def summarise(data):
    interior = interior_positions(data.length)

    # Pool arc sigmas over interior positions
    sigmas = []
    arc_count = max(arc.index for arc in data.arcs) + 1
    for index in range(arc_count):
        columns = [c for c, arc in enumerate(data.arcs) if arc.index == index and arc.position in interior]
        cells = {data.arcs[c].cell for c in columns}
        if len(cells) != 1:
            raise MonteCarloError(f"interior arc {index} spans cells {sorted(cells)}")
        cell = cells.pop()
        for edge in EDGES:
            mean, sigma = pooled_sigma(data.values[edge], columns)
            sigmas.append(ArcSigma(cell, index, edge, mean, sigma))

    # Stage covariance by position and by lag
    contributions = data.contributions()
    stage_mean = contributions.mean(axis=0)
    stage_cov = covariance(contributions)
    stage_lags = lag_covariances(stage_cov, interior)

    # Arc covariance for chains counted in cell arcs
    per_arc = data.values["rise"] + data.values["fall"]
    arc_cov = covariance(per_arc)
    interior_arcs = [c for c, arc in enumerate(data.arcs) if arc.position in interior]
    arc_lags = lag_covariances(arc_cov, interior_arcs)

    position, offset = worst_position(stage_mean, interior)
    periods = contributions.sum(axis=1)
    return PoolStats(interior, sigmas, stage_mean, stage_cov, stage_lags, arc_cov, arc_lags,
                     position, offset, float(periods.mean()), float(periods.std(ddof=1)))


def d2d_sigma(shifts):
    """Die-to-die sigma: the standard deviation (ddof=1) of the chip shifts, each a period over the nominal period."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 1 or len(shifts) < 2:
        raise MonteCarloError(f"{shifts.size} chip shifts, need at least 2")
    if not np.all(np.isfinite(shifts)) or not np.all(shifts > 0):
        raise MonteCarloError("a chip shift is not positive and finite")
    return float(shifts.std(ddof=1))


def circular_offset(start, end, length):
    """Signed steps from ring position start to end, the short way round (-N/2, N/2]."""
    offset = (end - start) % length
    return offset - length if offset > length // 2 else offset


def ring_layout(pool_length, length):
    """Source of every entry of an N-stage ring covariance built from a pool ring.

    Each entry is an index into the pool covariance flattened, followed by the
    lag covariances and a zero. The enable block (ring positions 0, 1, 2 and
    N - 1) takes the pool's own entries at pool positions 0, 1, 2 and P - 1 for
    every pair inside it. Two interior stages take the interior average at
    their lag, zero beyond the last lag. A block stage and an interior stage
    within the last lag take the pool entry at the same signed offset from the
    block stage's pool position.
    """
    if pool_length < 7:
        raise MonteCarloError(f"pool ring of {pool_length} stages; a pool ring of at least 7 stages is needed")
    interior_positions(length)
    block = {0: 0, 1: 1, 2: 2, length - 1: pool_length - 1}
    reach = LAGS[-1]
    lag_start = pool_length * pool_length
    zero = lag_start + len(LAGS)

    layout = np.full((length, length), zero, dtype=int)
    for i in range(length):
        for j in range(length):
            offset = circular_offset(i, j, length)
            if i in block and j in block:
                layout[i, j] = block[i] * pool_length + block[j]
            elif abs(offset) > reach:
                continue
            elif i in block:
                layout[i, j] = block[i] * pool_length + (block[i] + offset) % pool_length
            elif j in block:
                layout[i, j] = ((block[j] - offset) % pool_length) * pool_length + block[j]
            else:
                layout[i, j] = lag_start + abs(offset)
    return layout


def _sources(stage_cov, stage_lags):
    """Pool covariance entries, lag covariances and a zero, in the order of ring_layout, for one pool or a stack."""
    cov = np.asarray(stage_cov, dtype=float)
    lags = np.asarray(stage_lags, dtype=float)
    flat = cov.reshape(cov.shape[:-2] + (-1,))
    return np.concatenate([flat, lags, np.zeros(cov.shape[:-2] + (1,))], axis=-1)


def ring_covariance(stage_cov, stage_lags, length):
    """Covariance of the stage period contributions of an N-stage ring, built from a pool ring (see ring_layout)."""
    cov = np.asarray(stage_cov, dtype=float)
    lags = np.asarray(stage_lags, dtype=float)
    if cov.ndim != 2 or cov.shape[0] != cov.shape[1] or cov.shape[0] < 7:
        raise MonteCarloError(f"pool covariance of shape {cov.shape}; a pool ring of at least 7 stages is needed")
    if lags.shape != (len(LAGS),):
        raise MonteCarloError(f"{lags.size} lag covariances, expected {len(LAGS)}")
    if not np.all(np.isfinite(cov)) or not np.all(np.isfinite(lags)):
        raise MonteCarloError("non-finite pool covariance")
    return _sources(cov, lags)[ring_layout(cov.shape[0], length)]


def predict(stats, length, nominal_period):
    """Sigma over mean of an N-stage ring from the pool, with covariance and with independent stages."""
    if stats.stage_cov.shape != (POOL_LENGTH, POOL_LENGTH):
        raise MonteCarloError(f"the prediction needs the {POOL_LENGTH}-stage pool, not a pool of shape {stats.stage_cov.shape}")
    if not 0 < nominal_period < math.inf:
        raise MonteCarloError(f"nominal period of the {length}-stage ring is {nominal_period!r}")
    matrix = ring_covariance(stats.stage_cov, stats.stage_lags, length)
    total, trace = float(matrix.sum()), float(np.trace(matrix))
    if not (0 < total < math.inf and 0 < trace < math.inf):
        raise MonteCarloError(f"{length}-stage ring covariance sums to {total} with trace {trace}; both must be positive")
    return math.sqrt(total) / nominal_period, math.sqrt(trace) / nominal_period


def resampled_predictions(stacks, interior, lengths, nominal_periods):
    """Predictions with covariance and with independent stages from a stack of resampled pools.

    `stacks` holds stage period contributions, (resamples, samples, positions).
    Each resample gets its own stage covariance and interior lag covariances,
    and the ring sums follow ring_layout. Both results are (resamples, lengths).
    """
    stacks = np.asarray(stacks, dtype=float)
    if stacks.ndim != 3 or stacks.shape[1] < 2:
        raise MonteCarloError(f"resampled pools of shape {stacks.shape}; need (resamples, samples, positions)")
    if len(lengths) != len(nominal_periods):
        raise MonteCarloError(f"{len(lengths)} ring lengths with {len(nominal_periods)} nominal periods")

    # Find the stage covariance and lag covariances of every resample
    centred = stacks - stacks.mean(axis=1, keepdims=True)
    covs = np.einsum("rsi,rsj->rij", centred, centred) / (stacks.shape[1] - 1)
    sources = _sources(covs, lag_covariances(covs, interior))

    # Sum each ring covariance and its trace through the layout
    predicted, independent = [], []
    for length, nominal_period in zip(lengths, nominal_periods):
        if not 0 < nominal_period < math.inf:
            raise MonteCarloError(f"nominal period of the {length}-stage ring is {nominal_period!r}")
        layout = ring_layout(stacks.shape[2], length)
        every = np.bincount(layout.ravel(), minlength=sources.shape[-1])
        diagonal = np.bincount(np.diag(layout), minlength=sources.shape[-1])
        predicted.append(np.sqrt(sources @ every) / nominal_period)
        independent.append(np.sqrt(sources @ diagonal) / nominal_period)
    return np.stack(predicted, axis=-1), np.stack(independent, axis=-1)


def predictions(pool_result, direct_results):
    """Prediction against direct Monte Carlo at every direct length, with bootstrap standard errors."""
    lengths = [item.length for item in direct_results]
    nominal_periods = [item.nominal_period for item in direct_results]
    interior = pool_result.stats.interior

    # Resample the pool samples once for every length, with and without covariance
    def statistic(stacks):
        return np.hstack(resampled_predictions(stacks, interior, lengths, nominal_periods))

    errors = _standard_error(pool_result.data.contributions(), statistic,
                             f"prediction {pool_result.data.stage}") if lengths else []
    result = []
    for number, direct_result in enumerate(direct_results):
        predicted, independent = predict(pool_result.stats, direct_result.length, direct_result.nominal_period)
        result.append(Prediction(direct_result.length, direct_result.relative, predicted, independent,
                                 direct_result.standard_error, float(errors[number]),
                                 float(errors[len(lengths) + number])))
    return result


def _standard_error(samples, statistic, what):
    try:
        return bootstrap.standard_error(samples, statistic)
    except bootstrap.BootstrapError as error:
        raise MonteCarloError(f"{what}: no bootstrap standard error, {error}") from None


def consistency(results):
    """The nominal periods that the direct and process summaries store must be the nominal file's."""
    problems = []
    nominal = results.nominal
    pairs = [(f"direct {r.length}-stage summary", r.length, r.nominal_period, r.nominal_key) for r in results.direct]
    process = results.process
    pairs.append(("process summary", process.length, process.nominal_period, process.nominal_key))
    for what, length, period, key in pairs:
        if length not in nominal.periods:
            problems.append(f"{what}: no {length}-stage nominal period in the nominal results")
        elif (period, key) != (nominal.periods[length], nominal.keys[length]):
            problems.append(f"{what}: nominal period {period * 1e12:.5f} ps ({key}) differs from the nominal results' "
                            f"{nominal.periods[length] * 1e12:.5f} ps ({nominal.keys[length]})")
    return problems


# Measurement records

def fixed(seconds):
    """Round to 0.01 fs the way the CSV files store it, so statistics match after reading back."""
    return float(f"{seconds * 1e12:.5f}") * 1e-12


def _mean_of(values, what):
    if not isinstance(values, list) or not values:
        raise MonteCarloError(f"{what}: no measured values")
    result = float(np.mean(values))
    if not math.isfinite(result):
        raise MonteCarloError(f"{what}: non-finite value")
    return result


def pool_data(kit_name, stage_name, decks, records, keys):
    """Collect per-arc means over the measured periods of every sample."""
    if not (len(decks) == len(records) == len(keys)):
        raise MonteCarloError("decks, records and keys differ in count")
    if len(decks) < 2:
        raise MonteCarloError(f"{len(decks)} samples, need at least 2")

    # Take the arc layout from the first deck
    layout = decks[0].meta["arcs"]
    length = int(decks[0].meta["length"])
    arcs = []
    for item in layout:
        index = sum(1 for arc in arcs if arc.position == item["position"])
        arcs.append(Arc(int(item["position"]), index, item["cell"]))
    if sorted({arc.position for arc in arcs}) != list(range(length)):
        raise MonteCarloError(f"deck arcs do not cover positions 0 to {length - 1}")

    values = {name: np.zeros((len(decks), len(arcs))) for name in QUANTITIES}
    spreads = np.zeros((len(decks), len(arcs)))
    seeds = []
    for row, (deck, record) in enumerate(zip(decks, records)):
        if deck.meta["arcs"] != layout:
            raise MonteCarloError(f"{deck.name}: arc layout differs from {decks[0].name}")
        measured = record.get("arcs") if isinstance(record, dict) else None
        if not isinstance(measured, list) or len(measured) != len(layout):
            raise MonteCarloError(f"{deck.name}: measured {0 if measured is None else len(measured)} arcs, deck has {len(layout)}")
        for column, (expected, arc) in enumerate(zip(layout, measured)):
            for name in ("cell", "from", "to", "position"):
                if arc.get(name) != expected[name]:
                    raise MonteCarloError(f"{deck.name}: arc {column} {name} is {arc.get(name)!r}, deck has {expected[name]!r}")
            for name in QUANTITIES:
                values[name][row, column] = fixed(_mean_of(arc.get(name), f"{deck.name} arc {column} {name}"))
            spreads[row, column] = fixed(_spread_of(arc, f"{deck.name} arc {column}"))
        seeds.append(int(deck.meta["seed"]))
    return PoolData(kit_name, stage_name, length, seeds, list(keys), arcs, values, spreads)


def _spread_of(arc, what):
    """Widest difference between the laps of one arc's rise and fall delays."""
    try:
        return measure.laps(what, [arc], math.inf)
    except measure.MeasureError as error:
        raise MonteCarloError(str(error)) from None


# CSV files

def banner(kit_name, stage_name):
    return f"# generated by make mc (python -m opvar.montecarlo --kit {kit_name} --stage {stage_name}); do not edit\n"


def _ps(seconds):
    return f"{seconds * 1e12:.5f}"


def write_pool(data, path, header):
    rows = ([seed, arc.position, arc.index, arc.cell]
            + [_ps(data.values[name][row, column]) for name in QUANTITIES]
            + [_ps(data.spreads[row, column]), data.keys[row]]
            for row, seed in enumerate(data.seeds)
            for column, arc in enumerate(data.arcs))
    _write_rows(path, header, POOL_COLUMNS, rows)


def write_pool_summary(data, stats, path, header):
    rows = [["samples", "", "", "", "", len(data.seeds), "count"],
            ["interior_first", "", "", "", "", stats.interior[0], "position"],
            ["interior_last", "", "", "", "", stats.interior[-1], "position"]]
    for item in stats.sigmas:
        rows.append(["mean", item.cell, item.index, item.edge, "", _ps(item.mean), "ps"])
        rows.append(["sigma", item.cell, item.index, item.edge, "", _ps(item.sigma), "ps"])
        rows.append(["sigma_over_mean", item.cell, item.index, item.edge, "", f"{100 * item.relative:.4f}", "%"])
    rows.append(["stage_mean", "", "", "", "", _ps(stats.stage_interior_mean), "ps"])
    rows.append(["stage_sigma", "", "", "", "", _ps(stats.stage_sigma), "ps"])
    rows.append(["stage_sigma_over_mean", "", "", "", "", f"{100 * stats.stage_sigma / stats.stage_interior_mean:.4f}", "%"])
    for lag, value in zip(LAGS, stats.stage_lags):
        rows.append(["stage_covariance", "", "", "", lag, f"{value * 1e24:.6f}", "ps2"])
    for lag, value in zip(LAGS, stats.arc_lags):
        rows.append(["arc_covariance", "", "", "", lag, f"{value * 1e24:.6f}", "ps2"])
    rows.append(["worst_position", "", "", "", "", stats.worst_position, "position"])
    rows.append(["worst_offset", "", "", "", "", _ps(stats.worst_offset), "ps"])
    rows.append(["period_mean", "", "", "", "", _ps(stats.period_mean), "ps"])
    rows.append(["period_sigma", "", "", "", "", _ps(stats.period_sigma), "ps"])
    rows.append(["period_sigma_over_rss", "", "", "", "", f"{stats.covariance_ratio:.4f}", "ratio"])
    _write_rows(path, header, SUMMARY_COLUMNS, rows)


def write_direct(result, path, summary_path, header):
    rows = [[seed, _ps(period), _ps(spread), key]
            for seed, period, spread, key in zip(result.seeds, result.periods, result.spreads, result.keys)]
    _write_rows(path, header, DIRECT_COLUMNS, rows)
    summary = [["samples", len(result.seeds), "count", ""],
               ["period_mean", _ps(result.mean), "ps", ""],
               ["period_sigma", _ps(result.sigma), "ps", ""],
               ["sigma_over_mean", f"{100 * result.relative:.4f}", "%", ""],
               ["sigma_over_mean_standard_error", f"{100 * result.standard_error:.4f}", "pp", ""],
               ["nominal_period", _ps(result.nominal_period), "ps", result.nominal_key]]
    _write_rows(summary_path, header, DIRECT_SUMMARY_COLUMNS, summary)


def write_nominal(result, path, header):
    rows = [[length, _ps(result.periods[length]), _ps(result.spreads[length]), result.keys[length]]
            for length in sorted(result.periods)]
    _write_rows(path, header, NOMINAL_COLUMNS, rows)


def write_process(result, path, summary_path, header):
    rows = [[seed, _ps(period), f"{shift:.9f}", _ps(spread), key]
            for seed, period, shift, spread, key in zip(result.seeds, result.periods, result.shifts, result.spreads,
                                                        result.keys)]
    _write_rows(path, header, PROCESS_COLUMNS, rows)
    summary = [["samples", len(result.seeds), "count", ""],
               ["ring_length", result.length, "stages", ""],
               ["nominal_period", _ps(result.nominal_period), "ps", result.nominal_key],
               ["period_mean", _ps(float(result.periods.mean())), "ps", ""],
               ["shift_mean", f"{float(result.shifts.mean()):.9f}", "ratio", ""],
               ["d2d_sigma", f"{100 * result.d2d_sigma:.5f}", "%", ""],
               ["d2d_sigma_standard_error", f"{100 * result.d2d_standard_error:.5f}", "pp", ""]]
    _write_rows(summary_path, header, DIRECT_SUMMARY_COLUMNS, summary)


def write_prediction(items, path, header):
    rows = [[item.length, f"{100 * item.direct:.4f}", f"{100 * item.direct_error:.4f}",
             f"{100 * item.predicted:.4f}", f"{100 * item.predicted_error:.4f}",
             f"{100 * item.independent:.4f}", f"{100 * item.independent_error:.4f}",
             f"{item.difference_pp:+.4f}", f"{item.limit_pp:.2f}", "yes" if item.passed else "no"]
            for item in items]
    _write_rows(path, header, PREDICTION_COLUMNS, rows)


def _write_rows(path, header, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(header)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def _read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no such file")
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("# generated by "):
            raise MonteCarloError(f"{path}: first line is not the generated-by comment")
        reader = csv.reader(handle)
        names = next(reader, None)
        if names != columns:
            raise MonteCarloError(f"{path}: columns {names}, expected {columns}")
        rows = []
        for number, row in enumerate(reader, start=3):
            if len(row) != len(columns):
                raise MonteCarloError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
            rows.append((number, row))
    if not rows:
        raise MonteCarloError(f"{path}: no rows")
    return rows


def _integer(text, where):
    try:
        return int(text)
    except ValueError:
        raise MonteCarloError(f"{where}: {text!r} is not an integer") from None


def _seconds(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MonteCarloError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MonteCarloError(f"{where}: {text!r} is not finite")
    return value * 1e-12


def _key(text, where):
    if not KEY_PATTERN.fullmatch(text):
        raise MonteCarloError(f"{where}: {text!r} is not a cache key")
    return text


def read_pool(path):
    """Read a pool CSV back into PoolData; every sample must hold every position and arc once."""
    path = Path(path)
    samples = {}
    cells = {}
    for number, row in _read_rows(path, POOL_COLUMNS):
        where = f"{path}:{number}"
        seed = _integer(row[0], where)
        position = _integer(row[1], where)
        index = _integer(row[2], where)
        cell = row[3]
        if position < 0 or index < 0 or not cell:
            raise MonteCarloError(f"{where}: bad position, arc or cell")
        measured = [_seconds(text, where) for text in row[4:4 + len(QUANTITIES) + 1]]
        key = _key(row[-1], where)
        if cells.setdefault((position, index), cell) != cell:
            raise MonteCarloError(f"{where}: position {position} arc {index} is {cell}, earlier {cells[(position, index)]}")
        sample = samples.setdefault(seed, {"key": key, "arcs": {}})
        if sample["key"] != key:
            raise MonteCarloError(f"{where}: seed {seed} has two cache keys")
        if (position, index) in sample["arcs"]:
            raise MonteCarloError(f"{where}: seed {seed} position {position} arc {index} repeated")
        sample["arcs"][(position, index)] = measured

    # Check that every sample holds the same complete layout
    layout = sorted(cells)
    length = max(position for position, _ in layout) + 1
    for position in range(length):
        indices = sorted(index for p, index in layout if p == position)
        if indices != list(range(len(indices))) or not indices:
            raise MonteCarloError(f"{path}: position {position} has arcs {indices}")
    for seed, sample in samples.items():
        missing = sorted(set(layout) - set(sample["arcs"]))
        if missing:
            raise MonteCarloError(f"{path}: seed {seed} lacks (position, arc) {missing}")

    seeds = list(samples)
    arcs = [Arc(position, index, cells[(position, index)]) for position, index in layout]
    values = {name: np.array([[samples[seed]["arcs"][(arc.position, arc.index)][q] for arc in arcs] for seed in seeds])
              for q, name in enumerate(QUANTITIES)}
    spreads = np.array([[samples[seed]["arcs"][(arc.position, arc.index)][-1] for arc in arcs] for seed in seeds])
    stage = path.stem[len("pool_"):] if path.stem.startswith("pool_") else path.stem
    return PoolData(path.parent.name, stage, length, seeds, [samples[seed]["key"] for seed in seeds], arcs, values,
                    spreads)


def _seeded_rows(path, columns, checked=()):
    """Seeds, keys, periods and lap spreads of a file with one sample a row.

    The seed comes first, the period second, the lap spread before the key and
    the key last. The columns named in `checked` must hold numbers too.
    """
    seeds, keys, periods, spreads = [], [], [], []
    for number, row in _read_rows(path, columns):
        where = f"{path}:{number}"
        seed = _integer(row[0], where)
        if seed in seeds:
            raise MonteCarloError(f"{where}: seed {seed} repeated")
        seeds.append(seed)
        periods.append(_seconds(row[1], where))
        for column in checked:
            _seconds(row[column], where)
        spreads.append(_seconds(row[-2], where))
        keys.append(_key(row[-1], where))
    return seeds, keys, periods, spreads


def read_direct(path, summary_path):
    """Read a direct ring CSV and its summary back into a DirectResult."""
    path = Path(path)
    seeds, keys, periods, spreads = _seeded_rows(path, DIRECT_COLUMNS)
    _standard_error_row(summary_path, "sigma_over_mean_standard_error")
    nominal = [row for _, row in _read_rows(summary_path, DIRECT_SUMMARY_COLUMNS) if row[0] == "nominal_period"]
    if len(nominal) != 1:
        raise MonteCarloError(f"{summary_path}: {len(nominal)} nominal_period rows")
    nominal_period = _seconds(nominal[0][1], summary_path)
    nominal_key = _key(nominal[0][3], summary_path)
    match = re.fullmatch(r"direct_(.+)_(\d+)", path.stem)
    if not match:
        raise MonteCarloError(f"{path}: name is not direct_<stage>_<length>.csv")
    return DirectResult(path.parent.name, match.group(1), int(match.group(2)), seeds, keys,
                        np.array(periods), nominal_period, nominal_key, np.array(spreads))


def _summary_row(summary_path, quantity):
    rows = [row for _, row in _read_rows(summary_path, DIRECT_SUMMARY_COLUMNS) if row[0] == quantity]
    if len(rows) != 1:
        raise MonteCarloError(f"{summary_path}: {len(rows)} {quantity} rows, expected one")
    return rows[0]


def _standard_error_text(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MonteCarloError(f"{where}: standard error {text!r} is not a number") from None
    if not 0 <= value < math.inf:
        raise MonteCarloError(f"{where}: standard error {text!r} is not finite and non-negative")
    return value


def _standard_error_row(summary_path, quantity):
    """Standard error in percentage points from its summary row."""
    row = _summary_row(summary_path, quantity)
    if row[2] != "pp":
        raise MonteCarloError(f"{summary_path}: {quantity} in {row[2]!r}, expected pp")
    return _standard_error_text(row[1], f"{summary_path} {quantity}")


def read_nominal(path):
    """Read a nominal period file back into a NominalResult."""
    path = Path(path)
    periods, keys, spreads = {}, {}, {}
    for number, row in _read_rows(path, NOMINAL_COLUMNS):
        where = f"{path}:{number}"
        length = _integer(row[0], where)
        if length in periods:
            raise MonteCarloError(f"{where}: length {length} repeated")
        periods[length] = _seconds(row[1], where)
        spreads[length] = _seconds(row[2], where)
        keys[length] = _key(row[3], where)
    match = re.fullmatch(r"nominal_(.+)", path.stem)
    if not match:
        raise MonteCarloError(f"{path}: name is not nominal_<stage>.csv")
    return NominalResult(path.parent.name, match.group(1), periods, keys, spreads)


def read_process(path, summary_path):
    """Read a process sample file and its summary back into a ProcessResult."""
    path = Path(path)
    seeds, keys, periods, spreads = _seeded_rows(path, PROCESS_COLUMNS, checked=(2,))
    nominal = _summary_row(summary_path, "nominal_period")
    _standard_error_row(summary_path, "d2d_sigma_standard_error")
    length = _integer(_summary_row(summary_path, "ring_length")[1], summary_path)
    match = re.fullmatch(r"process_(.+)", path.stem)
    if not match:
        raise MonteCarloError(f"{path}: name is not process_<stage>.csv")
    return ProcessResult(path.parent.name, match.group(1), length, seeds, keys, np.array(periods),
                         _seconds(nominal[1], summary_path), _key(nominal[3], summary_path), np.array(spreads))


def read_prediction(path):
    """Rows of a prediction file, with numbers and a yes or no verdict."""
    path = Path(path)
    rows = []
    for number, row in _read_rows(path, PREDICTION_COLUMNS):
        where = f"{path}:{number}"
        fields = dict(zip(PREDICTION_COLUMNS, row))
        values = {"length": _integer(fields["length"], where)}
        for name in PREDICTION_COLUMNS[1:-1]:
            if name.endswith("_standard_error_pp"):
                values[name] = _standard_error_text(fields[name], f"{where}: {name}")
                continue
            try:
                values[name] = float(fields[name])
            except ValueError:
                raise MonteCarloError(f"{where}: {name} {fields[name]!r} is not a number") from None
            if not math.isfinite(values[name]):
                raise MonteCarloError(f"{where}: {name} {fields[name]!r} is not finite")
        if fields["passed"] not in ("yes", "no"):
            raise MonteCarloError(f"{where}: passed is {fields['passed']!r}, not yes or no")
        values["passed"] = fields["passed"] == "yes"
        if any(item["length"] == values["length"] for item in rows):
            raise MonteCarloError(f"{where}: length {values['length']} repeated")
        rows.append(values)
    return rows


def read_results(folder, stage, lengths=DIRECT_LENGTHS):
    """Every committed file of one kit and stage, with the statistics and predictions recomputed."""
    folder = Path(folder)
    data = read_pool(folder / f"pool_{stage}.csv")
    if data.length != POOL_LENGTH:
        raise MonteCarloError(f"{folder / f'pool_{stage}.csv'}: positions 0 to {data.length - 1}, "
                              f"but the pool ring has {POOL_LENGTH} stages")
    pool_result = PoolResult(data, summarise(data))
    direct_results = [read_direct(folder / f"direct_{stage}_{length}.csv", folder / f"direct_{stage}_{length}_summary.csv")
                      for length in lengths]
    nominal_result = read_nominal(folder / f"nominal_{stage}.csv")
    process_result = read_process(folder / f"process_{stage}.csv", folder / f"process_{stage}_summary.csv")
    if process_result.length != PROCESS_LENGTH:
        raise MonteCarloError(f"{folder / f'process_{stage}_summary.csv'}: ring_length {process_result.length}, "
                              f"the process samples are {PROCESS_LENGTH}-stage rings")
    return StageResults(pool_result, direct_results, nominal_result, process_result)


# Ngspice runs

def _load(kit):
    return kits.load_kit(kit) if isinstance(kit, (str, Path)) else kit


def lap_spreads(decks, records):
    """Widest spread of any arc delay between the measured laps of every run, in deck order."""
    if len(decks) != len(records):
        raise MonteCarloError(f"{len(records)} results for {len(decks)} decks")
    spreads = []
    for deck, record in zip(decks, records):
        arcs = record.get("arcs") if isinstance(record, dict) else None
        if not isinstance(arcs, list) or not arcs or not all(isinstance(arc, dict) for arc in arcs):
            raise MonteCarloError(f"{deck.name}: the measurement holds no arcs")
        try:
            spreads.append(measure.laps(deck.name, arcs, math.inf))
        except measure.MeasureError as error:
            raise MonteCarloError(str(error)) from None
    return spreads


def check_laps(decks, records, label, limit=measure.LAP_TOLERANCE):
    """Fail, naming every run, when an arc differs between laps by more than the limit."""
    misses = [(deck.name, spread) for deck, spread in zip(decks, lap_spreads(decks, records)) if not spread <= limit]
    if misses:
        named = ", ".join(f"{name} {spread * 1e12:.4f} ps" for name, spread in misses[:10])
        more = f" and {len(misses) - 10} more" if len(misses) > 10 else ""
        raise MonteCarloError(
            f"{label}: {len(misses)} of {len(decks)} runs have an arc whose laps differ by more than "
            f"{limit * 1e12:.2f} ps, so they have not settled: {named}{more}")


def _run(kit, decks, workers, cache, label):
    ring_measure = RingMeasure(kit)
    records = spice_pool.run(decks, ring_measure, workers=workers, cache=cache, label=label, kit=kit)
    if len(records) != len(decks):
        raise MonteCarloError(f"{label}: {len(records)} results for {len(decks)} decks")
    check_laps(decks, records, label)
    return records, [spice_pool.deck_key(deck, kit, ring_measure) for deck in decks]


def _spreads(decks, records):
    return [fixed(spread) for spread in lap_spreads(decks, records)]


def _stage_name(stage):
    return stage if isinstance(stage, str) else stage.name


def direct_seeds(length, samples=100, first_seed=None):
    if first_seed is None:
        if length not in DIRECT_FIRST_SEEDS:
            raise MonteCarloError(f"no seed range for a {length}-stage direct ring; pass first_seed")
        first_seed = DIRECT_FIRST_SEEDS[length]
    return list(range(first_seed, first_seed + samples))


def pool_decks(kit, stage, samples=100, first_seed=POOL_FIRST_SEED):
    return [render.ring_deck(kit, stage, POOL_LENGTH, "mismatch", seed=seed)
            for seed in range(first_seed, first_seed + samples)]


def direct_decks(kit, stage, length, seeds):
    """Mismatch decks of the direct ring, and its nominal deck last."""
    decks = [render.ring_deck(kit, stage, length, "mismatch", seed=seed) for seed in seeds]
    return decks + [render.ring_deck(kit, stage, length, "nominal")]


def nominal_decks(kit, stage, lengths=NOMINAL_LENGTHS):
    return [render.ring_deck(kit, stage, length, "nominal") for length in lengths]


def process_decks(kit, stage, seeds):
    """Decks of the global section (mismatch off), and the nominal deck of the same ring last."""
    try:
        decks = [render.ring_deck(kit, stage, PROCESS_LENGTH, "global", seed=seed) for seed in seeds]
    except kits.KitError as error:
        raise MonteCarloError(f"{kit.name} {_stage_name(stage)}: the process samples cannot be rendered, "
                              f"so no chip shifts or D2D sigma can be measured: {error}") from error
    return decks + [render.ring_deck(kit, stage, PROCESS_LENGTH, "nominal")]


def pool(kit, stage, samples=100, first_seed=POOL_FIRST_SEED, workers=None, cache=None, decks=None):
    kit = _load(kit)
    stage = _stage_name(stage)
    decks = decks or pool_decks(kit, stage, samples, first_seed)
    if [deck.meta["seed"] for deck in decks] != list(range(first_seed, first_seed + samples)):
        raise MonteCarloError(f"pool {stage}: decks are not seeds {first_seed} to {first_seed + samples - 1}")
    records, keys = _run(kit, decks, workers, cache, f"{kit.name} pool {stage}")
    data = pool_data(kit.name, stage, decks, records, keys)
    return PoolResult(data, summarise(data))


def direct(kit, stage, length=7, samples=100, first_seed=None, workers=None, cache=None, decks=None):
    kit = _load(kit)
    stage = _stage_name(stage)
    seeds = direct_seeds(length, samples, first_seed)

    # Run the nominal ring with the samples
    decks = decks or direct_decks(kit, stage, length, seeds)
    if [deck.meta["seed"] for deck in decks] != seeds + [None]:
        raise MonteCarloError(f"direct {stage} {length}: decks are not seeds {seeds[0]} to {seeds[-1]} and the nominal run")
    records, keys = _run(kit, decks, workers, cache, f"{kit.name} direct {stage} {length}")

    periods = [fixed(_period(deck, record)) for deck, record in zip(decks, records)]
    return DirectResult(kit.name, stage, length, seeds, keys[:-1], np.array(periods[:-1]), periods[-1], keys[-1],
                        np.array(_spreads(decks, records)[:-1]))


def nominal(kit, stage, lengths=NOMINAL_LENGTHS, workers=None, cache=None, decks=None):
    """Period of every ring length without mismatch."""
    kit = _load(kit)
    stage = _stage_name(stage)
    lengths = sorted(lengths)
    if len(set(lengths)) != len(lengths):
        raise MonteCarloError(f"nominal lengths {lengths} repeat")

    # Start the longest ring first, so that it does not run alone at the end
    order = lengths[::-1]
    decks = sorted(decks, key=lambda deck: -deck.meta["length"]) if decks else nominal_decks(kit, stage, order)
    if [deck.meta["length"] for deck in decks] != order:
        raise MonteCarloError(f"nominal {stage}: decks are not the rings of {lengths} stages")
    records, keys = _run(kit, decks, workers, cache, f"{kit.name} nominal {stage}")
    periods = {length: fixed(_period(deck, record)) for length, deck, record in zip(order, decks, records)}
    found = dict(zip(order, keys))
    spreads = dict(zip(order, _spreads(decks, records)))
    return NominalResult(kit.name, stage, {length: periods[length] for length in lengths},
                         {length: found[length] for length in lengths}, {length: spreads[length] for length in lengths})


def process(kit, stage, samples=PROCESS_SAMPLES, first_seed=PROCESS_FIRST_SEED, workers=None, cache=None,
            decks=None):
    """Chips of the 13-stage ring from the kit's global statistical section, the same seeds for every stage."""
    kit = _load(kit)
    stage = _stage_name(stage)
    seeds = list(range(first_seed, first_seed + samples))
    decks = decks or process_decks(kit, stage, seeds)
    if [deck.meta["seed"] for deck in decks] != seeds + [None]:
        raise MonteCarloError(f"process {stage}: decks are not seeds {seeds[0]} to {seeds[-1]} and the nominal run")
    records, keys = _run(kit, decks, workers, cache, f"{kit.name} process {stage}")
    periods = [fixed(_period(deck, record)) for deck, record in zip(decks, records)]
    return ProcessResult(kit.name, stage, PROCESS_LENGTH, seeds, keys[:-1], np.array(periods[:-1]),
                         periods[-1], keys[-1], np.array(_spreads(decks, records)[:-1]))


def simulate(kit, stage, lengths=DIRECT_LENGTHS, samples=100, workers=None, cache=None, plan=None):
    """Pool, direct rings, nominal rings and process samples of one stage, from the planned decks when given."""
    def group(*files):
        return [deck for file, _, deck in plan if file in files] if plan else None

    pool_result = pool(kit, stage, samples=samples, workers=workers, cache=cache, decks=group(f"pool_{stage}.csv"))
    direct_results = [direct(kit, stage, length, samples=samples, workers=workers, cache=cache,
                             decks=group(f"direct_{stage}_{length}.csv", f"direct_{stage}_{length}_summary.csv"))
                      for length in lengths]
    nominal_result = nominal(kit, stage, workers=workers, cache=cache, decks=group(f"nominal_{stage}.csv"))
    process_result = process(kit, stage, workers=workers, cache=cache,
                             decks=group(f"process_{stage}.csv", f"process_{stage}_summary.csv"))
    return StageResults(pool_result, direct_results, nominal_result, process_result)


def planned_decks(kit, stage, lengths=DIRECT_LENGTHS, samples=100):
    """Every deck of one stage, with the results file and item that store its cache key."""
    plan = [(f"pool_{stage}.csv", f"seed {deck.meta['seed']}", deck) for deck in pool_decks(kit, stage, samples)]
    for length in lengths:
        decks = direct_decks(kit, stage, length, direct_seeds(length, samples))
        plan += [(f"direct_{stage}_{length}.csv", f"seed {deck.meta['seed']}", deck) for deck in decks[:-1]]
        plan.append((f"direct_{stage}_{length}_summary.csv", "nominal_period", decks[-1]))
    plan += [(f"nominal_{stage}.csv", f"length {length}", deck)
             for length, deck in zip(NOMINAL_LENGTHS, nominal_decks(kit, stage, NOMINAL_LENGTHS))]
    decks = process_decks(kit, stage, range(PROCESS_FIRST_SEED, PROCESS_FIRST_SEED + PROCESS_SAMPLES))
    plan += [(f"process_{stage}.csv", f"seed {deck.meta['seed']}", deck) for deck in decks[:-1]]
    plan.append((f"process_{stage}_summary.csv", "nominal_period", decks[-1]))
    return plan


def committed_keys(results):
    """Cache keys that the results files store, by file and item, as planned_decks names them."""
    stage = results.pool.data.stage
    keys = {(f"pool_{stage}.csv", f"seed {seed}"): key for seed, key in zip(results.pool.data.seeds, results.pool.data.keys)}
    for result in results.direct:
        keys.update({(f"direct_{stage}_{result.length}.csv", f"seed {seed}"): key
                     for seed, key in zip(result.seeds, result.keys)})
        keys[(f"direct_{stage}_{result.length}_summary.csv", "nominal_period")] = result.nominal_key
    keys.update({(f"nominal_{stage}.csv", f"length {length}"): key for length, key in results.nominal.keys.items()})
    keys.update({(f"process_{stage}.csv", f"seed {seed}"): key
                 for seed, key in zip(results.process.seeds, results.process.keys)})
    keys[(f"process_{stage}_summary.csv", "nominal_period")] = results.process.nominal_key
    return keys


def key_differences(kit, plan, results):
    """Rendered deck keys against the committed ones."""
    ring_measure = RingMeasure(kit)
    planned = {(file, item): spice_pool.deck_key(deck, kit, ring_measure) for file, item, deck in plan}
    committed = committed_keys(results)
    differences = []
    for (file, item), key in planned.items():
        if (file, item) not in committed:
            differences.append(f"{file} {item}: rendered deck {key} has no committed row")
        elif committed[(file, item)] != key:
            differences.append(f"{file} {item}: committed key {committed[(file, item)]}, rendered deck {key}")
    equal = len(planned) - len(differences)
    differences += [f"{file} {item}: committed row {key} has no deck in the plan"
                    for (file, item), key in committed.items() if (file, item) not in planned]
    return differences, len(planned), equal


def layout_problems(data, deck):
    """Differences between the arcs of a pool and the arcs of its rendered deck, one cell arc each."""
    expected = [Arc(int(item["position"]), 0, item["cell"]) for item in deck.meta["arcs"]]
    for k, arc in enumerate(expected):
        expected[k] = Arc(arc.position, sum(1 for other in expected[:k] if other.position == arc.position), arc.cell)
    if data.arcs == expected:
        return []
    return [f"pool_{data.stage}.csv: {len(data.arcs)} arcs ({', '.join(f'{a.position}.{a.index} {a.cell}' for a in data.arcs[:4])}, ...), "
            f"the rendered {deck.meta['length']}-stage deck has {len(expected)} cell arcs "
            f"({', '.join(f'{a.position}.{a.index} {a.cell}' for a in expected[:4])}, ...)"]


def _period(deck, record):
    value = record.get("period") if isinstance(record, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MonteCarloError(f"{deck.name}: no valid period in the measurement")
    return float(value)


# Command line

def write_results(results, folder, header):
    folder = Path(folder)
    data, stats = results.pool.data, results.pool.stats
    stage = data.stage
    written = [folder / f"pool_{stage}.csv", folder / f"pool_{stage}_summary.csv"]
    write_pool(data, written[0], header)
    write_pool_summary(data, stats, written[1], header)
    for result in results.direct:
        paths = [folder / f"direct_{stage}_{result.length}.csv", folder / f"direct_{stage}_{result.length}_summary.csv"]
        write_direct(result, *paths, header)
        written += paths
    written.append(folder / f"nominal_{stage}.csv")
    write_nominal(results.nominal, written[-1], header)
    paths = [folder / f"process_{stage}.csv", folder / f"process_{stage}_summary.csv"]
    write_process(results.process, *paths, header)
    written += paths
    written.append(folder / f"prediction_{stage}.csv")
    write_prediction(results.predictions, written[-1], header)
    return written


def report(results, seconds_per_deck=None):
    data, stats = results.pool.data, results.pool.stats
    lines = [f"{data.kit} {data.stage}: {data.length}-stage pool, {len(data.seeds)} samples, "
             f"interior positions {stats.interior[0]} to {stats.interior[-1]}"]
    for item in stats.sigmas:
        lines.append(f"  {item.cell} arc {item.index} {item.edge:4}  mean {item.mean * 1e12:8.3f} ps  "
                     f"sigma {item.sigma * 1e12:6.3f} ps  {100 * item.relative:6.3f} %")
    lines.append(f"  stage (rise + fall) mean {stats.stage_interior_mean * 1e12:8.3f} ps  "
                 f"sigma {stats.stage_sigma * 1e12:6.3f} ps  {100 * stats.stage_sigma / stats.stage_interior_mean:6.3f} %")
    lags = ", ".join(f"{value * 1e24:.4f}" for value in stats.stage_lags)
    lines.append(f"  stage covariance at lag 0, 1, 2: {lags} ps2")
    if len(data.arcs) != data.length:
        lags = ", ".join(f"{value * 1e24:.4f}" for value in stats.arc_lags)
        lines.append(f"  arc covariance at lag 0, 1, 2: {lags} ps2")
    lines.append(f"  worst position {stats.worst_position}, {stats.worst_offset * 1e12:+.3f} ps from the interior; "
                 f"pool period {stats.period_mean * 1e12:.3f} ps, sigma {stats.period_sigma * 1e12:.3f} ps, "
                 f"{stats.covariance_ratio:.3f} times the root-sum-square of the stage sigmas")
    for result in results.direct:
        lines.append(f"  direct {result.length}-stage: sigma/mean {100 * result.relative:.3f} % "
                     f"+- {100 * result.standard_error:.3f} pp, "
                     f"mean period {result.mean * 1e12:.3f} ps, nominal {result.nominal_period * 1e12:.3f} ps "
                     f"({len(result.seeds)} samples)")
    periods = ", ".join(f"{length} stages {period * 1e12:.3f} ps" for length, period in sorted(results.nominal.periods.items()))
    lines.append(f"  nominal periods: {periods}")
    process_result = results.process
    lines.append(f"  process: {len(process_result.seeds)} chips of the {process_result.length}-stage ring, "
                 f"shifts {process_result.shifts.min():.5f} to {process_result.shifts.max():.5f}, "
                 f"D2D sigma {100 * process_result.d2d_sigma:.4f} % "
                 f"+- {100 * process_result.d2d_standard_error:.4f} pp")
    for item in results.predictions:
        lines.append(f"  prediction {item.length}-stage: direct {100 * item.direct:.4f} % "
                     f"+- {100 * item.direct_error:.4f} pp, predicted {100 * item.predicted:.4f} % "
                     f"+- {100 * item.predicted_error:.4f} pp with covariance, "
                     f"{100 * item.independent:.4f} % +- {100 * item.independent_error:.4f} pp independent, "
                     f"difference {item.difference_pp:+.4f} pp, limit {item.limit_pp} pp: "
                     f"{'pass' if item.passed else 'MISS (not a CI failure; it stands on the unmet list)'}")
    lines.append(f"  +- is the bootstrap standard error ({bootstrap.RESAMPLES} resamples of the samples, of the pool "
                 f"samples for a prediction, seed {bootstrap.SEED}); it is reported, not gated")
    if seconds_per_deck is not None:
        lines.append(f"  {seconds_per_deck:.2f} s wall time per deck, cached runs included")
    return "\n".join(lines)


def _compare(fresh, committed):
    differences = []
    for path in fresh:
        other = Path(committed) / path.name
        if not other.is_file():
            differences.append(f"{other}: missing")
            continue
        new, old = path.read_text().splitlines(), other.read_text().splitlines()
        for number, (line_new, line_old) in enumerate(zip(new, old), start=1):
            if line_new != line_old:
                differences.append(f"{other}:{number}: committed {line_old!r}, computed {line_new!r}")
                break
        else:
            if len(new) != len(old):
                differences.append(f"{other}: {len(old)} lines committed, {len(new)} computed")
    return differences


def _print_differences(differences, limit=20):
    for line in differences[:limit]:
        print(line, file=sys.stderr)
    if len(differences) > limit:
        print(f"... and {len(differences) - limit} more differences", file=sys.stderr)


def check_committed(kit, stage, lengths, plan, folder, header):
    """Compare rendered deck keys with the committed ones, and recompute every statistic from the committed samples."""
    results = read_results(folder, stage, lengths)
    print(report(results))
    differences, count, equal = key_differences(kit, plan, results)
    print(f"{kit.name} {stage}: {equal} of {count} rendered deck keys equal the committed ones")
    pool_decks_planned = [deck for file, _, deck in plan if file == f"pool_{stage}.csv"]
    if not pool_decks_planned:
        differences.append(f"{kit.name} {stage}: no pool deck was rendered")
    else:
        differences += layout_problems(results.pool.data, pool_decks_planned[0])
    differences += consistency(results)
    with tempfile.TemporaryDirectory() as scratch:
        differences += _compare(write_results(results, scratch, header), folder)
    _print_differences(differences)
    if differences:
        print(f"FAIL {kit.name} {stage}: committed Monte Carlo files in {folder} do not match the rendered decks "
              f"or the statistics recomputed from their samples", file=sys.stderr)
        return 1
    print(f"{kit.name} {stage}: every deck key equals the committed one, and the statistics recomputed from the "
          f"committed samples equal {folder}")
    return 0


def run_stage(args):
    kit = _load(args.kit)
    folder = args.results or RESULTS / kit.name
    header = banner(kit.name, args.stage)

    # Render every deck first, so that a missing model section fails before any run
    plan = planned_decks(kit, args.stage, args.lengths, args.samples)
    print(f"{kit.name} {args.stage}: {len(plan)} decks rendered")
    if args.render_only:
        return check_committed(kit, args.stage, args.lengths, plan, folder, header)

    # Run the pool, the direct and nominal rings and the process samples
    cache = None if args.no_cache else spice_cache.Cache()
    start = time.perf_counter()
    results = simulate(kit, args.stage, args.lengths, args.samples, args.workers, cache, plan)
    print(report(results, (time.perf_counter() - start) / len(plan)))
    problems = consistency(results)
    if problems:
        raise MonteCarloError("; ".join(problems))

    # Write the files or compare them
    if not args.check:
        for path in write_results(results, folder, header):
            print(f"wrote {path}")
        return 0
    with tempfile.TemporaryDirectory() as scratch:
        differences = _compare(write_results(results, scratch, header), folder)
    _print_differences(differences)
    if differences:
        print(f"FAIL {kit.name} {args.stage}: computed Monte Carlo results differ from {folder}", file=sys.stderr)
        return 1
    print(f"{kit.name} {args.stage}: computed Monte Carlo results equal {folder}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opvar.montecarlo",
                                     description="Stage-delay pool, direct and nominal rings, process samples and ring prediction")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--stage", required=True)
    parser.add_argument("--lengths", type=int, nargs="+", default=list(DIRECT_LENGTHS), help="direct ring lengths")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--results", type=Path, default=None, help="folder for the CSV files (results/KIT)")
    parser.add_argument("--no-cache", action="store_true")
    parser.add_argument("--check", action="store_true", help="compare with the committed files instead of writing")
    parser.add_argument("--render-only", action="store_true",
                        help="with --check: render every deck and compare its cache key with the committed one, "
                             "and recompute the statistics and prediction from the committed samples, without a run")
    args = parser.parse_args(argv)
    if args.render_only and not args.check:
        parser.error("--render-only goes with --check")

    try:
        return run_stage(args)
    except (MonteCarloError, kits.KitError, render.RenderError, spice_pool.RunError, spice_cache.CacheError,
            PredictionError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"FAIL {args.kit} {args.stage}: the Monte Carlo {'check' if args.check else 'run'} could not finish",
              file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
