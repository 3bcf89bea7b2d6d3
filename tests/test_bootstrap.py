# Bootstrap standard errors

import math

import numpy as np
import pytest

from opvar import bootstrap
from opvar.bootstrap import BootstrapError


def test_standard_error_of_a_sigma_matches_the_closed_form():
    # The standard error of a sample sigma of n Gaussian values is sigma / sqrt(2 (n - 1))
    samples, sigma = 1000, 3.0
    values = np.random.default_rng(41).normal(10.0, sigma, size=samples)
    expected = sigma / math.sqrt(2 * (samples - 1))
    found = bootstrap.standard_error(values, bootstrap.sigma)
    print(f"bootstrap {found:.5f} against closed form {expected:.5f} ({found / expected - 1:+.1%})")
    assert found == pytest.approx(expected, rel=0.10)


def test_relative_sigma_is_sigma_over_mean_of_each_resample():
    stacks = np.array([[[1.0], [2.0], [3.0]], [[2.0], [2.0], [5.0]]])
    assert bootstrap.relative_sigma(stacks)[:, 0] == pytest.approx([0.5, math.sqrt(3.0) / 3.0])


@pytest.mark.parametrize("values, what", [
    ([1.0], "one sample"),
    ([], "no sample"),
    ([1.0, math.nan, 2.0], "a NaN sample"),
    ([1.0, math.inf, 2.0], "an infinite sample"),
])
def test_bad_samples_fail(values, what):
    print(what)
    with pytest.raises(BootstrapError):
        bootstrap.standard_error(values, bootstrap.sigma)


def test_statistic_that_is_not_finite_fails():
    print("a statistic that returns NaN on every resample, and one that returns NaN on one resample")
    with pytest.raises(BootstrapError, match="not finite"):
        bootstrap.standard_error([1.0, 2.0, 3.0], lambda stacks: np.full(len(stacks), math.nan))

    def one_bad(stacks):
        values = bootstrap.sigma(stacks)
        values[7] = math.nan
        return values

    with pytest.raises(BootstrapError, match="not finite"):
        bootstrap.standard_error([1.0, 2.0, 3.0], one_bad)


def test_statistic_of_the_wrong_shape_fails():
    with pytest.raises(BootstrapError, match="shape"):
        bootstrap.standard_error([1.0, 2.0, 3.0], lambda stacks: 1.0)
    with pytest.raises(BootstrapError, match="shape"):
        bootstrap.standard_error([1.0, 2.0, 3.0], lambda stacks: bootstrap.sigma(stacks)[:-1])


@pytest.mark.parametrize("resamples", [1, 0, -5, True, 2.5])
def test_resample_count_below_two_fails(resamples):
    with pytest.raises(BootstrapError, match="resamples"):
        bootstrap.standard_error([1.0, 2.0, 3.0], bootstrap.sigma, resamples=resamples)


def test_fixed_seed_gives_the_same_error_twice():
    values = np.random.default_rng(5).normal(400.0, 3.0, size=100)
    first = bootstrap.standard_error(values, bootstrap.relative_sigma)
    second = bootstrap.standard_error(values.copy(), bootstrap.relative_sigma)
    print(f"twice {first!r} and {second!r}")
    assert first == second

    # Another seed draws other resamples
    assert bootstrap.standard_error(values, bootstrap.relative_sigma, seed=bootstrap.SEED + 1) != first
    assert (bootstrap.SEED, bootstrap.RESAMPLES) == (1234, 2000)


def test_several_statistics_in_one_pass_equal_each_alone():
    values = np.random.default_rng(9).normal(1.0, 0.1, size=(50, 3))
    together = bootstrap.standard_error(values, lambda stacks: stacks.mean(axis=1))
    alone = [bootstrap.standard_error(values, lambda stacks, column=column: stacks[:, :, column].mean(axis=1))
             for column in range(3)]
    assert together.shape == (3,)
    assert list(together) == pytest.approx(alone, rel=1e-12)
