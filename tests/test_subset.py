# sky130 model subset

import hashlib
import time
from pathlib import Path

import pytest

from opvar import measure, raw
from opvar.kits import load_kit
from opvar.spice import pool, render, subset
from opvar.spice.subset import SubsetError

LIBRARY = """\
* small model library
.lib tt
.param switch=0
.include parts/devices.spice
.endl tt

.lib ff
.param switch=1
.endl ff
"""

DEVICES = """\
.param first = {agauss(0, 1, 1)}
.subckt used_fet d g s b
+ w=1
.param vth = {agauss(0, 1, 1)}
m1 d g s b used_model w={w}
.ends used_fet
* unused device with its own draw
.subckt spare_fet d g s b
.param vth = {agauss(0, 1, 1)}
m1 d g s b spare_model
.ends spare_fet
.model used_model.1 nmos level=54
.model used_model.2 nmos level=54
.model spare_model nmos level=54
.model drawn_model nmos vth0={0.4 + agauss(0, 1, 1)}
.param second = {agauss(0, 1, 1)}
.include "../tail.spice"
"""

CELLS = """\
.subckt cell_a a y vss
x1 y a vss vss used_fet w=1
.ends
.subckt cell_b a y vss
x1 y a vss cell_a
.ends
.subckt cell_c a y vss
x1 y a vss vss missing_fet
.ends
"""


@pytest.fixture
def library(tmp_path):
    (tmp_path / "lib" / "parts").mkdir(parents=True)
    path = tmp_path / "lib" / "models.lib"
    path.write_text(LIBRARY)
    (tmp_path / "lib" / "parts" / "devices.spice").write_text(DEVICES)
    (tmp_path / "lib" / "tail.spice").write_text(".param third = 3\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    return path, cells


def test_section_is_expanded_in_order(library):
    path, _ = library
    files = []
    flat = subset.expand(path, "tt", files)
    assert [file.name for file in files] == ["models.lib", "devices.spice", "tail.spice"]
    assert flat[0].lines == [".param switch=0"]
    assert flat[-1].lines == [".param third = 3"]
    assert flat[2].lines == [".subckt used_fet d g s b", "+ w=1"]
    assert subset.include_chain(path, "ff") == [path.resolve()]


def test_cell_devices_follow_hierarchy(library):
    _, cells = library
    assert subset.cell_devices(cells, ["cell_b"]) == {"used_fet"}
    with pytest.raises(SubsetError, match="no subcircuit cell_z"):
        subset.cell_devices(cells, ["cell_z"])


def test_subset_keeps_parameters_and_draws_in_order(library, tmp_path):
    path, cells = library
    target = subset.build(path, "tt", cells, ["cell_a"], tmp_path / "out")
    text = target.read_text()
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".param switch=0",
        ".param first = {agauss(0, 1, 1)}",
        ".subckt used_fet d g s b",
        "+ w=1",
        ".param vth = {agauss(0, 1, 1)}",
        "m1 d g s b used_model w={w}",
        ".ends used_fet",
        ".model used_model.1 nmos level=54",
        ".model used_model.2 nmos level=54",
        ".model drawn_model nmos vth0={0.4 + agauss(0, 1, 1)}",
        ".param second = {agauss(0, 1, 1)}",
        ".param third = 3",
    ]
    assert str(path.parent) not in text


def test_subset_is_rebuilt_when_a_source_changes(library, tmp_path):
    path, cells = library
    first = subset.build(path, "tt", cells, ["cell_a"], tmp_path / "out")
    assert subset.build(path, "tt", cells, ["cell_a"], tmp_path / "out") == first
    devices = path.parent / "parts" / "devices.spice"
    devices.write_text(devices.read_text().replace("level=54", "level=14"))
    second = subset.build(path, "tt", cells, ["cell_a"], tmp_path / "out")
    assert second != first and second.parent.parent == first.parent.parent
    assert "level=14" in second.read_text()


def test_subset_is_rebuilt_when_its_code_changes(library, tmp_path, monkeypatch):
    path, cells = library
    first = subset.build(path, "tt", cells, ["cell_a"], tmp_path / "out")
    monkeypatch.setattr(subset, "code_digest", lambda: "0" * 64)
    second = subset.build(path, "tt", cells, ["cell_a"], tmp_path / "out")
    print(f"subset before {first.parent.name}, after a code change {second.parent.name}")
    assert second != first and second.is_file() and first.is_file()


def test_code_digest_follows_the_module_source():
    source = Path(subset.__file__).read_bytes()
    assert subset.code_digest() == hashlib.sha256(source).hexdigest()


def test_subset_fails_on_missing_parts(library, tmp_path):
    path, cells = library
    with pytest.raises(SubsetError, match="missing_fet"):
        subset.build(path, "tt", cells, ["cell_c"], tmp_path / "out")
    with pytest.raises(SubsetError, match="no section ss"):
        subset.build(path, "ss", cells, ["cell_a"], tmp_path / "out")
    (path.parent / "tail.spice").unlink()
    with pytest.raises(SubsetError, match="tail.spice"):
        subset.build(path, "tt", cells, ["cell_a"], tmp_path / "out")


def test_garbled_library_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(".lib tt\n.subckt open_fet d g s b\nm1 d g s b x\n.endl tt\n")
    with pytest.raises(SubsetError, match="unterminated"):
        subset.select(subset.expand(broken, "tt"), set())
    broken.write_text("+ w=1\n")
    with pytest.raises(SubsetError, match="continuation"):
        subset.statements(broken)
    broken.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(SubsetError, match="no .endl"):
        subset.expand(broken, "tt")


def test_sky130_subset_lists_only_the_cell_devices():
    kit = load_kit("sky130")
    cells = subset.kit_cells(kit)
    assert kit.enable in cells and len(cells) == 6
    assert subset.cell_devices(kit.netlist, cells) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    lines = subset.subset_lines(kit, "tt")
    assert lines == kit.model_lines("nominal")
    text = Path(lines[0].split()[1]).read_text()
    subckts = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert subckts == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


class RingMeasure:
    def __init__(self, kit):
        self.kit = kit

    def __call__(self, raw_path, deck):
        return measure.ring(raw.read_raw(raw_path), deck.meta, self.kit.vdd, self.kit.header)


def full_section(deck, kit, section):
    """The same deck with the whole model section in place of the subset."""
    subset_line = subset.subset_lines(kit, section)[0]
    assert deck.text.count(subset_line) == 1
    text = deck.text.replace(subset_line, f".lib {kit.models} {section}")
    includes = subset.deck_files([f".lib {kit.models} {section}"]) + [kit.netlist.resolve()]
    return render.Deck(deck.name + "-full", deck.kit, text, includes, deck.meta)


def load_only(deck):
    """The deck with a transient of two steps, to time the model load."""
    lines = deck.text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    lines[index] = "tran 1e-12 2e-12 0 1e-12"
    return render.Deck(deck.name + "-load", deck.kit, "\n".join(lines) + "\n", deck.includes, deck.meta)


def test_subset_gives_the_full_section_results(tmp_path):
    kit = load_kit("sky130")
    nominal = render.ring_deck(kit, "inv", 7, "nominal")
    mismatch = render.ring_deck(kit, "inv", 7, "mismatch", seed=11)
    chip = render.ring_deck(kit, "inv", 7, "global", seed=5001)
    decks = [nominal, full_section(nominal, kit, "tt"), mismatch, full_section(mismatch, kit, "tt_mm"),
             chip, full_section(chip, kit, "mc")]
    print(f"running {len(decks)} sky130 rings, subset and full tt, tt_mm and mc sections")
    results = pool.run(decks, RingMeasure(kit), workers=2, label="subset", root=tmp_path / "run")

    # Compare every measured value exactly
    for index in (0, 2, 4):
        quick, full = results[index], results[index + 1]
        assert quick == full, f"{decks[index].name}: subset and full section differ"
        print(f"{decks[index].name}: period {quick['period'] * 1e12:.6f} ps both ways")
    assert results[0]["period"] != results[2]["period"]
    assert results[0]["period"] != results[4]["period"]

    # Time the model load both ways
    seconds = []
    for deck in (load_only(nominal), load_only(decks[1])):
        worker = pool.Worker(tmp_path / "load", {kit.name: kit})
        start = time.perf_counter()
        worker.simulate(deck)
        seconds.append(time.perf_counter() - start)
        worker.release()
    print(f"model load: subset {seconds[0]:.2f} s, full tt section {seconds[1]:.2f} s")
    assert seconds[0] < seconds[1]
