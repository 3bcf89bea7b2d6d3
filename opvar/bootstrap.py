# Bootstrap standard errors

import numpy as np

SEED = 1234
RESAMPLES = 2000


class BootstrapError(Exception):
    pass


def standard_error(samples, statistic, resamples=RESAMPLES, seed=SEED):
    """Standard deviation (ddof=1) over resamples of a statistic of the rows of `samples`.

    Rows are drawn with replacement from numpy.random.default_rng(seed), and
    `statistic` gets every resample at once, stacked on a new first axis
    (resamples, rows, ...), and returns one value or one row of values per
    resample. The result is a float, or an array of one standard error per
    value.
    """
    samples = np.asarray(samples, dtype=float)
    if isinstance(resamples, bool) or not isinstance(resamples, (int, np.integer)) or resamples < 2:
        raise BootstrapError(f"{resamples!r} resamples; a standard error needs at least 2")
    if samples.ndim < 1 or samples.shape[0] < 2:
        raise BootstrapError(f"{samples.shape[0] if samples.ndim else 0} samples; a standard error needs at least 2")
    if not np.all(np.isfinite(samples)):
        raise BootstrapError("a sample is not finite")

    # Draw every resample and work out the statistic on all of them at once
    rng = np.random.default_rng(seed)
    rows = rng.integers(samples.shape[0], size=(resamples, samples.shape[0]))
    values = np.asarray(statistic(samples[rows]), dtype=float)
    if values.ndim not in (1, 2) or values.shape[0] != resamples:
        raise BootstrapError(f"the statistic gave shape {values.shape} for {resamples} resamples")
    if not np.all(np.isfinite(values)):
        raise BootstrapError("the statistic is not finite on every resample")
    errors = values.std(axis=0, ddof=1)
    return float(errors) if errors.ndim == 0 else errors


def relative_sigma(stacks):
    """Standard deviation (ddof=1) over mean along the rows of each resample."""
    return stacks.std(axis=1, ddof=1) / stacks.mean(axis=1)


def sigma(stacks):
    """Standard deviation (ddof=1) along the rows of each resample."""
    return stacks.std(axis=1, ddof=1)
