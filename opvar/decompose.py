# Within-die decomposition

import math
from dataclasses import dataclass, field

import numpy as np

TERMS = ("det", "sys", "rand")


class DecompositionError(Exception):
    pass


@dataclass
class Estimates:
    """Lot-level sigmas over mean, as fractions, of one estimator."""
    det: float
    sys: float
    rand: float
    clipped: tuple[str, ...] = ()

    def __getitem__(self, term):
        return getattr(self, term)


@dataclass
class Decomposition:
    chip_means: np.ndarray        # mu_i, one per chip
    lot_mean: float               # mu_allchip
    det: np.ndarray               # d_det(x, y), equation (1)
    sys: np.ndarray               # d_sys,i(x, y), equation (2), chips x rows x columns
    rand: np.ndarray              # d_rand,i(x, y), equation (3)
    gradients: np.ndarray         # a_i, b_i, c_i of every chip
    raw_variance: dict            # term -> lot-level variance over mean squared, as estimated
    wid: float                    # mean over chips of each chip's sigma over mean
    plain: Estimates = field(init=False)
    corrected: Estimates = field(init=False)
    d2d: float = field(init=False)

    def __post_init__(self):
        chips, rows, columns = self.rand.shape
        self.plain = Estimates(*(math.sqrt(self.raw_variance[term]) for term in TERMS))
        self.corrected = corrected(self.raw_variance, chips, rows * columns)
        self.d2d = d2d_sigma(self.chip_means)


def site_grid(rows, columns):
    """Site coordinates x (column) and y (row) in site pitches."""
    return np.meshgrid(np.arange(columns, dtype=float), np.arange(rows, dtype=float))


def relative_std(values):
    """Standard deviation over sites (population) over the mean of the same sites."""
    values = np.asarray(values, dtype=float)
    return float(values.std() / values.mean())


def d2d_sigma(chip_means):
    """Standard deviation (ddof=1) of the chip means over their mean."""
    chip_means = np.asarray(chip_means, dtype=float)
    if chip_means.ndim != 1 or len(chip_means) < 2:
        raise DecompositionError(f"{chip_means.size} chip means, need at least 2")
    return float(chip_means.std(ddof=1) / chip_means.mean())


def fit_plane(values):
    """Least-squares plane a x + b y + c over the sites of one chip, with its coefficients."""
    rows, columns = values.shape
    x, y = site_grid(rows, columns)
    design = np.column_stack([x.ravel(), y.ravel(), np.ones(rows * columns)])
    coefficients, *_ = np.linalg.lstsq(design, values.ravel(), rcond=None)
    return (design @ coefficients).reshape(rows, columns), coefficients


def corrected(raw_variance, chips, sites):
    """Corrected sigmas from the raw lot-level variances, clipped at zero where the correction overshoots.

    The random residual has lost the share 1/N that equation (1) put into the
    location map and the three degrees of freedom of the plane. Equation (1)
    has already taken the chip mean of the noise out of every site, so the
    plane's two slopes hold 2 (N - 1) / (N n) of the random variance, and the
    location map holds the chip mean of the noise less its own mean over
    sites, (n - 1) / (N n). The mean plane over chips belongs to the location
    map, so the systematic term adds nothing to it.
    """
    if chips < 2 or sites < 4:
        raise DecompositionError(f"{chips} chips and {sites} sites; the corrections need 2 chips and 4 sites")
    rand = raw_variance["rand"] * chips / (chips - 1) * sites / (sites - 3)
    variances = {"rand": rand,
                 "sys": raw_variance["sys"] - rand * 2 * (chips - 1) / (chips * sites),
                 "det": raw_variance["det"] - rand * (sites - 1) / (chips * sites)}
    clipped = tuple(term for term in TERMS if variances[term] < 0)
    return Estimates(*(math.sqrt(max(variances[term], 0.0)) for term in TERMS), clipped=clipped)


def decompose(data):
    """Equations (1) to (3) on an array of periods, chips x rows x columns."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 3 or data.shape[0] < 2 or min(data.shape[1:]) < 2 or data.shape[1] * data.shape[2] < 4:
        raise DecompositionError(f"array of shape {data.shape}; need chips x rows x columns with 2 chips, 2 rows, "
                                 "2 columns and 4 sites, so that the plane has its 3 terms")
    if not np.all(np.isfinite(data)) or not np.all(data > 0):
        raise DecompositionError("a period in the array is not positive and finite")
    chips, rows, columns = data.shape
    chip_means = data.mean(axis=(1, 2))
    lot_mean = float(chip_means.mean())
    ratio = (chip_means / lot_mean)[:, None, None]

    # Equation (1), a mean over chips of the normalised maps
    det = (data / ratio).mean(axis=0)

    # Equation (2), a plane through what the location map leaves
    sys = np.empty_like(data)
    gradients = np.empty((chips, 3))
    for chip in range(chips):
        sys[chip], gradients[chip] = fit_plane(data[chip] - det * ratio[chip])

    # Equation (3), the location map scaled to the chip by the ratio of means
    rand = data - det * ratio - sys

    # Variances over sites, each in units of its own mean
    relative = chip_means[:, None, None]
    raw_variance = {"det": float((det / lot_mean).var()),
                    "sys": float(np.mean([(sys[chip] / relative[chip]).var() for chip in range(chips)])),
                    "rand": float(np.mean([(rand[chip] / relative[chip]).var() for chip in range(chips)]))}
    if not all(math.isfinite(value) for value in raw_variance.values()):
        raise DecompositionError(f"non-finite variance {raw_variance}")
    wid = float(np.mean([relative_std(chip) for chip in data]))
    return Decomposition(chip_means, lot_mean, det, sys, rand, gradients, raw_variance, wid)


# Single-stage random sigma

@dataclass
class StageFit:
    sigma_1: float                 # sigma of one stage, same unit as the inputs
    stages_per_ring: int           # 1 fits against N, 2 against 2N
    residual: float                # root-mean-square misfit


def single_stage_fit(lengths, sigmas, stages_per_ring=1):
    """Least-squares sigma_1 of sigma(N) = sigma_1 / sqrt(k N), with k = 1 or 2."""
    lengths = np.asarray(lengths, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if lengths.shape != sigmas.shape or lengths.ndim != 1 or len(lengths) < 2:
        raise DecompositionError(f"{lengths.size} lengths and {sigmas.size} sigmas; need two or more pairs")
    if not (np.all(np.isfinite(sigmas)) and np.all(np.isfinite(lengths)) and np.all(lengths > 0)):
        raise DecompositionError("a length or sigma is not finite, or a length is not positive")
    if len(set(lengths.tolist())) != len(lengths):
        raise DecompositionError(f"lengths {lengths.tolist()} repeat")
    if stages_per_ring not in (1, 2):
        raise DecompositionError(f"{stages_per_ring} stages a ring stage; the fit takes 1 (N) or 2 (2N)")
    basis = 1 / np.sqrt(stages_per_ring * lengths)
    sigma_1 = float(basis @ sigmas / (basis @ basis))
    residual = float(np.sqrt(np.mean((sigmas - sigma_1 * basis) ** 2)))
    return StageFit(sigma_1, stages_per_ring, residual)


# Trends over ring length

def _finite(*values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DecompositionError(f"figure {value!r} is not a finite number")


def log_slope(lengths, sigmas):
    """Least-squares slope of log sigma against log N."""
    if len(lengths) != len(sigmas) or len(set(lengths)) < 2:
        raise DecompositionError(f"{len(lengths)} lengths and {len(sigmas)} sigmas; need two or more distinct lengths")
    _finite(*lengths, *sigmas)
    if min(sigmas) <= 0 or min(lengths) <= 0:
        raise DecompositionError(f"sigmas {list(sigmas)} and lengths {list(lengths)} must be positive for a log slope")
    xs = [math.log(n) for n in lengths]
    ys = [math.log(s) for s in sigmas]
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    return sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / sum((x - x_mean) ** 2 for x in xs)


def spread(values):
    """Largest minus least of two or more values."""
    if len(values) < 2:
        raise DecompositionError(f"{len(values)} values; a spread needs two or more")
    _finite(*values)
    return max(values) - min(values)
