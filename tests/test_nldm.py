# NLDM data model, interpolation and grid refinement

import math

import numpy as np
import pytest

from opvar import logic, nldm
from opvar.model import PinCapacitance
from opvar.nldm import Check, NldmError, Table
from opvar.spice import render

PS = 1e-12
NS = 1e-9
FF = 1e-15


# Liberty functions

@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 0}, 1),
    ("!(A|B|C)", {"A": 0, "B": 0, "C": 0}, 1),
    ("!(A|B|C)", {"A": 0, "B": 0, "C": 1}, 0),
    ("(A^B)", {"A": 1, "B": 1}, 0),
    ("(A^B)", {"A": 1, "B": 0}, 1),
    ("!((A0&!S)|(A1&S))", {"A0": 1, "A1": 0, "S": 0}, 0),
    ("!((A0&!S)|(A1&S))", {"A0": 1, "A1": 0, "S": 1}, 1),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A+B*C", {"A": 0, "B": 1, "C": 1}, 1),
])
def test_function_values(text, values, expected):
    evaluate, _ = logic.parse_function(text)
    assert evaluate(values) == expected


@pytest.mark.parametrize("text", ["", "A &", "(A&B", "A$B", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(NldmError):
        logic.parse_function(text)


def test_function_without_pin_value_fails():
    evaluate, pins = logic.parse_function("!(A&B)")
    assert pins == ["A", "B"]
    with pytest.raises(NldmError, match="no value for B"):
        evaluate({"A": 1})


def test_side_states_of_unate_cells():
    assert logic.side_states("!A", ["A"], "A") == [({}, "negative_unate")]
    assert logic.side_states("!(A&B)", ["A", "B"], "A") == [({"B": 1}, "negative_unate")]
    assert logic.side_states("!(A&B)", ["A", "B"], "B") == [({"A": 1}, "negative_unate")]
    assert logic.side_states("!(A|B|C)", ["A", "B", "C"], "B") == [({"A": 0, "C": 0}, "negative_unate")]


def test_side_states_of_binate_cells():
    assert logic.side_states("(A^B)", ["A", "B"], "A") == [
        ({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    assert logic.side_states("!((A0&!S)|(A1&S))", ["A0", "A1", "S"], "S") == [
        ({"A0": 0, "A1": 1}, "negative_unate"), ({"A0": 1, "A1": 0}, "positive_unate")]


def test_side_states_errors():
    with pytest.raises(NldmError, match="does not depend"):
        logic.side_states("A", ["A", "B"], "B")
    with pytest.raises(NldmError, match="not an input"):
        logic.side_states("!A", ["A"], "Z")
    with pytest.raises(NldmError, match="not inputs"):
        logic.side_states("!(A&C)", ["A", "B"], "A")


def test_when_string():
    assert logic.when_string({"A0": 0, "A1": 1}) == "!A0&A1"


# Tables and interpolation

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 40.0)
VALUES = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 20.0]])


@pytest.mark.parametrize("slew, load, expected", [
    (1.0, 10.0, 1.0),        # corner
    (4.0, 40.0, 20.0),       # far corner
    (2.0, 20.0, 5.0),        # inner grid point
    (1.5, 15.0, 2.75),       # first interval, both axes off the grid
    (3.0, 30.0, 11.25),      # last interval, both axes off the grid
    (3.5, 25.0, 11.4375),    # last interval, unequal weights
    (4.0, 30.0, 15.5),       # on the last slew, between loads
    (1.25, 40.0, 5.25),      # between slews, on the last load
])
def test_bilinear_by_hand(slew, load, expected):
    assert nldm.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("slew, load", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 40.1)])
def test_bilinear_outside_fails(slew, load):
    with pytest.raises(NldmError, match="outside"):
        nldm.bilinear(SLEWS, LOADS, VALUES, slew, load)


@pytest.mark.parametrize("slews, loads, values", [
    ((1.0, 1.0, 4.0), LOADS, VALUES),
    ((2.0, 1.0, 4.0), LOADS, VALUES),
    (SLEWS, (10.0,), VALUES[:, :1]),
    (SLEWS, LOADS, VALUES[:2]),
    (SLEWS, LOADS, np.where(VALUES == 5.0, np.nan, VALUES)),
])
def test_bad_table_fails(slews, loads, values):
    with pytest.raises(NldmError):
        Table(slews, loads, values)


# Refinement rule

def test_round_and_midpoint():
    assert nldm.round_significant(0.0380118049) == 0.0380118
    assert nldm.midpoint(0.0230506 * NS, 0.0531329 * NS, NS) == pytest.approx(0.0380918 * NS, rel=1e-12)
    assert nldm.centres([1 * NS, 3 * NS, 7 * NS], NS) == pytest.approx([2 * NS, 5 * NS])


def test_miss_limit_switches_at_40_ps():
    assert nldm.miss_limit(10 * PS) == pytest.approx(1 * PS)
    assert nldm.miss_limit(40 * PS) == pytest.approx(1 * PS)
    assert nldm.miss_limit(100 * PS) == pytest.approx(2.5 * PS)
    assert nldm.miss_limit(-100 * PS) == pytest.approx(2.5 * PS)


def _plane():
    slews = np.array([10, 30, 90]) * PS
    loads = np.array([1, 3, 9]) * FF
    values = 50 * PS + 0.2 * slews[:, None] + 4e3 * loads[None, :] * (1 + 0.3 * np.arange(3))[:, None]
    return Table(slews, loads, values)


@pytest.mark.parametrize("factor, failing", [(0.99, 0), (1.01, 1), (-0.99, 0), (-1.01, 1)])
def test_judge_just_inside_and_past_the_bound(factor, failing):
    table = _plane()
    slew_centres = nldm.centres(table.slews, NS)
    load_centres = nldm.centres(table.loads, 1e-12)
    exact = np.array([[table.at(s, c) for c in load_centres] for s in slew_centres])
    simulated = exact.copy()

    # Place the centre so that the miss is factor times the bound at the simulated value
    assert exact[1, 0] > 40 * PS
    simulated[1, 0] = exact[1, 0] / (1 + factor * nldm.MISS_PCT / 100)
    check = nldm.judge(table, simulated, NS, 1e-12, 0)
    assert check.failing == failing
    assert check.worst_point == (slew_centres[1], load_centres[0])
    assert abs(check.worst_miss) == pytest.approx(abs(factor) * nldm.miss_limit(simulated[1, 0]), rel=1e-3)
    if failing:
        assert check.added_slews == [slew_centres[1]] and check.added_loads == []
    else:
        assert check.added_slews == [] and check.added_loads == []


@pytest.mark.parametrize("miss, failing", [(0.99 * PS, 0), (1.01 * PS, 1), (-0.99 * PS, 0), (-1.01 * PS, 1)])
def test_judge_on_the_1_ps_floor(miss, failing):
    slews = np.array([10, 20, 40]) * PS
    loads = np.array([1, 2, 4]) * FF
    table = Table(slews, loads, 5 * PS + 0.1 * slews[:, None] + 1e3 * loads[None, :])
    slew_centres = nldm.centres(table.slews, NS)
    load_centres = nldm.centres(table.loads, 1e-12)
    simulated = np.array([[table.at(s, c) for c in load_centres] for s in slew_centres])
    assert simulated.max() < 20 * PS
    simulated[0, 1] -= miss
    check = nldm.judge(table, simulated, NS, 1e-12, 0)
    assert check.failing == failing
    assert check.worst_limit == pytest.approx(1 * PS)
    assert check.worst_miss == pytest.approx(miss, rel=1e-6)


@pytest.mark.parametrize("first, second", [((0, 0), (1, 1)), ((1, 1), (0, 0))])
def test_judge_picks_the_worst_centre_in_both_orders(first, second):
    table = _plane()
    slew_centres = nldm.centres(table.slews, NS)
    load_centres = nldm.centres(table.loads, 1e-12)
    simulated = np.array([[table.at(s, c) for c in load_centres] for s in slew_centres])
    simulated[first] -= 3 * PS
    simulated[second] -= 5 * PS
    check = nldm.judge(table, simulated, NS, 1e-12, 0)
    assert check.worst_point == (slew_centres[second[0]], load_centres[second[1]])
    assert check.failing == 2


def test_choose_axes_rows_columns_and_ties():
    failing = np.zeros((6, 6), dtype=bool)

    # Slew interval 1 fails at several loads
    failing[1, 2:5] = True
    assert nldm.choose_axes(failing) == ([1], [])

    # Load interval 4 now fails at every slew
    failing[:, 4] = True
    assert nldm.choose_axes(failing) == ([1], [4])

    # An isolated centre splits its slew interval
    isolated = np.zeros((6, 6), dtype=bool)
    isolated[3, 0] = True
    assert nldm.choose_axes(isolated) == ([3], [])

    # A square of four ties and goes to slews
    square = np.zeros((6, 6), dtype=bool)
    square[2:4, 2:4] = True
    assert nldm.choose_axes(square) == ([2, 3], [])
    assert nldm.choose_axes(np.zeros((5, 5), dtype=bool)) == ([], [])


@pytest.mark.parametrize("transpose, axis", [(False, "slew"), (True, "load")])
def test_split_axis_follows_the_longer_run_in_both_orders(transpose, axis):
    failing = np.zeros((5, 5), dtype=bool)
    failing[2, 1:4] = True          # slew interval 2 fails at three loads
    failing[2:4, 2] = True          # load interval 2 fails at two slews
    if transpose:
        failing = failing.T
    assert nldm.split_axis(failing, 2, 2) == axis


def test_choose_axes_rejects_a_flat_map():
    with pytest.raises(NldmError):
        nldm.choose_axes(np.zeros(4, dtype=bool))


@pytest.mark.parametrize("swap", [False, True])
def test_slowest_takes_the_greater_value_in_both_orders(swap):
    low = Table(SLEWS, LOADS, VALUES)
    high = VALUES.copy()
    high[0, 0] += 1.0
    high[2, 2] -= 1.0
    high = Table(SLEWS, LOADS, high)
    tables = [high, low] if swap else [low, high]
    combined = nldm.slowest(tables).values
    assert combined[0, 0] == VALUES[0, 0] + 1.0
    assert combined[2, 2] == VALUES[2, 2]


def test_slowest_on_different_grids_fails():
    with pytest.raises(NldmError):
        nldm.slowest([Table(SLEWS, LOADS, VALUES), Table(SLEWS, (10.0, 20.0, 41.0), VALUES)])
    with pytest.raises(NldmError):
        nldm.slowest([])


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("other", [(SLEWS, (10.0, 20.0, 41.0)), ((1.0, 2.5, 4.0), LOADS)], ids=["loads", "slews"])
def test_slowest_on_different_grids_fails_in_both_orders(other, swap):
    tables = [Table(SLEWS, LOADS, VALUES), Table(*other, VALUES)]
    with pytest.raises(NldmError, match="different grids"):
        nldm.slowest(tables[::-1] if swap else tables)


# Slowest state of several side states

STATE_SLEWS = [10 * PS, 40 * PS, 160 * PS, 640 * PS]
STATE_LOADS = [1 * FF, 4 * FF, 16 * FF]


def _state_point(side, slew, load):
    """Planar delay and slew of one side state; the state with a high side input is the
    slower at small slews for the delays and at small loads for the slews, the other
    one elsewhere."""
    high = sum(side.values()) % 2 == 1
    delay = 30 * PS + 4e3 * load + (0.2 * slew if high else 10 * PS + 0.1 * slew)
    out = 20 * PS + 9e3 * load + 0.05 * slew + (15 * PS if high else 3e3 * load)
    return {"rise": {"delay": delay, "slew": out}, "fall": {"delay": 0.9 * delay, "slew": 1.1 * out}}


def _state_simulate(kit, cell, requests, step, workers, cache, label, log):
    for sweep, slew, loads in requests:
        for load in loads:
            sweep.points[(slew, load)] = _state_point(sweep.side, slew, load)


def _combined(monkeypatch, states, swap):
    monkeypatch.setattr(nldm, "_simulate", _state_simulate)
    sweeps = [nldm._Sweep("A", side, sense, list(STATE_SLEWS), list(STATE_LOADS)) for side, sense in states]
    if swap:
        sweeps.reverse()
    lines = []
    arcs = nldm._combine(FakeKit(), "fake", "A", sweeps, 1 * PS, 1, None, lines.append)
    print("\n".join(line for line in lines if "cell_rise" in line or "grid now" in line))
    return arcs, sweeps


@pytest.mark.parametrize("swap", [False, True])
def test_combine_binate_states_gives_the_pointwise_greatest_in_both_orders(monkeypatch, swap):
    states = [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    arcs, sweeps = _combined(monkeypatch, states, swap)
    assert [(arc.sense, arc.when) for arc in arcs[:1]] == [("non_unate", None)]
    assert sorted((arc.sense, arc.when) for arc in arcs[1:]) == [("negative_unate", "B"), ("positive_unate", "!B")]
    slowest = arcs[0]
    for kind in nldm.TABLES:
        table = slowest.tables[kind]
        low, high = (sweep.table(kind, table.slews, table.loads).values
                     for sweep in sorted(sweeps, key=lambda s: s.side["B"]))
        assert np.any(low > high) and np.any(high > low)
        assert np.array_equal(table.values, np.maximum(low, high))

    # Check that the when arcs keep their own state's tables
    for arc in arcs[1:]:
        sweep = next(s for s in sweeps if s.side == arc.side)
        assert np.array_equal(arc.tables["cell_rise"].values, sweep.table("cell_rise").values)


def test_combine_gives_the_same_tables_in_both_orders(monkeypatch):
    states = [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    forward, _ = _combined(monkeypatch, states, False)
    backward, _ = _combined(monkeypatch, states, True)
    for kind in nldm.TABLES:
        assert forward[0].tables[kind].slews == backward[0].tables[kind].slews
        assert forward[0].tables[kind].loads == backward[0].tables[kind].loads
        assert np.array_equal(forward[0].tables[kind].values, backward[0].tables[kind].values)


@pytest.mark.parametrize("swap", [False, True])
def test_combine_states_of_one_sense_keep_it_under_the_select_when(monkeypatch, swap):
    # A mux data pin: both states of the other data input invert, so the pin stays unate,
    # and its one arc carries the when of the select state that the two share
    states = [({"A1": 0, "S": 0}, "negative_unate"), ({"A1": 1, "S": 0}, "negative_unate")]
    arcs, sweeps = _combined(monkeypatch, states, swap)
    assert [(arc.sense, arc.when, arc.side) for arc in arcs] == [("negative_unate", "!S", None)]
    for kind in nldm.TABLES:
        table = arcs[0].tables[kind]
        values = [sweep.table(kind, table.slews, table.loads).values for sweep in sweeps]
        assert np.any(values[0] > values[1]) and np.any(values[1] > values[0])
        assert np.array_equal(table.values, np.maximum(*values))


# Refinement loop on a made-up cell

class FakeHeader:
    time_scale = NS
    cap_scale = 1e-12


class FakeKit:
    name = "nokit"
    header = FakeHeader()

    def function(self, cell):
        return "!A"


def _fake_values(slew, load, bend):
    """Delay with a knee in slew (bend sets its sharpness) and linear in load."""
    delay = 20 * PS + 5e3 * load + 0.3 * slew + bend * 40 * PS * math.tanh(slew / (60 * PS))
    out = 15 * PS + 9e3 * load + 0.1 * slew
    return {"rise": {"delay": delay, "slew": out}, "fall": {"delay": 0.8 * delay, "slew": 0.9 * out}}


def _fake_simulate(bend, calls):
    def simulate(kit, cell, requests, step, workers, cache, label, log):
        calls.append(sum(len(loads) for _, _, loads in requests))
        for sweep, slew, loads in requests:
            for load in loads:
                sweep.points[(slew, load)] = _fake_values(slew, load, bend)
    return simulate


@pytest.mark.parametrize("bend, passes", [(0.0, 0), (1.0, 2)])
def test_refine_adds_slews_where_the_knee_is(monkeypatch, bend, passes):
    calls = []
    monkeypatch.setattr(nldm, "_simulate", _fake_simulate(bend, calls))
    slews = [10 * PS, 40 * PS, 160 * PS, 640 * PS]
    loads = [1 * FF, 4 * FF, 16 * FF]
    sweep = nldm._Sweep("A", {}, "negative_unate", list(slews), list(loads))
    nldm._refine(FakeKit(), "fake_inv", [sweep], 1 * PS, 1, None, lambda line: print(line))
    checks = sweep.checks["cell_rise"]
    print(f"bend {bend}: {len(checks)} checks, worst misses "
          f"{[round(c.worst_miss / PS, 3) for c in checks]} ps")
    assert sweep.done
    assert checks[-1].passed
    assert sum(1 for c in checks if c.added_slews or c.added_loads) == passes
    assert sweep.loads == loads
    if passes:
        assert len(sweep.slews) > len(slews) and checks[0].added_slews
    else:
        assert sweep.slews == slews and calls == [12, 6]


def test_refine_stops_after_the_last_pass(monkeypatch):
    calls = []
    monkeypatch.setattr(nldm, "_simulate", _fake_simulate(40.0, calls))
    sweep = nldm._Sweep("A", {}, "negative_unate", [10 * PS, 1000 * PS], [1 * FF, 10 * FF])
    nldm._refine(FakeKit(), "fake_inv", [sweep], 1 * PS, 1, None, lambda line: None)
    checks = sweep.checks["cell_rise"]
    assert len(checks) == nldm.MAX_PASSES + 1
    assert [c.index for c in checks] == list(range(nldm.MAX_PASSES + 1))
    assert not checks[-1].passed and not checks[-1].added_slews
    assert all(c.added_slews or c.added_loads for c in checks[:-1])
    assert len(sweep.slews) == 2 + sum(len(c.added_slews) for c in checks)
    assert len(sweep.loads) == 2 + sum(len(c.added_loads) for c in checks)


class XorKit(FakeKit):
    def function(self, cell):
        return "(A^B)"

    def inputs(self, cell):
        return ["A", "B"]

    def output(self, cell):
        return "X"

    def grid(self, cell):
        return [10 * PS, 40 * PS], [1 * FF, 4 * FF]

    def area(self, cell):
        return 8.0


def test_characterise_binate_cell_takes_the_slowest_state(monkeypatch):
    # The side input at 1 is slower at the small slew and faster at the large one
    def simulate(kit, cell, requests, step, workers, cache, label, log):
        for sweep, slew, loads in requests:
            scale = 1.2 if (sum(sweep.side.values()) == 1) == (slew < 25 * PS) else 1.0
            for load in loads:
                values = _fake_values(slew, load, 0.0)
                sweep.points[(slew, load)] = {edge: {q: v * scale for q, v in values[edge].items()}
                                              for edge in values}

    def capacitances(kit, cell, workers=None, cache=None, log=print):
        return {pin: PinCapacitance(1 * FF, 1.1 * FF) for pin in kit.inputs(cell)}

    monkeypatch.setattr(nldm, "_simulate", simulate)
    monkeypatch.setattr(nldm.pincap, "capacitances", capacitances)
    monkeypatch.setattr(nldm, "heaviest_edges",
                        lambda kit, cell, arcs, *rest: [nldm.EdgeCurve((1 * FF,), (100 * PS,))] * len(arcs))
    model = nldm.characterise(XorKit(), "fake_xor", log=lambda line: None)
    assert [(a.pin, a.sense, a.when) for a in model.arcs] == [
        ("A", "non_unate", None), ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "non_unate", None), ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    slowest, low, high = model.arcs[:3]
    for kind in nldm.TABLES:
        assert np.all(slowest.tables[kind].values == np.maximum(low.tables[kind].values, high.tables[kind].values))
        assert slowest.tables[kind].values[0, 0] == high.tables[kind].values[0, 0] > low.tables[kind].values[0, 0]
        assert slowest.tables[kind].values[-1, 0] == low.tables[kind].values[-1, 0] > high.tables[kind].values[-1, 0]
    assert model.capacitance["A"].rise == pytest.approx(1 * FF)


def test_sweep_table_with_a_missing_point_fails():
    sweep = nldm._Sweep("A", {}, "negative_unate", [1 * PS, 2 * PS], [1 * FF, 2 * FF])
    with pytest.raises(KeyError):
        sweep.table("cell_rise")


def test_check_passed():
    assert Check(0, 0.5 * PS, 1 * PS, (0.0, 0.0), 0).passed
    assert not Check(0, 1.5 * PS, 1 * PS, (0.0, 0.0), 1).passed


# Step and a small ngspice run

class StepKit:
    name = "nokit"

    def __init__(self, steps):
        self.steps = steps


@pytest.mark.parametrize("steps, expected", [({}, 1e-12), ({"nldm_ps": 0.5, "mc_ps": 5}, 0.5e-12)])
def test_nldm_step(steps, expected):
    assert render.nldm_step(StepKit(steps)) == pytest.approx(expected)


class SmallGrid:
    """A kit whose index grid is replaced by a small one, so decks stay short."""

    def __init__(self, kit, slews, loads):
        self._kit = kit
        self._grid = (list(slews), list(loads))

    def __getattr__(self, name):
        return getattr(self._kit, name)

    def grid(self, cell):
        return self._grid


def test_characterise_small_grid(tmp_path):
    from liberty.parser import parse_liberty

    from opvar.kits import load_kit
    from opvar.writers import liberty

    kit = SmallGrid(load_kit("ihp"), [20 * PS, 100 * PS], [1 * FF, 5 * FF])
    model = nldm.characterise(kit, "sg13g2_inv_2", workers=1, cache=None, log=print)
    for line in nldm.summary(model):
        print(line)

    # Check the arc and its tables
    assert [(arc.pin, arc.sense, arc.when) for arc in model.arcs] == [("A", "negative_unate", None)]
    arc = model.arcs[0]
    for kind in nldm.TABLES:
        table = arc.tables[kind]
        assert table.slews[0] == 20 * PS and table.slews[-1] == 100 * PS
        assert table.loads[0] == 1 * FF and table.loads[-1] == 5 * FF
        assert np.all(table.values > 0)
        assert np.all(table.values[:, 1] > table.values[:, 0])
        checks = arc.checks[kind]
        assert checks and (checks[-1].passed or checks[-1].index == nldm.MAX_PASSES)
    cap = model.capacitance["A"]
    assert 1 * FF < cap.rise < 20 * FF and 1 * FF < cap.fall < 20 * FF

    # Write it and read every delay back
    path = liberty.write_cell(kit, model, tmp_path / "inv_2.lib")
    timing = parse_liberty(path.read_text()).get_group("cell").get_groups("pin")[-1].get_group("timing")
    for kind in nldm.TABLES:
        values = timing.get_group(kind).get_array("values") * kit.header.time_scale
        assert np.allclose(values, arc.tables[kind].values, rtol=5e-6, atol=0)


# Verdicts after the last pass and rows for the unmet list

ROW_KIT = type("RowKit", (), {"name": "ihp", "prefix": "sg13g2_", "corner": "tt"})()


def _last_check(fraction=None, miss=None):
    """Last-pass check of a plane table with one centre off by a fraction of its value or by `miss`."""
    if miss is None:
        table = _plane()
        point = (1, 0)
    else:
        slews = np.array([10, 20, 40]) * PS
        loads = np.array([1, 2, 4]) * FF
        table = Table(slews, loads, 5 * PS + 0.1 * slews[:, None] + 1e3 * loads[None, :])
        point = (0, 1)
    slew_centres = nldm.centres(table.slews, NS)
    load_centres = nldm.centres(table.loads, 1e-12)
    simulated = np.array([[table.at(s, c) for c in load_centres] for s in slew_centres])
    if miss is None:
        simulated[point] = simulated[point] / (1 + fraction)
    else:
        simulated[point] -= miss
    return table, nldm.judge(table, simulated, NS, 1e-12, nldm.MAX_PASSES)


def _model(cell, tested):
    """Model of one or more arcs; `tested` maps a pin to the last check of its cell_rise table."""
    arcs = []
    for pin, (table, check) in tested.items():
        _, clean = _last_check(0.0)
        checks = {kind: [clean] for kind in nldm.TABLES}
        checks["cell_rise"] = [clean, check]
        arcs.append(nldm.Arc(pin, "negative_unate", None, {}, {kind: table for kind in nldm.TABLES}, checks))
    return nldm.CellModel("ihp", cell, "!A", "Y", list(tested), 1.0, {}, arcs, 1 * PS)


@pytest.mark.parametrize("fraction, written, key", [
    (0.024, True, None),
    (0.049, True, "opvar:refine:ihp/inv_2"),
    (0.051, False, "ihp:liberty:sg13g2_inv_2/tt/present"),
])
def test_last_pass_just_inside_and_past_the_specification(fraction, written, key):
    table, check = _last_check(fraction)
    assert table.values.min() > 40 * PS
    assert abs(check.worst_miss) / abs(check.worst_miss / fraction) == pytest.approx(fraction, rel=1e-9)
    found, rows = nldm.unmet_rows(ROW_KIT, _model("sg13g2_inv_2", {"A": (table, check)}))
    print(f"{fraction:.1%}: written {found}, rows {rows}")
    assert found is written
    assert [row[0] for row in rows] == ([key] if key else [])
    if key:
        assert f"{check.worst_miss * 1e12:+.3f} ps" in rows[0][1]
        assert "A cell_rise" in rows[0][1] and "1 of 4 tables" in rows[0][1]


@pytest.mark.parametrize("miss, written", [(1.9 * PS, True), (2.1 * PS, False), (-2.1 * PS, False)])
def test_last_pass_on_the_2_ps_floor(miss, written):
    table, check = _last_check(miss=miss)
    assert check.worst_limit == pytest.approx(1 * PS)
    found, rows = nldm.unmet_rows(ROW_KIT, _model("sg13g2_inv_2", {"A": (table, check)}))
    assert found is written
    assert len(rows) == 1 and rows[0][0].endswith("present" if not written else "ihp/inv_2")
    assert f"at a {1 if written else 2}.000 ps bound" in rows[0][1]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_one_table_over_leaves_the_cell_out_in_both_orders(order):
    tested = {"A": _last_check(0.051), "B": _last_check(0.049)}
    model = _model("sg13g2_nand2_1", {pin: tested[pin] for pin in order})
    found, rows = nldm.unmet_rows(ROW_KIT, model)
    assert found is False
    assert rows[0][0] == "ihp:liberty:sg13g2_nand2_1/tt/present"
    assert "A cell_rise" in rows[0][1] and "B cell_rise" not in rows[0][1]


def test_verdicts_of_a_table_without_checks_or_with_a_garbled_one_fail():
    table, check = _last_check(0.01)
    model = _model("sg13g2_inv_2", {"A": (table, check)})
    model.arcs[0].checks["fall_transition"] = []
    with pytest.raises(NldmError, match="no midpoint check"):
        nldm.verdicts(model)
    model.arcs[0].checks["fall_transition"] = [Check(3, float("nan"), 1 * PS, (0.0, 0.0), 0)]
    with pytest.raises(NldmError, match="midpoint check holds"):
        nldm.verdicts(model)
    with pytest.raises(NldmError, match="no tables"):
        nldm.verdicts(nldm.CellModel("ihp", "sg13g2_inv_2", "!A", "Y", ["A"], 1.0, {}, [], 1 * PS))


def test_rows_file(tmp_path):
    path = nldm.write_rows(tmp_path / "unmet.rows", ["sg13g2_inv_2", "sg13g2_nand2_1"],
                           [("opvar:refine:ihp/inv_2", "midpoint target missed")])
    assert path.read_text() == "# cells sg13g2_inv_2 sg13g2_nand2_1\nopvar:refine:ihp/inv_2  midpoint target missed\n"
    nldm.write_rows(path, ["sg13g2_inv_2"], [])
    assert path.read_text() == "# cells sg13g2_inv_2\n"
    for cells, rows in ((["sg13g2_inv_2"], [("two words", "x")]), (["sg13g2_inv_2"], [("key", "a\nb")]),
                        (["sg13g2_inv_2"], [("key", "")]), ([], [])):
        with pytest.raises(NldmError):
            nldm.write_rows(tmp_path / "bad.rows", cells, rows)


@pytest.mark.parametrize("fractions, code", [((0.051, 0.049), 0), ((0.051, 0.06), 1)])
def test_build_leaves_out_a_cell_that_misses(monkeypatch, tmp_path, fractions, code):
    from test_liberty_writer import kit_of, made_up_model

    from opvar.writers import liberty

    kit = kit_of("ihp")
    models = {}
    for short, fraction in zip(("inv_2", "nand2_1"), fractions):
        model = made_up_model(kit, short)
        _, check = _last_check(fraction)
        for arc in model.arcs:
            arc.checks = {kind: [check] for kind in nldm.TABLES}
        models[kit.cell_name(short)] = model
    monkeypatch.setattr(nldm, "characterise", lambda kit, cell, **options: models[cell])

    # Leave a stale file where the left-out cell would go
    stale = liberty.cell_path(kit, "sg13g2_inv_2", tmp_path)
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    assert nldm.main(["--kit", "ihp", "--cells", "inv_2", "nand2_1", "--build", str(tmp_path), "--no-cache"]) == code

    lines = nldm.rows_path(kit, tmp_path).read_text().splitlines()
    print("\n".join(lines))
    assert lines[0] == "# cells sg13g2_inv_2 sg13g2_nand2_1"
    assert lines[1].startswith("ihp:liberty:sg13g2_inv_2/tt/present  left out")
    assert not stale.exists()
    library = liberty.library_path(kit, tmp_path)
    if code == 0:
        assert lines[2].startswith("opvar:refine:ihp/nand2_1  ") and len(lines) == 3
        text = library.read_text()
        assert "sg13g2_nand2_1" in text and "sg13g2_inv_2" not in text
    else:
        assert lines[2].startswith("ihp:liberty:sg13g2_nand2_1/tt/present  ") and len(lines) == 3
        assert not library.exists()


def test_slowest_state_is_refined_where_the_states_cross(monkeypatch):
    # The two states are linear and cross at 100 ps, so each meets the target alone
    def simulate(kit, cell, requests, step, workers, cache, label, log):
        for sweep, slew, loads in requests:
            high = sum(sweep.side.values()) == 1
            for load in loads:
                delay = 50 * PS + 4e3 * load + (0.6 * slew if high else 60 * PS)
                sweep.points[(slew, load)] = {edge: {"delay": delay, "slew": delay} for edge in ("rise", "fall")}

    def capacitances(kit, cell, workers=None, cache=None, log=print):
        return {pin: PinCapacitance(1 * FF, 1 * FF) for pin in kit.inputs(cell)}

    class WideXor(XorKit):
        def grid(self, cell):
            return [10 * PS, 190 * PS], [1 * FF, 4 * FF]

    monkeypatch.setattr(nldm, "_simulate", simulate)
    monkeypatch.setattr(nldm.pincap, "capacitances", capacitances)
    monkeypatch.setattr(nldm, "heaviest_edges",
                        lambda kit, cell, arcs, *rest: [nldm.EdgeCurve((1 * FF,), (100 * PS,))] * len(arcs))
    lines = []
    model = nldm.characterise(WideXor(), "fake_xor", log=lines.append)
    slowest, low, high = model.arcs[:3]
    checks = slowest.checks["cell_rise"]
    print("\n".join(line for line in lines if "slowest" in line and "cell_rise" in line))
    assert low.checks["cell_rise"][-1].passed and len(low.checks["cell_rise"]) == 1
    assert not checks[0].passed and checks[0].added_slews
    assert checks[-1].passed and len(checks) > 1
    assert len(slowest.tables["cell_rise"].slews) > 2 and len(low.tables["cell_rise"].slews) == 2
    assert nldm.unmet_rows(type("Kit", (), {"name": "ihp", "prefix": "", "corner": "tt"})(), model)[0]


# Load groups

NOR3_LOADS = (0.5 * FF, 1.08 * FF, 2.35 * FF, 5.1 * FF, 11.1 * FF, 24.0 * FF, 52.2 * FF)
NOR3_EDGES = (317 * PS, 348 * PS, 414 * PS, 549 * PS, 827 * PS, 1422 * PS, 2810 * PS)


def test_edge_curve_interpolates_between_probe_loads():
    curve = nldm.EdgeCurve(NOR3_LOADS, NOR3_EDGES)
    assert curve.heaviest == 2810 * PS
    assert curve.at(24.0 * FF) == pytest.approx(1422 * PS)
    assert curve.at(38.1 * FF) == pytest.approx(1422 * PS + (38.1 - 24.0) / (52.2 - 24.0) * 1388 * PS)
    assert curve.at(0.7 * FF) == pytest.approx(317 * PS + 0.2 / 0.58 * 31 * PS)

    # Hold the ends outside the probe loads
    assert curve.at(0.1 * FF) == pytest.approx(317 * PS)
    assert curve.at(60 * FF) == pytest.approx(2810 * PS)


def test_edge_curve_never_falls_with_load():
    curve = nldm.EdgeCurve((1 * FF, 2 * FF, 3 * FF, 4 * FF), (300 * PS, 250 * PS, 280 * PS, 500 * PS))
    assert [curve.at(load) for load in (2 * FF, 2.5 * FF, 3 * FF)] == pytest.approx([300 * PS] * 3)
    assert curve.at(3.5 * FF) == pytest.approx(400 * PS)


@pytest.mark.parametrize("loads, edges", [
    ((1 * FF, 2 * FF), (100 * PS,)),
    ((2 * FF, 1 * FF), (100 * PS, 200 * PS)),
    ((1 * FF, 2 * FF), (100 * PS, 0.0)),
    ((1 * FF, 2 * FF), (100 * PS, float("nan"))),
    ((), ()),
])
def test_garbled_edge_curve_fails(loads, edges):
    with pytest.raises(NldmError):
        nldm.EdgeCurve(loads, edges)


def test_nor3_grid_splits_into_three_decks():
    curve = nldm.EdgeCurve(NOR3_LOADS, NOR3_EDGES)
    groups = nldm.load_groups(curve, NOR3_LOADS)
    print(f"groups in fF: {[[round(load / FF, 2) for load in group] for group in groups]}")
    assert groups == [list(NOR3_LOADS[5:]), list(NOR3_LOADS[2:5]), list(NOR3_LOADS[:2])]
    assert nldm.load_groups(curve, NOR3_LOADS[::-1]) == groups
    assert nldm.load_groups(None, NOR3_LOADS[::-1]) == [list(NOR3_LOADS)]
    assert nldm.load_groups(curve, []) == []


@pytest.mark.parametrize("light, together", [(0.501, True), (0.499, False)])
def test_group_splits_just_under_half_the_heaviest_edge(light, together):
    curve = nldm.EdgeCurve((1 * FF, 2 * FF), (light * 1000 * PS, 1000 * PS))
    groups = nldm.load_groups(curve, [2 * FF, 1 * FF])
    assert groups == ([[1 * FF, 2 * FF]] if together else [[2 * FF], [1 * FF]])


def test_deck_window_follows_its_heaviest_copy():
    sweep = nldm._Sweep("A", {}, "negative_unate", [], [])
    sweep.edge = 2810 * PS
    assert nldm.deck_edge(sweep, [1 * FF]) == 2810 * PS
    sweep.curve = nldm.EdgeCurve(NOR3_LOADS, NOR3_EDGES)
    assert nldm.deck_edge(sweep, [1.08 * FF, 11.1 * FF, 2.35 * FF]) == pytest.approx(827 * PS)


def _probe(rise, fall):
    return {"rise": {"slew": rise}, "fall": {"slew": fall}}


def test_copy_edges_take_the_slower_edge_of_every_copy():
    from opvar.kits import load_kit

    kit = load_kit("sky130")
    edges = nldm.copy_edges(kit, _probe([100 * PS, 300 * PS], [200 * PS, 250 * PS]))
    assert edges == pytest.approx([render.ramp_time(kit, 200 * PS), render.ramp_time(kit, 300 * PS)])


@pytest.mark.parametrize("result", [
    _probe([100 * PS], [200 * PS, 250 * PS]),
    _probe([], []),
    _probe([100 * PS], [-1.0]),
    _probe(["x"], [200 * PS]),
    {"rise": {"slew": [1e-10]}},
])
def test_garbled_probe_fails(result):
    from opvar.kits import load_kit

    with pytest.raises(NldmError):
        nldm.copy_edges(load_kit("sky130"), result)


def test_combine_states_that_share_no_level_get_no_when(monkeypatch):
    states = [({"A": 0, "B": 1}, "negative_unate"), ({"A": 1, "B": 0}, "negative_unate")]
    for swap in (False, True):
        arcs, _ = _combined(monkeypatch, states, swap)
        assert [(arc.sense, arc.when, arc.side) for arc in arcs] == [("negative_unate", None, None)]
