# Measurement cache keys and entries

import dataclasses
import json

import pytest

from opvar.kits import load_kit
from opvar.spice import cache as spice_cache
from opvar.spice.cache import Cache, CacheError
from opvar.spice.render import Deck

SETTINGS = {"skip": 2, "periods": 4, "thresholds": [20.0, 50.0, 80.0]}
VERSION = "measure-1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp")


@pytest.fixture
def deck(tmp_path):
    models = tmp_path / "models.lib"
    models.write_text(".param a=1\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt c1 a y\n.ends\n")
    return Deck("ihp-test-1", "ihp", "* test\n.lib models.lib tt\n.end\n", [models, cells], {})


def test_key_is_stable_and_hex(deck, kit):
    first = spice_cache.key(deck, kit, SETTINGS, VERSION)
    again = spice_cache.key(deck, kit, dict(reversed(SETTINGS.items())), VERSION)
    assert first == again
    assert len(first) == 64 and int(first, 16) >= 0
    assert Cache().key(deck, kit, SETTINGS, VERSION) == first


def test_key_follows_included_file(deck, kit):
    before = spice_cache.key(deck, kit, SETTINGS, VERSION)
    deck.includes[1].write_text(".subckt c1 a y\nr1 a y 1k\n.ends\n")
    assert spice_cache.key(deck, kit, SETTINGS, VERSION) != before


def test_key_follows_spiceinit(deck, kit):
    before = spice_cache.key(deck, kit, SETTINGS, VERSION)
    changed = dataclasses.replace(kit, spice_init=["set ngbehavior=hsa"])
    assert changed.spiceinit_text() != kit.spiceinit_text()
    assert spice_cache.key(deck, changed, SETTINGS, VERSION) != before


def test_key_follows_osdi_file(deck, kit, tmp_path):
    before = spice_cache.key(deck, kit, SETTINGS, VERSION)
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"first")
    changed = dataclasses.replace(kit, osdi=[osdi])
    with_file = spice_cache.key(deck, changed, SETTINGS, VERSION)
    osdi.write_bytes(b"second")
    assert len({before, with_file, spice_cache.key(deck, changed, SETTINGS, VERSION)}) == 3


def test_key_follows_settings_version_and_text(deck, kit):
    before = spice_cache.key(deck, kit, SETTINGS, VERSION)
    assert spice_cache.key(deck, kit, {**SETTINGS, "periods": 5}, VERSION) != before
    assert spice_cache.key(deck, kit, SETTINGS, "measure-2") != before
    other = dataclasses.replace(deck, text=deck.text.replace("tt", "tt_mm"))
    assert spice_cache.key(other, kit, SETTINGS, VERSION) != before


def test_key_follows_ngspice_version(deck, kit, monkeypatch):
    before = spice_cache.key(deck, kit, SETTINGS, VERSION)
    print(f"ngspice on PATH: {spice_cache.ngspice_version()}")
    monkeypatch.setattr(spice_cache, "ngspice_version", lambda: "ngspice-46 : Circuit level simulation program")
    assert spice_cache.key(deck, kit, SETTINGS, VERSION) != before


@pytest.mark.parametrize("change", [
    {"t_enable": 2.5e-10},
    {"nodes": ["n0", "n2", "n1"]},
    {"arcs": [{"from": "n0", "to": "n2"}]},
    {"copies": 8},
    {"added": None},
])
def test_key_follows_deck_metadata(deck, kit, change):
    meta = {"t_enable": 2e-10, "nodes": ["n0", "n1", "n2"], "arcs": [{"from": "n0", "to": "n1"}], "copies": 7}
    before = spice_cache.key(dataclasses.replace(deck, meta=meta), kit, SETTINGS, VERSION)
    reordered = dict(reversed(meta.items()))
    assert spice_cache.key(dataclasses.replace(deck, meta=reordered), kit, SETTINGS, VERSION) == before
    changed = {**meta, **change}
    print(f"metadata change {change}")
    assert spice_cache.key(dataclasses.replace(deck, meta=changed), kit, SETTINGS, VERSION) != before


def test_key_refuses_metadata_that_is_not_plain(deck, kit, tmp_path):
    for meta in ({"include": tmp_path}, {"t_enable": float("inf")}, None):
        with pytest.raises(CacheError, match="metadata"):
            spice_cache.key(dataclasses.replace(deck, meta=meta), kit, SETTINGS, VERSION)


def test_key_ignores_checkout_location(deck, kit, monkeypatch):
    here = dataclasses.replace(deck, text=f".include {spice_cache.ROOT}/build/models/x.spice\n")
    before = spice_cache.key(here, kit, SETTINGS, VERSION)
    monkeypatch.setattr(spice_cache, "ROOT", spice_cache.ROOT.parent / "elsewhere")
    there = dataclasses.replace(deck, text=f".include {spice_cache.ROOT}/build/models/x.spice\n")
    assert spice_cache.key(there, kit, SETTINGS, VERSION) == before


def test_key_refuses_bad_inputs(deck, kit, tmp_path):
    with pytest.raises(CacheError, match="code version"):
        spice_cache.key(deck, kit, SETTINGS, "")
    with pytest.raises(CacheError, match="not plain JSON"):
        spice_cache.key(deck, kit, {"level": float("nan")}, VERSION)
    with pytest.raises(CacheError, match="not sky130"):
        spice_cache.key(deck, dataclasses.replace(kit, name="sky130"), SETTINGS, VERSION)
    missing = dataclasses.replace(deck, includes=[tmp_path / "gone.lib"])
    with pytest.raises(CacheError, match="cannot hash"):
        spice_cache.key(missing, kit, SETTINGS, VERSION)


def test_ngspice_version_line():
    line = spice_cache.ngspice_version()
    assert line.startswith("ngspice-")


def test_put_and_get(tmp_path):
    store = Cache(tmp_path / "cache")
    key = "ab" * 32
    assert store.get(key) is None
    value = {"measurement": {"period": 3.68e-10}, "log": ["line 1", "line 2"]}
    path = store.put(key, value)
    assert path.parent.name == "ab"
    assert store.get(key) == value


def test_put_leaves_nothing_when_the_value_fails(tmp_path):
    store = Cache(tmp_path / "cache")
    key = "cd" * 32
    for value in ({"measurement": {"period": object()}}, {"measurement": {"period": float("nan")}}):
        with pytest.raises((TypeError, ValueError)):
            store.put(key, value)
        assert store.get(key) is None
        assert list((tmp_path / "cache").rglob("*")) == [tmp_path / "cache" / "cd"]


def test_put_keeps_the_old_entry_when_a_rewrite_fails(tmp_path):
    store = Cache(tmp_path / "cache")
    key = "ef" * 32
    store.put(key, {"measurement": {"period": 1.0}})
    with pytest.raises(TypeError):
        store.put(key, {"measurement": {"period": {1, 2}}})
    assert store.get(key) == {"measurement": {"period": 1.0}}
    assert [path.name for path in (tmp_path / "cache" / "ef").iterdir()] == [f"{key}.json"]


def test_get_fails_on_garbled_entry(tmp_path):
    store = Cache(tmp_path / "cache")
    key = "01" * 32
    store.path(key).parent.mkdir(parents=True)
    store.path(key).write_text('{"measurement": {"period": 1.0')
    with pytest.raises(CacheError, match="garbled"):
        store.get(key)
    store.path(key).write_text(json.dumps([1, 2]))
    with pytest.raises(CacheError, match="not a JSON object"):
        store.get(key)


def test_bad_keys_are_refused(tmp_path):
    store = Cache(tmp_path / "cache")
    for key in ("ab" * 31, "AB" * 32, "../" + "a" * 61):
        with pytest.raises(CacheError, match="not a cache key"):
            store.get(key)
    with pytest.raises(CacheError, match="must be a dict"):
        store.put("ab" * 32, [1, 2])
