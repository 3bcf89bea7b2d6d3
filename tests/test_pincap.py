# Pin capacitance

import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from opvar import pincap
from opvar.kits import load_kit
from opvar.measure import MeasureError
from opvar.model import NldmError
from opvar.raw import Raw
from opvar.spice import pool

VDD = 1.0
FF = 1e-15
PS = 1e-12


def header():
    return SimpleNamespace(
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
        slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0)


META = {"name": "ideal-pincap", "input": "in", "output": "y", "source": "vin", "sense": "negative_unate",
        "t_rise_start": 100 * PS, "t_fall_start": 1100 * PS}


def synthetic(cap=3 * FF, tail=0.0, out_end=None, out_level=0.0, input_late=0.0, stop=2100 * PS, edge=40 * PS):
    """Inverter-like run: 50 ps input ramps drawing cap, outputs switching over edge.

    tail is a constant charging current in A after each output edge, out_end
    moves the end of the falling output edge, out_level leaves it that far
    above 0 V, and input_late delays the rising input's entry into the rail
    band by that time.
    """
    grid = np.arange(0.0, stop + 0.25 * PS, 0.5 * PS)
    ramp = [(0.0, 0.0), (100 * PS, 0.0), (150 * PS, VDD), (1100 * PS, VDD), (1150 * PS, 0.0), (stop, 0.0)]
    if input_late:
        ramp = ramp[:2] + [(150 * PS, 0.98 * VDD), (150 * PS + 2 * input_late, VDD)] + ramp[3:]
    vin = np.interp(grid, *zip(*ramp))
    fall_end = out_end or 140 * PS + edge
    rise_end = 1130 * PS + edge
    vout = np.interp(grid, *zip(*[(0.0, VDD), (140 * PS, VDD), (fall_end, out_level), (1130 * PS, out_level),
                                 (rise_end, VDD), (stop, VDD)]))
    current = -cap * np.gradient(vin, grid)
    after = ((grid > fall_end) & (grid < 1100 * PS)) | (grid > rise_end)
    current = current - np.where(after, tail, 0.0) * np.where(grid > 1100 * PS, -1, 1)
    return Raw(time=grid, vectors={"time": grid, "v(in)": vin, "v(y)": vout, "i(vin)": current})


def test_hand_calculation():
    found = pincap.measure(synthetic(), META, VDD, header())
    assert found["settled"]
    for edge in ("rise", "fall"):
        assert found[edge]["capacitance"] == pytest.approx(3 * FF, rel=1e-3)
        assert found[edge]["edge_time"] == pytest.approx(40 * PS, rel=1e-6)
    assert found["rise"]["output_edge"] == "fall" and found["fall"]["output_edge"] == "rise"


def test_positive_unate_and_wrong_sense():
    raw = synthetic()
    raw.vectors["v(y)"] = VDD - raw.vectors["v(y)"]
    found = pincap.measure(raw, dict(META, sense="positive_unate"), VDD, header())
    assert found["settled"] and found["rise"]["output_edge"] == "rise"
    with pytest.raises(MeasureError, match="negative_unate"):
        pincap.measure(raw, META, VDD, header())


# Rail band

@pytest.mark.parametrize("level, settled", [(0.0101, False), (0.0099, True)])
def test_output_band_limit(level, settled):
    found = pincap.measure(synthetic(out_level=level), META, VDD, header())
    assert found["rise"]["settled"] is settled
    if not settled:
        assert "output is at 0.0101 V" in found["rise"]["reason"]


def test_window_that_closes_while_the_output_moves():
    # The output is still falling when the input turns back
    found = pincap.measure(synthetic(out_end=1300 * PS), META, VDD, header())
    assert not found["settled"] and not found["rise"]["settled"]
    assert "output is at" in found["rise"]["reason"]


@pytest.mark.parametrize("values, expected", [
    ([1.0, 0.5, 0.995, 1.0, 1.0], 2.0),
    ([1.0, 0.5, 0.98, 1.0, 1.0], 3.0),
    ([0.995, 0.995, 0.995, 0.995, 0.995], 0.0),
    ([1.0, 1.0, 1.0, 1.0, 0.98], None),
])
def test_settled_from(values, expected):
    t = np.arange(5.0)
    assert pincap.settled_from(t, np.array(values), 1.0, 0.01, 0.0, 4.0) == expected


@pytest.mark.parametrize("input_late, steps", [(0.0, 0), (300 * PS, 2)])
def test_later_of_input_and_output_sets_the_end(input_late, steps):
    # The output settles at 180 ps, the input at 150 ps or, creeping slowly to its rail, 300 ps later
    found = pincap.measure(synthetic(input_late=input_late), META, VDD, header())["rise"]
    assert found["output_settled"] == pytest.approx(180 * PS, abs=1 * PS)
    assert found["input_settled"] == pytest.approx(150 * PS + input_late, abs=1 * PS)

    # Check that the creeping input holds the charge open for whole steps
    later = max(found["input_settled"], found["output_settled"])
    assert found["end"] == pytest.approx(later + steps * found["step"], abs=1e-18)


# Charge convergence

CONVERGENCE = [
    # Output edges shorter than the documented step
    pytest.param(40 * PS, 0.9e-3, 200 * PS, 2100 * PS, True, id="edge-40ps-creep-0.09%"),
    pytest.param(40 * PS, 1.1e-3, 200 * PS, 2100 * PS, False, id="edge-40ps-creep-0.11%"),

    # Output edges longer than the documented step
    pytest.param(300 * PS, 0.9e-3, 300 * PS, 2100 * PS, True, id="edge-300ps-creep-0.09%"),
    pytest.param(300 * PS, 1.1e-3, 300 * PS, 2100 * PS, False, id="edge-300ps-creep-0.11%"),
    pytest.param(300 * PS, 1.2e-3, 300 * PS, 2100 * PS, False, id="edge-300ps-creep-0.08%-per-200ps"),

    # Windows that close just short of one step and just after it
    pytest.param(40 * PS, 0.0, 200 * PS, 1300 * PS, False, id="edge-40ps-window-130ps"),
    pytest.param(40 * PS, 0.0, 200 * PS, 1400 * PS, True, id="edge-40ps-window-230ps"),
    pytest.param(300 * PS, 0.0, 300 * PS, 1700 * PS, False, id="edge-300ps-window-272ps"),
    pytest.param(300 * PS, 0.0, 300 * PS, 1750 * PS, True, id="edge-300ps-window-322ps"),
]


@pytest.mark.parametrize("edge, creep, step, stop, settled", CONVERGENCE)
def test_charge_converges_over_the_documented_step(edge, creep, step, stop, settled):
    # Set a tail current that adds creep of the edge charge (3 fC) over each step
    tail = creep * 3 * FF * VDD / step
    print(f"output edge {edge / PS:g} ps, creep {creep:.2%} per {step / PS:g} ps, run ends at {stop / PS:g} ps")
    found = pincap.measure(synthetic(tail=tail, stop=stop, edge=edge), META, VDD, header())

    # Check the step and the outcome of each input edge
    edges = ("rise", "fall") if stop == 2100 * PS else ("fall",)
    for name in edges:
        record = found[name]
        print(f"input {name}: settled {record['settled']}, {record.get('reason', 'converged')}")
        assert record["edge_time"] == pytest.approx(edge, rel=1e-6)
        assert record["step"] == pytest.approx(max(edge, pincap.SHORTEST_STEP), rel=1e-12)
        assert record["step"] == pytest.approx(step, rel=1e-12)
        assert record["settled"] is settled
        if settled:
            assert abs(record["added"] / record["charge"]) == pytest.approx(creep, rel=0.01, abs=1e-5)
            assert record["end"] == pytest.approx(record["output_settled"], abs=1 * PS)
        elif creep:
            assert "has not converged" in record["reason"]
        else:
            assert "short of one step" in record["reason"]


# Missing or garbled inputs

@pytest.mark.parametrize("key", ["input", "output", "source", "sense", "t_rise_start", "t_fall_start"])
def test_missing_deck_fact_fails(key):
    meta = dict(META)
    del meta[key]
    with pytest.raises(MeasureError, match=key):
        pincap.measure(synthetic(), meta, VDD, header())


@pytest.mark.parametrize("key, value", [("t_rise_start", "soon"), ("t_fall_start", float("nan")),
                                        ("t_fall_start", 50 * PS), ("sense", "non_unate")])
def test_garbled_deck_fact_fails(key, value):
    with pytest.raises(MeasureError):
        pincap.measure(synthetic(), dict(META, **{key: value}), VDD, header())


def test_missing_vector_fails():
    raw = synthetic()
    del raw.vectors["i(vin)"]
    with pytest.raises(MeasureError, match=r"i\(vin\)"):
        pincap.measure(raw, META, VDD, header())


def test_source_wired_backwards_fails():
    raw = synthetic()
    raw.vectors["i(vin)"] = -raw.vectors["i(vin)"]
    with pytest.raises(MeasureError, match="positive node"):
        pincap.measure(raw, META, VDD, header())


@pytest.mark.parametrize("level", [VDD, 0.0])
def test_output_that_never_switches_fails(level):
    raw = synthetic()
    raw.vectors["v(y)"] = np.full_like(raw.time, level)
    with pytest.raises(MeasureError, match="never crosses"):
        pincap.measure(raw, META, VDD, header())


def test_output_that_switches_twice_fails():
    raw = synthetic()
    glitch = (raw.time > 600 * PS) & (raw.time < 700 * PS)
    raw.vectors["v(y)"] = np.where(glitch, VDD, raw.vectors["v(y)"])
    with pytest.raises(MeasureError, match="crosses 3 times"):
        pincap.measure(raw, META, VDD, header())


def test_incomplete_header_fails():
    bad = header()
    del bad.slew_derate_from_library
    with pytest.raises(MeasureError, match="header"):
        pincap.measure(synthetic(), META, VDD, bad)


# Deck

@pytest.fixture(scope="module")
def kits():
    return {name: load_kit(name) for name in ("sky130", "ihp")}


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_deck_holds_one_copy_at_the_middle_slew_and_smallest_load(kits, name):
    kit = kits[name]
    found = pincap.deck(kit, "nand2_1", "B")
    slews, loads = kit.grid(kit.cell_name("nand2_1"))
    assert found.meta["slew"] == slews[len(slews) // 2]
    assert found.meta["load"] == min(loads)
    assert found.meta["side"] == {"A": 1} and found.meta["sense"] == "negative_unate"
    copies = [line for line in found.text.splitlines() if line.startswith("x")]
    assert len(copies) == 1 and copies[0].endswith(kit.cell_name("nand2_1"))
    assert found.meta["t_fall_start"] - found.meta["t_rise_start"] == pytest.approx(
        found.meta["ramp"] + pincap.HOLD_EDGES * pincap.EDGE_GUESS, rel=1e-9)
    assert pincap.HOLD_EDGES * pincap.EDGE_GUESS >= 4 * pincap.SHORTEST_STEP
    longer = pincap.deck(kit, "nand2_1", "B", 2 * pincap.HOLD_EDGES)
    assert longer.name != found.name


class GridKit:
    def __init__(self, loads):
        self.loads = loads

    def grid(self, cell):
        return [10 * PS, 20 * PS], self.loads


def test_load_is_the_smallest_in_either_order():
    assert pincap.load(GridKit([2 * FF, 1 * FF, 4 * FF]), "cell") == 1 * FF
    assert pincap.load(GridKit([4 * FF, 1 * FF, 2 * FF]), "cell") == 1 * FF


@pytest.mark.parametrize("hold", [0, -1, 2.5, True])
def test_bad_hold_fails(kits, hold):
    with pytest.raises(Exception, match="hold"):
        pincap.deck(kits["ihp"], "inv_2", "A", hold)


def test_unknown_pin_fails(kits):
    with pytest.raises(Exception, match="no input C"):
        pincap.deck(kits["ihp"], "nand2_1", "C")


# Growth of the hold

def unsettled(reason="output is at 0.5 V"):
    record = {"settled": False, "reason": reason}
    return {"settled": False, "rise": record, "fall": dict(record)}


def settled(rise=2 * FF, fall=2.1 * FF):
    return {"settled": True, "rise": {"settled": True, "capacitance": rise},
            "fall": {"settled": True, "capacitance": fall}}


def test_hold_grows_by_count_then_fails(kits, monkeypatch):
    holds = []

    def run(decks, measure, **options):
        holds.extend(deck.meta["hold_edges"] for deck in decks)
        return [unsettled() for _ in decks]

    monkeypatch.setattr(pool, "run", run)
    with pytest.raises(NldmError, match=f"after {pincap.MAX_GROWTHS} growths.*output is at 0.5 V"):
        pincap.capacitances(kits["ihp"], "inv_2", workers=1, log=print)
    assert holds == [pincap.HOLD_EDGES * 2 ** k for k in range(pincap.MAX_GROWTHS + 1)]


def test_hold_grows_for_the_unsettled_pin_only(kits, monkeypatch):
    calls = []

    def run(decks, measure, **options):
        calls.append([(deck.meta["pin"], deck.meta["hold_edges"]) for deck in decks])
        return [unsettled() if deck.meta["pin"] == "B" and deck.meta["hold_edges"] == pincap.HOLD_EDGES
                else settled() for deck in decks]

    monkeypatch.setattr(pool, "run", run)
    found = pincap.capacitances(kits["ihp"], "nand2_1", workers=1, log=print)
    assert calls == [[("A", pincap.HOLD_EDGES), ("B", pincap.HOLD_EDGES)], [("B", 2 * pincap.HOLD_EDGES)]]
    assert list(found) == ["A", "B"] and found["B"].rise == 2 * FF and found["B"].fall == 2.1 * FF


# ngspice runs

def test_heavy_load_is_cut_by_a_short_hold_and_then_agrees(kits, tmp_path):
    # The heaviest sky130 inv_2 grid load is still switching when a 5-edge hold ends
    kit = kits["sky130"]
    heaviest = max(kit.grid(kit.cell_name("inv_2"))[1])
    decks = [pincap.deck(kit, "inv_2", "A"), pincap.deck(kit, "inv_2", "A", load_value=heaviest),
             pincap.deck(kit, "inv_2", "A", 80, load_value=heaviest)]
    print(f"sky130 inv_2 A: smallest load, and {heaviest * 1e15:.4g} fF with holds of "
          f"{pincap.HOLD_EDGES} and 80 edges", flush=True)
    light, short, long = pool.run(decks, pincap.PinMeasure(kit), workers=2, cache=None, kit=kit,
                                  root=tmp_path)
    assert light["settled"]
    assert not short["settled"] and "output is at" in pincap.reasons(short)
    assert long["settled"]
    for edge in ("rise", "fall"):
        print(f"{edge}: {light[edge]['capacitance'] / FF:.5f} fF light, "
              f"{long[edge]['capacitance'] / FF:.5f} fF heavy", flush=True)
        assert long[edge]["capacitance"] == pytest.approx(light[edge]["capacitance"], rel=2e-3)


def test_stack_node_off_its_rail_does_not_stop_the_measurement(kits, tmp_path):
    # After B falls the node between the sky130 nand2_1 NMOS devices stops short of VPWR
    kit = kits["sky130"]
    deck = pincap.deck(kit, "nand2_1", "B")
    node = "v(x0.a_113_47#)"
    deck = dataclasses.replace(deck, text=deck.text.replace("save v(in) ", f"save {node} v(in) "))
    seen = {}

    def measure(raw_path, found):
        from opvar.raw import read_raw
        raw = read_raw(raw_path)
        seen["stack"] = float(raw.vectors[raw.key(node)][-1])
        return pincap.measure(raw, found.meta, kit.vdd, kit.header)

    measure.settings, measure.version = {}, "test"
    print("sky130 nand2_1 B with its stack node saved", flush=True)
    found = pool.run([deck], measure, workers=1, cache=None, kit=kit, root=tmp_path)[0]
    print(f"stack node at {seen['stack']:.4f} V at the end, capacitance rise "
          f"{found['rise']['capacitance'] / FF:.5f} fF, fall {found['fall']['capacitance'] / FF:.5f} fF", flush=True)
    assert min(seen["stack"], kit.vdd - seen["stack"]) > pincap.RAIL_BAND * kit.vdd
    assert found["settled"]


def test_capacitances_of_both_nand_pins(kits, tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "BUILD", tmp_path)
    for name in ("sky130", "ihp"):
        print(f"{name} nand2_1 pin capacitance", flush=True)
        found = pincap.capacitances(kits[name], "nand2_1", workers=2, log=print)
        assert list(found) == ["A", "B"]
        for pin, value in found.items():
            assert 1 * FF < value.rise < 10 * FF and 1 * FF < value.fall < 10 * FF
