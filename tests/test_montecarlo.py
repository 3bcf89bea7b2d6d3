# Ring Monte Carlo statistics and files

import csv
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from opvar import montecarlo
from opvar.montecarlo import Arc, MonteCarloError, PoolData

LENGTH = 13
KEY = "0123456789abcdef" * 4


def synthetic_pool(samples=400, offsets=None, sigma=1e-12, coupling=0.0, seed=7, cells=("cell_a",)):
    """Pool with position offsets and residuals r_k = e_k + coupling * e_(k-1) along the arcs."""
    rng = np.random.default_rng(seed)
    arcs = [Arc(0, 0, "enable")]
    for position in range(1, LENGTH):
        arcs += [Arc(position, index, cell) for index, cell in enumerate(cells)]
    base = np.full(len(arcs), 50e-12)
    if offsets is not None:
        for column, arc in enumerate(arcs):
            base[column] += offsets.get(arc.position, 0.0)
    values = {}
    for name in montecarlo.QUANTITIES:
        noise = rng.normal(0.0, sigma, size=(samples, len(arcs) + 1))
        correlated = noise[:, 1:] + coupling * noise[:, :-1]
        values[name] = base + correlated
    seeds = list(range(1001, 1001 + samples))
    return PoolData("sky130", "inv", LENGTH, seeds, [KEY] * samples, arcs, values)


def test_interior_positions():
    assert montecarlo.interior_positions(13) == list(range(3, 12))
    assert montecarlo.interior_positions(7) == [3, 4, 5]
    assert montecarlo.interior_positions(5) == [3]
    with pytest.raises(MonteCarloError):
        montecarlo.interior_positions(4)


def test_residuals_remove_position_means():
    data = synthetic_pool(offsets={0: 30e-12, 1: 20e-12, 2: 5e-12, 12: -11e-12})
    rise = data.values["rise"]
    result = montecarlo.residuals(rise)
    assert np.allclose(result.mean(axis=0), 0.0, atol=1e-24)
    assert np.allclose(result, rise - rise.mean(axis=0))

    # The offsets stay out of the interior sigma
    stats = montecarlo.summarise(data)
    flat = synthetic_pool()
    assert stats.sigmas[0].sigma == pytest.approx(montecarlo.summarise(flat).sigmas[0].sigma, rel=1e-9)
    assert stats.sigmas[0].sigma == pytest.approx(1e-12, rel=0.05)


def test_pooled_sigma_uses_ddof_one():
    values = np.array([[1.0, 2.0, 9.0], [2.0, 4.0, 9.0], [3.0, 6.0, 9.0]])
    mean, sigma = montecarlo.pooled_sigma(values, [0, 1])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(np.sqrt((1.0 + 4.0) / 2))
    with pytest.raises(MonteCarloError):
        montecarlo.pooled_sigma(values[:1], [0, 1])
    with pytest.raises(MonteCarloError):
        montecarlo.pooled_sigma(values, [])


def test_interior_selection_ignores_enable_block():
    data = synthetic_pool(samples=50)
    interior = montecarlo.interior_positions(LENGTH)

    # Widen the spread of positions 0, 1, 2 and 12 only
    for name in montecarlo.EDGES:
        for column in (0, 1, 2, 12):
            data.values[name][:, column] *= 1 + np.linspace(-0.5, 0.5, 50)
    stats = montecarlo.summarise(data)
    expected = np.sqrt(np.mean([np.var(data.values["fall"][:, p], ddof=1) for p in interior]))
    assert stats.sigmas[1].edge == "fall"
    assert stats.sigmas[1].sigma == pytest.approx(expected, rel=1e-12)
    assert stats.sigmas[1].mean == pytest.approx(data.values["fall"][:, interior].mean(), rel=1e-12)


def test_lag_covariance_exact():
    cov = np.arange(36.0).reshape(6, 6)
    result = montecarlo.lag_covariances(cov, [2, 3, 4, 5])
    assert result[0] == pytest.approx(np.mean([cov[i, i] for i in (2, 3, 4, 5)]))
    assert result[1] == pytest.approx(np.mean([cov[2, 3], cov[3, 4], cov[4, 5]]))
    assert result[2] == pytest.approx(np.mean([cov[2, 4], cov[3, 5]]))
    with pytest.raises(MonteCarloError):
        montecarlo.lag_covariances(cov, [2, 3])


def test_lag_covariance_recovers_coupling():
    sigma, coupling = 1e-12, 0.5
    data = synthetic_pool(samples=20000, sigma=sigma, coupling=coupling)
    stats = montecarlo.summarise(data)

    # Rise and fall are independent draws, so each variance adds once
    variance = 2 * sigma**2
    assert stats.stage_lags[0] == pytest.approx(variance * (1 + coupling**2), rel=0.05)
    assert stats.stage_lags[1] == pytest.approx(variance * coupling, rel=0.08)
    assert abs(stats.stage_lags[2]) < 0.05 * variance
    assert stats.stage_cov.shape == (LENGTH, LENGTH)
    assert np.allclose(stats.arc_lags, stats.stage_lags)


def test_two_cell_stages_keep_arcs_apart():
    data = synthetic_pool(samples=3000, cells=("buf_8", "inv_2"), coupling=0.5)
    stats = montecarlo.summarise(data)
    assert [(item.cell, item.edge) for item in stats.sigmas] == [
        ("buf_8", "rise"), ("buf_8", "fall"), ("inv_2", "rise"), ("inv_2", "fall")]
    assert stats.stage_cov.shape == (LENGTH, LENGTH)
    assert stats.arc_cov.shape == (2 * LENGTH - 1, 2 * LENGTH - 1)

    # A stage holds two coupled arcs, so its variance is 2 (1 + a^2) + 2 a arc variances
    arc_variance = 2e-24
    assert stats.arc_lags[0] == pytest.approx(arc_variance * 1.25, rel=0.06)
    assert stats.stage_lags[0] == pytest.approx(arc_variance * 3.5, rel=0.06)


@pytest.mark.parametrize("first, last", [(20e-12, -11e-12), (-11e-12, 20e-12)])
def test_worst_position_both_orders(first, last):
    data = synthetic_pool(samples=40, offsets={1: first, 12: last}, sigma=0.1e-12)
    stats = montecarlo.summarise(data)
    expected = 1 if abs(first) > abs(last) else 12
    assert stats.worst_position == expected

    # Rise and fall both carry the offset
    assert stats.worst_offset == pytest.approx(2 * max(first, last, key=abs), abs=0.2e-12)
    assert montecarlo.worst_position([0, 5, 1, 1, 1], [2, 3, 4]) == (1, 4.0)
    assert montecarlo.worst_position([0, -5, 1, 1, 1], [2, 3, 4]) == (1, -6.0)


def test_direct_sigma_uses_ddof_one():
    periods = np.array([400e-12, 404e-12, 396e-12])
    result = montecarlo.DirectResult("ihp", "inv", 7, [2001, 2002, 2003], [KEY] * 3, periods, 401e-12, KEY)
    assert result.mean == pytest.approx(400e-12)
    assert result.sigma == pytest.approx(4e-12)
    assert result.relative == pytest.approx(0.01)
    with pytest.raises(MonteCarloError):
        montecarlo.DirectResult("ihp", "inv", 7, [2001], [KEY], periods[:1], 401e-12, KEY)
    with pytest.raises(MonteCarloError):
        montecarlo.DirectResult("ihp", "inv", 7, [1, 2], [KEY] * 2, np.array([1.0, np.nan]), 1.0, KEY)


def fake_decks(samples, cells=("inv_2",), length=LENGTH):
    arcs = [{"cell": "nand2_1", "pin": "A", "from": f"n{length - 1}", "to": "n0", "position": 0}]
    previous = "n0"
    for position in range(1, length):
        for index, cell in enumerate(cells):
            node = f"n{position}" if index == len(cells) - 1 else f"m{position}"
            arcs.append({"cell": cell, "pin": "A", "from": previous, "to": node, "position": position})
            previous = node
    decks = [SimpleNamespace(name=f"ring-{seed}", meta={"arcs": arcs, "length": length, "seed": seed})
             for seed in range(1001, 1001 + samples)]
    return decks


def fake_record(deck, delay=50e-12):
    arcs = []
    for number, arc in enumerate(deck.meta["arcs"]):
        measured = {name: [delay + 1e-15 * ((number + (deck.meta["seed"] or 0) % 7) % 40), delay]
                    for name in montecarlo.QUANTITIES}
        arcs.append(dict(arc, **measured))
    return {"period": 2 * delay * len(arcs), "periods": [], "arcs": arcs}


def test_pool_data_from_records():
    decks = fake_decks(3)
    data = montecarlo.pool_data("sky130", "inv", decks, [fake_record(deck) for deck in decks], [KEY] * 3)
    assert data.seeds == [1001, 1002, 1003]
    assert data.values["rise"].shape == (3, LENGTH)
    assert data.values["rise"][0, 0] == pytest.approx(50e-12 + 0.5 * 1e-15 * (1001 % 7), abs=1e-20)

    # Refuse a record with an arc missing or an empty measurement
    broken = [fake_record(deck) for deck in decks]
    broken[1]["arcs"].pop()
    with pytest.raises(MonteCarloError, match="ring-1002"):
        montecarlo.pool_data("sky130", "inv", decks, broken, [KEY] * 3)
    broken = [fake_record(deck) for deck in decks]
    broken[2]["arcs"][4]["fall"] = []
    with pytest.raises(MonteCarloError, match="ring-1003"):
        montecarlo.pool_data("sky130", "inv", decks, broken, [KEY] * 3)


def test_pool_csv_round_trip(tmp_path):
    data = synthetic_pool(samples=20, cells=("buf_8", "inv_2"))
    for name in montecarlo.QUANTITIES:
        data.values[name] = np.vectorize(montecarlo.fixed)(data.values[name])
    path = tmp_path / "sky130" / "pool_buf.csv"
    montecarlo.write_pool(data, path, montecarlo.banner("sky130", "buf"))
    back = montecarlo.read_pool(path)
    assert (back.kit, back.stage, back.length, back.seeds) == ("sky130", "buf", LENGTH, data.seeds)
    assert back.arcs == data.arcs
    for name in montecarlo.QUANTITIES:
        assert np.array_equal(back.values[name], data.values[name])
    assert montecarlo.summarise(back).sigmas == montecarlo.summarise(data).sigmas

    # Write the summary beside it
    summary = tmp_path / "sky130" / "pool_buf_summary.csv"
    montecarlo.write_pool_summary(back, montecarlo.summarise(back), summary, montecarlo.banner("sky130", "buf"))
    assert summary.read_text().startswith("# generated by make mc")


def write_small_pool(tmp_path):
    data = synthetic_pool(samples=4)
    path = tmp_path / "pool_inv.csv"
    montecarlo.write_pool(data, path, montecarlo.banner("sky130", "inv"))
    return path


def test_read_pool_missing_position_fails(tmp_path):
    path = write_small_pool(tmp_path)
    lines = path.read_text().splitlines(keepends=True)

    # Drop position 5 of one sample
    one = [line for line in lines if not line.startswith("1002,5,")]
    path.write_text("".join(one))
    with pytest.raises(MonteCarloError, match="seed 1002 lacks"):
        montecarlo.read_pool(path)

    # Drop position 5 of every sample
    every = [line for line in lines if line.split(",")[1:2] != ["5"]]
    path.write_text("".join(every))
    with pytest.raises(MonteCarloError, match="position 5"):
        montecarlo.read_pool(path)


@pytest.mark.parametrize("fault", ["number", "fields", "banner", "columns", "key", "repeat", "empty", "missing"])
def test_read_pool_garbled_fails(tmp_path, fault):
    path = write_small_pool(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    if fault == "number":
        lines[5] = lines[5].replace(".", "x", 1)
    elif fault == "fields":
        lines[5] = lines[5].split(",", 1)[1]
    elif fault == "banner":
        lines = lines[1:]
    elif fault == "columns":
        lines[1] = lines[1].replace("fall_ps", "fal_ps")
    elif fault == "key":
        lines[5] = lines[5].rstrip("\n")[:-1] + "\n"
    elif fault == "repeat":
        lines.append(lines[5])
    elif fault == "empty":
        lines = lines[:2]
    elif fault == "missing":
        path.unlink()
        lines = None
    if lines is not None:
        path.write_text("".join(lines))
    with pytest.raises(MonteCarloError):
        montecarlo.read_pool(path)


def test_direct_csv_round_trip(tmp_path):
    periods = np.array([montecarlo.fixed(p) for p in (400.123456789e-12, 404e-12, 396.5e-12)])
    result = montecarlo.DirectResult("ihp", "inv", 7, [2001, 2002, 2003], [KEY] * 3, periods, 401e-12, KEY)
    path, summary = tmp_path / "ihp" / "direct_inv_7.csv", tmp_path / "ihp" / "direct_inv_7_summary.csv"
    montecarlo.write_direct(result, path, summary, montecarlo.banner("ihp", "inv"))
    back = montecarlo.read_direct(path, summary)
    assert np.array_equal(back.periods, result.periods)
    assert (back.kit, back.stage, back.length, back.nominal_key) == ("ihp", "inv", 7, KEY)
    assert back.relative == result.relative

    # Refuse a garbled period
    path.write_text(path.read_text().replace("404.00000", "404.0.0"))
    with pytest.raises(MonteCarloError):
        montecarlo.read_direct(path, summary)


class FakeRunner:
    """Stands in for the worker pool and records what it was asked to run."""

    def __init__(self, fail=None):
        self.decks = []
        self.fail = fail

    def ring_deck(self, kit, stage, length, mode, seed=None):
        deck = fake_decks(1, length=length)[0]
        deck.name = f"ring-{length}-{mode}-{seed}"
        deck.meta = dict(deck.meta, seed=seed, mode=mode)
        return deck

    def run(self, decks, measure, workers=None, cache=None, label="", kit=None):
        from opvar.spice.pool import RunError

        self.decks += decks
        if self.fail is not None:
            raise RunError(decks[self.fail].name, "tail of the log")
        return [fake_record(deck) if deck.meta["seed"] else dict(fake_record(deck), period=400e-12) for deck in decks]

    def deck_key(self, deck, kit, measure):
        return KEY


@pytest.fixture
def runner(monkeypatch):
    from opvar.spice import pool as spice_pool, render

    fake = FakeRunner()
    monkeypatch.setattr(render, "ring_deck", fake.ring_deck)
    monkeypatch.setattr(spice_pool, "run", fake.run)
    monkeypatch.setattr(spice_pool, "deck_key", fake.deck_key)
    monkeypatch.setattr(montecarlo, "RingMeasure", lambda kit: None)
    return fake


def test_pool_and_direct_seeds(runner):
    kit = SimpleNamespace(name="sky130")
    result = montecarlo.pool(kit, "inv", samples=3)
    assert [deck.meta["seed"] for deck in runner.decks] == [1001, 1002, 1003]
    assert {deck.meta["mode"] for deck in runner.decks} == {"mismatch"}
    assert result.data.seeds == [1001, 1002, 1003] and result.data.length == LENGTH

    # Direct rings take the seed range of their length and one nominal run
    for length, first in ((7, 2001), (19, 3001)):
        runner.decks = []
        result = montecarlo.direct(kit, "inv", length, samples=2)
        assert [(deck.meta["mode"], deck.meta["seed"]) for deck in runner.decks] == [
            ("mismatch", first), ("mismatch", first + 1), ("nominal", None)]
        assert result.nominal_period == 400e-12 and result.seeds == [first, first + 1]
    with pytest.raises(MonteCarloError):
        montecarlo.direct(kit, "inv", 13, samples=2)


def test_failed_run_fails_the_pool(runner):
    from opvar.spice.pool import RunError

    runner.fail = 1
    with pytest.raises(RunError, match="ring-13-mismatch-1002"):
        montecarlo.pool(SimpleNamespace(name="sky130"), "inv", samples=3)


def test_direct_ring_in_ngspice(tmp_path):
    from opvar.spice.cache import Cache

    print("running two IHP 7-stage mismatch rings and the nominal ring")
    result = montecarlo.direct("ihp", "inv", 7, samples=2, workers=2, cache=Cache(tmp_path / "cache"))
    assert result.seeds == [2001, 2002]
    assert all(montecarlo.KEY_PATTERN.fullmatch(key) for key in result.keys + [result.nominal_key])
    assert len(set(result.keys + [result.nominal_key])) == 3
    assert 0.8 < result.mean / result.nominal_period < 1.2
    assert result.periods[0] != result.periods[1]


def test_stage_sigma_and_covariance_ratio():
    data = synthetic_pool(samples=20000, sigma=1e-12, coupling=0.5)
    stats = montecarlo.summarise(data)
    assert stats.stage_sigma == pytest.approx(np.sqrt(2.5e-24), rel=0.03)
    assert stats.stage_interior_mean == pytest.approx(100e-12, rel=1e-3)

    # Coupled neighbours add 2 a / (1 + a^2) of a variance per pair
    assert stats.covariance_ratio == pytest.approx(np.sqrt(1 + 2 * 0.5 / 1.25 * 12 / 13), rel=0.03)


# Committed figures against a second calculation

RESULTS = Path(__file__).resolve().parent.parent / "results"


def summary_value(path, quantity, edge=""):
    with open(path) as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    header = rows[0]
    for row in rows[1:]:
        record = dict(zip(header, row))
        if record["quantity"] == quantity and record.get("edge", "") == edge:
            return float(record["value"])
    raise AssertionError(f"{quantity} {edge} not in {path}")


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
@pytest.mark.parametrize("stage", ["inv", "nand"])
def test_committed_pool_sigma_by_hand(kit, stage):
    print(f"hand calculation of the {kit} {stage} pool figures")
    with open(RESULTS / kit / f"pool_{stage}.csv") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))

    # Collect interior delays by position and edge
    delays = {}
    for row in rows:
        position = int(row["position"])
        if 3 <= position <= 11:
            for edge in ("rise", "fall"):
                delays.setdefault((edge, position), []).append(float(row[f"{edge}_ps"]))

    # Pool the per-position sample variances
    summary = RESULTS / kit / f"pool_{stage}_summary.csv"
    for edge in ("rise", "fall"):
        variances, means = [], []
        for position in range(3, 12):
            values = delays[(edge, position)]
            mean = sum(values) / len(values)
            means.append(mean)
            variances.append(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
        sigma = math.sqrt(sum(variances) / len(variances))
        ratio = 100 * sigma / (sum(means) / len(means))
        assert len(delays[(edge, 3)]) == 100
        assert summary_value(summary, "sigma", edge) == pytest.approx(sigma, abs=1e-4)
        assert summary_value(summary, "sigma_over_mean", edge) == pytest.approx(ratio, abs=1e-3)


def committed_rows(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
@pytest.mark.parametrize("stage", ["inv", "nand"])
@pytest.mark.parametrize("length", [7, 19])
def test_committed_direct_sigma_by_hand(kit, stage, length):
    rows = committed_rows(RESULTS / kit / f"direct_{stage}_{length}.csv")
    periods = [float(row["period_ps"]) for row in rows]
    mean = sum(periods) / len(periods)
    sigma = math.sqrt(sum((p - mean) ** 2 for p in periods) / (len(periods) - 1))
    summary = RESULTS / kit / f"direct_{stage}_{length}_summary.csv"
    assert len(periods) == 100
    assert [int(row["seed"]) for row in rows] == list(range(montecarlo.DIRECT_FIRST_SEEDS[length],
                                                            montecarlo.DIRECT_FIRST_SEEDS[length] + 100))
    assert summary_value(summary, "period_mean") == pytest.approx(mean, abs=1e-4)
    assert summary_value(summary, "sigma_over_mean") == pytest.approx(100 * sigma / mean, abs=1e-3)

    # The nominal period of the summary is the nominal file's, with the same key
    nominal = {int(row["length"]): row for row in committed_rows(RESULTS / kit / f"nominal_{stage}.csv")}
    assert summary_value(summary, "nominal_period") == float(nominal[length]["period_ps"])
    assert nominal[length]["key"] in (RESULTS / kit / f"direct_{stage}_{length}_summary.csv").read_text()


@pytest.mark.parametrize("kit", ["sky130", "ihp"])
@pytest.mark.parametrize("stage", ["inv", "nand"])
def test_committed_process_by_hand(kit, stage):
    print(f"hand calculation of the {kit} {stage} chip shifts and D2D sigma")
    rows = committed_rows(RESULTS / kit / f"process_{stage}.csv")
    nominal = {int(row["length"]): float(row["period_ps"]) for row in committed_rows(RESULTS / kit / f"nominal_{stage}.csv")}
    assert sorted(nominal) == [7, 13, 19, 29, 59]
    shifts = [float(row["period_ps"]) / nominal[13] for row in rows]
    mean = sum(shifts) / len(shifts)
    sigma = math.sqrt(sum((s - mean) ** 2 for s in shifts) / (len(shifts) - 1))
    assert [int(row["seed"]) for row in rows] == list(range(5001, 5021))
    assert [float(row["shift"]) for row in rows] == pytest.approx(shifts, abs=1e-9)
    summary = RESULTS / kit / f"process_{stage}_summary.csv"
    assert summary_value(summary, "d2d_sigma") == pytest.approx(100 * sigma, abs=1e-5)


# Faulty inputs

def test_pooled_sigma_with_a_nan_column_fails():
    values = np.array([[1.0, 2.0, np.nan], [2.0, 4.0, 9.0], [3.0, 6.0, 9.0]])
    assert montecarlo.pooled_sigma(values, [0, 1])[1] == pytest.approx(np.sqrt(2.5))
    for columns in ([2], [0, 2], [2, 0]):
        with pytest.raises(MonteCarloError, match="non-finite"):
            montecarlo.pooled_sigma(values, columns)


@pytest.mark.parametrize("period", [0.0, -400e-12, float("nan"), float("inf"), "400p", None])
def test_bad_period_fails(period):
    deck = SimpleNamespace(name="ring-2001")
    with pytest.raises(MonteCarloError, match="ring-2001: no valid period"):
        montecarlo._period(deck, {"period": period})
    if isinstance(period, float):
        periods = np.array([400e-12, period, 401e-12])
        with pytest.raises(MonteCarloError, match="direct inv 7"):
            montecarlo.DirectResult("ihp", "inv", 7, [2001, 2002, 2003], [KEY] * 3, periods, 401e-12, KEY)
        with pytest.raises(MonteCarloError, match="direct inv 7"):
            montecarlo.DirectResult("ihp", "inv", 7, [2001, 2002], [KEY] * 2, periods[[0, 2]], period, KEY)


def test_pool_decks_with_other_arc_layouts_fail():
    decks = fake_decks(3)
    records = [fake_record(deck) for deck in decks]
    assert montecarlo.pool_data("sky130", "inv", decks, records, [KEY] * 3).values["rise"].shape == (3, LENGTH)

    # Change one arc of the second deck, or give it other cells
    for change in ("cell", "position", "length"):
        decks = fake_decks(3)
        arcs = [dict(arc) for arc in decks[1].meta["arcs"]]
        if change == "cell":
            arcs[5]["cell"] = "inv_4"
        elif change == "position":
            arcs[5]["position"] = 6
        else:
            arcs = arcs[:-1]
        decks[1].meta = dict(decks[1].meta, arcs=arcs)
        records = [fake_record(deck) for deck in decks]
        with pytest.raises(MonteCarloError, match="ring-1002: arc layout differs from ring-1001"):
            montecarlo.pool_data("sky130", "inv", decks, records, [KEY] * 3)

    # The first deck may be the odd one
    decks = fake_decks(3) + fake_decks(1, cells=("buf_8", "inv_2"))
    decks = decks[-1:] + decks[:-1]
    decks[0].name = "ring-buf"
    with pytest.raises(MonteCarloError, match="ring-1001: arc layout differs from ring-buf"):
        montecarlo.pool_data("sky130", "inv", decks, [fake_record(deck) for deck in decks], [KEY] * 4)


def test_pool_averages_both_laps():
    decks = fake_decks(2)
    records = [fake_record(deck) for deck in decks]
    records[0]["arcs"][7]["fall"] = [50.02e-12, 49.98e-12]
    data = montecarlo.pool_data("sky130", "inv", decks, records, [KEY] * 2)
    assert data.values["fall"][0, 7] == pytest.approx(50e-12, abs=1e-20)


def test_direct_file_with_a_repeated_seed_fails(tmp_path):
    periods = np.array([400e-12, 404e-12, 396e-12])
    result = montecarlo.DirectResult("ihp", "inv", 7, [2001, 2002, 2003], [KEY] * 3, periods, 401e-12, KEY)
    path, summary = tmp_path / "ihp" / "direct_inv_7.csv", tmp_path / "ihp" / "direct_inv_7_summary.csv"
    montecarlo.write_direct(result, path, summary, montecarlo.banner("ihp", "inv"))
    assert montecarlo.read_direct(path, summary).seeds == [2001, 2002, 2003]

    # Repeat a seed with another period, then the same row
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines + [lines[2].replace("2001,", "2003,", 1)]))
    with pytest.raises(MonteCarloError, match="seed 2003 repeated"):
        montecarlo.read_direct(path, summary)
    path.write_text("".join(lines + [lines[3]]))
    with pytest.raises(MonteCarloError, match="seed 2002 repeated"):
        montecarlo.read_direct(path, summary)


# Nominal rings, process samples and the committed-file check

def test_d2d_sigma_by_hand():
    print("D2D sigma of three chips against a hand calculation")
    nominal = 500e-12
    periods = [490e-12, 500e-12, 525e-12]

    # Shifts 0.98, 1.00 and 1.05 have the mean 3.03 / 3 = 1.01 and the deviations
    # -0.03, -0.01 and 0.04, so sigma = sqrt((0.0009 + 0.0001 + 0.0016) / (3 - 1))
    shifts = [period / nominal for period in periods]
    mean = (shifts[0] + shifts[1] + shifts[2]) / 3
    hand = math.sqrt(((shifts[0] - mean) ** 2 + (shifts[1] - mean) ** 2 + (shifts[2] - mean) ** 2) / (3 - 1))
    assert hand == pytest.approx(math.sqrt(0.0013), rel=1e-12)
    assert montecarlo.d2d_sigma(shifts) == pytest.approx(hand, rel=1e-9)
    result = montecarlo.ProcessResult("sky130", "inv", 13, [5001, 5002, 5003], [KEY] * 3, periods, nominal, KEY)
    assert result.d2d_sigma == pytest.approx(hand, rel=1e-9)
    assert list(result.shifts) == pytest.approx([0.98, 1.00, 1.05], rel=1e-12)


@pytest.mark.parametrize("shifts", [[1.0], [1.0, float("nan"), 1.01], [1.0, -1.0, 1.01], [[1.0, 1.01]]])
def test_d2d_sigma_of_bad_shifts_fails(shifts):
    with pytest.raises(MonteCarloError):
        montecarlo.d2d_sigma(shifts)


def test_nominal_and_process_decks(runner):
    kit = SimpleNamespace(name="ihp")
    result = montecarlo.nominal(kit, "nand")
    assert [(deck.meta["length"], deck.meta["mode"]) for deck in runner.decks] == [
        (59, "nominal"), (29, "nominal"), (19, "nominal"), (13, "nominal"), (7, "nominal")]
    assert sorted(result.periods) == [7, 13, 19, 29, 59] and set(result.keys.values()) == {KEY}

    # Process samples are the 13-stage ring of the global section and its nominal run
    runner.decks = []
    result = montecarlo.process(kit, "nand")
    assert [(deck.meta["mode"], deck.meta["seed"]) for deck in runner.decks] == (
        [("global", seed) for seed in range(5001, 5021)] + [("nominal", None)])
    assert {deck.meta["length"] for deck in runner.decks} == {13}
    assert result.seeds == list(range(5001, 5021)) and result.nominal_period == 400e-12


def test_process_without_global_section_fails(monkeypatch, capsys):
    from dataclasses import replace

    from opvar import kits
    from opvar.spice import pool as spice_pool

    print("the process step of a kit without a global section must fail, not skip")
    nokit = kits.load_kit(Path(__file__).parent / "cases" / "nokit" / "nokit.toml")
    with pytest.raises(MonteCarloError, match="process samples cannot be rendered.*no global section"):
        montecarlo.process(nokit, "inv")

    # The command fails before it runs any deck
    sky130 = kits.load_kit("sky130")
    bare = replace(sky130, sections=replace(sky130.sections, global_=None))
    monkeypatch.setattr(montecarlo, "_load", lambda kit: bare)
    monkeypatch.setattr(spice_pool, "run", lambda *args, **kwargs: pytest.fail("a deck was run"))
    assert montecarlo.main(["--kit", "sky130", "--stage", "inv"]) == 1
    error = capsys.readouterr().err
    assert "no global section" in error and "FAIL sky130 inv" in error


def synthetic_results(samples=20):
    data = synthetic_pool(samples=samples, coupling=0.3)
    for name in montecarlo.QUANTITIES:
        data.values[name] = np.vectorize(montecarlo.fixed)(data.values[name])
    pool_result = montecarlo.PoolResult(data, montecarlo.summarise(data))
    rng = np.random.default_rng(11)
    nominal_periods = {7: 400e-12, 13: 730e-12, 19: 1060e-12, 29: 1610e-12, 59: 3260e-12}
    keys = {length: f"{length:064x}" for length in nominal_periods}
    direct_results = []
    for length, first in ((7, 2001), (19, 3001)):
        periods = [montecarlo.fixed(p) for p in nominal_periods[length] * (1 + 0.008 * rng.standard_normal(samples))]
        direct_results.append(montecarlo.DirectResult("sky130", "inv", length, list(range(first, first + samples)),
                                                      [KEY] * samples, periods, nominal_periods[length], keys[length]))
    nominal = montecarlo.NominalResult("sky130", "inv", dict(nominal_periods), dict(keys))
    periods = [montecarlo.fixed(p) for p in 730e-12 * (1 + 0.003 * rng.standard_normal(20))]
    process = montecarlo.ProcessResult("sky130", "inv", 13, list(range(5001, 5021)), [KEY] * 20, periods,
                                       730e-12, keys[13])
    return montecarlo.StageResults(pool_result, direct_results, nominal, process)


def test_results_round_trip_and_recompute(tmp_path):
    results = synthetic_results()
    folder = tmp_path / "sky130"
    header = montecarlo.banner("sky130", "inv")
    written = montecarlo.write_results(results, folder, header)
    assert sorted(path.name for path in written) == sorted([
        "pool_inv.csv", "pool_inv_summary.csv", "direct_inv_7.csv", "direct_inv_7_summary.csv",
        "direct_inv_19.csv", "direct_inv_19_summary.csv", "nominal_inv.csv", "process_inv.csv",
        "process_inv_summary.csv", "prediction_inv.csv"])
    assert all(path.read_text().startswith("# generated by make mc") for path in written)

    # Reading back and writing again gives the same files
    back = montecarlo.read_results(folder, "inv")
    assert montecarlo.consistency(back) == []
    assert back.process.d2d_sigma == results.process.d2d_sigma
    assert [item.predicted for item in back.predictions] == [item.predicted for item in results.predictions]
    again = montecarlo.write_results(back, tmp_path / "again", header)
    assert montecarlo._compare(again, folder) == []

    # A summary that the samples do not give is found
    summary = folder / "process_inv_summary.csv"
    summary.write_text(summary.read_text().replace("d2d_sigma,0.", "d2d_sigma,1."))
    assert montecarlo._compare(again, folder) == [
        f"{summary}:8: committed {summary.read_text().splitlines()[7]!r}, "
        f"computed {(tmp_path / 'again' / summary.name).read_text().splitlines()[7]!r}"]


def test_nominal_that_differs_from_a_summary_is_found():
    results = synthetic_results()
    results.nominal.periods[19] += 1e-15
    problems = montecarlo.consistency(results)
    assert len(problems) == 1 and "direct 19-stage summary" in problems[0]
    results = synthetic_results()
    results.nominal.keys[13] = KEY
    problems = montecarlo.consistency(results)
    assert len(problems) == 1 and "process summary" in problems[0]


@pytest.mark.parametrize("drop", ["position 12", "position 5", "one sample"])
def test_committed_pool_without_a_position_fails(tmp_path, drop):
    montecarlo.write_results(synthetic_results(), tmp_path / "sky130", montecarlo.banner("sky130", "inv"))
    path = tmp_path / "sky130" / "pool_inv.csv"
    lines = path.read_text().splitlines(keepends=True)
    if drop == "one sample":
        kept = [line for line in lines if not line.startswith("1003,7,")]
    else:
        position = drop.split()[1]
        kept = [line for line in lines if line.split(",")[1:2] != [position]]
    path.write_text("".join(kept))

    # Without position 12 the file still reads as a 12-stage ring, which the prediction refuses
    message = {"position 12": "ring has 13 stages", "position 5": "position 5", "one sample": "seed 1003 lacks"}[drop]
    with pytest.raises(MonteCarloError, match=message):
        montecarlo.read_results(tmp_path / "sky130", "inv")


@pytest.mark.parametrize("name, old, new", [
    ("nominal_inv.csv", "\n13,", "\n7,"),
    ("nominal_inv.csv", "length,", "lengths,"),
    ("process_inv.csv", "\n5002,", "\n5001,"),
    ("process_inv_summary.csv", "nominal_period,730", "nominal_period,x730"),
    ("process_inv_summary.csv", "ring_length,13,stages,\n", ""),
    ("process_inv_summary.csv", "ring_length,13,", "ring_length,7,"),
    ("process_inv.csv", ",1.", ",x1."),
    ("direct_inv_7_summary.csv", "sigma_over_mean_standard_error,", "sigma_over_mean_standard_eror,"),
    ("direct_inv_19_summary.csv", "sigma_over_mean_standard_error,0.", "sigma_over_mean_standard_error,x0."),
    ("direct_inv_19_summary.csv", "sigma_over_mean_standard_error,0.", "sigma_over_mean_standard_error,-0."),
    ("direct_inv_7_summary.csv", ",pp,", ",%,"),
    ("process_inv_summary.csv", "d2d_sigma_standard_error,", "d2d_sigma_standard,"),
    ("process_inv_summary.csv", "d2d_sigma_standard_error,0.", "d2d_sigma_standard_error,nan"),
    ("process_inv_summary.csv", "d2d_sigma_standard_error,0.", "d2d_sigma_standard_error,inf"),
])
def test_garbled_nominal_or_process_file_fails(tmp_path, name, old, new):
    montecarlo.write_results(synthetic_results(), tmp_path / "sky130", montecarlo.banner("sky130", "inv"))
    path = tmp_path / "sky130" / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    print(f"{name}: {old!r} made {new!r}")
    with pytest.raises(MonteCarloError) as failure:
        montecarlo.read_results(tmp_path / "sky130", "inv")
    assert "standard_error" not in old or "standard" in str(failure.value)


def test_render_only_check_finds_a_changed_key(tmp_path, capsys):
    from opvar import kits

    print("render every IHP inv deck and compare its key with a copy of results/ that has one key changed")
    folder = tmp_path / "ihp"
    folder.mkdir()
    for path in (RESULTS / "ihp").glob("*_inv*.csv"):
        (folder / path.name).write_text(path.read_text())
    assert montecarlo.main(["--kit", "ihp", "--stage", "inv", "--check", "--render-only", "--results", str(folder)]) == 0
    assert "328 of 328 rendered deck keys equal" in capsys.readouterr().out

    # Change the key of one process sample
    path = folder / "process_inv.csv"
    lines = path.read_text().splitlines(keepends=True)
    lines[4] = lines[4][:-5] + ("1111\n" if lines[4].endswith("0000\n") else "0000\n")
    path.write_text("".join(lines))
    assert montecarlo.main(["--kit", "ihp", "--stage", "inv", "--check", "--render-only", "--results", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "327 of 328 rendered deck keys equal" in captured.out
    assert "process_inv.csv seed 5003: committed key" in captured.err and "FAIL ihp inv" in captured.err


# Lap rule over a batch of runs

def lap_record(first, second):
    arcs = [{"from": "n2", "to": "n0", "rise": [40e-12, 40e-12], "fall": [50e-12, 50e-12]},
            {"from": "n0", "to": "n1", "rise": [first, second], "fall": [35e-12, 35e-12]},
            {"from": "n1", "to": "n2", "rise": [30e-12, 30e-12], "fall": [36e-12, 36e-12]}]
    return {"period": 231e-12, "arcs": arcs}


@pytest.mark.parametrize("spread, passed", [(0.049e-12, True), (0.051e-12, False)])
@pytest.mark.parametrize("order", ["second lap slower", "first lap slower"])
def test_lap_rule_just_inside_and_outside_in_both_orders(spread, passed, order):
    print(f"one arc whose laps differ by {spread * 1e12:.3f} ps, {order}")
    laps = (30e-12, 30e-12 + spread) if order == "second lap slower" else (30e-12 + spread, 30e-12)
    decks = [SimpleNamespace(name="ring-a"), SimpleNamespace(name="ring-b")]
    records = [lap_record(30e-12, 30e-12), lap_record(*laps)]
    assert montecarlo.lap_spreads(decks, records) == pytest.approx([0.0, spread], abs=1e-18)
    if passed:
        montecarlo.check_laps(decks, records, "batch")
    else:
        with pytest.raises(MonteCarloError, match=r"batch: 1 of 2 runs .* ring-b 0\.0510 ps"):
            montecarlo.check_laps(decks, records, "batch")


def test_lap_rule_names_every_run_over_the_limit():
    decks = [SimpleNamespace(name=f"ring-{k}") for k in range(3)]
    records = [lap_record(30e-12, 30.06e-12), lap_record(30e-12, 30e-12), lap_record(30.07e-12, 30e-12)]
    with pytest.raises(MonteCarloError, match=r"2 of 3 runs .* ring-0 0\.0600 ps, ring-2 0\.0700 ps"):
        montecarlo.check_laps(decks, records, "batch")


@pytest.mark.parametrize("record", [{"period": 1e-10}, {"arcs": []}, {"arcs": "x"}, None,
                                    {"arcs": [{"from": "a", "to": "b", "rise": [1e-11], "fall": [1e-11, 1e-11]}]},
                                    {"arcs": [{"from": "a", "to": "b", "rise": [1e-11, float("nan")],
                                               "fall": [1e-11, 1e-11]}]}])
def test_lap_rule_fails_on_a_missing_or_garbled_record(record):
    with pytest.raises(MonteCarloError):
        montecarlo.check_laps([SimpleNamespace(name="ring-a")], [record], "batch")

    # One record for two decks
    with pytest.raises(MonteCarloError, match="1 results for 2 decks"):
        montecarlo.lap_spreads([SimpleNamespace(name="ring-a"), SimpleNamespace(name="ring-b")], [lap_record(3e-11, 3e-11)])


# Two-cell stages

def test_two_cell_pool_counts_cell_arcs():
    print("7-stage buf ring: the enable and six stages of buf_8 then inv_2 give 13 cell arcs")
    decks = fake_decks(3, cells=("buf_8", "inv_2"), length=7)
    data = montecarlo.pool_data("sky130", "buf", decks, [fake_record(deck) for deck in decks], [KEY] * 3)
    assert len(data.arcs) == 2 * (7 - 1) + 1
    assert [(arc.position, arc.index, arc.cell) for arc in data.arcs[:5]] == [
        (0, 0, "nand2_1"), (1, 0, "buf_8"), (1, 1, "inv_2"), (2, 0, "buf_8"), (2, 1, "inv_2")]
    assert montecarlo.layout_problems(data, decks[0]) == []

    # Each position's period contribution holds both of its cell arcs
    per_arc = data.values["rise"] + data.values["fall"]
    assert data.contributions()[:, 3] == pytest.approx(per_arc[:, 5] + per_arc[:, 6], abs=1e-24)


def test_two_cell_pool_without_the_inner_node_fails(tmp_path):
    print("a buf pool file with one arc per stage (no inner node) against the rendered two-cell deck")
    decks = fake_decks(3, cells=("buf_8", "inv_2"), length=13)
    one_arc = fake_decks(3, cells=("buf_8",), length=13)
    data = montecarlo.pool_data("sky130", "buf", one_arc, [fake_record(deck) for deck in one_arc], [KEY] * 3)
    path = tmp_path / "sky130" / "pool_buf.csv"
    montecarlo.write_pool(data, path, montecarlo.banner("sky130", "buf"))
    back = montecarlo.read_pool(path)
    problems = montecarlo.layout_problems(back, decks[0])
    assert len(problems) == 1 and "13 arcs" in problems[0] and "25 cell arcs" in problems[0]

    # A file that drops the inner arc of one stage only fails on reading
    lines = path.read_text().splitlines(keepends=True)
    two = montecarlo.pool_data("sky130", "buf", decks, [fake_record(deck) for deck in decks], [KEY] * 3)
    montecarlo.write_pool(two, path, montecarlo.banner("sky130", "buf"))
    lines = [line for line in path.read_text().splitlines(keepends=True) if not line.startswith("1002,4,1,")]
    path.write_text("".join(lines))
    with pytest.raises(MonteCarloError, match=r"seed 1002 lacks \(position, arc\) \[\(4, 1\)\]"):
        montecarlo.read_pool(path)


# Standard errors

@pytest.mark.parametrize("kit", ["sky130", "ihp"])
@pytest.mark.parametrize("stage", ["inv", "nand"])
def test_committed_direct_standard_error_by_hand(kit, stage):
    from opvar import bootstrap

    print(f"{kit} {stage}: direct standard errors from the committed periods, one resample at a time")
    rng = np.random.default_rng(bootstrap.SEED)
    draws = rng.integers(100, size=(bootstrap.RESAMPLES, 100))
    for length in (7, 19):
        periods = np.array([float(row["period_ps"]) for row in committed_rows(RESULTS / kit / f"direct_{stage}_{length}.csv")])
        ratios = [periods[rows].std(ddof=1) / periods[rows].mean() for rows in draws]
        summary = RESULTS / kit / f"direct_{stage}_{length}_summary.csv"
        assert summary_value(summary, "sigma_over_mean_standard_error") == pytest.approx(
            100 * np.std(ratios, ddof=1), abs=1e-4)


def test_report_gives_every_standard_error():
    results = synthetic_results()
    text = montecarlo.report(results)
    print(text)
    for result in results.direct:
        assert f"{100 * result.relative:.3f} % +- {100 * result.standard_error:.3f} pp" in text
    assert f"D2D sigma {100 * results.process.d2d_sigma:.4f} % +- {100 * results.process.d2d_standard_error:.4f} pp" in text
    for item in results.predictions:
        assert f"predicted {100 * item.predicted:.4f} % +- {100 * item.predicted_error:.4f} pp" in text
        assert f"{100 * item.independent:.4f} % +- {100 * item.independent_error:.4f} pp independent" in text
    assert "reported, not gated" in text


def test_direct_and_process_standard_errors_follow_the_spread():
    results = synthetic_results(samples=100)
    direct = results.direct[0]
    wider = montecarlo.DirectResult("sky130", "inv", 7, direct.seeds, direct.keys,
                                    direct.mean + 2 * (direct.periods - direct.mean), direct.nominal_period,
                                    direct.nominal_key)
    assert wider.standard_error == pytest.approx(2 * direct.standard_error, rel=0.01)
    assert 0 < results.process.d2d_standard_error < results.process.d2d_sigma


def test_changed_standard_error_is_found_by_the_render_only_check(tmp_path, capsys):
    print("render every IHP inv deck and compare a copy of results/ with two standard errors changed")
    folder = tmp_path / "ihp"
    folder.mkdir()
    for path in (RESULTS / "ihp").glob("*_inv*.csv"):
        (folder / path.name).write_text(path.read_text())

    # Change the last digit of one direct and one predicted standard error
    summary = folder / "direct_inv_19_summary.csv"
    lines = summary.read_text().splitlines(keepends=True)
    number = next(i for i, line in enumerate(lines) if line.startswith("sigma_over_mean_standard_error,"))
    name, value, rest = lines[number].split(",", 2)
    lines[number] = f"{name},{float(value) + 0.0001:.4f},{rest}"
    summary.write_text("".join(lines))
    prediction = folder / "prediction_inv.csv"
    lines = prediction.read_text().splitlines(keepends=True)
    fields = lines[2].split(",")
    fields[4] = f"{float(fields[4]) + 0.0001:.4f}"
    lines[2] = ",".join(fields)
    prediction.write_text("".join(lines))

    assert montecarlo.main(["--kit", "ihp", "--stage", "inv", "--check", "--render-only", "--results", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "328 of 328 rendered deck keys equal" in captured.out
    assert f"{summary}:{number + 1}: committed" in captured.err
    assert f"{prediction}:3: committed" in captured.err and "FAIL ihp inv" in captured.err


# Committed lap spreads

@pytest.mark.parametrize("name, column", [("pool_inv.csv", "lap_spread_ps"), ("direct_inv_7.csv", "lap_spread_ps"),
                                          ("nominal_inv.csv", "lap_spread_ps"), ("process_inv.csv", "lap_spread_ps")])
@pytest.mark.parametrize("value, message", [("0.04900", None), ("0.05100", "over 0.05 ps"),
                                            ("x", "is not a number"), ("-0.00100", "negative"), ("nan", "not finite")])
def test_committed_lap_spread_is_held_to_the_limit(tmp_path, name, column, value, message):
    print(f"{name}: one run's lap spread set to {value} ps")
    folder = tmp_path / "ihp"
    folder.mkdir()
    for path in (RESULTS / "ihp").glob("*_inv*.csv"):
        (folder / path.name).write_text(path.read_text())
    path = folder / name
    lines = path.read_text().splitlines(keepends=True)
    header = lines[1].rstrip("\n").split(",")
    index = header.index(column)
    fields = lines[3].rstrip("\n").split(",")
    fields[index] = value
    lines[3] = ",".join(fields) + "\n"
    path.write_text("".join(lines))
    if message is None:
        montecarlo.read_results(folder, "inv")
    else:
        with pytest.raises(MonteCarloError, match=message):
            montecarlo.read_results(folder, "inv")


def test_committed_files_without_lap_spreads_fail(tmp_path):
    folder = tmp_path / "ihp"
    folder.mkdir()
    for path in (RESULTS / "ihp").glob("*_inv*.csv"):
        text = path.read_text()
        if path.name == "direct_inv_19.csv":
            lines = text.splitlines(keepends=True)
            text = "".join(lines[:1] + [",".join(line.split(",")[:2] + line.split(",")[3:]) for line in lines[1:]])
        (folder / path.name).write_text(text)
    with pytest.raises(MonteCarloError, match="columns"):
        montecarlo.read_results(folder, "inv")


def test_pool_spread_is_the_widest_lap_difference_of_each_arc():
    decks = fake_decks(2)
    records = [fake_record(deck) for deck in decks]
    records[1]["arcs"][5]["rise"] = [50.00e-12, 50.03e-12]
    records[1]["arcs"][5]["fall"] = [50.01e-12, 49.99e-12]
    data = montecarlo.pool_data("sky130", "inv", decks, records, [KEY] * 2)
    assert data.spreads[1, 5] == pytest.approx(0.03e-12, abs=1e-20)
    records[1]["arcs"][5]["fall"] = [50.06e-12, 49.99e-12]
    with pytest.raises(MonteCarloError, match="over 0.05 ps"):
        montecarlo.pool_data("sky130", "inv", decks, records, [KEY] * 2)
