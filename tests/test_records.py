# Cell record tests

import json
import shutil
from pathlib import Path

import pytest

from opvar import nldm, records
from opvar.spice import pool
from opvar.spice.cache import CacheError

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12


# Roles

@pytest.mark.parametrize("label, share", [
    ("sky130_fd_sc_hd__nor3_1 edge probe", "edge probe"),
    ("sky130_fd_sc_hd__nor3_1 edge probe doubled 2 times", "edge probe"),
    ("sky130_fd_sc_hd__nor3_1 pass 0 grid", "grid"),
    ("sky130_fd_sc_hd__nor3_1 pass 0 centres", "midpoints"),
    ("sky130_fd_sc_hd__nor3_1 pass 1 grid", "refinement 1"),
    ("sky130_fd_sc_hd__nor3_1 pass 5 centres", "refinement 5"),
    ("sky130_fd_sc_hd__xor2_1 A states pass 0 grid", "slowest state"),
    ("sky130_fd_sc_hd__xor2_1 A states pass 2 centres", "slowest state"),
    ("sky130_fd_sc_hd__nor3_1 pass 2 grid rerun 1", "reruns"),
    ("sky130_fd_sc_hd__nor3_1 pin capacitance", "pin capacitance"),
])
def test_labels_map_to_shares(label, share):
    assert records.role(label) == share


@pytest.mark.parametrize("label", ["sky130_fd_sc_hd__nor3_1 pass 6 grid", "settle", "", "pass 0 grid extra"])
def test_unknown_label_fails(label):
    with pytest.raises(records.RecordError, match="belongs to no share"):
        records.role(label)


# Midpoint bound

def _midpoint(miss, value):
    return {"arc": "A", "table": "cell_rise", "passes": 2, "miss": miss, "value": value, "slew": 1e-10,
            "load": 1e-15}


@pytest.mark.parametrize("share, over", [(4.9, False), (5.1, True)])
def test_midpoint_held_at_five_percent(share, over):
    value = 200 * PS
    for sign in (1, -1):
        found = records.midpoint_misses([_midpoint(sign * share / 100 * value, value)])
        print(f"{sign * share:+.1f} % of 200 ps: {found}")
        assert bool(found) == over


@pytest.mark.parametrize("miss, over", [(1.9, False), (2.1, True)])
def test_midpoint_held_at_two_picoseconds(miss, over):
    assert bool(records.midpoint_misses([_midpoint(miss * PS, -10 * PS)])) == over


def test_every_table_over_the_bound_is_listed():
    entries = [_midpoint(1 * PS, 100 * PS), _midpoint(6 * PS, 100 * PS), _midpoint(-7 * PS, 100 * PS)]
    assert len(records.midpoint_misses(entries)) == 2
    assert len(records.midpoint_misses(entries[::-1])) == 2


# Recorder and replay caches

class _Deck:
    def __init__(self, name):
        self.name = name


def test_recorder_keeps_each_deck_once():
    recorder = records.Recorder()
    for _ in range(2):
        recorder.note(_Deck("a"), "1" * 64, {"x": 1}, 2.5, "cell pass 0 grid")
    recorder.note(_Deck("b"), "2" * 64, {"x": 2}, None, "cell pin capacitance")
    assert [deck["name"] for deck in recorder.decks] == ["a", "b"]
    assert [deck["role"] for deck in recorder.decks] == ["grid", "pin capacitance"]
    assert recorder.get("1" * 64) is None


def _record(tmp_path, decks, midpoints=None):
    return records.Record(tmp_path / "sky130_fd_sc_hd__nor3_1.json", "make cells (test)", "sky130",
                          "sky130_fd_sc_hd__nor3_1", True, midpoints or [_midpoint(1 * PS, 100 * PS)],
                          {"A": {"rise": 1e-15, "fall": 1.1e-15}}, decks)


def _deck(name, key, seconds=1.0, role="grid"):
    return {"role": role, "name": name, "key": key, "seconds": seconds, "measurement": {"value": name}}


def test_replay_serves_recorded_decks_and_lists_the_unused(tmp_path):
    record = _record(tmp_path, [_deck("a", "a" * 64), _deck("b", "b" * 64)])
    replay = records.Replay(record)
    assert replay.get("a" * 64)["measurement"] == {"value": "a"}
    assert replay.get("c" * 64) is None
    replay.note(_Deck("a"), "a" * 64, {}, 1.0, "cell pass 0 grid")
    assert replay.unused() == ["b"]
    with pytest.raises(records.RecordError, match="recorded for a"):
        replay.note(_Deck("other"), "a" * 64, {}, 1.0, "cell pass 0 grid")
    with pytest.raises(records.RecordError, match="runs no deck"):
        replay.put("c" * 64, {})


def test_pool_fails_on_a_deck_that_a_replay_lacks(tmp_path):
    from opvar.kits import load_kit
    from opvar.spice import render

    kit = load_kit("sky130")
    deck = render.arc_deck(kit, "inv_2", "A", render.edge_pairs("negative_unate"), {}, 100 * PS, [1e-15],
                           edge=200 * PS)
    replay = records.Replay(_record(tmp_path, [_deck("a", "a" * 64)]))
    with pytest.raises(CacheError, match="is not in the record"):
        pool.run([deck], nldm.ArcMeasure(kit), workers=1, cache=replay, root=tmp_path / "run")


def test_seconds_by_share(tmp_path):
    record = _record(tmp_path, [_deck("a", "a" * 64, 2.0), _deck("b", "b" * 64, 3.0, "midpoints"),
                                _deck("c", "c" * 64, 4.0)])
    shares = record.seconds()
    assert shares["grid"] == 6.0 and shares["midpoints"] == 3.0 and shares["pin capacitance"] == 0.0
    record.decks.append(_deck("d", "d" * 64, None))
    with pytest.raises(records.RecordError, match="no recorded time"):
        record.seconds()


# Files

def test_record_file_reads_back(tmp_path):
    record = _record(tmp_path, [_deck("a", "a" * 64), _deck("b", "b" * 64, None)])
    path = records.write(record)
    first = path.read_text().splitlines()[0]
    assert first.startswith('{"generated": "generated by make cells (test)')
    again = records.read(path)
    assert again.decks == record.decks and again.midpoints == record.midpoints
    assert again.command == "make cells (test)"


def _garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, words", [
    ('"generated by make cells (test); do not edit"', '"make cells"', "first line"),
    ('"format": "opvar cell record 1"', '"format": "opvar cell record 0"', "format"),
    ('"written": true', '"written": "yes"', "written"),
    ('"miss": 1e-12', '"miss": "x"', "garbled midpoint"),
    ('"rise": 1e-15', '"rise": -1e-15', "garbled capacitance"),
    ('"key": "aaaa', '"key": "zzzz', "garbled key"),
    ('"role": "grid"', '"role": "warm-up"', "role"),
    ('"seconds": 1.0', '"seconds": -1.0', "time"),
    ('"measurement": {"value": "a"}', '"measurement": [1]', "no measurement"),
    (' ]}', ' ', "not JSON"),
])
def test_garbled_record_fails(tmp_path, old, new, words):
    path = records.write(_record(tmp_path, [_deck("a", "a" * 64), _deck("b", "b" * 64)]))
    path.write_text(_garble(path.read_text(), old, new))
    with pytest.raises(records.RecordError, match=words):
        records.read(path)


def test_repeated_key_fails(tmp_path):
    path = records.write(_record(tmp_path, [_deck("a", "a" * 64), _deck("b", "a" * 64)]))
    with pytest.raises(records.RecordError, match="recorded twice"):
        records.read(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.read(tmp_path / "none.json")


# Committed cells

def _committed(kit_name):
    found = sorted((ROOT / "liberty" / "cells" / kit_name).glob("*nor3_1.json"))
    if not found:
        pytest.fail(f"no committed nor3_1 record for {kit_name}")
    return found[0]


@pytest.fixture
def committed_copy(tmp_path):
    record = _committed("sky130")
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(record, folder / record.name)
    shutil.copy(record.with_suffix(".lib"), folder / record.with_suffix(".lib").name)
    return folder / record.name


def _replay(path, tmp_path):
    from opvar.kits import load_kit

    return nldm.committed_cell(load_kit("sky130"), path, path.with_suffix(".lib"), tmp_path / "build",
                               log=lambda line: None)


def test_committed_cell_replays(committed_copy, tmp_path):
    model, rows, path = _replay(committed_copy, tmp_path)
    print(f"replayed {committed_copy.name}: {len(model.arcs)} arcs, rows {rows}")
    assert path is not None and path.read_text() == committed_copy.with_suffix(".lib").read_text()


def test_changed_deck_key_fails(committed_copy, tmp_path):
    data = json.loads(committed_copy.read_text())
    key = data["decks"][5]["key"]
    committed_copy.write_text(committed_copy.read_text().replace(key, "0" * 64))
    with pytest.raises(records.RecordError, match="is not in the record"):
        _replay(committed_copy, tmp_path)


def test_garbled_measurement_fails(committed_copy, tmp_path):
    data = json.loads(committed_copy.read_text())
    slews = json.dumps(data["decks"][3]["measurement"]["rise"]["slew"])
    garbled = json.dumps(["x"] + data["decks"][3]["measurement"]["rise"]["slew"][1:])
    committed_copy.write_text(committed_copy.read_text().replace(slews, garbled, 1))
    with pytest.raises(records.RecordError, match="replay of .* failed"):
        _replay(committed_copy, tmp_path)


def test_changed_midpoint_figure_fails(committed_copy, tmp_path):
    data = json.loads(committed_copy.read_text())
    miss = json.dumps(data["midpoints"][0]["miss"])
    committed_copy.write_text(committed_copy.read_text().replace(f'"miss": {miss}', '"miss": 1e-13', 1))
    with pytest.raises(records.RecordError, match="midpoint figures"):
        _replay(committed_copy, tmp_path)


def test_cell_file_edited_by_one_digit_fails(committed_copy, tmp_path):
    cell_file = committed_copy.with_suffix(".lib")
    text = cell_file.read_text()
    start = text.index("values (")
    digit = next(k for k in range(start, len(text)) if text[k] in "123456789")
    cell_file.write_text(text[:digit] + str(int(text[digit]) % 9 + 1) + text[digit + 1:])
    with pytest.raises(records.RecordError, match="differs from the file"):
        _replay(committed_copy, tmp_path)


def test_missing_cell_file_fails(committed_copy, tmp_path):
    committed_copy.with_suffix(".lib").unlink()
    with pytest.raises(records.RecordError, match="missing"):
        _replay(committed_copy, tmp_path)


def test_library_that_lacks_a_committed_cell_fails(tmp_path):
    from opvar.kits import load_kit
    from opvar.writers import liberty

    kit = load_kit("sky130")
    committed = sorted((ROOT / "liberty" / "cells" / "sky130").glob("*.lib"))
    assert len(committed) >= 2, "the committed sky130 cells are missing"
    merged = liberty.merge(kit, committed[:-1], tmp_path / "merged.lib")
    names = liberty.cell_names(merged)
    expected = [path.stem for path in committed]
    assert nldm.missing_cells(expected, names) == [committed[-1].stem]
    assert nldm.missing_cells(expected[:-1], names) == []


def test_kit_cell_without_a_file_or_record_fails(tmp_path, capsys):
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "liberty" / "cells" / "sky130", folder)
    for path in folder.glob("*nor3_1.*"):
        path.unlink()
    code = nldm.main(["--kit", "sky130", "--committed", str(folder), "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "sky130_fd_sc_hd__nor3_1" in error and "neither characterised nor committed" in error


def test_spot_deck_runs_again_as_recorded(committed_copy, tmp_path, capsys):
    from opvar.kits import load_kit

    kit = load_kit("sky130")
    nldm.replay_cell(kit, committed_copy, log=lambda line: None, spot=True)
    assert "run again measures as recorded" in capsys.readouterr().out

    # Change a figure of the chosen deck that nothing else reads, its count of timepoints
    replay = records.Replay(records.read(committed_copy))
    nldm.characterise(kit, replay.record.cell, workers=1, cache=replay, log=lambda line: None)
    deck, recorded = replay.spot_deck()
    text = committed_copy.read_text()
    line = next(line for line in text.splitlines() if deck.name in line)
    points = f'"points": {recorded["points"]},'
    assert line.count(points) == 1
    committed_copy.write_text(text.replace(line, line.replace(points, f'"points": {recorded["points"] + 1},')))
    nldm.replay_cell(kit, committed_copy, log=lambda line: None)
    with pytest.raises(records.RecordError, match="run again measures otherwise"):
        nldm.replay_cell(kit, committed_copy, log=lambda line: None, spot=True)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spot_deck_is_the_grid_deck_with_fewest_loads_in_either_order(tmp_path, order):
    decks = [dict(_deck("three", "a" * 64), measurement={"loads": [1e-15, 2e-15, 3e-15]}),
             dict(_deck("one", "b" * 64), measurement={"loads": [2e-15]}),
             dict(_deck("probe", "c" * 64, role="edge probe"), measurement={"loads": [1e-15]})]
    replay = records.Replay(_record(tmp_path, [decks[k] for k in order] + [decks[2]]))
    for deck in decks:
        replay.note(_Deck(deck["name"]), deck["key"], {}, 1.0, "cell pass 0 grid")
    chosen, measured = replay.spot_deck()
    assert chosen.name == "one" and measured == {"loads": [2e-15]}


def test_spot_deck_needs_a_rendered_grid_deck(tmp_path):
    replay = records.Replay(_record(tmp_path, [_deck("probe", "c" * 64, role="edge probe")]))
    with pytest.raises(records.RecordError, match="no grid deck"):
        replay.spot_deck()
