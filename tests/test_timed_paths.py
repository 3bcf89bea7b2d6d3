# Timed-path check

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from opvar.checks import timed_paths
from opvar.checks.timed_paths import LIMIT, Row, TimedPathError
from opvar.kits import load_kit
from opvar.measure import MeasureError
from opvar.raw import read_raw
from opvar.spice.pool import RunError

CASES = Path(__file__).resolve().parent / "cases" / "timed_paths"
CONSTANT = CASES / "constant_ihp.lib"

PINS = ["in", "x1/A", "x1/Y", "x2/A", "x2/Y", "x3/A", "x3/Y", "out"]


def sta_text(rise=(0, 0, 20, 20, 45, 45, 70, 70), fall=(0, 0, 30, 30, 55, 55, 80, 80), pins=PINS) -> str:
    """Output of the chain Tcl for a 3-stage inverter chain, arrivals in ps."""
    lines = []
    for edge, arrivals, out_edge in (("rise", rise, "fall"), ("fall", fall, "rise")):
        for k, (pin, arrival) in enumerate(zip(pins, arrivals)):
            point_edge = edge if k // 2 % 2 == 0 else out_edge
            lines.append(f"point {edge}_in {pin} {arrival:.6f} ps {point_edge}")
        lines.append(f"arrival {edge}_in {arrivals[-1]:.6f} ps out_{out_edge} points {len(pins)}")
    return "\n".join(lines) + "\n"


GOOD = sta_text()


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp")


def row(sta, spice, edge="rise", sta_stages=(), spice_stages=()):
    return Row("ihp", "chain_inv_2_7", len(sta_stages) or 7, edge, "fall" if edge == "rise" else "rise", sta, spice,
               tuple(sta_stages), tuple(spice_stages))


# Limit

@pytest.mark.parametrize("ratio, passed", [
    (1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True), (1.0, True),
])
def test_limit_is_ten_percent_either_way(ratio, passed):
    spice = 200e-12
    error = timed_paths.relative_error(spice * ratio, spice)
    assert error == pytest.approx(ratio - 1, abs=1e-12)
    assert timed_paths.within_limit(error) is passed
    assert row(spice * ratio, spice).passed is passed


def test_unusable_arrivals_fail():
    for sta, spice in ((100e-12, 0.0), (100e-12, -5e-12), (float("nan"), 100e-12), (100e-12, float("inf"))):
        with pytest.raises(TimedPathError):
            timed_paths.relative_error(sta, spice)


def test_worst_is_found_in_either_order():
    slow = row(105e-12, 100e-12, "rise")
    fast = row(92e-12, 100e-12, "fall")
    small = row(101e-12, 100e-12, "rise")
    for rows in ([slow, fast, small], [small, fast, slow], [fast, small, slow]):
        assert timed_paths.worst(rows) is fast
    with pytest.raises(TimedPathError):
        timed_paths.worst([])


# OpenSTA output

def test_worst_stage_is_found_in_either_order():
    spice = (20e-12, 25e-12, 30e-12)
    for sta, stage, error in (((21e-12, 23e-12, 30.3e-12), 2, -0.08), ((18e-12, 25.5e-12, 30e-12), 1, -0.1),
                              ((20e-12, 25e-12, 33.6e-12), 3, 0.12)):
        found = row(sum(sta), sum(spice), "rise", sta, spice)
        assert found.worst_stage() == (stage, pytest.approx(error))
        reversed_row = row(sum(sta), sum(spice), "rise", sta[::-1], spice[::-1])
        assert reversed_row.worst_stage() == (4 - stage, pytest.approx(error))


def test_worst_stage_over_rows_in_either_order():
    spice = (20e-12, 25e-12)
    small = row(45e-12, 45e-12, "rise", (21e-12, 24e-12), spice)
    large = row(45e-12, 45e-12, "fall", (20e-12, 28e-12), spice)
    for rows in ([small, large], [large, small]):
        found, stage, error = timed_paths.worst_stage(rows)
        assert found is large and stage == 2 and error == pytest.approx(0.12)
    with pytest.raises(TimedPathError):
        timed_paths.worst_stage([])


@pytest.mark.parametrize("sta_stages, spice_stages", [
    ((20e-12,), (20e-12, 25e-12)), ((20e-12, 25e-12), (20e-12,)), ((20e-12, 25e-12), (20e-12, 0.0)),
])
def test_unusable_stage_delays_fail(sta_stages, spice_stages):
    found = Row("ihp", "chain_inv_2_2", 2, "rise", "fall", 45e-12, 45e-12, sta_stages, spice_stages)
    with pytest.raises(TimedPathError):
        found.worst_stage()


def test_sta_output_parses():
    found = timed_paths.parse_sta(GOOD, PINS)
    assert (found["rise"].arrival, found["rise"].out_edge) == (pytest.approx(70e-12), "fall")
    assert (found["fall"].arrival, found["fall"].out_edge) == (pytest.approx(80e-12), "rise")
    assert found["rise"].stages == pytest.approx((20e-12, 45e-12, 70e-12))
    assert found["fall"].stages == pytest.approx((30e-12, 55e-12, 80e-12))


@pytest.mark.parametrize("text", [
    GOOD.replace("70.000000", "seventy"),
    GOOD.replace(" ps out_fall", " ns out_fall"),
    GOOD + "Warning: constant_ihp.lib line 4, unknown attribute.\n",
    GOOD.splitlines()[0] + "\n",
    GOOD.replace("points 8\npoint", "points 6\npoint"),
    GOOD + GOOD.splitlines()[-1] + "\n",
    GOOD.replace("x2/A", "x2/B"),
    GOOD.replace("point rise_in x3/Y 70.000000 ps fall\n", ""),
    GOOD.replace(" 45.000000 ps", " forty ps", 1),
    "\n".join(line for line in GOOD.splitlines() if not line.startswith("arrival")),
    "",
])
def test_sta_output_that_does_not_parse_fails(text):
    with pytest.raises(TimedPathError):
        timed_paths.parse_sta(text, PINS)


def test_sta_output_for_another_chain_fails():
    with pytest.raises(TimedPathError):
        timed_paths.parse_sta(GOOD, PINS[:-3] + ["out"])


def sta_on(kit, chain, folder, liberty=CONSTANT, **options):
    netlist = folder / f"{chain.name}.v"
    netlist.write_text(timed_paths.chain_verilog(kit, chain))
    return timed_paths.sta_arrivals(liberty, netlist, chain.name, timed_paths.path_pins(kit, chain),
                                    folder=folder, **options)


def test_sta_times_chain_of_constant_cells(kit, tmp_path):
    # Three inverters of 60 ps rise and 45 ps fall, so 45 + 60 + 45 ps and 60 + 45 + 60 ps
    found = sta_on(kit, timed_paths.uniform(kit, "inv_2", 3), tmp_path)
    assert (found["rise"].arrival, found["rise"].out_edge) == (pytest.approx(150e-12, abs=1e-15), "fall")
    assert (found["fall"].arrival, found["fall"].out_edge) == (pytest.approx(165e-12, abs=1e-15), "rise")
    assert found["rise"].stages == pytest.approx((45e-12, 105e-12, 150e-12), abs=1e-15)

    # The NAND chain goes through A with B tied high, 70 + 80 + 70 ps and 80 + 70 + 80 ps
    chain = timed_paths.uniform(kit, "nand2_1", 3)
    assert ".B(1'b1)" in timed_paths.chain_verilog(kit, chain)
    found = sta_on(kit, chain, tmp_path)
    assert (found["rise"].arrival, found["rise"].out_edge) == (pytest.approx(220e-12, abs=1e-15), "fall")
    assert (found["fall"].arrival, found["fall"].out_edge) == (pytest.approx(230e-12, abs=1e-15), "rise")


def test_sta_times_mixed_chain_of_constant_cells(kit, tmp_path):
    # Inverters alternate with NANDs (80 ps rise, 70 ps fall) entered on A, B and A, with fanout of 2 to 4
    chain = timed_paths.mixed(["mixed_alternate_7"])[0]
    found = sta_on(kit, chain, tmp_path)
    rise = (45, 80, 45, 80, 45, 80, 45)
    fall = (60, 70, 60, 70, 60, 70, 60)
    for edge, delays in (("rise", rise), ("fall", fall)):
        arrivals = tuple(sum(delays[:k]) * 1e-12 for k in range(1, 8))
        assert found[edge].stages == pytest.approx(arrivals, abs=1e-15)
        assert found[edge].arrival == pytest.approx(arrivals[-1], abs=1e-15)


# Chains

def test_mixed_chains_enter_nand_on_both_pins_with_fanout(kit):
    for chain in timed_paths.mixed():
        cells = {link.input.cell for link in chain.links}
        pins = {link.input.pin for link in chain.links if link.input.cell == "nand2_1"}
        fanouts = {1 + len(link.fanout) for link in chain.links}
        print(f"{chain.name}: {chain.length} stages, nand2_1 pins {sorted(pins)}, fanouts {sorted(fanouts)}")
        assert cells == {"inv_2", "nand2_1"} and pins == {"A", "B"}
        assert {2, 3, 4} & fanouts and max(fanouts) <= 4
    assert {chain.length for chain in timed_paths.mixed()} == {7, 19}


@pytest.mark.parametrize("name", [chain.name for chain in timed_paths.MIXED])
def test_verilog_and_deck_place_the_same_cells(kit, name):
    chain = timed_paths.mixed([name])[0]
    verilog = timed_paths.chain_verilog(kit, chain)
    deck = timed_paths.chain_deck(kit, chain)
    placed = timed_paths.placements(kit, chain)
    expected = chain.length + sum(len(link.fanout) for link in chain.links) + 1
    assert len(placed) == expected
    in_verilog = re.findall(r"^  (sg13g2_\w+) (x\w+) \((.*)\);$", verilog, re.M)
    in_deck = re.findall(r"^(x\w+) (.*) (sg13g2_\w+)$", deck.text, re.M)
    assert [(cell, name) for cell, name, _ in in_verilog] == [(cell, name) for name, _, cell in in_deck]
    assert len(in_verilog) == expected

    # Every fanout and load copy hangs on a chain node and has its own open output
    nodes = set(timed_paths.chain_nodes(chain.length))
    extra = [(name, nets.split(), cell) for name, nets, cell in in_deck if not re.fullmatch(r"x\d+", name)]
    assert len(extra) == expected - chain.length
    for name, nets, cell in extra:
        assert nets[kit.pins(cell).index(kit.output(cell))] == f"open_{name}"
        assert set(nets) & nodes


def test_unknown_mixed_chain_fails():
    with pytest.raises(TimedPathError, match="nokit_chain"):
        timed_paths.mixed(["nokit_chain"])


def test_chain_selection(kit):
    names = [chain.name for chain in timed_paths.chains(kit, ["inv_2"], [7, 19], with_mixed=True)]
    assert names == ["chain_inv_2_7", "chain_inv_2_19"] + [chain.name for chain in timed_paths.MIXED]
    with pytest.raises(TimedPathError):
        timed_paths.chains(kit, [], [7])


def test_wrongly_tied_input_fails(kit):
    chain = timed_paths.Chain("broken", (timed_paths.Link(timed_paths.Input("nand2_1", "A")),), timed_paths.INV)
    with pytest.raises(TimedPathError, match="entered on A"):
        timed_paths.chain_verilog(kit, chain)


# Missing or garbled inputs

def test_missing_liberty_fails(kit, tmp_path, capsys):
    chain = timed_paths.uniform(kit, "inv_2", 3)
    with pytest.raises(TimedPathError, match="does not exist"):
        sta_on(kit, chain, tmp_path, liberty=tmp_path / "none.lib")
    with pytest.raises(TimedPathError, match="does not exist"):
        timed_paths.check(kit, tmp_path / "none.lib", [chain], folder=tmp_path, root=tmp_path / "run")
    code = timed_paths.main(["--kit", "ihp", "--lib", str(tmp_path / "none.lib"), "--cells", "inv_2",
                             "--lengths", "3", "--work", str(tmp_path)])
    assert code != 0
    assert "does not exist" in capsys.readouterr().err


def test_garbled_liberty_fails(kit, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CONSTANT.read_text()[:1500])
    with pytest.raises(TimedPathError):
        sta_on(kit, timed_paths.uniform(kit, "inv_2", 3), tmp_path, liberty=garbled)


def test_library_without_the_cell_fails(kit, tmp_path):
    chain = timed_paths.uniform(kit, "inv_2", 3)
    netlist = tmp_path / "chain.v"
    netlist.write_text(timed_paths.chain_verilog(kit, chain).replace("sg13g2_inv_2", "sg13g2_nor3_1"))
    with pytest.raises(TimedPathError):
        timed_paths.sta_arrivals(CONSTANT, netlist, chain.name, timed_paths.path_pins(kit, chain))


def test_cell_that_heads_no_stage_fails(kit):
    with pytest.raises(TimedPathError, match="heads no ring stage"):
        timed_paths.uniform(kit, "sg13g2_buf_1", 3)


def test_hung_sta_fails(kit, tmp_path, monkeypatch):
    print("OpenSTA stand-in that sleeps, bound of 1 s", flush=True)
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "sta").write_text("#!/bin/sh\nexec sleep 30\n")
    (tools / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(TimedPathError, match="did not finish .* within 1 s"):
        sta_on(kit, timed_paths.uniform(kit, "inv_2", 3), tmp_path, timeout=1)


def test_missing_sta_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimedPathError, match="not on PATH"):
        sta_on(kit, timed_paths.uniform(kit, "inv_2", 3), tmp_path)


# ngspice side

def meas_stages(kit, deck, folder) -> dict[str, list[float]]:
    """Delay of every stage from ngspice's own meas on a run of the deck."""
    level = kit.header.output_threshold_pct_rise / 100 * kit.vdd
    assert kit.header.input_threshold_pct_rise == kit.header.output_threshold_pct_rise
    nodes = deck.meta["nodes"]
    lines = []
    for edge in ("rise", "fall"):
        start = deck.meta[f"t_{edge}_start"]
        for k, (source, target) in enumerate(zip(nodes, nodes[1:])):
            lines.append(f"meas tran {edge}{k} trig v({source}) val={level} cross=1 td={start} "
                         f"targ v({target}) val={level} cross=1 td={start}")
    text = deck.text.replace("write out.raw\n", "write out.raw\n" + "\n".join(lines) + "\n")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, check=True).stdout
    found = dict(re.findall(r"^\s*((?:rise|fall)\d+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    count = len(nodes) - 1
    assert len(found) == 2 * count, log[-2000:]
    return {edge: [float(found[f"{edge}{k}"]) for k in range(count)] for edge in ("rise", "fall")}


def test_ngspice_arrival_is_the_sum_of_stage_delays(kit, tmp_path):
    deck = timed_paths.chain_deck(kit, timed_paths.uniform(kit, "inv_2", 2))
    print("running the 2-stage IHP chain", flush=True)
    stages = meas_stages(kit, deck, tmp_path)

    # The check's own arrival from the raw file
    measured = timed_paths.measure_chain(tmp_path / "out.raw", deck)
    for edge in ("rise", "fall"):
        total = sum(stages[edge])
        assert measured[edge]["out_edge"] == edge
        assert measured[edge]["arrival"] == pytest.approx(total, abs=0.1e-12)
        assert 10e-12 < measured[edge]["arrival"] < 200e-12
    assert read_raw(tmp_path / "out.raw").time[-1] == pytest.approx(deck.meta["tstop"])

    # A node the run did not save, or a window that ends mid-edge, must fail
    missing = dataclasses.replace(deck, meta={**deck.meta, "nodes": ["in", "n1", "n7"]})
    with pytest.raises(MeasureError, match="n7"):
        timed_paths.measure_chain(tmp_path / "out.raw", missing)
    crossing = measured["rise"]["times"][1]
    early = dataclasses.replace(deck, meta={**deck.meta, "t_fall_start": crossing + 1e-12})
    with pytest.raises(MeasureError):
        timed_paths.measure_chain(tmp_path / "out.raw", early)


def test_ngspice_stage_delays_of_a_mixed_chain(kit, tmp_path):
    # An inverter with fanout 3 into a NAND on B, then a NAND on A
    INV, NAND_A, NAND_B = timed_paths.INV, timed_paths.NAND_A, timed_paths.NAND_B
    links = (timed_paths.Link(INV, (NAND_B, INV)), timed_paths.Link(NAND_B), timed_paths.Link(NAND_A, (INV,)))
    deck = timed_paths.chain_deck(kit, timed_paths.Chain("mixed_3", links, INV))
    print("running a 3-stage IHP chain of inv_2 and nand2_1", flush=True)
    stages = meas_stages(kit, deck, tmp_path)
    measured = timed_paths.measure_chain(tmp_path / "out.raw", deck)
    for edge in ("rise", "fall"):
        times = measured[edge]["times"]
        delays = [b - a for a, b in zip(times, times[1:])]
        print(f"{edge}: check {[round(d * 1e12, 3) for d in delays]} ps, "
              f"meas {[round(d * 1e12, 3) for d in stages[edge]]} ps", flush=True)
        assert delays == pytest.approx(stages[edge], abs=0.05e-12)


# The factor 1.3 was an estimate written with the case. ngspice gives 39.45 ps
# against 31.72 ps (1.24), so the case stays as a listed miss
# (opvar:case:fanout_stage_ratio) until its expectation has a measured basis.
@pytest.mark.xfail(strict=True, reason="fanout-3 inverter is 1.24 times a lone one, not over 1.3")
def test_fanout_slows_the_first_stage(kit, tmp_path):
    INV, NAND_B = timed_paths.INV, timed_paths.NAND_B
    links = (timed_paths.Link(INV, (NAND_B, INV)), timed_paths.Link(NAND_B))
    deck = timed_paths.chain_deck(kit, timed_paths.Chain("mixed_2", links, INV))
    print("running a 2-stage IHP chain with a fanout-3 inverter and a lone inverter chain", flush=True)
    stages = meas_stages(kit, deck, tmp_path)
    lone = timed_paths.chain_deck(kit, timed_paths.uniform(kit, "inv_2", 2))
    folder = tmp_path / "lone"
    folder.mkdir()
    alone = meas_stages(kit, lone, folder)
    assert stages["rise"][0] > alone["rise"][0] * 1.3


def test_failed_ngspice_run_fails(kit, tmp_path):
    deck = timed_paths.chain_deck(kit, timed_paths.uniform(kit, "inv_2", 2))
    broken = dataclasses.replace(deck, text=deck.text.replace("sg13g2_inv_2\n", "sg13g2_nocell\n", 1))
    assert broken.text != deck.text
    with pytest.raises(RunError):
        timed_paths.spice_arrivals(kit, [broken], workers=1, root=tmp_path / "run")


def test_check_reports_a_miss(kit, tmp_path, capsys):
    # Constant 45 and 60 ps tables are about twice the simulated IHP inverter delay
    code = timed_paths.main(["--kit", "ihp", "--lib", str(CONSTANT), "--cells", "inv_2", "--lengths", "3",
                             "--workers", "1", "--work", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 1
    rows = [line.split() for line in out.splitlines() if line.startswith("ihp ")]
    assert [(row[3], row[4]) for row in rows] == [("rise", "fall"), ("fall", "rise")]
    assert [row[-1] for row in rows] == ["MISS", "MISS"]
    assert f"limit {LIMIT:.0%}" in out
    assert "worst stage" in out
