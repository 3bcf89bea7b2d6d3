# ngspice worker pool

import dataclasses
import json
import os
import time

import pytest

from opvar import raw
from opvar.kits import load_kit
from opvar.spice import pool, render
from opvar.spice.cache import Cache, CacheError
from opvar.spice.pool import RunError


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp")


def short_ring(kit, length, tstop=1.5e-9, **changes):
    """A 3- to 7-stage IHP ring, short enough to run in well under a second."""
    deck = render.ring_deck(kit, "inv", length, "nominal", tstop=tstop)
    return dataclasses.replace(deck, **changes) if changes else deck


class Points:
    settings = {"what": "points"}
    version = "points-1"

    def __init__(self):
        self.paths = []

    def __call__(self, raw_path, deck):
        self.paths.append(raw_path)
        data = raw.read_raw(raw_path)
        return {"name": deck.name, "points": len(data.time), "end": float(data.time[-1])}


def test_results_come_in_deck_order(kit, tmp_path, capsys):
    # The long deck comes first, so it finishes last
    decks = [short_ring(kit, 7, tstop=6e-9), short_ring(kit, 3), short_ring(kit, 5)]
    measure = Points()
    results = pool.run(decks, measure, workers=2, label="order", root=tmp_path / "run")
    assert [result["name"] for result in results] == [deck.name for deck in decks]
    assert results[0]["end"] == pytest.approx(6e-9)

    # Every run printed one line, and its raw file was removed
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[1] for line in lines] == ["[1/3]", "[2/3]", "[3/3]"]
    assert lines[-1].split()[2] == decks[0].name
    assert all(line.startswith("order [") and line.endswith(" s") for line in lines)
    assert measure.paths and not any(path.exists() for path in measure.paths)

    # Each worker kept its own folder with the kit's .spiceinit
    folders = sorted((tmp_path / "run" / "ihp").iterdir())
    assert [folder.name for folder in folders] == ["w00", "w01"]
    assert (folders[0] / ".spiceinit").read_text() == kit.spiceinit_text()


def test_cached_results_skip_the_run(kit, tmp_path, capsys):
    decks = [short_ring(kit, 3), short_ring(kit, 5)]
    store = Cache(tmp_path / "cache")
    first = pool.run(decks, Points(), workers=2, cache=store, root=tmp_path / "run")
    capsys.readouterr()
    again = pool.run(decks, Points(), workers=2, cache=store, root=tmp_path / "run")
    assert again == first
    assert capsys.readouterr().out.split() == ["[1/2]", decks[0].name, "cached", "[2/2]", decks[1].name, "cached"]

    key = pool.deck_key(decks[0], kit, Points())
    entry = store.get(key)
    assert entry["measurement"] == first[0]
    assert 0 < len(entry["log"]) <= pool.LOG_TAIL

    # A measurement without settings and version cannot be cached
    with pytest.raises(ValueError, match="cannot be cached"):
        pool.run(decks, lambda path, deck: {}, workers=1, cache=store, root=tmp_path / "run")


def test_syntax_error_fails_the_run(kit, tmp_path):
    good = short_ring(kit, 3)
    broken = short_ring(kit, 5)
    broken = dataclasses.replace(broken, text=broken.text.replace("sg13g2_inv_2\n", "sg13g2_inv_77\n", 1))
    with pytest.raises(RunError) as caught:
        pool.run([good, broken], Points(), workers=2, root=tmp_path / "run")
    assert caught.value.deck == broken.name
    assert "exited with code 1" in str(caught.value)
    assert "unknown subckt" in caught.value.tail


def test_missing_raw_fails_the_run(kit, tmp_path):
    deck = short_ring(kit, 3)
    deck = dataclasses.replace(deck, text=deck.text.replace("write out.raw\n", ""))
    with pytest.raises(RunError, match="wrote no out.raw") as caught:
        pool.run([deck], Points(), workers=1, root=tmp_path / "run")
    assert caught.value.deck == deck.name
    assert "No. of Data Rows" in caught.value.tail


def test_error_line_fails_a_run_that_exits_cleanly(kit, tmp_path):
    # ngspice exits with 0 when the control block only echoes an error
    deck = short_ring(kit, 3)
    deck = dataclasses.replace(deck, text=deck.text.replace("write out.raw\n", "write out.raw\necho Error: planted\n"))
    with pytest.raises(RunError, match="reported 'Error: planted'"):
        pool.run([deck], Points(), workers=1, root=tmp_path / "run")


def test_measure_error_names_the_deck(kit, tmp_path):
    def broken(raw_path, deck):
        raise KeyError("v(n9)")

    deck = short_ring(kit, 3)
    with pytest.raises(KeyError) as caught:
        pool.run([deck], broken, workers=1, root=tmp_path / "run")
    assert f"while measuring deck {deck.name}" in caught.value.__notes__
    with pytest.raises(TypeError, match="not dict"):
        pool.run([deck], lambda path, deck: [1], workers=1, root=tmp_path / "run")


def test_failure_patterns():
    harmless = [
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "option SCALE: Scale is set to 1e-06 for instance and model parameters",
        "Note: Compatibility modes selected: hs a",
        "binary raw file \"out.raw\"",
        "Using KLU as Direct Linear Solver",
        "Reference value :  1.00000e-09",
    ]
    assert pool.failure("\n".join(harmless)) is None
    failing = [
        "Error: unknown subckt: xs3 n2 n3 vdd 0 sg13g2_inv_77",
        "ERROR: fatal error in ngspice, exit(1)",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"n3\"",
        "tran simulation(s) aborted",
        "    Simulation interrupted due to error!",
        "no simulations run!",
    ]
    for line in failing:
        assert pool.failure("Note: fine\n" + line + "\nNote: after") == line.strip()


def test_bad_arguments(kit, tmp_path, monkeypatch):
    deck = short_ring(kit, 3)
    with pytest.raises(ValueError, match="names repeat"):
        pool.run([deck, deck], Points(), workers=1, root=tmp_path / "run")
    with pytest.raises(ValueError, match="at least 1"):
        pool.run([deck], Points(), workers=0, root=tmp_path / "run")
    monkeypatch.setenv("OPVAR_WORKERS", "two")
    with pytest.raises(ValueError, match="OPVAR_WORKERS"):
        pool.default_workers()
    monkeypatch.setenv("OPVAR_WORKERS", "2")
    assert pool.default_workers() == 2
    assert pool.run([], Points(), workers=1, root=tmp_path / "run") == []


# Cache entries met inside the pool

def test_garbled_cache_entry_fails_the_pool(kit, tmp_path, capsys):
    decks = [short_ring(kit, 3), short_ring(kit, 5)]
    store = Cache(tmp_path / "cache")
    pool.run(decks, Points(), workers=2, cache=store, root=tmp_path / "run")
    capsys.readouterr()

    # Cut the second entry short, as a full disk would
    path = store.path(pool.deck_key(decks[1], kit, Points()))
    path.write_text(path.read_text()[:20])
    with pytest.raises(CacheError, match="garbled") as caught:
        pool.run(decks, Points(), workers=2, cache=store, root=tmp_path / "run")
    print(caught.value)
    assert str(path) in str(caught.value)

    # An entry without its measurement fails too
    path.write_text(json.dumps({"log": []}))
    with pytest.raises(CacheError, match=f"{decks[1].name} has no measurement"):
        pool.run(decks, Points(), workers=2, cache=store, root=tmp_path / "run")


class PointsElsewhere(Points):
    """The same measurement, defined again in another module."""


PointsElsewhere.__module__ = "opvar.raw"


def test_key_follows_the_measurement_module(kit):
    deck = short_ring(kit, 3)
    here = pool.deck_key(deck, kit, Points())
    elsewhere = pool.deck_key(deck, kit, PointsElsewhere())
    settings, version = pool.measure_identity(Points())
    print(f"code version {version}")
    assert here != elsewhere
    assert version.startswith("points-1+") and __name__ in version


def test_measurement_without_a_module_fails(kit):
    class Loose(Points):
        pass

    Loose.__module__ = "no_such_module_here"
    with pytest.raises(ValueError, match="cannot be read"):
        pool.measure_identity(Loose())


# Hung runs

def test_hung_run_is_stopped(kit, tmp_path, monkeypatch):
    # The deck starts a script that outlives the limit and leaves its process id
    folder = tmp_path / "run" / "ihp" / "w00"
    folder.mkdir(parents=True)
    (folder / "hang.sh").write_text("echo $$ > sleep.pid\nexec sleep 600\n")
    deck = short_ring(kit, 3)
    deck = dataclasses.replace(deck, text=deck.text.replace("write out.raw\n", "shell sh hang.sh\nwrite out.raw\n"))
    monkeypatch.setattr(pool, "TIME_LIMIT", 3)
    start = time.perf_counter()
    with pytest.raises(RunError, match="did not finish within 3 s and was stopped") as caught:
        pool.run([deck], Points(), workers=1, root=tmp_path / "run")
    print(f"stopped after {time.perf_counter() - start:.1f} s: {caught.value.reason}")
    assert caught.value.deck == deck.name
    assert time.perf_counter() - start < 30

    sleeper = int((folder / "sleep.pid").read_text())
    for _ in range(50):
        try:
            os.kill(sleeper, 0)
        except ProcessLookupError:
            break
        time.sleep(0.1)
    else:
        pytest.fail(f"process {sleeper} started by the hung deck is still running")


def test_slow_run_inside_the_limit_passes(kit, tmp_path, monkeypatch):
    deck = short_ring(kit, 3)
    deck = dataclasses.replace(deck, text=deck.text.replace("write out.raw\n", "shell sleep 2\nwrite out.raw\n"))
    monkeypatch.setattr(pool, "TIME_LIMIT", 20)
    result = pool.run([deck], Points(), workers=1, root=tmp_path / "run")
    print(f"a run with a 2 s pause under a 20 s limit gave {result[0]['points']} points")
    assert result[0]["end"] == pytest.approx(1.5e-9)


def test_time_limit_is_generous():
    assert pool.TIME_LIMIT >= 600


# CPU seconds

class Noting(Cache):
    def __init__(self, root):
        super().__init__(root)
        self.notes = []

    def note(self, deck, key, measurement, seconds, label):
        self.notes.append((deck.name, key, seconds, label))


def test_cpu_seconds_reach_the_cache_and_its_notes(kit, tmp_path):
    decks = [short_ring(kit, 3), short_ring(kit, 7, tstop=6e-9)]
    store = Noting(tmp_path / "cache")
    pool.run(decks, Points(), workers=2, cache=store, label="first", root=tmp_path / "run")
    first = {name: seconds for name, _, seconds, _ in store.notes}
    print(f"CPU seconds of the runs: {first}")
    assert [name for name, *_ in store.notes] == [deck.name for deck in decks]
    assert all(0 < seconds < 60 for seconds in first.values())
    assert first[decks[1].name] > first[decks[0].name]
    for deck, (_, key, seconds, label) in zip(decks, store.notes):
        assert store.get(key)["seconds"] == seconds and label == "first"

    # Served from the cache, the notes keep the seconds of the runs
    store.notes.clear()
    pool.run(decks, Points(), workers=2, cache=store, label="again", root=tmp_path / "run")
    assert {name: seconds for name, _, seconds, _ in store.notes} == first


def test_closed_cache_runs_nothing(kit, tmp_path):
    class Closed(Cache):
        closed = True

    with pytest.raises(CacheError, match="is not in"):
        pool.run([short_ring(kit, 3)], Points(), workers=1, cache=Closed(tmp_path / "cache"), root=tmp_path / "run")
    assert not (tmp_path / "run").exists()
