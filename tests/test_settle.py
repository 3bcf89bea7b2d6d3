# Settle windows of arc decks

from types import SimpleNamespace

import numpy as np
import pytest

from opvar import arc_measure, measure, nldm
from opvar.measure import MeasureError
from opvar.model import NldmError
from opvar.raw import Raw
from opvar.spice import render
from opvar.spice.render import RenderError
from test_nldm import SmallGrid

PS = 1e-12
FF = 1e-15
VDD = 1.2
START, END = 100 * PS, 600 * PS
META = {"name": "settle-arc", "loads": [1 * FF], "slew": 30 * PS, "inputs": {"rise": "a", "fall": "b"},
        "outputs": {"rise": ["y0"], "fall": ["z0"]}, "t_start": START, "copies": 2}


def header():
    return SimpleNamespace(
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0)


def arc_raw(at_start=VDD, at_end=VDD, input_at_start=0.0):
    """Inverter-like copies: y0 falls after a rises, z0 rises after b falls, to the given levels."""
    grid = np.arange(0.0, END + 0.25 * PS, 0.5 * PS)
    rising = np.interp(grid, [0, START, START + 50 * PS, END], [input_at_start, input_at_start, VDD, VDD])
    falling = np.interp(grid, [0, START, START + 50 * PS, END], [VDD, VDD, 0, 0])
    falls = np.interp(grid, [0, START, 140 * PS, 180 * PS, END], [at_start, at_start, VDD, 0.0, 0.0])
    rises = np.interp(grid, [0, 160 * PS, 200 * PS, END], [0.0, 0.0, at_end - 0.05, at_end])
    return Raw(time=grid, vectors={"time": grid, "v(a)": rising, "v(b)": falling, "v(y0)": falls, "v(z0)": rises})


# Settle check of the measurement

def test_settled_arc_is_measured():
    result = arc_measure.arc(arc_raw(), META, VDD, header())
    print(f"settled {result['settled']}, rail error {result['rail_error']:.2e}")
    assert result["settled"] is True
    assert result["fall"]["delay"] == pytest.approx([35 * PS])
    assert result["rise"]["delay"] == pytest.approx([55.5 * PS], abs=0.5 * PS)


def test_output_still_moving_at_the_end():
    result = arc_measure.arc(arc_raw(at_end=0.9 * VDD), META, VDD, header())
    print(result["unsettled"])
    assert result["settled"] is False
    assert "rise" not in result
    assert len(result["unsettled"]) == 1 and "z0" in result["unsettled"][0]
    assert "at the end" in result["unsettled"][0]


@pytest.mark.parametrize("where", ["before the input edges", "at the end"])
@pytest.mark.parametrize("fraction, settled", [(0.0099, True), (0.0101, False)])
def test_just_past_the_band_from_either_rail(where, fraction, settled):
    if where == "before the input edges":
        raw = arc_raw(at_start=(1 - fraction) * VDD)
    else:
        raw = arc_raw(at_end=(1 - fraction) * VDD)
    result = arc_measure.arc(raw, META, VDD, header())
    assert result["settled"] is settled
    assert result["rail_error"] == pytest.approx(fraction, rel=1e-6)
    if not settled:
        assert where in result["unsettled"][0]


def test_input_off_its_rail_before_the_edges():
    result = arc_measure.arc(arc_raw(input_at_start=0.02 * VDD), META, VDD, header())
    assert result["settled"] is False
    assert result["unsettled"][0].startswith("a is at")


def test_rail_misses_report_the_larger_error_in_both_orders():
    raw = arc_raw(at_start=0.98 * VDD, at_end=0.97 * VDD)
    moments = {"before the input edges": START, "at the end": END}
    for order in (moments, dict(reversed(list(moments.items())))):
        misses, worst = measure.rail_misses(raw, ["y0", "z0"], order, VDD)
        assert len(misses) == 2
        assert worst == pytest.approx(0.03, rel=1e-6)


def test_missing_or_garbled_node_fails():
    raw = arc_raw()
    with pytest.raises(MeasureError, match="'y9'"):
        arc_measure.arc(raw, dict(META, outputs={"rise": ["y9"], "fall": ["z0"]}), VDD, header())
    with pytest.raises(MeasureError, match="outputs after the input fall"):
        arc_measure.arc(raw, dict(META, outputs={"rise": ["y0"], "fall": []}), VDD, header())
    with pytest.raises(MeasureError, match="one node per input edge"):
        arc_measure.arc(raw, dict(META, inputs="a"), VDD, header())
    raw.vectors["v(y0)"] = raw.vectors["v(y0)"].copy()
    raw.vectors["v(y0)"][10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        arc_measure.arc(raw, META, VDD, header())
    with pytest.raises(MeasureError, match="outside the run"):
        measure.rail_misses(arc_raw(), ["y0"], {"late": 2000 * PS}, VDD)
    with pytest.raises(MeasureError, match="band"):
        measure.rail_misses(arc_raw(), ["y0"], {"end": END}, VDD, band=0.0)


# Deck windows

@pytest.fixture(scope="module")
def ihp():
    from opvar.kits import load_kit

    return load_kit("ihp")


def test_window_is_the_ramp_plus_a_multiple_of_the_edge(ihp):
    cell = "sg13g2_inv_2"
    pairs = render.edge_pairs("negative_unate")
    slew, edge = 96.6 * PS, 800 * PS
    deck = render.arc_deck(ihp, cell, "A", pairs, {}, slew, [1 * FF, 5 * FF], edge=edge)
    window = render.ramp_time(ihp, slew) + render.EDGE_MULTIPLE * edge
    assert deck.meta["window"] == pytest.approx(window, rel=1e-9)
    assert deck.meta["tstop"] == pytest.approx(render.ARC_START + window, rel=1e-9)
    assert deck.meta["edge"] == edge and deck.meta["stretch"] == 1

    # Double the window on a rerun
    doubled = render.arc_deck(ihp, cell, "A", pairs, {}, slew, [1 * FF, 5 * FF], edge=edge, stretch=2)
    assert doubled.meta["window"] == pytest.approx(2 * window, rel=1e-9)
    assert doubled.name != deck.name and doubled.name.endswith("-x2")
    other = render.arc_deck(ihp, cell, "A", pairs, {}, slew, [1 * FF, 5 * FF], edge=2 * edge)
    assert other.name != deck.name and other.text != deck.text


@pytest.mark.parametrize("edge, stretch", [(0.0, 1), (-1 * PS, 1), (float("nan"), 1), (2.0, 1),
                                           (100 * PS, 0), (100 * PS, 1.5), (100 * PS, True)])
def test_bad_edge_or_stretch_fails(ihp, edge, stretch):
    with pytest.raises(RenderError):
        render.arc_deck(ihp, "sg13g2_inv_2", "A", render.edge_pairs("negative_unate"), {}, 50 * PS, [1 * FF],
                        edge=edge, stretch=stretch)


# Heaviest edge

def probe_result(rise, fall):
    return {"settled": True, "sense": "negative_unate", "rise": {"slew": [rise]}, "fall": {"slew": [fall]}}


@pytest.mark.parametrize("rise, fall", [(300 * PS, 200 * PS), (200 * PS, 300 * PS)])
def test_heaviest_takes_the_slower_edge_in_both_orders(ihp, rise, fall):
    assert nldm.heaviest(ihp, probe_result(rise, fall)) == pytest.approx(render.ramp_time(ihp, 300 * PS))


@pytest.mark.parametrize("result", [
    {"rise": {"slew": [1e-10]}},
    {"rise": {"slew": [1e-10]}, "fall": {"slew": []}},
    {"rise": {"slew": [1e-10]}, "fall": {"slew": ["x"]}},
    {"rise": {"slew": [1e-10]}, "fall": {"slew": [float("nan")]}},
    {"rise": {"slew": [1e-10]}, "fall": {"slew": [-1e-10]}},
])
def test_heaviest_of_a_garbled_probe_fails(ihp, result):
    with pytest.raises(NldmError):
        nldm.heaviest(ihp, result)


class FakePool:
    """Stands in for the worker pool; a deck settles once its stretch reaches `settles_at`."""

    def __init__(self, settles_at):
        self.settles_at = settles_at
        self.runs = []

    def __call__(self, decks, measure, workers=None, cache=None, label="", kit=None):
        self.runs.append([deck.meta["stretch"] for deck in decks])
        results = []
        for deck in decks:
            if deck.meta["stretch"] < self.settles_at:
                results.append({"loads": deck.meta["loads"], "settled": False,
                                "unsettled": ["y0 is at 0.6 V at the end"], "rail_error": 0.5})
                continue
            copies = len(deck.meta["loads"])
            results.append({"loads": deck.meta["loads"], "settled": True, "sense": "negative_unate",
                            "rise": {"delay": [10 * PS] * copies, "slew": [20 * PS] * copies},
                            "fall": {"delay": [9 * PS] * copies, "slew": [30 * PS] * copies},
                            "cap_rise": 1 * FF, "cap_fall": 1 * FF})
        return results


def sweep_requests():
    sweep = nldm._Sweep("A", {}, "negative_unate", [20 * PS, 100 * PS], [1 * FF, 5 * FF])
    sweep.edge = 200 * PS
    return sweep, [(sweep, 20 * PS, [1 * FF, 5 * FF]), (sweep, 100 * PS, [1 * FF, 5 * FF])]


@pytest.mark.parametrize("settles_at, runs", [(1, [[1, 1]]), (2, [[1, 1], [2, 2]])])
def test_deck_settles_first_time_or_on_its_rerun(monkeypatch, ihp, settles_at, runs):
    fake = FakePool(settles_at)
    monkeypatch.setattr(nldm.pool, "run", fake)
    sweep, requests = sweep_requests()
    nldm._simulate(ihp, "sg13g2_inv_2", requests, 1 * PS, 1, None, "settle", print)
    print(f"stretches per run {fake.runs}")
    assert fake.runs == runs
    assert sweep.points[(100 * PS, 5 * FF)]["fall"]["slew"] == 30 * PS


def test_deck_still_moving_after_its_rerun_fails(monkeypatch, ihp):
    fake = FakePool(4)
    monkeypatch.setattr(nldm.pool, "run", fake)
    sweep, requests = sweep_requests()
    with pytest.raises(NldmError, match="2 decks have not settled after 1 reruns"):
        nldm._simulate(ihp, "sg13g2_inv_2", requests, 1 * PS, 1, None, "settle", print)
    assert fake.runs == [[1, 1], [2, 2]]
    assert not sweep.points


def test_result_without_a_settle_verdict_fails(monkeypatch, ihp):
    monkeypatch.setattr(nldm.pool, "run", lambda decks, *args, **kwargs: [{"loads": []} for _ in decks])
    _, requests = sweep_requests()
    with pytest.raises(NldmError, match="settled None"):
        nldm._simulate(ihp, "sg13g2_inv_2", requests, 1 * PS, 1, None, "settle", print)


@pytest.mark.parametrize("settles_at, passes", [(2 ** nldm.PROBE_DOUBLINGS, True),
                                                (2 ** (nldm.PROBE_DOUBLINGS + 1), False)])
def test_probe_doubles_up_to_its_count(monkeypatch, ihp, settles_at, passes):
    fake = FakePool(settles_at)
    monkeypatch.setattr(nldm.pool, "run", fake)
    arcs = [("A", {}, "negative_unate")]
    if passes:
        edge = nldm.heaviest_edge(ihp, "sg13g2_inv_2", "A", {}, "negative_unate", 1 * PS, 1, None)
        assert edge == pytest.approx(render.ramp_time(ihp, 30 * PS))
    else:
        with pytest.raises(NldmError, match="has not settled"):
            nldm.heaviest_edges(ihp, "sg13g2_inv_2", arcs, 1 * PS, 1, None)
    print(f"probe stretches {fake.runs}")
    assert len(fake.runs) == min(settles_at.bit_length(), nldm.PROBE_DOUBLINGS + 1)


# A real deck that settles only on its rerun


@pytest.mark.parametrize("share, settles", [(0.9, True), (0.1, False)])
def test_ihp_deck_settles_on_its_rerun_or_fails(ihp, share, settles):
    kit = SmallGrid(ihp, [20 * PS, 100 * PS], [1 * FF, 100 * FF])
    cell = "sg13g2_inv_2"
    edge = nldm.heaviest_edge(kit, cell, "A", {}, "negative_unate", workers=1, log=print)

    # Shrink the window so the first run stops early
    sweep = nldm._Sweep("A", {}, "negative_unate", [20 * PS], [100 * FF])
    sweep.edge = share * edge / render.EDGE_MULTIPLE
    first = render.arc_deck(kit, cell, "A", render.edge_pairs("negative_unate"), {}, 20 * PS, [100 * FF],
                            edge=sweep.edge)
    print(f"edge {edge / PS:.1f} ps, shrunk window {first.meta['window'] / PS:.1f} ps")
    lines = []
    requests = [(sweep, 20 * PS, [100 * FF])]
    if settles:
        nldm._simulate(kit, cell, requests, 1 * PS, 1, None, "shrunk", lines.append)
        assert (20 * PS, 100 * FF) in sweep.points
    else:
        with pytest.raises(NldmError, match="have not settled"):
            nldm._simulate(kit, cell, requests, 1 * PS, 1, None, "shrunk", lines.append)
    print("\n".join(lines))
    assert any("has not settled" in line for line in lines)


# Window rule

@pytest.mark.parametrize("kit_name, cell, pin, side", [
    ("sky130", "nand2_1", "B", {"A": 1}),
    ("ihp", "xor2_1", "A", {"B": 0}),
])
def test_doubled_window_moves_no_figure(tmp_path, kit_name, cell, pin, side):
    from opvar.arc_measure import ArcMeasure
    from opvar.kits import load_kit
    from opvar.logic import side_states
    from opvar.spice import pool

    kit = load_kit(kit_name)
    full = kit.cell_name(cell)
    sense = dict((tuple(sorted(state.items())), found) for state, found in
                 side_states(kit.function(full), kit.inputs(full), pin))[tuple(sorted(side.items()))]
    slews, loads = kit.grid(full)

    # Run the lightest load at both slew ends with a short window, then doubled
    decks = []
    for slew in (slews[0], slews[-1]):
        for stretch in (1, 2):
            decks.append(render.arc_deck(kit, full, pin, render.edge_pairs(sense), side, slew, [loads[0]],
                                         edge=200 * PS, stretch=stretch))
    results = pool.run(decks, ArcMeasure(kit), workers=2, root=tmp_path / "run")
    for index in (0, 2):
        short, long = results[index], results[index + 1]
        assert short["settled"] and long["settled"]
        for edge in ("rise", "fall"):
            for kind in ("delay", "slew"):
                a, b = short[edge][kind][0], long[edge][kind][0]
                print(f"{kit_name} {cell} {pin} slew {decks[index].meta['slew'] * 1e12:.4g} ps {edge} {kind}: "
                      f"{a * 1e12:.4f} and {b * 1e12:.4f} ps")
                assert abs(a - b) <= max(1e-3 * abs(b), 0.1 * PS)
