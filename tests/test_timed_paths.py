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
from opvar.logic import parse_function
from opvar.measure import MeasureError
from opvar.raw import read_raw
from opvar.spice.pool import RunError

CASES = Path(__file__).resolve().parent / "cases" / "timed_paths"
CONSTANT = CASES / "constant_ihp.lib"
CONSTANTS = {"ihp": CONSTANT, "sky130": CASES / "constant_sky130.lib"}
KITS = ("sky130", "ihp")

PINS = ["in", "x1/A", "x1/Y", "x2/A", "x2/Y", "x3/A", "x3/Y", "out"]
FLIP = {"rise": "fall", "fall": "rise"}


def sta_text(rise=(0, 0, 20, 20, 45, 45, 70, 70), fall=(0, 0, 30, 30, 55, 55, 80, 80), pins=PINS,
             inverts=(True, True, True)) -> str:
    """Output of the chain Tcl for a 3-stage chain, arrivals in ps, inverting stages unless told."""
    lines = []
    for edge, arrivals in (("rise", rise), ("fall", fall)):
        edges = [edge, edge]
        for invert in inverts:
            edges += [FLIP[edges[-1]] if invert else edges[-1]] * 2
        for pin, arrival, point_edge in zip(pins, arrivals, edges):
            lines.append(f"point {edge}_in {pin} {arrival:.6f} ps {point_edge}")
        lines.append(f"arrival {edge}_in {arrivals[-1]:.6f} ps out_{edges[-1]} points {len(pins)}")
    return "\n".join(lines) + "\n"


GOOD = sta_text()
FOLLOWING = sta_text(inverts=(False, True, False))


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp")


@pytest.fixture(scope="module")
def kits():
    return {name: load_kit(name) for name in KITS}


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


def test_sta_output_of_stages_that_follow_their_input_parses():
    found = timed_paths.parse_sta(FOLLOWING, PINS)
    assert found["rise"].edges == ("rise", "fall", "fall") and found["rise"].out_edge == "fall"
    assert found["fall"].edges == ("fall", "rise", "rise") and found["fall"].out_edge == "rise"
    assert found["rise"].stages == pytest.approx((20e-12, 45e-12, 70e-12))
    assert timed_paths.parse_sta(GOOD, PINS)["rise"].edges == ("fall", "rise", "fall")


@pytest.mark.parametrize("text", [
    # The output edge of the arrival line differs from the last point
    FOLLOWING.replace("out_fall points 8", "out_rise points 8", 1),
    # One net carries two edges
    FOLLOWING.replace("point rise_in x2/A 20.000000 ps rise", "point rise_in x2/A 20.000000 ps fall"),
    # The path starts on the other edge
    FOLLOWING.replace("point rise_in in 0.000000 ps rise", "point rise_in in 0.000000 ps fall"),
    FOLLOWING.replace("ps fall\n", "ps sideways\n", 1),
])
def test_sta_output_with_inconsistent_edges_fails(text):
    assert text != FOLLOWING
    with pytest.raises(TimedPathError):
        timed_paths.parse_sta(text, PINS)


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
    chain = timed_paths.mixed(kit, ["mixed_alternate_7"])[0]
    found = sta_on(kit, chain, tmp_path)
    rise = (45, 80, 45, 80, 45, 80, 45)
    fall = (60, 70, 60, 70, 60, 70, 60)
    for edge, delays in (("rise", rise), ("fall", fall)):
        arrivals = tuple(sum(delays[:k]) * 1e-12 for k in range(1, 8))
        assert found[edge].stages == pytest.approx(arrivals, abs=1e-15)
        assert found[edge].arrival == pytest.approx(arrivals[-1], abs=1e-15)


# Constant delay of each entry in the constant libraries, rise and fall output in ps. The
# xor2_1 and mux select entries use the when arcs of their side state, not the slower
# arcs without a condition.
def constant_delay(entry) -> tuple[int, int]:
    ties = dict(entry.ties)
    if entry.cell == "xor2_1":
        other = "B" if entry.pin == "A" else "A"
        return {("A", 1): (90, 85), ("A", 0): (100, 95), ("B", 1): (105, 88), ("B", 0): (115, 98)}[
            (entry.pin, ties[other])]
    if entry.cell.startswith("mux") and entry.pin == "S":
        return (125, 122) if ties["A0"] else (135, 132)
    return {("inv_2", "A"): (60, 45), ("nand2_1", "A"): (80, 70), ("nand2_1", "B"): (80, 70),
            ("nor3_1", "A"): (110, 50), ("nor3_1", "B"): (120, 55), ("nor3_1", "C"): (130, 60),
            ("mux2i_1", "A0"): (75, 72), ("mux2i_1", "A1"): (77, 74), ("mux2_1", "A0"): (75, 72),
            ("mux2_1", "A1"): (77, 74), ("buf_8", "A"): (40, 42)}[(entry.cell, entry.pin)]


def follows(kit, entry) -> bool:
    """Whether the cell's output follows its entry pin, from the kit's own function of the cell."""
    evaluate, _ = parse_function(kit.function(kit.cell_name(entry.cell)))
    levels = dict(entry.ties)
    low, high = evaluate({**levels, entry.pin: 0}), evaluate({**levels, entry.pin: 1})
    assert low != high, f"{entry.label} does not switch the output"
    return bool(high)


def expected_timing(kit, chain, edge) -> tuple[list[str], list[float]]:
    edges, arrivals, arrival = [], [], 0.0
    for link in chain.links:
        edge = edge if follows(kit, link.input) else FLIP[edge]
        rise, fall = constant_delay(link.input)
        arrival += (rise if edge == "rise" else fall) * 1e-12
        edges.append(edge)
        arrivals.append(arrival)
    return edges, arrivals


@pytest.mark.parametrize("kit_name", KITS)
def test_sta_times_every_chain_of_constant_cells(kits, kit_name, tmp_path):
    kit = kits[kit_name]
    selected = timed_paths.chains(kit, lengths=[3], stages=[stage.name for stage in kit.stages], with_mixed=True)
    assert len(selected) == 6 + len(timed_paths.MIXED)
    for chain in selected:
        found = sta_on(kit, chain, tmp_path, liberty=CONSTANTS[kit_name])
        for edge in ("rise", "fall"):
            edges, arrivals = expected_timing(kit, chain, edge)
            print(f"{kit_name} {chain.name} {edge}: {' '.join(edges)}, {arrivals[-1] * 1e12:.0f} ps", flush=True)
            assert found[edge].edges == tuple(edges)
            assert found[edge].out_edge == edges[-1]
            assert found[edge].stages == pytest.approx(arrivals, abs=1e-15)
            assert found[edge].arrival == pytest.approx(arrivals[-1], abs=1e-15)


@pytest.mark.parametrize("kit_name", KITS)
def test_chains_of_non_inverting_cells_keep_the_input_edge(kits, kit_name, tmp_path):
    # buf_8 (40 ps rise, 42 ps fall) and xor2_1 on A with B low (100 ps, 95 ps) follow their input
    kit = kits[kit_name]
    for chain, delays in ((timed_paths.uniform(kit, "buf_8", 3), (40, 42)),
                          (timed_paths.Chain("xor_follow_3", (timed_paths.Link(timed_paths.ENTRIES["xor_a_b0"]),) * 3,
                                             timed_paths.ENTRIES["xor_a_b0"]), (100, 95))):
        found = sta_on(kit, chain, tmp_path, liberty=CONSTANTS[kit_name])
        for edge, delay in zip(("rise", "fall"), delays):
            assert found[edge].edges == (edge,) * 3 and found[edge].out_edge == edge
            assert found[edge].arrival == pytest.approx(3 * delay * 1e-12, abs=1e-15)


# Chains

def test_ring_wiring_of_every_stage_cell(kits):
    expected = {"inv_2": ("A", ()), "nand2_1": ("A", (("B", 1),)), "nor3_1": ("A", (("B", 0), ("C", 0))),
                "xor2_1": ("A", (("B", 1),)), "mux2i_1": ("A0", (("A1", 0), ("S", 0))),
                "mux2_1": ("A0", (("A1", 0), ("S", 0))), "buf_8": ("A", ())}
    for kit in kits.values():
        for stage in kit.stages:
            chain = timed_paths.uniform(kit, stage.cells[0], 7)
            entry = chain.links[0].input
            print(f"{kit.name} {stage.name}: {chain.name} entered as {entry.label}", flush=True)
            assert chain.name == f"chain_{entry.cell}_7" and chain.load == entry
            assert (entry.pin, entry.ties) == expected[entry.cell]
            assert all(link.input == entry and not link.fanout for link in chain.links)
    assert timed_paths.uniform(kits["sky130"], "mux2i_1", 7).links[0].input.cell == "mux2i_1"
    assert timed_paths.uniform(kits["ihp"], "mux2_1", 7).links[0].input.cell == "mux2_1"


def test_stages_name_the_mux_of_each_kit(kits):
    assert [chain.name for chain in timed_paths.chains(kits["sky130"], lengths=[7, 19], stages=["mux", "buf"])] == [
        "chain_mux2i_1_7", "chain_mux2i_1_19", "chain_buf_8_7", "chain_buf_8_19"]
    assert [chain.name for chain in timed_paths.chains(kits["ihp"], lengths=[7], stages=["mux"])] == ["chain_mux2_1_7"]
    with pytest.raises(TimedPathError, match="nostage"):
        timed_paths.chains(kits["ihp"], lengths=[7], stages=["nostage"])
    with pytest.raises(TimedPathError, match="chain_inv_2_7"):
        timed_paths.chains(kits["ihp"], ["inv_2"], [7], stages=["inv"])


def test_mixed_chains_cover_every_pin_and_state(kits):
    for kit in kits.values():
        entered = set()
        for chain in timed_paths.mixed(kit):
            assert 7 <= chain.length <= 19
            entered |= {link.input for link in chain.links}
        labels = {entry.label for entry in entered}
        mux = kit.stage("mux").cells[0].removeprefix(kit.prefix)
        print(f"{kit.name}: {len(labels)} entries, {' '.join(sorted(labels))}", flush=True)
        assert {"inv_2/A", "nand2_1/A,B=1", "nand2_1/B,A=1", "nor3_1/A,B=0,C=0", "nor3_1/B,A=0,C=0",
                "nor3_1/C,A=0,B=0", "xor2_1/A,B=1", "xor2_1/A,B=0", "xor2_1/B,A=1", "xor2_1/B,A=0",
                f"{mux}/A0,A1=0,S=0", f"{mux}/A1,A0=0,S=1", f"{mux}/S,A0=1,A1=0", f"{mux}/S,A0=0,A1=1",
                "buf_8/A"} <= labels

        # Both senses of xor2_1 and the mux select
        senses = {(entry.cell, entry.pin, follows(kit, entry)) for entry in entered}
        assert {("xor2_1", "A", True), ("xor2_1", "A", False), ("mux", "S", True), ("mux", "S", False)} <= {
            (cell if not cell.startswith("mux") else "mux", pin, sense) for cell, pin, sense in senses}

        # buf_8 drives four, six and eight pins
        pins = {1 + len(link.fanout) for chain in timed_paths.mixed(kit) for link in chain.links
                if link.input.cell == "buf_8"}
        assert {4, 6, 8} <= pins and max(pins) <= 8


def test_mixed_chains_of_inv_and_nand_are_kept(kit):
    for chain in timed_paths.mixed(kit)[:3]:
        cells = {link.input.cell for link in chain.links}
        pins = {link.input.pin for link in chain.links if link.input.cell == "nand2_1"}
        fanouts = {1 + len(link.fanout) for link in chain.links}
        assert cells == {"inv_2", "nand2_1"} and pins == {"A", "B"}
        assert {2, 3, 4} & fanouts and max(fanouts) <= 4
    assert [chain.name for chain in timed_paths.MIXED[:3]] == ["mixed_alternate_7", "mixed_fanout_7",
                                                                "mixed_interleave_19"]


def test_mux_entries_take_the_cell_of_each_kit(kits):
    for kit_name, cell in (("sky130", "mux2i_1"), ("ihp", "mux2_1")):
        chain = timed_paths.mixed(kits[kit_name], ["mixed_mux_7"])[0]
        cells = {entry.cell for link in chain.links for entry in (link.input, *link.fanout)}
        assert cells == {cell, "inv_2"}
    assert timed_paths.resolve(kits["ihp"], timed_paths.ENTRIES["inv"]) is timed_paths.ENTRIES["inv"]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("name", [chain.name for chain in timed_paths.MIXED])
def test_verilog_and_deck_place_the_same_cells(kits, kit_name, name):
    kit = kits[kit_name]
    chain = timed_paths.mixed(kit, [name])[0]
    verilog = timed_paths.chain_verilog(kit, chain)
    deck = timed_paths.chain_deck(kit, chain)
    placed = timed_paths.placements(kit, chain)
    expected = chain.length + sum(len(link.fanout) for link in chain.links) + 1
    assert len(placed) == expected
    prefix = re.escape(kit.prefix)
    in_verilog = re.findall(rf"^  ({prefix}\w+) (x\w+) \((.*)\);$", verilog, re.M)
    in_deck = re.findall(rf"^(x\w+) (.*) ({prefix}\w+)$", deck.text, re.M)
    assert [(cell, name) for cell, name, _ in in_verilog] == [(cell, name) for name, _, cell in in_deck]
    assert len(in_verilog) == expected

    # Every fanout and load copy hangs on a chain node and has its own open output
    nodes = set(timed_paths.chain_nodes(chain.length))
    extra = [(name, nets.split(), cell) for name, nets, cell in in_deck if not re.fullmatch(r"x\d+", name)]
    assert len(extra) == expected - chain.length
    for name, nets, cell in extra:
        assert nets[kit.pins(cell).index(kit.output(cell))] == f"open_{name}"
        assert set(nets) & nodes


def test_unknown_mixed_chain_fails(kit):
    with pytest.raises(TimedPathError, match="nokit_chain"):
        timed_paths.mixed(kit, ["nokit_chain"])


def test_chain_selection(kit):
    names = [chain.name for chain in timed_paths.chains(kit, ["inv_2"], [7, 19], with_mixed=True)]
    assert names == ["chain_inv_2_7", "chain_inv_2_19"] + [chain.name for chain in timed_paths.MIXED]
    names = [chain.name for chain in timed_paths.chains(kit, [], [7], ["mixed_xor_7"], stages=["nor"])]
    assert names == ["chain_nor3_1_7", "mixed_xor_7"]
    with pytest.raises(TimedPathError):
        timed_paths.chains(kit, [], [7])


def test_wrongly_tied_input_fails(kit):
    chain = timed_paths.Chain("broken", (timed_paths.Link(timed_paths.Input("nand2_1", "A")),), timed_paths.INV)
    with pytest.raises(TimedPathError, match="entered on A"):
        timed_paths.chain_verilog(kit, chain)


# Comparing the two tools

def timing(stages, edges):
    return timed_paths.Timing(stages[-1], edges[-1], tuple(stages), tuple(edges))


def measured(times, edges):
    return {"arrival": times[-1] - times[0], "out_edge": edges[-1], "times": list(times), "edges": list(edges)}


FOLLOW_CHAIN = timed_paths.Chain("follow_2", (timed_paths.Link(timed_paths.ENTRIES["buf"]),
                                              timed_paths.Link(timed_paths.ENTRIES["xor_a_b0"])),
                                 timed_paths.ENTRIES["inv"])


def test_compare_keeps_the_edges_of_stages_that_follow():
    sta = {"rise": timing((20e-12, 50e-12), ("rise", "rise")), "fall": timing((22e-12, 55e-12), ("fall", "fall"))}
    spice = {"rise": measured((0.0, 21e-12, 52e-12), ("rise", "rise", "rise")),
             "fall": measured((0.0, 20e-12, 50e-12), ("fall", "fall", "fall"))}
    rows = timed_paths.compare("ihp", FOLLOW_CHAIN, sta, spice)
    assert [(row.edge, row.out_edge) for row in rows] == [("rise", "rise"), ("fall", "fall")]
    assert rows[0].sta_stages == pytest.approx((20e-12, 30e-12)) and rows[0].spice_stages == pytest.approx(
        (21e-12, 31e-12))
    assert rows[1].error == pytest.approx(0.1) and rows[0].cells == ("buf_8/A", "xor2_1/A,B=0")


@pytest.mark.parametrize("sta_edges, spice_edges", [
    (("rise", "rise"), ("rise", "fall", "rise")),           # a middle stage differs
    (("rise", "rise"), ("rise", "rise", "fall")),           # the output differs
    (("fall", "rise"), ("rise", "rise", "rise")),           # OpenSTA inverts the first stage
])
def test_compare_fails_when_an_edge_differs(sta_edges, spice_edges):
    sta = {"rise": timing((20e-12, 50e-12), sta_edges), "fall": timing((22e-12, 55e-12), ("fall", "fall"))}
    spice = {"rise": measured((0.0, 21e-12, 52e-12), spice_edges),
             "fall": measured((0.0, 20e-12, 50e-12), ("fall", "fall", "fall"))}
    with pytest.raises(TimedPathError, match="edge|output"):
        timed_paths.compare("ihp", FOLLOW_CHAIN, sta, spice)


def test_compare_fails_on_a_missing_edge_or_stage():
    sta = {"rise": timing((20e-12, 50e-12), ("rise", "rise")), "fall": timing((22e-12, 55e-12), ("fall", "fall"))}
    spice = {"rise": measured((0.0, 21e-12, 52e-12), ("rise", "rise", "rise")),
             "fall": measured((0.0, 20e-12, 50e-12), ("fall", "fall", "fall"))}
    with pytest.raises(TimedPathError, match="no fall input"):
        timed_paths.compare("ihp", FOLLOW_CHAIN, sta, {"rise": spice["rise"]})
    short = {**spice, "fall": measured((0.0, 50e-12), ("fall", "fall"))}
    with pytest.raises(TimedPathError, match="stages"):
        timed_paths.compare("ihp", FOLLOW_CHAIN, sta, short)


def chain_row(chain, edge, sta_stages, spice_stages):
    return Row("ihp", chain, len(sta_stages), edge, edge, sum(sta_stages), sum(spice_stages), tuple(sta_stages),
               tuple(spice_stages), ("inv_2/A", "buf_8/A"))


def test_summary_takes_the_worst_stage_of_either_edge_in_either_order():
    spice = (20e-12, 25e-12)
    rise = chain_row("chain_a", "rise", (21e-12, 24e-12), spice)           # stage 1, +5 %
    fall = chain_row("chain_a", "fall", (20e-12, 22e-12), spice)           # stage 2, -12 %
    other_rise = chain_row("chain_b", "rise", (26e-12, 25e-12), spice)     # stage 1, +30 %
    other_fall = chain_row("chain_b", "fall", (20e-12, 26e-12), spice)     # stage 2, +4 %
    for rows in ([rise, fall, other_rise, other_fall], [fall, rise, other_fall, other_rise]):
        found = timed_paths.by_chain(rows)
        assert [(first.chain, row.edge, stage) for first, _, row, stage, _ in found] == [
            ("chain_a", "fall", 2), ("chain_b", "rise", 1)]
        assert [error for *_, error in found] == [pytest.approx(-0.12), pytest.approx(0.3)]
        assert found[0][0] is rise and found[0][1] is fall
    lines = timed_paths.summary([rise, fall]).splitlines()
    assert lines[1].split() == ["ihp", "chain_a", "2", f"{rise.error * 100:.3f}", f"{fall.error * 100:.3f}", "2",
                                "buf_8/A", "fall", "-12.000", "pass"]


def test_summary_marks_a_chain_with_one_edge_over_the_limit():
    spice = (20e-12, 25e-12)
    rise = chain_row("chain_a", "rise", (20e-12, 25e-12), spice)
    fall = chain_row("chain_a", "fall", (20e-12, 29.6e-12), spice)          # +10.2 %
    assert timed_paths.summary([rise, fall]).splitlines()[1].endswith("MISS")


def test_summary_of_an_incomplete_chain_fails():
    spice = (20e-12, 25e-12)
    rise = chain_row("chain_a", "rise", (21e-12, 24e-12), spice)
    with pytest.raises(TimedPathError, match="no row for the fall input"):
        timed_paths.by_chain([rise])
    with pytest.raises(TimedPathError, match="two rows"):
        timed_paths.by_chain([rise, rise])


# Missing or garbled inputs

def test_library_that_lacks_a_placed_cell_fails_before_timing(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    chain = timed_paths.mixed(kit, ["mixed_six_19"])[0]
    partial = tmp_path / "partial.lib"
    text = CONSTANT.read_text()
    partial.write_text(text[:text.index("  cell (sg13g2_xor2_1)")] + "}\n")
    with pytest.raises(TimedPathError, match="no sg13g2_buf_8, sg13g2_mux2_1, sg13g2_xor2_1 for mixed_six_19"):
        timed_paths.check(kit, partial, [chain], folder=tmp_path, root=tmp_path / "run")

    # A library whose groups do not close cannot list its cells
    partial.write_text(text[:text.index("  cell (sg13g2_xor2_1)")])
    with pytest.raises(TimedPathError, match="cannot read the cells"):
        timed_paths.check(kit, partial, [chain], folder=tmp_path, root=tmp_path / "run")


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
    netlist.write_text(timed_paths.chain_verilog(kit, chain).replace("sg13g2_inv_2", "sg13g2_inv_4"))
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


def test_ngspice_chain_of_stages_that_follow_their_input(kit, tmp_path):
    # buf_8, xor2_1 on A with B low and mux2_1 on S with A1 high all follow their input
    entries = timed_paths.ENTRIES
    links = (timed_paths.Link(entries["buf"], (entries["inv"],)), timed_paths.Link(entries["xor_a_b0"]),
             timed_paths.Link(timed_paths.resolve(kit, entries["mux_s_a1"])))
    chain = timed_paths.Chain("follow_3", links, entries["inv"])
    deck = timed_paths.chain_deck(kit, chain)
    print("running a 3-stage IHP chain of buf_8, xor2_1 and mux2_1", flush=True)
    stages = meas_stages(kit, deck, tmp_path)
    measured = timed_paths.measure_chain(tmp_path / "out.raw", deck)
    for edge in ("rise", "fall"):
        times = measured[edge]["times"]
        delays = [b - a for a, b in zip(times, times[1:])]
        print(f"{edge}: check {[round(d * 1e12, 3) for d in delays]} ps, "
              f"meas {[round(d * 1e12, 3) for d in stages[edge]]} ps", flush=True)
        assert measured[edge]["edges"] == [edge] * 4 and measured[edge]["out_edge"] == edge
        assert delays == pytest.approx(stages[edge], abs=0.05e-12)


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
    detail, chains = out.split("\n\n", 1)
    rows = [line.split() for line in detail.splitlines() if line.startswith("ihp ")]
    assert [(row[3], row[4]) for row in rows] == [("rise", "fall"), ("fall", "rise")]
    assert [row[-1] for row in rows] == ["MISS", "MISS"]

    # One line for the chain, with both end errors and its worst stage
    lines = [line.split() for line in chains.splitlines() if line.startswith("ihp ")]
    assert len(lines) == 1 and lines[0][:3] == ["ihp", "chain_inv_2_3", "3"] and lines[0][-1] == "MISS"
    assert float(lines[0][3]) > 10 and float(lines[0][4]) > 10
    assert lines[0][6] == "inv_2/A" and lines[0][7] in ("rise", "fall")
    assert f"limit {LIMIT:.0%}" in out
    assert "worst stage" in out
