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

from opvar import kits
from opvar.ring_measure import RingMeasure
from opvar.spice import cache as spice_cache
from opvar.spice import pool as spice_pool
from opvar.spice import render

POOL_LENGTH = 13
POOL_FIRST_SEED = 1001
DIRECT_FIRST_SEEDS = {7: 2001, 19: 3001, 59: 4001}
EDGES = ("rise", "fall")
QUANTITIES = ("rise", "fall", "slew_in_rise", "slew_in_fall", "slew_out_rise", "slew_out_fall")
LAGS = (0, 1, 2)
RESULTS = Path(__file__).resolve().parents[1] / "results"

POOL_COLUMNS = ["seed", "position", "arc", "cell"] + [f"{name}_ps" for name in QUANTITIES] + ["key"]
DIRECT_COLUMNS = ["seed", "period_ps", "key"]
SUMMARY_COLUMNS = ["quantity", "cell", "arc", "edge", "lag", "value", "unit"]
DIRECT_SUMMARY_COLUMNS = ["quantity", "value", "unit", "key"]
KEY_PATTERN = re.compile(r"[0-9a-f]{64}")


class MonteCarloError(Exception):
    pass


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
    mean: float = field(init=False)
    sigma: float = field(init=False)

    def __post_init__(self):
        self.periods = np.asarray(self.periods, dtype=float)
        if len(self.periods) < 2:
            raise MonteCarloError(f"direct {self.stage} {self.length}: {len(self.periods)} samples, need at least 2")
        if not np.all(np.isfinite(self.periods)):
            raise MonteCarloError(f"direct {self.stage} {self.length}: non-finite period")
        if not np.all(self.periods > 0) or not 0 < self.nominal_period < math.inf:
            raise MonteCarloError(f"direct {self.stage} {self.length}: a period is not positive")
        self.mean = float(self.periods.mean())
        self.sigma = float(self.periods.std(ddof=1))

    @property
    def relative(self):
        return self.sigma / self.mean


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
    """Mean of cov[i, i + lag] over pairs whose both ends are members."""
    chosen = set(members)
    result = []
    for lag in lags:
        pairs = [(i, i + lag) for i in sorted(chosen) if i + lag in chosen]
        if not pairs:
            raise MonteCarloError(f"no member pairs at lag {lag}")
        result.append(float(np.mean([cov[i, j] for i, j in pairs])))
    return np.array(result)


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
        seeds.append(int(deck.meta["seed"]))
    return PoolData(kit_name, stage_name, length, seeds, list(keys), arcs, values)


# CSV files

def banner(kit_name, stage_name):
    return f"# generated by make mc (python -m opvar.montecarlo --kit {kit_name} --stage {stage_name}); do not edit\n"


def _ps(seconds):
    return f"{seconds * 1e12:.5f}"


def write_pool(data, path, header):
    rows = ([seed, arc.position, arc.index, arc.cell]
            + [_ps(data.values[name][row, column]) for name in QUANTITIES]
            + [data.keys[row]]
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
    rows = [[seed, _ps(period), key] for seed, period, key in zip(result.seeds, result.periods, result.keys)]
    _write_rows(path, header, DIRECT_COLUMNS, rows)
    summary = [["samples", len(result.seeds), "count", ""],
               ["period_mean", _ps(result.mean), "ps", ""],
               ["period_sigma", _ps(result.sigma), "ps", ""],
               ["sigma_over_mean", f"{100 * result.relative:.4f}", "%", ""],
               ["nominal_period", _ps(result.nominal_period), "ps", result.nominal_key]]
    _write_rows(summary_path, header, DIRECT_SUMMARY_COLUMNS, summary)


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
        measured = [_seconds(text, where) for text in row[4:4 + len(QUANTITIES)]]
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
    stage = path.stem[len("pool_"):] if path.stem.startswith("pool_") else path.stem
    return PoolData(path.parent.name, stage, length, seeds, [samples[seed]["key"] for seed in seeds], arcs, values)


def read_direct(path, summary_path):
    """Read a direct ring CSV and its summary back into a DirectResult."""
    path = Path(path)
    seeds, keys, periods = [], [], []
    for number, row in _read_rows(path, DIRECT_COLUMNS):
        where = f"{path}:{number}"
        seed = _integer(row[0], where)
        if seed in seeds:
            raise MonteCarloError(f"{where}: seed {seed} repeated")
        seeds.append(seed)
        periods.append(_seconds(row[1], where))
        keys.append(_key(row[2], where))
    nominal = [row for _, row in _read_rows(summary_path, DIRECT_SUMMARY_COLUMNS) if row[0] == "nominal_period"]
    if len(nominal) != 1:
        raise MonteCarloError(f"{summary_path}: {len(nominal)} nominal_period rows")
    nominal_period = _seconds(nominal[0][1], summary_path)
    nominal_key = _key(nominal[0][3], summary_path)
    match = re.fullmatch(r"direct_(.+)_(\d+)", path.stem)
    if not match:
        raise MonteCarloError(f"{path}: name is not direct_<stage>_<length>.csv")
    return DirectResult(path.parent.name, match.group(1), int(match.group(2)), seeds, keys,
                        np.array(periods), nominal_period, nominal_key)


# Ngspice runs

def _load(kit):
    return kits.load_kit(kit) if isinstance(kit, (str, Path)) else kit


def _run(kit, decks, workers, cache, label):
    ring_measure = RingMeasure(kit)
    records = spice_pool.run(decks, ring_measure, workers=workers, cache=cache, label=label, kit=kit)
    if len(records) != len(decks):
        raise MonteCarloError(f"{label}: {len(records)} results for {len(decks)} decks")
    return records, [spice_pool.deck_key(deck, kit, ring_measure) for deck in decks]


def pool(kit, stage, samples=100, first_seed=POOL_FIRST_SEED, workers=None, cache=None):
    kit = _load(kit)
    stage = stage if isinstance(stage, str) else stage.name
    decks = [render.ring_deck(kit, stage, POOL_LENGTH, "mismatch", seed=seed)
             for seed in range(first_seed, first_seed + samples)]
    records, keys = _run(kit, decks, workers, cache, f"{kit.name} pool {stage}")
    data = pool_data(kit.name, stage, decks, records, keys)
    return PoolResult(data, summarise(data))


def direct(kit, stage, length=7, samples=100, first_seed=None, workers=None, cache=None):
    kit = _load(kit)
    stage = stage if isinstance(stage, str) else stage.name
    if first_seed is None:
        if length not in DIRECT_FIRST_SEEDS:
            raise MonteCarloError(f"no seed range for a {length}-stage direct ring; pass first_seed")
        first_seed = DIRECT_FIRST_SEEDS[length]
    seeds = list(range(first_seed, first_seed + samples))

    # Run the nominal ring with the samples
    decks = [render.ring_deck(kit, stage, length, "mismatch", seed=seed) for seed in seeds]
    decks.append(render.ring_deck(kit, stage, length, "nominal"))
    records, keys = _run(kit, decks, workers, cache, f"{kit.name} direct {stage} {length}")

    periods = [fixed(_period(deck, record)) for deck, record in zip(decks, records)]
    return DirectResult(kit.name, stage, length, seeds, keys[:-1], np.array(periods[:-1]), periods[-1], keys[-1])


def _period(deck, record):
    value = record.get("period") if isinstance(record, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MonteCarloError(f"{deck.name}: no valid period in the measurement")
    return float(value)


# Command line

def write_results(pool_result, direct_results, folder, header):
    folder = Path(folder)
    data, stats = pool_result.data, pool_result.stats
    written = [folder / f"pool_{data.stage}.csv", folder / f"pool_{data.stage}_summary.csv"]
    write_pool(data, written[0], header)
    write_pool_summary(data, stats, written[1], header)
    for result in direct_results:
        paths = [folder / f"direct_{result.stage}_{result.length}.csv",
                 folder / f"direct_{result.stage}_{result.length}_summary.csv"]
        write_direct(result, *paths, header)
        written += paths
    return written


def report(pool_result, direct_results, seconds_per_sample=None):
    data, stats = pool_result.data, pool_result.stats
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
    for result in direct_results:
        lines.append(f"  direct {result.length}-stage: sigma/mean {100 * result.relative:.3f} %, "
                     f"mean period {result.mean * 1e12:.3f} ps, nominal {result.nominal_period * 1e12:.3f} ps "
                     f"({len(result.seeds)} samples)")
    if seconds_per_sample is not None:
        lines.append(f"  {seconds_per_sample:.2f} s wall time per pool sample, cached runs included")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opvar.montecarlo", description="Stage-delay pool and direct ring Monte Carlo")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--stage", required=True)
    parser.add_argument("--lengths", type=int, nargs="+", default=[7], help="direct ring lengths")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--results", type=Path, default=None, help="folder for the CSV files (results/KIT)")
    parser.add_argument("--no-cache", action="store_true")
    parser.add_argument("--check", action="store_true", help="compare with the committed files instead of writing")
    args = parser.parse_args(argv)

    kit = _load(args.kit)
    cache = None if args.no_cache else spice_cache.Cache()
    folder = args.results or RESULTS / kit.name
    header = banner(kit.name, args.stage)

    # Run the pool and the direct rings
    start = time.perf_counter()
    pool_result = pool(kit, args.stage, samples=args.samples, workers=args.workers, cache=cache)
    per_sample = (time.perf_counter() - start) / args.samples
    direct_results = [direct(kit, args.stage, length, samples=args.samples, workers=args.workers, cache=cache)
                      for length in args.lengths]
    print(report(pool_result, direct_results, per_sample))

    # Write the files or compare them
    if not args.check:
        for path in write_results(pool_result, direct_results, folder, header):
            print(f"wrote {path}")
        return 0
    with tempfile.TemporaryDirectory() as scratch:
        differences = _compare(write_results(pool_result, direct_results, scratch, header), folder)
    for line in differences:
        print(line, file=sys.stderr)
    if differences:
        print(f"{kit.name} {args.stage}: computed Monte Carlo results differ from {folder}", file=sys.stderr)
        return 1
    print(f"{kit.name} {args.stage}: computed Monte Carlo results equal {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
