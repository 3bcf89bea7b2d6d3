# Virtual ring-oscillator arrays

import argparse
import math
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from opvar import bootstrap, decompose, montecarlo

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "config" / "array.toml"
RESULTS = ROOT / "results"
CASES = ("paper", "stress", "flatness")
SHIFT_SOURCES = ("process", "planted")
TERMS = ("det", "sys", "rand", "shifts")
BLOCK = (0, 1, 2)             # pool positions of the enable and the two stages after it
MINIMUM_RANDOM = 1e-5         # smallest 7-stage sigma over mean that a case may scale
CASE_KEYS = {"det_pct", "sys_pct", "shifts", "shift_sigma_pct", "random_at_7_pct", "synthetic", "seed", "lots"}
ARRAY_KEYS = {"columns", "rows", "chips", "lengths"}


class ArrayError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    columns: int
    rows: int
    chips: int
    lengths: tuple[int, ...]

    @property
    def sites(self):
        return self.columns * self.rows


@dataclass(frozen=True)
class Case:
    name: str
    det_pct: float
    sys_pct: float
    shifts: str
    seed: int
    synthetic: tuple[str, ...]
    shift_sigma_pct: float | None = None
    random_at_7_pct: float | None = None
    lots: int = 1


def _number(table, key, where, minimum=0.0):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < minimum:
        raise ArrayError(f"{where}: {key} = {value!r} is not a number of at least {minimum}")
    return float(value)


def _count(table, key, where, minimum):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < minimum:
        raise ArrayError(f"{where}: {key} = {value!r} is not a whole number of at least {minimum}")
    return value


def read_config(path=CONFIG):
    """Array geometry and the three cases."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ArrayError(f"{path}: {error}") from None

    # Geometry
    array = config.get("array")
    if not isinstance(array, dict) or set(array) != ARRAY_KEYS:
        raise ArrayError(f"{path}: [array] must hold exactly {sorted(ARRAY_KEYS)}")
    lengths = array["lengths"]
    whole = isinstance(lengths, list) and all(isinstance(n, int) and not isinstance(n, bool) for n in lengths)
    if not whole or len(lengths) < 2 or min(lengths) < 7 or len(set(lengths)) != len(lengths):
        raise ArrayError(f"{path}: [array] lengths {lengths!r} must be two or more distinct ring lengths of 7 or more")
    geometry = Geometry(_count(array, "columns", f"{path} [array]", 2), _count(array, "rows", f"{path} [array]", 2),
                        _count(array, "chips", f"{path} [array]", 2), tuple(lengths))
    if geometry.sites < 4:
        raise ArrayError(f"{path}: {geometry.sites} sites; the plane fit needs 4 or more")

    # Cases
    cases = config.get("case")
    if not isinstance(cases, dict) or sorted(cases) != sorted(CASES) or set(config) != {"array", "case"}:
        raise ArrayError(f"{path}: expected [array] and the cases {list(CASES)}, found {sorted(config)} "
                         f"and cases {sorted(cases) if isinstance(cases, dict) else cases!r}")
    result = {}
    for name in CASES:
        table = cases[name]
        where = f"{path} [case.{name}]"
        unknown = set(table) - CASE_KEYS
        if unknown:
            raise ArrayError(f"{where}: unknown keys {sorted(unknown)}")
        shifts = table.get("shifts")
        if shifts not in SHIFT_SOURCES:
            raise ArrayError(f"{where}: shifts = {shifts!r}, expected one of {list(SHIFT_SOURCES)}")
        shift_sigma = _number(table, "shift_sigma_pct", where) if shifts == "planted" else None
        if shifts != "planted" and "shift_sigma_pct" in table:
            raise ArrayError(f"{where}: shift_sigma_pct goes with planted shifts only")
        random_at_7 = _number(table, "random_at_7_pct", where, 1e-6) if "random_at_7_pct" in table else None
        synthetic = table.get("synthetic")
        if not isinstance(synthetic, list) or any(term not in TERMS for term in synthetic):
            raise ArrayError(f"{where}: synthetic = {synthetic!r} must list terms of {list(TERMS)}")

        # Every planted input must say so
        planted = {"det", "sys"} | ({"shifts"} if shifts == "planted" else set()) | ({"rand"} if random_at_7 else set())
        if set(synthetic) != planted:
            raise ArrayError(f"{where}: synthetic = {sorted(synthetic)}, but the planted terms are {sorted(planted)}")
        lots = _count(table, "lots", where, 1) if "lots" in table else 1
        result[name] = Case(name, _number(table, "det_pct", where), _number(table, "sys_pct", where), shifts,
                            _count(table, "seed", where, 0), tuple(synthetic), shift_sigma, random_at_7, lots)
    return geometry, result


# Inputs from the Monte Carlo results

@dataclass
class StageInputs:
    kit: str
    stage: str
    residuals: np.ndarray         # samples x positions, period contribution minus its position mean (s)
    nominal: dict                 # ring length -> nominal period (s)
    shifts: np.ndarray            # chip period over nominal period, one per process sample
    stats: montecarlo.PoolStats

    @property
    def interior(self):
        return self.stats.interior


def read_inputs(kit, stage, results=RESULTS):
    """Pool residuals, nominal periods and process shifts of one kit and stage from results/."""
    folder = Path(results) / kit
    try:
        data = montecarlo.read_pool(folder / f"pool_{stage}.csv")
        nominal = montecarlo.read_nominal(folder / f"nominal_{stage}.csv")
        process = montecarlo.read_process(folder / f"process_{stage}.csv", folder / f"process_{stage}_summary.csv")
    except (montecarlo.MonteCarloError, OSError, UnicodeDecodeError) as error:
        raise ArrayError(f"{kit} {stage}: {error}") from None
    if data.length != montecarlo.POOL_LENGTH:
        raise ArrayError(f"{kit} {stage}: pool ring of {data.length} stages, expected {montecarlo.POOL_LENGTH}")
    stats = montecarlo.summarise(data)
    return StageInputs(kit, stage, montecarlo.residuals(data.contributions()), dict(nominal.periods),
                       process.shifts, stats)


# Composition of the random term

def ring_indices(samples, positions, length, count, rng):
    """Pool sample and position of every stage of `count` composed N-stage rings, each (count, N).

    Each ring is the pool ring of one random sample, cut short or lengthened.
    A shorter ring keeps the enable block (positions 0, 1, 2 and P - 1) and
    half the interior need from position 3 upward, the rest from position
    P - 2 downward, all of that sample (0, 1, 2, 3, 4, 11 and 12 at N = 7). A
    longer ring keeps the whole sample and adds windows of contiguous interior
    positions, each from another sample and no sample twice, so no stage is
    counted twice and the covariance inside each window and between the enable
    block and its neighbours is the pool's own.
    """
    interior = list(range(len(BLOCK), positions - 1))
    if len(interior) < 1:
        raise ArrayError(f"a {positions}-stage pool has no interior")
    if length < len(BLOCK) + 2:
        raise ArrayError(f"a {length}-stage ring has no interior stage")
    run_length = len(interior)
    need = length - len(BLOCK) - 1
    own = min(need, run_length)
    head = (own + 1) // 2
    kept = list(BLOCK) + interior[:head] + interior[run_length - (own - head):] + [positions - 1]
    windows = []
    while need - own - sum(windows) > 0:
        windows.append(min(need - own - sum(windows), run_length))
    if len(windows) > samples - 1:
        raise ArrayError(f"a {length}-stage ring needs {len(windows) + 1} pool samples, the pool has {samples}")

    # Base sample for the enable block and its neighbours
    base = rng.integers(samples, size=count)
    sample_index = np.repeat(base[:, None], len(kept), axis=1)
    position_index = np.tile(np.array(kept), (count, 1))

    # Draw window samples without replacement from the other samples
    if windows:
        order = np.argsort(rng.random((count, samples - 1)), axis=1)[:, :len(windows)]
        others = (base[:, None] + 1 + order) % samples
        for column, taken in enumerate(windows):
            start = rng.integers(run_length - taken + 1, size=count)
            sample_index = np.hstack([sample_index, np.repeat(others[:, column, None], taken, axis=1)])
            position_index = np.hstack([position_index, interior[0] + start[:, None] + np.arange(taken)])
    return sample_index, position_index


def compose(residuals, interior, length, count, rng):
    """Period residual of `count` composed N-stage rings (s), summed over the stages of ring_indices."""
    residuals = np.asarray(residuals, dtype=float)
    samples, positions = residuals.shape
    if list(interior) != list(range(len(BLOCK), positions - 1)):
        raise ArrayError(f"interior positions {list(interior)} of a {positions}-stage pool; "
                         f"expected {len(BLOCK)} to {positions - 2}")
    if not np.all(np.isfinite(residuals)):
        raise ArrayError("non-finite pool residual")
    sample_index, position_index = ring_indices(samples, positions, length, count, rng)
    return residuals[sample_index, position_index].sum(axis=1)


# Planted fields

@dataclass
class VirtualArray:
    kit: str
    stage: str
    case: str
    length: int
    data: np.ndarray              # chips x rows x columns of ring periods (s)
    mu: np.ndarray                # nominal period times chip shift
    det: np.ndarray               # rows x columns, fraction
    sys: np.ndarray               # chips x rows x columns, fraction
    rand: np.ndarray              # chips x rows x columns, fraction
    planted: dict = field(init=False)
    planted_d2d: float = field(init=False)

    def __post_init__(self):
        self.planted = planted_sigmas(self.det, self.sys, self.rand)
        self.planted_d2d = decompose.d2d_sigma(self.mu)


def planted_sigmas(det, sys, rand):
    """Realised lot-level sigmas of the drawn fields; the mean plane over chips is counted in det.

    The random term is a sample of its distribution, so its variance over sites
    takes ddof=1, which is what the corrected estimator recovers. The det map
    and the planes are fixed fields and take ddof=0.
    """
    mean_plane = sys.mean(axis=0)
    return {"det": float((det + mean_plane).std()),
            "sys": float(np.sqrt(np.mean([(chip - mean_plane).var() for chip in sys]))),
            "rand": float(np.sqrt(np.mean([chip.var(ddof=1) for chip in rand])))}


def location_map(geometry, sigma, rng):
    """Independent Gaussian map over the sites, with its site mean removed and its standard deviation set to sigma."""
    field_ = rng.normal(0.0, 1.0, size=(geometry.rows, geometry.columns))
    field_ -= field_.mean()
    return field_ * (sigma / field_.std())


def gradients(geometry, sigma, rng):
    """One plane a x + b y a chip, centred on the array, with each axis carrying half the variance.

    The planes are scaled so that the root mean square over chips of each
    plane minus the mean plane is sigma.
    """
    x, y = decompose.site_grid(geometry.rows, geometry.columns)
    x, y = x - x.mean(), y - y.mean()
    slope_x = rng.normal(0.0, 1.0 / math.sqrt(2) / x.std(), size=geometry.chips)
    slope_y = rng.normal(0.0, 1.0 / math.sqrt(2) / y.std(), size=geometry.chips)
    planes = slope_x[:, None, None] * x + slope_y[:, None, None] * y
    spread = math.sqrt(np.mean([(plane - planes.mean(axis=0)).var() for plane in planes]))
    return planes * (sigma / spread)


def chip_shifts(case, inputs, geometry, rng):
    if case.shifts == "process":
        shifts = np.asarray(inputs.shifts, dtype=float)
        if len(shifts) != geometry.chips:
            raise ArrayError(f"{inputs.kit} {inputs.stage}: {len(shifts)} process samples for {geometry.chips} chips")
        return shifts
    draw = rng.normal(0.0, 1.0, size=geometry.chips)
    shifts = 1 + (draw - draw.mean()) / draw.std(ddof=1) * case.shift_sigma_pct / 100
    if not np.all(shifts > 0):
        raise ArrayError(f"case {case.name}: a planted chip shift is not positive ({shifts.min():.4f})")
    return shifts


def random_scale(case, inputs):
    """Factor on the pool residuals; 1 unless the case sets the 7-stage random term."""
    if case.random_at_7_pct is None:
        return 1.0
    if 7 not in inputs.nominal:
        raise ArrayError(f"{inputs.kit} {inputs.stage}: no nominal 7-stage period to scale the random term")
    predicted, _ = montecarlo.predict(inputs.stats, 7, inputs.nominal[7])

    # A pool without mismatch would be scaled from rounding noise
    if predicted < MINIMUM_RANDOM:
        raise ArrayError(f"{inputs.kit} {inputs.stage}: the pool predicts a 7-stage sigma over mean of "
                         f"{predicted:.3g}, too small to scale to {case.random_at_7_pct}%")
    return case.random_at_7_pct / 100 / predicted


def generate(case, inputs, geometry, length, lot=0):
    """One virtual array of N-stage rings for a case, kit and stage; lot picks one of the case's lots."""
    if length not in inputs.nominal:
        raise ArrayError(f"{inputs.kit} {inputs.stage}: no nominal period of the {length}-stage ring")
    if not 0 <= lot < case.lots:
        raise ArrayError(f"case {case.name} has {case.lots} lots, not a lot {lot}")

    # Fields shared by every length come from the case seed and lot alone
    streams = np.random.SeedSequence([case.seed, lot]).spawn(3)
    det = location_map(geometry, case.det_pct / 100, np.random.default_rng(streams[0]))
    sys = gradients(geometry, case.sys_pct / 100, np.random.default_rng(streams[1]))
    shifts = chip_shifts(case, inputs, geometry, np.random.default_rng(streams[2]))

    # Random term of this length, in units of its nominal period
    rng = np.random.default_rng([case.seed, lot, length])
    count = geometry.sites * geometry.chips
    residual = compose(inputs.residuals, inputs.interior, length, count, rng) * random_scale(case, inputs)
    rand = (residual / inputs.nominal[length]).reshape(geometry.chips, geometry.rows, geometry.columns)

    mu = inputs.nominal[length] * shifts
    data = mu[:, None, None] * (1 + det[None] + sys + rand)
    return VirtualArray(inputs.kit, inputs.stage, case.name, length, data, mu, det, sys, rand)


# Decomposition of every case and length

@dataclass
class Outcome:
    arrays: dict                  # (case, length) -> (VirtualArray, Decomposition) of the case's first lot
    det_means: dict               # (case, length) -> planted, plain and corrected det sigma, mean over every lot
    predicted: dict               # length -> ring prediction with covariance, sigma over mean of the pool
    predicted_slope_error: float | None  # bootstrap standard error of the predicted log-log slope

    def items(self):
        return self.arrays.items()

    def __iter__(self):
        return iter(self.arrays)

    def __getitem__(self, key):
        return self.arrays[key]


def run(kit, stage, case_names, lengths, geometry, cases, results=RESULTS):
    """Virtual arrays and decompositions of every chosen case and length, with the det means over lots."""
    inputs = read_inputs(kit, stage, results)
    arrays, det_means = {}, {}
    for name in case_names:
        for length in lengths:
            sums = np.zeros(3)
            for lot in range(cases[name].lots):
                array = generate(cases[name], inputs, geometry, length, lot)
                result = decompose.decompose(array.data)
                if lot == 0:
                    arrays[(name, length)] = (array, result)
                sums += (array.planted["det"], result.plain["det"], result.corrected["det"])
            det_means[(name, length)] = tuple(sums / cases[name].lots)
    predicted = {length: montecarlo.predict(inputs.stats, length, inputs.nominal[length])[0] for length in lengths}
    slope_error = predicted_slope_error(inputs, lengths) if len(lengths) > 1 else None
    return Outcome(arrays, det_means, predicted, slope_error)


def predicted_slope_error(inputs, lengths):
    """Bootstrap standard error of the log-log slope of the ring prediction with covariance over the pool samples."""
    missing = [length for length in lengths if length not in inputs.nominal]
    if missing or len(set(lengths)) < 2:
        raise ArrayError(f"{inputs.kit} {inputs.stage}: a slope over N = {list(lengths)} needs two or more lengths "
                         f"with nominal periods, and {missing} have none")
    logs = np.log(np.asarray(lengths, dtype=float))
    centred = logs - logs.mean()
    nominal = [inputs.nominal[length] for length in lengths]

    # Fit the slope of every resample at once
    def slope(stacks):
        predicted, _ = montecarlo.resampled_predictions(stacks, inputs.interior, lengths, nominal)
        return np.log(predicted) @ centred / (centred @ centred)

    try:
        return bootstrap.standard_error(inputs.residuals, slope)
    except (bootstrap.BootstrapError, montecarlo.MonteCarloError) as error:
        raise ArrayError(f"{inputs.kit} {inputs.stage}: no standard error of the predicted slope, {error}") from None


def stage_fits(lengths, sigmas_pct):
    """Single-stage random sigma fitted against N and against 2N."""
    return [decompose.single_stage_fit(lengths, sigmas_pct, per_ring) for per_ring in (1, 2)]


# Result files

CSV_COLUMNS = ["stage", "case", "length", "term", "planted_pct", "plain_pct", "corrected_pct", "error_pp", "clipped",
               "synthetic"]

# Planted inputs that each reported term rests on
RESTS_ON = {"det": {"det", "sys"}, "det_lot_mean": {"det", "sys"}, "sys": {"sys"}, "rand": {"rand"},
            "d2d": {"shifts", "rand"}, "wid": {"det", "sys", "rand"}, "sigma_1_n": {"rand"}, "sigma_1_2n": {"rand"}}


def banner(kit, stages):
    return (f"generated by make arrays (python -m opvar.arrays --kit {kit} --stages {' '.join(stages)}) "
            f"from results/{kit} and config/array.toml; do not edit")


def csv_rows(stage, outcome, lengths, cases):
    """Rows of every case and length, each marked synthetic where a planted magnitude enters it."""
    rows = []
    for (case, length), (array, result) in sorted(outcome.items()):
        planted, plain, corrected = (100 * value for value in outcome.det_means[(case, length)])
        rows.append([stage, case, length, "det_lot_mean", f"{planted:.4f}", f"{plain:.4f}", f"{corrected:.4f}",
                     f"{corrected - planted:+.4f}", "no"])
        for term in decompose.TERMS:
            planted, plain, corrected = (100 * array.planted[term], 100 * result.plain[term],
                                         100 * result.corrected[term])
            rows.append([stage, case, length, term, f"{planted:.4f}", f"{plain:.4f}", f"{corrected:.4f}",
                         f"{corrected - planted:+.4f}", "yes" if term in result.corrected.clipped else "no"])
        rows.append([stage, case, length, "d2d", f"{100 * array.planted_d2d:.4f}", f"{100 * result.d2d:.4f}",
                     f"{100 * result.d2d:.4f}", f"{100 * (result.d2d - array.planted_d2d):+.4f}", "no"])
        rows.append([stage, case, length, "wid", "", f"{100 * result.wid:.4f}", f"{100 * result.wid:.4f}", "", "no"])

    # Single-stage random sigma of every case, against N and 2N
    for case in sorted({case for case, _ in outcome}):
        chosen = [outcome[(case, length)] for length in lengths]
        columns = {"planted": [array.planted["rand"] for array, _ in chosen],
                   "plain": [result.plain["rand"] for _, result in chosen],
                   "corrected": [result.corrected["rand"] for _, result in chosen]}
        fits = {name: stage_fits(lengths, [100 * value for value in values]) for name, values in columns.items()}
        for index, term in enumerate(("sigma_1_n", "sigma_1_2n")):
            planted, plain, corrected = (fits[name][index].sigma_1 for name in ("planted", "plain", "corrected"))
            rows.append([stage, case, "", term, f"{planted:.4f}", f"{plain:.4f}", f"{corrected:.4f}",
                         f"{corrected - planted:+.4f}", "no"])
    for row in rows:
        row.append("yes" if RESTS_ON[row[3]] & set(cases[row[1]].synthetic) else "no")
    return rows


def write_csv(path, header, rows):
    lines = [f"# {header}", ",".join(CSV_COLUMNS)] + [",".join(str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def _ring_name(stage, length):
    return f"{stage.upper()}{length}"


def markdown(kit, header, stage_outcomes, lengths, cases):
    from opvar import paper

    lines = [f"<!-- {header} -->", "", f"# Decomposition of the {kit} virtual arrays", "",
             "The deterministic and systematic terms are synthetic. config/array.toml plants them, because neither "
             "kit models location-dependent variation. The random term is composed from the Monte Carlo pool's "
             "residuals, and the chip shifts of the paper and flatness cases come from the kit's process samples. "
             "The stress case plants its chip shifts, and the flatness case scales the random term. The paper's "
             "figures are given beside the project's for comparison only, never as pass marks.", ""]

    # Tables I and III side by side, paper case
    for stage, outcome in stage_outcomes.items():
        lines += [f"## {stage} rings, paper case (synthetic det and sys), sigma over mean in %", "",
                  "| ring | WID | D2D | det | sys | rand | paper (a) WID | D2D | det | sys | rand |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for length in lengths:
            array, result = outcome[("paper", length)]
            published = (paper.wid_d2d("a", length) or ("-", "-")) + (paper.components("a", length) or ("-",) * 3)
            own = [100 * result.wid, 100 * result.d2d] + [100 * result.corrected[term] for term in decompose.TERMS]
            lines.append(f"| {_ring_name(stage, length)} | " + " | ".join(f"{value:.2f}" for value in own) + " | "
                         + " | ".join(str(value) for value in published) + " |")
        own_fits = stage_fits(lengths, [100 * outcome[("paper", length)][1].corrected["rand"] for length in lengths])
        paper_lengths, paper_sigmas = paper.random_column("a")
        paper_fits = stage_fits(paper_lengths, paper_sigmas)
        for own_fit, paper_fit, label in zip(own_fits, paper_fits, ("N", "2N")):
            lines.append(f"| single stage, fit against {label} | | | | | {own_fit.sigma_1:.2f} | | | | | "
                         f"{paper_fit.sigma_1:.2f} (quoted {paper.QUOTED_SINGLE_STAGE_PCT:g}) |")
        lines.append("")

    # Recovery of every case
    lines += ["## Recovery, worst corrected error over the five lengths (pp)", "",
              "The error is the corrected sigma minus the planted one, and the plain estimators are given in "
              "parentheses. `make arrays-check` holds these figures to their limits. Every case plants its det and "
              "sys terms, so every row is synthetic.", "",
              "| stage | case | det | sys | rand | slope recovered / planted | det spread corrected / plain, lot mean |",
              "|---|---|---|---|---|---|---|"]
    for stage, outcome in stage_outcomes.items():
        for case in cases:
            chosen = [outcome[(case, length)] for length in lengths]
            cells = []
            for term in decompose.TERMS:
                errors = [100 * (result.corrected[term] - array.planted[term]) for array, result in chosen]
                plain = [100 * (result.plain[term] - array.planted[term]) for array, result in chosen]
                cells.append(f"{max(errors, key=abs):+.3f} ({max(plain, key=abs):+.3f})")
            recovered = decompose.log_slope(lengths, [100 * result.corrected["rand"] for _, result in chosen])
            planted = decompose.log_slope(lengths, [100 * array.planted["rand"] for array, _ in chosen])
            cells.append(f"{recovered:+.3f} / {planted:+.3f}")
            if case == "flatness":
                means = [outcome.det_means[(case, length)] for length in lengths]
                corrected_spread = decompose.spread([100 * mean[2] for mean in means])
                plain_spread = decompose.spread([100 * mean[1] for mean in means])
                cells.append(f"{corrected_spread:.3f} / {plain_spread:.3f}")
            else:
                cells.append("")
            lines.append(f"| {stage} | {case} | " + " | ".join(cells) + " |")
    lines.append("")

    # Composed random term against the pool's own prediction
    lines += ["## Random term of the paper case against the ring prediction (%)", "",
              "The composed rings resample the pool's own samples, while the prediction smooths the pool's "
              "covariance into lags 0 to 2, so the two differ by the pool's sampling noise. Neither is a pass mark. "
              f"The predicted slope is given with its bootstrap standard error over the pool samples "
              f"({bootstrap.RESAMPLES} resamples, seed {bootstrap.SEED}), which is also the standard error of the "
              "composed slope minus the predicted one, because the composed slope is held fixed. It is reported, "
              "not gated.",
              "", "| stage | " + " | ".join(f"N = {length}" for length in lengths) + " | slope |",
              "|---|" + "---|" * (len(lengths) + 1)]
    for stage, outcome in stage_outcomes.items():
        planted = [100 * outcome[("paper", length)][0].planted["rand"] for length in lengths]
        predicted = [100 * outcome.predicted[length] for length in lengths]
        lines.append(f"| {stage} composed | " + " | ".join(f"{value:.3f}" for value in planted)
                     + f" | {decompose.log_slope(lengths, planted):+.3f} |")
        lines.append(f"| {stage} predicted | " + " | ".join(f"{value:.3f}" for value in predicted)
                     + f" | {decompose.log_slope(lengths, predicted):+.3f} +- {outcome.predicted_slope_error:.3f} |")
    lines.append("")

    # Table III recomputed
    lines += ["## Single-stage random sigma of Table III, recomputed", "",
              "Least-squares fit of sigma(N) = sigma_1 / sqrt(N) to the random column of each structure, and the "
              "same fit against 2N (one cell arc a stage).", "",
              "| structure | rings | fit against N (%) | fit against 2N (%) | quoted (%) |", "|---|---|---|---|---|"]
    for structure in paper.STRUCTURES:
        paper_lengths, paper_sigmas = paper.random_column(structure)
        fit_n, fit_2n = stage_fits(paper_lengths, paper_sigmas)
        lines.append(f"| ({structure}) | {', '.join(map(str, paper_lengths))} | {fit_n.sigma_1:.2f} | "
                     f"{fit_2n.sigma_1:.2f} | {paper.QUOTED_SINGLE_STAGE_PCT:g} |")
    return "\n".join(lines) + "\n"


def write_results(kit, stages, folder, geometry, cases, results=RESULTS):
    """decomposition.csv and decomposition.md of one kit; returns the paths."""
    folder = Path(folder)
    header = banner(kit, stages)
    lengths = list(geometry.lengths)
    outcomes = {}
    for stage in stages:
        print(f"{kit} {stage}: decomposing the {', '.join(CASES)} cases at N = {', '.join(map(str, lengths))}",
              flush=True)
        outcomes[stage] = run(kit, stage, list(CASES), lengths, geometry, cases, results)
    rows = [row for stage in stages for row in csv_rows(stage, outcomes[stage], lengths, cases)]
    paths = [folder / "decomposition.csv", folder / "decomposition.md"]
    write_csv(paths[0], header, rows)
    paths[1].write_text(markdown(kit, header, outcomes, lengths, CASES))
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opvar.arrays",
                                     description="Virtual arrays of every case and length, decomposed")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--stages", nargs="+", required=True)
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder of the Monte Carlo results")
    parser.add_argument("--check", action="store_true", help="compare with the committed files instead of writing")
    args = parser.parse_args(argv)

    try:
        geometry, cases = read_config()
        if not args.check:
            for path in write_results(args.kit, args.stages, args.results / args.kit, geometry, cases, args.results):
                print(f"wrote {path}")
            return 0
        with tempfile.TemporaryDirectory() as scratch:
            fresh = write_results(args.kit, args.stages, scratch, geometry, cases, args.results)
            differences = []
            for path in fresh:
                committed = args.results / args.kit / path.name
                if not committed.is_file() or committed.read_text() != path.read_text():
                    differences.append(str(committed))
    except (ArrayError, decompose.DecompositionError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"FAIL {args.kit}: the virtual arrays could not be decomposed", file=sys.stderr)
        return 1
    if differences:
        print(f"FAIL {args.kit}: {', '.join(differences)} differ from the arrays decomposed now; run make arrays "
              "and commit them", file=sys.stderr)
        return 1
    print(f"{args.kit}: the committed decomposition files equal the arrays decomposed now")
    return 0


if __name__ == "__main__":
    sys.exit(main())
