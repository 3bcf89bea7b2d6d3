# Stage consistency check

import csv
import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from opvar import model, montecarlo
from opvar.checks import consistency
from opvar.checks.consistency import FLOOR, LIMIT, ConsistencyError, StageRow
from opvar.kits import load_kit
from opvar.spice import pool as spice_pool
from opvar.spice import render
from opvar.spice.pool import RunError

from test_figures import assert_row_problems, changed

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = {"sky130": ROOT / "liberty" / "opvar_sky130_tt_025C_1v80.lib",
             "ihp": ROOT / "liberty" / "opvar_ihp_tt_025C_1v20.lib"}

# Linear tables in ps against slew in ps and load in fF, so that every lookup,
# on or off the grid, can be written down by hand
LINEAR = {
    ("sg13g2_inv_2", "cell_rise"): (5.0, 0.2, 4.0),
    ("sg13g2_inv_2", "cell_fall"): (3.0, 0.1, 3.0),
    ("sg13g2_nand2_1", "cell_rise"): (8.0, 0.3, 5.0),
    ("sg13g2_nand2_1", "cell_fall"): (6.0, 0.25, 6.0),
    ("sg13g2_buf_8", "cell_rise"): (30.0, 0.15, 0.5),
    ("sg13g2_buf_8", "cell_fall"): (35.0, 0.2, 0.4),
    ("sg13g2_mux2_1", "cell_rise"): (40.0, 0.3, 2.0),
    ("sg13g2_mux2_1", "cell_fall"): (45.0, 0.25, 2.5),
    ("sg13g2_xor2_1", "cell_rise"): (50.0, 0.35, 3.0),
    ("sg13g2_xor2_1", "cell_fall"): (48.0, 0.3, 3.5),
}
SLEWS_PS = (10.0, 30.0, 90.0)
LOADS_FF = (1.0, 4.0, 16.0)
PIN_CAPS_FF = {
    ("sg13g2_inv_2", "A"): {"capacitance": 2.5, "rise_capacitance": 2.0, "fall_capacitance": 3.0},
    ("sg13g2_nand2_1", "A"): {"capacitance": 2.0, "rise_capacitance": 1.5, "fall_capacitance": 2.5},
    ("sg13g2_nand2_1", "B"): {"capacitance": 2.0},
    ("sg13g2_buf_8", "A"): {"capacitance": 9.5, "rise_capacitance": 9.0, "fall_capacitance": 10.0},
    ("sg13g2_mux2_1", "A0"): {"capacitance": 3.5, "rise_capacitance": 3.25, "fall_capacitance": 3.75},
    ("sg13g2_mux2_1", "A1"): {"capacitance": 3.5},
    ("sg13g2_mux2_1", "S"): {"capacitance": 6.0},
    ("sg13g2_xor2_1", "A"): {"capacitance": 5.5, "rise_capacitance": 5.75, "fall_capacitance": 5.25},
    ("sg13g2_xor2_1", "B"): {"capacitance": 5.0},
}


def linear(cell, kind, slew_ps, load_ff):
    base, per_slew, per_load = LINEAR[(cell, kind)]
    return base + per_slew * slew_ps + per_load * load_ff


def table_text(cell, kind, constant_ps=None):
    def value(s, c):
        return linear(cell, kind, s, c) if constant_ps is None else constant_ps

    rows = ", \\\n".join('"' + ", ".join(f"{value(s, c) / 1000:g}" for c in LOADS_FF) + '"' for s in SLEWS_PS)
    return (f"        {kind} (delay_template) {{\n"
            f'          index_1 ("{", ".join(f"{s / 1000:g}" for s in SLEWS_PS)}");\n'
            f'          index_2 ("{", ".join(f"{c / 1000:g}" for c in LOADS_FF)}");\n'
            f"          values ( \\\n{rows} \\\n          );\n        }}\n")


def pin_text(cell, pin):
    caps = "".join(f"      {key} : {value / 1000:g};\n" for key, value in PIN_CAPS_FF[(cell, pin)].items())
    return f"    pin ({pin}) {{\n      direction : input;\n{caps}    }}\n"


def timing_text(cell, pin, sense, when, constant_ps=None):
    condition = "" if when is None else f'        when : "{when}";\n'
    return (f'      timing () {{\n        related_pin : "{pin}";\n        timing_sense : {sense};\n{condition}'
            + table_text(cell, "cell_rise", constant_ps) + table_text(cell, "cell_fall", constant_ps) + "      }\n")


def cell_text(cell, inputs, constant_ps=None, timings=None, output="Y"):
    """Cell with one timing group per entry of (pin, sense, when), by default a plain inverting one per input."""
    timings = [(pin, "negative_unate", None) for pin in inputs] if timings is None else timings
    groups = "".join(timing_text(cell, pin, sense, when, constant_ps) for pin, sense, when in timings)
    pins = "".join(pin_text(cell, pin) for pin in inputs)
    return (f"  cell ({cell}) {{\n    area : 1;\n{pins}    pin ({output}) {{\n      direction : output;\n"
            f"{groups}    }}\n  }}\n")


# Timing groups of the IHP mux2_1 and xor2_1, one per side state as in the written library
MUX_TIMINGS = [("A0", "positive_unate", "!A1&!S"), ("A0", "positive_unate", "A1&!S"),
               ("A1", "positive_unate", "!A0&S"), ("A1", "positive_unate", "A0&S"),
               ("S", "non_unate", None), ("S", "positive_unate", "!A0&A1"), ("S", "negative_unate", "A0&!A1")]
XOR_TIMINGS = [("A", "non_unate", None), ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
               ("B", "non_unate", None), ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]


def stage_cells_text(mux=MUX_TIMINGS, xor=XOR_TIMINGS):
    return (cell_text("sg13g2_buf_8", ["A"], timings=[("A", "positive_unate", None)], output="X")
            + cell_text("sg13g2_mux2_1", ["A0", "A1", "S"], timings=mux, output="X")
            + cell_text("sg13g2_xor2_1", ["A", "B"], timings=xor, output="X"))


def library_text(derate=1.0, lower=20, constant_ps=None, extra=""):
    return ("/* small library for the stage consistency tests */\n"
            "library (small) {\n"
            '  time_unit : "1ns";\n'
            "  capacitive_load_unit (1, pf);\n"
            "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n"
            "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
            f"  slew_lower_threshold_pct_rise : {lower};\n  slew_lower_threshold_pct_fall : 20;\n"
            "  slew_upper_threshold_pct_rise : 80;\n  slew_upper_threshold_pct_fall : 80;\n"
            f"  slew_derate_from_library : {derate:g};\n"
            + cell_text("sg13g2_inv_2", ["A"], constant_ps) + cell_text("sg13g2_nand2_1", ["A", "B"], constant_ps)
            + extra + "}\n")


def write(tmp_path, text, name="small.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp")


@pytest.fixture(scope="module")
def deck(kit):
    return render.ring_deck(kit, "inv", 3, "nominal")


# Measured slews in ps per position: (input edge under an output rise, under an output fall)
SLEWS = {0: (12.0, 18.0), 1: (25.0, 40.0), 2: (16.0, 20.0)}
DELAYS = {0: (30.0, 45.0), 1: (35.0, 30.0), 2: (22.0, 23.0)}


def record(deck, drop=None):
    arcs = []
    for arc in deck.meta["arcs"]:
        position = arc["position"]
        entry = {key: arc[key] for key in ("cell", "pin", "from", "to", "position")}
        entry["sense"] = "negative_unate"
        for index, edge in enumerate(("rise", "fall")):
            delay, slew = DELAYS[position][index] * 1e-12, SLEWS[position][index] * 1e-12
            entry[edge] = [delay - 0.01e-12, delay + 0.01e-12]
            entry[f"slew_in_{edge}"] = [slew, slew]
            entry[f"slew_out_{edge}"] = [slew, slew]
        if drop and position == drop[0]:
            del entry[drop[1]]
        arcs.append(entry)
    period = sum(sum(pair) for pair in DELAYS.values()) * 1e-12
    return {"period": period, "periods": [period, period], "arcs": arcs}


def stage(liberty, ring, position=3, edge="rise", gated=True, length=7, kit="ihp", name="inv"):
    return StageRow(kit, name, length, position, "sg13g2_inv_2", edge, 20e-12, 6e-15, ring, liberty, gated=gated)


# Limit

@pytest.mark.parametrize("ring_ps, liberty_ps, passed", [
    (100.0, 105.01, False), (100.0, 104.99, True), (100.0, 94.99, False), (100.0, 95.01, True),
    (20.0, 22.01, False), (20.0, 21.99, True), (20.0, 17.99, False), (20.0, 18.01, True),
    (100.0, 104.0, True),                   # 4 ps but 4 %
    (20.0, 21.5, True),                     # 7.5 % but 1.5 ps
    (40.0, 42.01, False),                   # just past both at once
    (40.0, 41.99, True),
])
def test_limit_is_five_percent_or_two_ps(ring_ps, liberty_ps, passed):
    row = stage(liberty_ps * 1e-12, ring_ps * 1e-12)
    print(f"ring {ring_ps} ps, Liberty {liberty_ps} ps: {row.error * 1e12:+.3f} ps, {row.relative:+.4%}")
    assert row.passed is passed
    assert consistency.within_limit(liberty_ps * 1e-12, ring_ps * 1e-12) is passed
    assert (row.score <= 1) is passed
    assert LIMIT == 0.05 and FLOOR == 2e-12


def test_unusable_delays_fail():
    for liberty, ring in ((30e-12, 0.0), (30e-12, -5e-12), (float("nan"), 30e-12), (30e-12, float("inf"))):
        with pytest.raises(ConsistencyError):
            consistency.within_limit(liberty, ring)


def test_worst_stage_is_found_in_either_order():
    # 6 ps at 200 ps is 3 %, 0.6 of its bound; 1.5 ps at 20 ps is 7.5 %, 0.75 of its bound
    large_ps = stage(206e-12, 200e-12, position=2)
    near_bound = stage(21.5e-12, 20e-12, position=5, edge="fall")
    small = stage(50.5e-12, 50e-12, position=4)
    for rows in ([large_ps, near_bound, small], [small, near_bound, large_ps], [near_bound, large_ps]):
        assert consistency.worst(rows) is near_bound
        assert "worst gated stage 5 (sg13g2_inv_2 fall)" in consistency.verdict(rows)
    for rows in ([large_ps, small], [small, large_ps]):
        assert consistency.worst(rows) is large_ps
    with pytest.raises(ConsistencyError):
        consistency.worst([])


def test_verdict_counts_the_misses():
    rows = [stage(31e-12, 30e-12), stage(34e-12, 30e-12, position=4)]
    text = consistency.verdict(rows)
    print(text)
    assert "worst gated stage 4" in text and f"MISS, 1 of 2 stage edges {consistency.MISS_WORDS}" in text
    assert consistency.verdict(rows[:1]).endswith(": pass")


def test_stages_next_to_the_enable_do_not_gate():
    rows = [stage(31e-12, 30e-12), stage(40e-12, 30e-12, position=0, gated=False),
            stage(24e-12, 30e-12, position=1, gated=False)]
    text = consistency.verdict(rows)
    print(text)
    assert text.endswith(": pass") and "worst gated stage 3" in text
    report = consistency.enable_verdict(rows)
    print(report)
    assert "worst stage 0" in report and "2 of 2 edges outside 5% or 2 ps" in report

    # A gated miss still fails when the enable's neighbours pass
    rows = [stage(34e-12, 30e-12), stage(30.5e-12, 30e-12, position=0, gated=False)]
    assert "MISS, 1 of 1" in consistency.verdict(rows)
    assert "0 of 1 edges" in consistency.enable_verdict(rows)


def test_timing_group_of_the_tied_side_state():
    def timing(when, tag):
        return consistency.Timing("A", "negative_unate", when, {"cell_rise": tag})

    state_high, state_low, plain = timing("B", "high"), timing("!B", "low"), timing(None, "default")
    for order in ([state_high, state_low, plain], [plain, state_low, state_high]):
        cell = consistency.Cell("xor2_1", {}, order)
        assert cell.timing("A", {"B": 1}).tables["cell_rise"] == "high"
        assert cell.timing("A", {"B": 0}).tables["cell_rise"] == "low"

    # Read the levels of a when in any order and spacing
    mux = consistency.Cell("mux2_1", {}, [timing("A1 & !S", "other"), timing("!S&!A1", "ring")])
    assert mux.timing("A", {"S": 0, "A1": 0}).tables["cell_rise"] == "ring"
    assert mux.timing("A", {"S": 0, "A1": 1}).tables["cell_rise"] == "other"

    # Take the one default group of a pin without when groups
    assert consistency.Cell("nand2_1", {}, [plain]).timing("A", {"B": 1}) is plain
    with pytest.raises(ConsistencyError, match="2 timing groups for pin A"):
        consistency.Cell("nand2_1", {}, [plain, timing(None, "again")]).timing("A", {"B": 1})
    with pytest.raises(ConsistencyError, match="no timing group for pin C"):
        consistency.Cell("xor2_1", {}, [plain]).timing("C", {})


@pytest.mark.parametrize("groups, side, words", [
    (["!B"], {"B": 1}, "0 timing groups with when for pin A at side state B"),
    (["B", "B"], {"B": 1}, "2 timing groups with when"),
    (["A1&!S"], {"A1": 0, "S": 0}, "0 timing groups with when for pin A at side state !A1&!S"),
    (["!S"], {"A1": 0, "S": 0}, "0 timing groups with when"),
    (["!A1&!S&B"], {"A1": 0, "S": 0}, "0 timing groups with when"),
    (["B"], {}, "at side state none"),
])
def test_side_state_without_its_when_group_fails(groups, side, words):
    # Keep the default group in, which must not stand in for the missing state
    timings = [consistency.Timing("A", "non_unate", None, {})]
    timings += [consistency.Timing("A", "negative_unate", when, {}) for when in groups]
    for order in (timings, timings[::-1]):
        with pytest.raises(ConsistencyError, match=words):
            consistency.Cell("cell", {}, order).timing("A", side)


@pytest.mark.parametrize("when", ["!(A1|S)", "A1'", "!A1&&!S", "A1&!A1", "", "!"])
def test_garbled_when_fails(when):
    cell = consistency.Cell("mux2_1", {}, [consistency.Timing("A0", "positive_unate", when, {})])
    with pytest.raises(ConsistencyError, match="cannot read when"):
        cell.timing("A0", {"A1": 0, "S": 0})


@pytest.mark.parametrize("count, touching", [(7, {0, 1, 6}), (13, {0, 1, 12}), (25, {0, 1, 24})])
def test_arcs_that_touch_the_enable(count, touching):
    # 13 arcs is a 7-stage ring of two-cell stages, whose middle arcs are all between test cells
    layout = [{}] * count
    assert {index for index in range(count) if consistency.touches_enable(index, layout)} == touching


def test_enable_figures_in_ring_order():
    rows = [stage(25e-12, 20e-12, position=1, length=19, gated=False),
            stage(25e-12, 20e-12, position=0, edge="fall", gated=False),
            stage(25e-12, 20e-12, position=0, gated=False),
            stage(20.5e-12, 20e-12, position=6, gated=False),
            stage(30e-12, 20e-12, position=3)]
    assert consistency.enable_figures(rows) == (
        "N=7 stage 0 rise +5.00 ps (+25.0%), N=7 stage 0 fall +5.00 ps (+25.0%), "
        "N=19 stage 1 rise +5.00 ps (+25.0%)")
    assert consistency.enable_figures(rows[3:]) == ""


def test_enable_rows_of_the_unmet_list():
    key = "opvar:enable_stages:ihp/inv"
    rows = [stage(25e-12, 20e-12, position=0, gated=False), stage(20e-12, 20e-12, position=1, gated=False),
            stage(20e-12, 20e-12, name="nand", position=0, gated=False)]
    figures = "N=7 stage 0 rise +5.00 ps (+25.0%)"
    assert consistency.enable_row_problems(rows, {key: f"unmet; {figures}; reason"}) == []

    # A miss without its row, or with other figures, and a row without a miss all fail
    missing = consistency.enable_row_problems(rows, {})
    stale = consistency.enable_row_problems(rows, {key: "unmet; N=7 stage 0 rise +4.00 ps (+20.0%)"})
    extra = consistency.enable_row_problems(rows, {key: f"unmet; {figures}",
                                                   "opvar:enable_stages:ihp/nand": "unmet; none"})
    print(missing, stale, extra, sep="\n")
    assert len(missing) == 1 and "has no row" in missing[0]
    assert len(stale) == 1 and figures in stale[0]
    assert len(extra) == 1 and extra[0].startswith("opvar:enable_stages:ihp/nand") and "no stage" in extra[0]



def sky130_enable_rows(both_lengths_miss=False):
    """sky130 inv stages next to the enable, with the N = 7 misses of the committed row."""
    fall, rise = ((38.434e-12, 39.91e-12) if both_lengths_miss else (37.0e-12, 42.0e-12))
    return [stage(38.47e-12, 36.43e-12, position=0, edge="fall", gated=False, kit="sky130"),
            stage(40.39e-12, 43.43e-12, position=1, gated=False, kit="sky130"),
            stage(fall, 36.43e-12, position=0, edge="fall", gated=False, length=19, kit="sky130"),
            stage(rise, 42.96e-12, position=1, gated=False, length=19, kit="sky130")]


ENABLE_FIGURES = ["N=7 stage 0 fall +2.04 ps (+5.6%)", "N=7 stage 1 rise -3.04 ps (-7.0%)"]
EXTRA_ENABLE_FIGURE = "N=19 stage 0 fall +2.00 ps (+5.5%)"


@pytest.mark.parametrize("quoted, missing, stale", [
    (ENABLE_FIGURES, [], []),
    (ENABLE_FIGURES[::-1], [], []),
    (ENABLE_FIGURES + [EXTRA_ENABLE_FIGURE], [], [EXTRA_ENABLE_FIGURE]),
    (ENABLE_FIGURES[:1], ENABLE_FIGURES[1:], []),
    ([ENABLE_FIGURES[0], changed(ENABLE_FIGURES[1])], ENABLE_FIGURES[1:], [changed(ENABLE_FIGURES[1])]),
    (ENABLE_FIGURES + ENABLE_FIGURES[:1], [], ENABLE_FIGURES[:1]),
], ids=["exact", "another order", "one too many", "one too few", "last digit changed", "repeated"])
@pytest.mark.parametrize("layout", ["list", "free text"])
def test_row_figures_must_equal_the_printed_set(quoted, missing, stale, layout):
    key = "opvar:enable_stages:sky130/inv"
    rows = sky130_enable_rows()
    assert consistency.enable_figure_list(rows) == ENABLE_FIGURES
    if layout == "list":
        reason = "unmet; " + ", ".join(quoted)
    else:
        reason = ("unmet; misses by more than 5% or 2 ps (Liberty minus ring, make consistency) at N = 7 and 19: "
                  + " against a 36.43 ps ring stage, ".join(quoted)
                  + "; about 0.07 pp from noise alone, the 0.05 limit (design review finding 27)")
    print(f"{layout}: {reason}")
    problems = consistency.enable_row_problems(rows, {key: reason})
    print(problems)
    assert_row_problems(problems, key, missing, stale)


@pytest.mark.parametrize("quoted", ["N=7 stage 1 rise -3.0 ps (-7.0%)", "N = 7 stage 1 rise -3.04 ps (-7.0%)",
                                    "N=7 stage 1 rising -3.04 ps (-7.0%)", "N=7 stage 1 rise -3.04 ps (-7%)"])
def test_enable_figure_in_another_form_fails(quoted):
    key = "opvar:enable_stages:sky130/inv"
    problems = consistency.enable_row_problems(sky130_enable_rows(), {key: f"unmet; {ENABLE_FIGURES[0]}, {quoted}"})
    print(problems)
    assert len(problems) == 1
    assert f"quotes {quoted}, which is not in the printed form" in problems[0]


# Reason of the sky130 inv row as the unmet list first gave it
SKY130_ENABLE_REASON = (
    "unmet; the written NLDM misses the nominal in-ring delay of the stages that touch the enable by more than 5% "
    "or 2 ps (Liberty minus ring, make consistency): N=7 stage 0 fall +2.04 ps (+5.6%), N=7 stage 1 rise -3.04 ps "
    "(-7.0%), N=19 stage 0 fall +2.00 ps (+5.5%), N=19 stage 1 rise -3.05 ps (-7.1%); in ngspice probes of the "
    "7-stage ring, a capacitor of the whole-charge pin value loads the driver more than the real receiver does "
    "during its edge and a straight ramp has a shorter tail than the real edge, and next to the enable the two "
    "terms do not cancel; neither a pin capacitance over the input ramp alone nor an inverter-shaped input edge "
    "brought every such stage inside the bound")


def test_row_with_a_miss_that_has_gone_fails():
    key = "opvar:enable_stages:sky130/inv"
    gone = ["N=19 stage 0 fall +2.00 ps (+5.5%)", "N=19 stage 1 rise -3.05 ps (-7.1%)"]
    problems = consistency.enable_row_problems(sky130_enable_rows(), {key: SKY130_ENABLE_REASON})
    print(problems)
    assert problems == [f"{key}: the unmet row quotes {'; '.join(gone)}, which this run does not print"]

    # With the N = 19 stages missing as the row says, it passes
    rows = sky130_enable_rows(both_lengths_miss=True)
    assert consistency.enable_figure_list(rows) == ENABLE_FIGURES + gone
    assert consistency.enable_row_problems(rows, {key: SKY130_ENABLE_REASON}) == []


@pytest.mark.parametrize("figure", ENABLE_FIGURES + [EXTRA_ENABLE_FIGURE, "N=59 stage 12 fall -0.00 ps (-0.0%)"])
def test_enable_figure_reads_back_as_itself(figure):
    values = consistency.ENABLE_FIGURE.parse(figure)
    assert consistency.ENABLE_FIGURE.format(**values) == figure

# Interpolation

# Corners that all differ and a table that is not bilinear, in ps
TABLE_SLEWS = (10.0, 20.0, 40.0)
TABLE_LOADS = (1.0, 2.0, 4.0)
TABLE = np.array([[10.0, 13.0, 18.0],
                  [14.0, 19.0, 27.0],
                  [22.0, 30.0, 45.0]])


@pytest.mark.parametrize("slew, load, expected", [
    (20.0, 2.0, 19.0),                      # grid point
    (15.0, 1.5, 14.0),                      # centre of the first cell: (10 + 14 + 13 + 19) / 4
    (25.0, 1.25, 17.4375),                  # last slew interval, first load interval
    (30.0, 3.0, 30.25),                     # centre of the last cell: (19 + 30 + 27 + 45) / 4
    (40.0, 3.0, 37.5),                      # last slew point, between loads: (30 + 45) / 2
    (50.0, 5.0, 63.25),                     # past both ends: 0.25 * 19 - 0.75 * 30 - 0.75 * 27 + 2.25 * 45
    (5.0, 3.0, 11.75),                      # below the first slew: 0.75 * 13 - 0.25 * 19 + 0.75 * 18 - 0.25 * 27
    (15.0, 6.0, 29.0),                      # past the last load: 16 + 2 * 6.5
])
def test_lookup_by_hand(slew, load, expected):
    found = model.lookup(TABLE_SLEWS, TABLE_LOADS, TABLE, slew, load)
    print(f"slew {slew}, load {load}: {found} (by hand {expected})")
    assert found == pytest.approx(expected, abs=1e-12)
    inside = TABLE_SLEWS[0] <= slew <= TABLE_SLEWS[-1] and TABLE_LOADS[0] <= load <= TABLE_LOADS[-1]
    if inside:
        assert model.bilinear(TABLE_SLEWS, TABLE_LOADS, TABLE, slew, load) == pytest.approx(expected, abs=1e-12)


def test_lookup_of_a_point_that_is_not_finite_fails():
    for slew, load in ((float("nan"), 2.0), (20.0, float("inf"))):
        with pytest.raises(model.NldmError):
            model.lookup(TABLE_SLEWS, TABLE_LOADS, TABLE, slew, load)


# Liberty reader

def test_committed_libraries_read():
    for name, path in COMMITTED.items():
        library = consistency.read_library(path)
        kit = load_kit(name)
        print(f"{name}: {sorted(library.cells)}")
        assert (library.time_scale, library.cap_scale, library.derate) == (1e-9, 1e-12, 1.0)
        for short in ("inv_2", "nand2_1"):
            cell = library.cell(kit.cell_name(short))
            timing = cell.timing("A", {"B": 1} if short == "nand2_1" else {})
            assert sorted(timing.tables) == ["cell_fall", "cell_rise"]
            assert timing.sense == "negative_unate"
            table = timing.tables["cell_rise"]
            assert table.values.shape == (len(table.slews), len(table.loads))
            assert 1e-15 < cell.pin("A").load("rise") < 20e-15


def test_small_library_reads_in_its_units(tmp_path):
    library = consistency.read_library(write(tmp_path, library_text()))
    timing = library.cell("sg13g2_inv_2").timing("A", {})
    table = timing.tables["cell_rise"]
    assert table.slews == pytest.approx([s * 1e-12 for s in SLEWS_PS])
    assert table.loads == pytest.approx([c * 1e-15 for c in LOADS_FF])
    assert table.values[1, 2] == pytest.approx(linear("sg13g2_inv_2", "cell_rise", 30.0, 16.0) * 1e-12)
    nand = library.cell("sg13g2_nand2_1")
    assert nand.pin("A").load("rise") == pytest.approx(1.5e-15)
    assert nand.pin("A").load("fall") == pytest.approx(2.5e-15)
    assert nand.pin("B").load("fall") == pytest.approx(2.0e-15)


GOOD = library_text()


@pytest.mark.parametrize("text, words", [
    (GOOD[:len(GOOD) // 2], "not closed|ends where"),
    (GOOD.replace("0.023", "0.0z3", 1), "not a number"),
    (GOOD.replace("rise_capacitance : 0.002;", "rise_capacitance : two;", 1), "not a number"),
    (GOOD.replace("/* small", "/* small never closed").replace("tests */", "tests"), "unterminated comment"),
    (GOOD.replace('time_unit : "1ns";', 'time_unit : "1 fortnight";'), "time_unit"),
    (GOOD.replace('  time_unit : "1ns";\n', ""), "time_unit"),
    (GOOD.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pounds);"), "capacitive_load_unit"),
    (GOOD + "}\n", "found '}'"),
    (GOOD.replace("library (small) {", "library (small)"), "found 'time_unit' where ';' was expected"),
    (GOOD.replace('related_pin : "A";', 'related_pin : "A"', 1), "where ';' was expected"),
    (GOOD.replace("index_2", "index_3", 1), "no single index_2"),
    (GOOD.replace('"0.011, ', '"', 1), "values are not 3 rows of 3"),
    (GOOD.replace("0.01, 0.03, 0.09", "0.03, 0.01, 0.09", 1), "not strictly increasing"),
    (GOOD.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0;"), "must be positive"),
    ("", "expected one library group"),
])
def test_garbled_liberty_fails(tmp_path, text, words):
    assert text != GOOD
    with pytest.raises(ConsistencyError, match=words):
        consistency.read_library(write(tmp_path, text))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ConsistencyError, match="does not exist"):
        consistency.read_library(tmp_path / "none.lib")


# Comparison with the ring

def test_rows_take_the_load_of_the_driven_pin(kit, deck, tmp_path):
    library = consistency.read_library(write(tmp_path, library_text()))
    rows = consistency.compare(kit, library, deck, record(deck))
    assert [(row.position, row.edge) for row in rows] == [(p, e) for p in range(3) for e in ("rise", "fall")]

    # The enable drives inv_2 A, stage 1 drives inv_2 A and stage 2 drives the enable's A
    driven = {0: ("sg13g2_inv_2", "A"), 1: ("sg13g2_inv_2", "A"), 2: ("sg13g2_nand2_1", "A")}
    for row in rows:
        caps = PIN_CAPS_FF[driven[row.position]]
        load_ff = caps[f"{row.edge}_capacitance"]
        slew_ps = SLEWS[row.position][0 if row.edge == "rise" else 1]
        expected = linear(row.cell, f"cell_{row.edge}", slew_ps, load_ff)
        print(f"stage {row.position} {row.edge}: load {row.load * 1e15:.3f} fF, Liberty {row.liberty * 1e12:.4f} ps "
              f"(by hand {expected:.4f} ps)")
        assert row.load == pytest.approx(load_ff * 1e-15)
        assert row.slew == pytest.approx(slew_ps * 1e-12)
        assert row.liberty == pytest.approx(expected * 1e-12)
        assert row.ring == pytest.approx(DELAYS[row.position][0 if row.edge == "rise" else 1] * 1e-12)


# Two-cell stages and when groups

@pytest.fixture(scope="module")
def chosen_kit(kit):
    """IHP kit with an error control for every ring kind, which rendering needs and the tests do not run."""
    return dataclasses.replace(kit, ring_reltol={stage.name: 1e-3 for stage in kit.stages})


SENSES = {"sg13g2_buf_8": "positive_unate", "sg13g2_mux2_1": "positive_unate"}


def ring_record(deck, delays_ps=None, slew_ps=(20.0, 24.0), default_ps=(40.0, 42.0)):
    """Record of any ring: delays_ps maps an arc index to its (rise, fall) delay, the others take default_ps."""
    delays_ps = delays_ps or {}
    arcs = []
    for index, arc in enumerate(deck.meta["arcs"]):
        entry = {key: arc[key] for key in ("cell", "pin", "from", "to", "position")}
        entry["sense"] = SENSES.get(arc["cell"], "negative_unate")
        for edge, delay, slew in zip(("rise", "fall"), delays_ps.get(index, default_ps), slew_ps):
            entry[edge] = [(delay - 0.01) * 1e-12, (delay + 0.01) * 1e-12]
            entry[f"slew_in_{edge}"] = [slew * 1e-12] * 2
            entry[f"slew_out_{edge}"] = [slew * 1e-12] * 2
        arcs.append(entry)
    period = sum(sum(delays_ps.get(index, default_ps)) for index in range(len(arcs))) * 1e-12
    return {"period": period, "periods": [period, period], "arcs": arcs}


def stage_library(tmp_path, **cells):
    return consistency.read_library(write(tmp_path, library_text(extra=stage_cells_text(**cells)), "stages.lib"))


def test_two_cell_stage_has_an_arc_per_cell(chosen_kit):
    deck = render.ring_deck(chosen_kit, "buf", 7, "nominal")
    layout = deck.meta["arcs"]
    cells = [arc["cell"].removeprefix("sg13g2_") for arc in layout]
    print(" ".join(f"{arc['position']}:{cell}" for arc, cell in zip(layout, cells)))
    assert len(layout) == 2 * (7 - 1) + 1 == 13
    assert cells == ["nand2_1"] + ["buf_8", "inv_2"] * 6
    assert [arc["position"] for arc in layout] == [0] + [k for k in range(1, 7) for _ in range(2)]
    assert [arc["to"] for arc in layout[1:3]] == ["m1", "n1"]

    # Find the enable, the buf_8 that it drives and the inv_2 that drives it
    touching = [index for index in range(13) if consistency.touches_enable(index, layout)]
    assert touching == [0, 1, 12]
    assert [(layout[i]["position"], cells[i]) for i in touching] == [(0, "nand2_1"), (1, "buf_8"), (6, "inv_2")]
    gated = [index for index in range(13) if index not in touching]
    assert len(gated) == 10 and cells[2] == "inv_2" and cells[11] == "buf_8"


@pytest.mark.parametrize("name, cells", [("buf", ("buf_8", "inv_2")), ("mux", ("mux2_1", "inv_2"))])
def test_two_cell_rows_take_the_load_of_the_driven_pin(chosen_kit, tmp_path, name, cells):
    deck = render.ring_deck(chosen_kit, name, 7, "nominal")
    library = stage_library(tmp_path)
    rows = consistency.compare(chosen_kit, library, deck, ring_record(deck))
    assert len(rows) == 2 * 13
    first, second = (f"sg13g2_{cell}" for cell in cells)
    pin = {"buf": "A", "mux": "A0"}[name]

    # Load the first cell with the inner inv_2, and the inv_2 with the next stage or the enable
    for index, arc in enumerate(deck.meta["arcs"]):
        driven = ((first, pin) if index in range(0, 12, 2) else ("sg13g2_inv_2", "A") if index % 2
                  else ("sg13g2_nand2_1", "A"))
        for row in rows[2 * index:2 * index + 2]:
            load_ff = PIN_CAPS_FF[driven].get(f"{row.edge}_capacitance", PIN_CAPS_FF[driven]["capacitance"])
            slew_ps = 20.0 if row.edge == "rise" else 24.0
            expected = linear(arc["cell"], f"cell_{row.edge}", slew_ps, load_ff)
            assert (row.cell, row.position) == (arc["cell"], arc["position"])
            assert row.load == pytest.approx(load_ff * 1e-15), (index, row)
            assert row.liberty == pytest.approx(expected * 1e-12), (index, row)
            assert row.gated is (index not in (0, 1, 12))
    print(f"{name}: {first} at stage 3 {rows[10].load * 1e15:.2f} fF, {second} at stage 3 "
          f"{rows[12].load * 1e15:.2f} fF, {second} at stage 6 {rows[-1].load * 1e15:.2f} fF")
    assert rows[10].cell == first and rows[12].cell == second


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("relative, passed", [(0.0501, False), (0.0499, True)])
def test_gated_inner_arc_of_a_buf_stage_at_the_limit(chosen_kit, tmp_path, sign, relative, passed):
    deck = render.ring_deck(chosen_kit, "buf", 7, "nominal")
    library = stage_library(tmp_path)

    # Set every ring delay to the library's but that of the inner inv_2 of stage 3
    base = consistency.compare(chosen_kit, library, deck, ring_record(deck))
    delays = {index: (base[2 * index].liberty * 1e12, base[2 * index + 1].liberty * 1e12) for index in range(13)}
    target = 6
    assert deck.meta["arcs"][target]["cell"] == "sg13g2_inv_2" and deck.meta["arcs"][target]["position"] == 3
    liberty_ps = linear("sg13g2_inv_2", "cell_rise", 20.0, 9.0)
    assert delays[target][0] == pytest.approx(liberty_ps)
    ring_ps = liberty_ps / (1 + sign * relative)
    delays[target] = (ring_ps, delays[target][1])
    assert abs(liberty_ps - ring_ps) > 2.0

    rows = consistency.compare(chosen_kit, library, deck, ring_record(deck, delays))
    row = rows[2 * target]
    text = consistency.verdict(rows)
    print(f"Liberty {liberty_ps:.3f} ps, ring {ring_ps:.3f} ps: {row.relative:+.4%}; {text}")
    assert row.gated and row.cell == "sg13g2_inv_2" and row.edge == "rise"
    assert row.relative == pytest.approx(sign * relative)
    assert row.passed is passed
    assert all(other.passed for other in rows if other is not row)
    assert "worst gated stage 3 (sg13g2_inv_2 rise)" in text
    assert text.endswith(": pass") is passed
    if not passed:
        assert f"MISS, 1 of 20 stage edges {consistency.MISS_WORDS}" in text


@pytest.mark.parametrize("name, cells, words", [
    ("mux", {"mux": [timing for timing in MUX_TIMINGS if timing[2] != "!A1&!S"]},
     "sg13g2_mux2_1 has 0 timing groups with when for pin A0 at side state !A1&!S"),
    ("mux", {"mux": [("A0", "positive_unate", None)] + [t for t in MUX_TIMINGS if t[2] != "!A1&!S"]},
     "sg13g2_mux2_1 has 0 timing groups with when for pin A0"),
    ("xor", {"xor": [timing for timing in XOR_TIMINGS if timing[2] != "B"]},
     "sg13g2_xor2_1 has 0 timing groups with when for pin A at side state B"),
])
def test_ring_arc_without_its_when_group_fails(chosen_kit, tmp_path, name, cells, words):
    deck = render.ring_deck(chosen_kit, name, 7, "nominal")
    with pytest.raises(ConsistencyError, match=words):
        consistency.compare(chosen_kit, stage_library(tmp_path, **cells), deck, ring_record(deck))


def test_ring_arc_takes_the_group_of_its_side_state(chosen_kit, tmp_path):
    # Read the xor group of B high, not the non-unate default
    deck = render.ring_deck(chosen_kit, "xor", 7, "nominal")
    rows = consistency.compare(chosen_kit, stage_library(tmp_path), deck, ring_record(deck))
    assert {row.cell for row in rows[2:]} == {"sg13g2_xor2_1"}

    # Give the ring's groups tables of their own to see which group is read
    text = library_text(extra=stage_cells_text()).replace(
        'when : "B";\n' + table_text("sg13g2_xor2_1", "cell_rise"),
        'when : "B";\n' + table_text("sg13g2_xor2_1", "cell_rise", constant_ps=77.0))
    assert text != library_text(extra=stage_cells_text())
    rows = consistency.compare(chosen_kit, consistency.read_library(write(tmp_path, text)), deck,
                               ring_record(deck))
    assert [row.liberty * 1e12 for row in rows[2:] if row.edge == "rise"] == pytest.approx([77.0] * 6)
    mux = render.ring_deck(chosen_kit, "mux", 7, "nominal")
    text = library_text(extra=stage_cells_text()).replace(
        'when : "!A1&!S";\n' + table_text("sg13g2_mux2_1", "cell_rise"),
        'when : "!A1&!S";\n' + table_text("sg13g2_mux2_1", "cell_rise", constant_ps=66.0))
    assert text != library_text(extra=stage_cells_text())
    rows = consistency.compare(chosen_kit, consistency.read_library(write(tmp_path, text)), mux, ring_record(mux))
    assert [row.liberty * 1e12 for row in rows if row.cell == "sg13g2_mux2_1" and row.edge == "rise"] == \
        pytest.approx([66.0] * 6)


def test_worst_of_two_cell_rows_in_either_order():
    # 2.2 ps at 60 ps is 3.7 %, 0.73 of its bound; 1.4 ps at 30 ps is 4.7 %, 0.70 of its bound
    def row(cell, liberty_ps, ring_ps, gated=True, position=3):
        return StageRow("ihp", "buf", 7, position, cell, "rise", 20e-12, 6e-15, ring_ps * 1e-12,
                        liberty_ps * 1e-12, gated=gated)

    buf = row("sg13g2_buf_8", 62.2, 60.0)
    inner = row("sg13g2_inv_2", 31.4, 30.0)
    for rows in ([buf, inner], [inner, buf]):
        assert consistency.worst(rows) is buf
        assert "worst gated stage 3 (sg13g2_buf_8 rise)" in consistency.verdict(rows)
    first = row("sg13g2_buf_8", 45.0, 40.0, gated=False, position=1)
    last = row("sg13g2_inv_2", 33.0, 30.0, gated=False, position=6)
    for rows in ([first, last, buf], [buf, last, first]):
        report = consistency.enable_verdict(rows)
        print(report)
        assert "worst stage 1 (sg13g2_buf_8 rise)" in report and "2 of 2 edges" in report
        assert consistency.enable_figure_list(rows) == ["N=7 stage 1 rise +5.00 ps (+12.5%)",
                                                        "N=7 stage 6 rise +3.00 ps (+10.0%)"]


def test_library_slew_derate_scales_the_index(kit, deck, tmp_path):
    library = consistency.read_library(write(tmp_path, library_text(derate=0.5)))
    rows = consistency.compare(kit, library, deck, record(deck))
    row = rows[2]
    assert (row.position, row.edge) == (1, "rise")
    assert row.slew == pytest.approx(2 * 25e-12)
    assert row.liberty == pytest.approx(linear("sg13g2_inv_2", "cell_rise", 50.0, 2.0) * 1e-12)


def test_pin_without_edge_capacitance_falls_back(kit, deck, tmp_path):
    text = library_text().replace("      rise_capacitance : 0.002;\n      fall_capacitance : 0.003;\n", "", 1)
    assert text != library_text()
    rows = consistency.compare(kit, consistency.read_library(write(tmp_path, text)), deck, record(deck))
    assert all(row.load == pytest.approx(2.5e-15) for row in rows if row.position in (0, 1))


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("        cell_fall (delay_template)", "        other_table (delay_template)"),
     "no cell_fall table"),
    (lambda text: text.replace("cell (sg13g2_inv_2)", "cell (sg13g2_inv_4)"), "no cell sg13g2_inv_2"),
    (lambda text: text.replace('related_pin : "A";', 'related_pin : "C";'), "no timing group for pin A"),
    (lambda text: text.replace("      capacitance : 0.0025;\n      rise_capacitance : 0.002;\n"
                               "      fall_capacitance : 0.003;\n", ""), "has no capacitance"),
    (lambda text: text.replace("pin (A) {\n      direction : input;\n      capacitance : 0.002;",
                               "pin (D) {\n      direction : input;\n      capacitance : 0.002;"), "has no pin A"),
    (lambda text: text.replace("timing_sense : negative_unate;", "timing_sense : positive_unate;"),
     "the Liberty says positive_unate"),
])
def test_missing_table_cell_or_pin_fails(kit, deck, tmp_path, change, words):
    text = change(library_text())
    assert text != library_text()
    library = consistency.read_library(write(tmp_path, text))
    with pytest.raises(ConsistencyError, match=words):
        consistency.compare(kit, library, deck, record(deck))


@pytest.mark.parametrize("drop", [(1, "slew_in_fall"), (0, "rise"), (2, "fall")])
def test_missing_record_field_fails(kit, deck, tmp_path, drop):
    library = consistency.read_library(write(tmp_path, library_text()))
    with pytest.raises(ConsistencyError, match=f"no {drop[1]} values"):
        consistency.compare(kit, library, deck, record(deck, drop))


def test_record_of_another_ring_fails(kit, deck, tmp_path):
    library = consistency.read_library(write(tmp_path, library_text()))
    other = record(deck)
    other["arcs"][1]["to"] = "n9"
    with pytest.raises(ConsistencyError, match="the deck has 'n1'"):
        consistency.compare(kit, library, deck, other)
    short = record(deck)
    short["arcs"].pop()
    with pytest.raises(ConsistencyError, match="measured 2 arcs"):
        consistency.compare(kit, library, deck, short)
    for period in (None, 0.0, float("nan")):
        broken = record(deck)
        broken["period"] = period
        with pytest.raises(ConsistencyError, match="no valid period"):
            consistency.compare(kit, library, deck, broken)


def test_library_at_other_thresholds_fails(kit, tmp_path):
    library = consistency.read_library(write(tmp_path, library_text(lower=10)))
    with pytest.raises(ConsistencyError, match="slew_lower_threshold_pct_rise is 10"):
        consistency.check_header(kit, library)


# ngspice runs

def committed_nominal_key(name):
    path = ROOT / "results" / name / "direct_inv_7_summary.csv"
    with open(path, newline="") as handle:
        handle.readline()
        rows = [row for row in csv.DictReader(handle) if row["quantity"] == "nominal_period"]
    assert len(rows) == 1, path
    return rows[0]["key"]


@pytest.mark.parametrize("name", ["sky130", "ihp"])
def test_nominal_decks_share_the_monte_carlo_cache_keys(name):
    kit = load_kit(name)
    assert consistency.RingMeasure is montecarlo.RingMeasure
    deck = consistency.ring_decks(kit, ["inv"], [7])[0]
    key = spice_pool.deck_key(deck, kit, montecarlo.RingMeasure(kit))
    print(f"{name}: {deck.name} {key}")
    assert key == committed_nominal_key(name)


def test_ring_in_ngspice(kit, tmp_path):
    # A 3-stage ring ends before its third whole period, so the shortest run is of 5 stages
    lines = []
    rows = consistency.check(kit, COMMITTED["ihp"], ["inv"], [5], workers=1, root=tmp_path / "run", out=lines.append)
    print("\n".join(lines))
    assert [(row.position, row.edge) for row in rows] == [(p, e) for p in range(5) for e in ("rise", "fall")]
    assert all(5e-12 < row.ring < 100e-12 and 5e-12 < row.liberty < 100e-12 for row in rows)
    assert lines[0].startswith("consistency: ihp inv 5-stage nominal ring, period ")
    assert len(lines) == 2 + len(rows) + 2 and lines[-2].startswith("consistency: ihp inv 5-stage ring: worst gated")

    # Add up the arcs of one lap to the period
    period = float(lines[0].split("period ")[1].split(" ps")[0]) * 1e-12
    assert sum(row.ring for row in rows) == pytest.approx(period, abs=0.2e-12)

    # Flag the enable, the stage it drives and the stage that drives it
    assert [row.position for row in rows if not row.gated] == [0, 0, 1, 1, 4, 4]
    assert "stages next to the enable, reported" in lines[-1]
    with pytest.raises(ConsistencyError, match="no stage between"):
        consistency.check(kit, COMMITTED["ihp"], ["inv"], [3], workers=1, root=tmp_path / "run")


def test_failed_ngspice_run_fails(kit, deck, tmp_path):
    broken = dataclasses.replace(deck, text=deck.text.replace("sg13g2_inv_2\n", "sg13g2_nocell\n", 1))
    assert broken.text != deck.text
    with pytest.raises(RunError):
        consistency.run_rings(kit, [broken], workers=1, root=tmp_path / "run")


def test_command_reports_a_miss(tmp_path, capsys, monkeypatch):
    # Tables of 500 ps are far above the simulated IHP stage delays
    path = write(tmp_path, library_text(constant_ps=500.0))
    monkeypatch.setattr(consistency, "BUILD", tmp_path)
    code = consistency.main(["--kit", "ihp", "--lib", str(path), "--stages", "inv", "--lengths", "5",
                             "--workers", "1", "--no-cache"])
    out = capsys.readouterr().out
    print(out)
    assert code == 1
    rows = [line.split() for line in out.splitlines() if line.startswith("  ") and line.split()[0].isdigit()]
    assert len(rows) == 10 and all(row[9] == "MISS" for row in rows)
    assert all(float(row[6]) == pytest.approx(500.0) for row in rows)
    assert f"4 of 4 gated stage edges {consistency.MISS_WORDS}" in out


def test_command_holds_the_enable_rows_to_the_unmet_list(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(consistency, "BUILD", tmp_path)
    header = (ROOT / "signoff" / "pending").read_text().splitlines()[0]
    listed = tmp_path / "pending"
    listed.write_text(header + "\n")
    arguments = ["--kit", "ihp", "--lib", str(COMMITTED["ihp"]), "--stages", "inv", "--lengths", "5",
                 "--workers", "1", "--pending", str(listed)]

    # Run without a row, then with the row that the check asks for
    code = consistency.main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert "all 4 gated stage edges within" in captured.out
    reported = [line for line in captured.out.splitlines() if "reported, not gated: " in line]
    assert len(reported) == 1, "the IHP enable misses in every ring measured so far"
    assert code == 1 and "has no row" in captured.err
    figures = reported[0].split("reported, not gated: ")[1]
    listed.write_text(f"{header}\nopvar:enable_stages:ihp/inv  unmet; {figures}; test row\n")
    code = consistency.main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 0 and captured.err == ""

    # Fail on a list that cannot be read
    listed.write_text(header + "\nopvar:enable_stages\n")
    assert consistency.main(arguments) == 2
    assert "FAILED to run" in capsys.readouterr().err


def test_command_without_liberty_fails(tmp_path, capsys):
    code = consistency.main(["--kit", "ihp", "--lib", str(tmp_path / "none.lib"), "--stages", "inv",
                             "--lengths", "3", "--workers", "1", "--no-cache"])
    err = capsys.readouterr().err
    assert code == 2
    assert "FAILED to run" in err and "does not exist" in err


# Planted fault

def test_fault_patch_doubles_the_nmos_length_of_stage_3(tmp_path):
    patch = ROOT / "tests" / "faults" / "nmos_length_doubled.patch"
    text = patch.read_text()
    assert "deliberate test bug" in text.splitlines()[0].lower()
    touched = sorted({line.split()[1][2:] for line in text.splitlines() if line.startswith(("--- ", "+++ "))})
    assert touched == ["opvar/spice/render.py", "opvar/spice/templates/ring.sp.j2"]

    # Apply it to a copy of the package and render one ring of each kit
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "opvar", copy / "opvar", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "config", copy / "config")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    script = (
        "from opvar import kits\n"
        "from opvar.spice import render\n"
        "for name in ('sky130', 'ihp'):\n"
        "    deck = render.ring_deck(kits.load_kit(name), 'inv', 7, 'nominal')\n"
        "    print('\\n'.join(line for line in deck.text.splitlines() if 'long_nmos' in line or ' l=' in line))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(copy)})
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "xs3 n2 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_2_long_nmos" in lines
    assert "xs3 n3 n2 vdd 0 sg13g2_inv_2_long_nmos" in lines
    assert sum("nfet_01v8 w=650000u l=300000u" in line for line in lines) == 2
    assert sum("sg13_lv_nmos w=1.48u l=260n " in line for line in lines) == 1
    assert not any("pfet" in line and "l=300000u" in line for line in lines)


# Ring kinds whose arcs between test cells are listed, not gated

def listed_rows(first_ps=6.0, second_ps=3.0, length=7, name="nor"):
    """Two gated arcs of one ring (both misses when over 2 ps and 5%) and one enable arc."""
    rows = [stage(40e-12 + first_ps * 1e-12, 40e-12, position=3, name=name, length=length),
            stage(40e-12 + second_ps * 1e-12, 40e-12, position=4, edge="fall", name=name, length=length),
            stage(40e-12, 40e-12, position=0, gated=False, name=name, length=length)]
    return rows


def test_listed_figure_names_the_worst_gated_miss_in_both_orders():
    first = consistency.listed_figure_list(listed_rows(6.0, 3.0))
    second = consistency.listed_figure_list(listed_rows(3.0, 6.0))
    print(first, second)
    assert first == ["N=7 worst stage 3 arc 0 rise +6.00 ps (+15.0%), 2 of 2 edges miss"]
    assert second == ["N=7 worst stage 4 arc 0 fall +6.00 ps (+15.0%), 2 of 2 edges miss"]

    # Just inside the bound (2 ps floor on a 40 ps arc, 5% of 40 is 2 ps) is no miss
    assert consistency.listed_figure_list(listed_rows(1.99, 1.99)) == []
    assert consistency.listed_figure_list(listed_rows(2.01, 1.99)) == [
        "N=7 worst stage 3 arc 0 rise +2.01 ps (+5.0%), 1 of 2 edges miss"]


def test_listed_rows_of_the_unmet_list():
    key = "opvar:consistency:ihp/nor"
    rows = listed_rows() + listed_rows(1.0, 1.0, name="xor")
    figures = "N=7 worst stage 3 arc 0 rise +6.00 ps (+15.0%), 2 of 2 edges miss"
    assert consistency.listed_row_problems(rows, {"nor", "xor"}, {key: f"unmet; {figures}; reason"}) == []

    # A miss without its row, with other figures, and a row without a miss all fail
    missing = consistency.listed_row_problems(rows, {"nor", "xor"}, {})
    stale = consistency.listed_row_problems(rows, {"nor", "xor"}, {key: figures.replace("+6.00", "+5.00")})
    extra = consistency.listed_row_problems(rows, {"nor", "xor"}, {key: figures,
                                                                    "opvar:consistency:ihp/xor": "unmet; none"})
    print(missing, stale, extra, sep="\n")
    assert len(missing) == 1 and "has no row" in missing[0]
    assert len(stale) == 1 and "+6.00" in stale[0]
    assert len(extra) == 1 and extra[0].startswith("opvar:consistency:ihp/xor") and "within the bound" in extra[0]

    # A stage that is not listed is never held to a row here, because its misses fail the check
    assert consistency.listed_row_problems(rows, {"xor"}, {}) == []


def test_command_fails_a_gated_miss_and_holds_a_listed_one(tmp_path, capsys, monkeypatch):
    header = (ROOT / "signoff" / "pending").read_text().splitlines()[0]
    listed = tmp_path / "pending"
    listed.write_text(header + "\n")
    rows = listed_rows(name="nor") + [stage(40e-12, 40e-12, position=3, name="inv")]
    monkeypatch.setattr(consistency, "check", lambda *args, **kwargs: rows)
    arguments = ["--kit", "ihp", "--lib", "unused.lib", "--stages", "inv", "nor", "--lengths", "7",
                 "--pending", str(listed)]

    # Listed: the miss needs its row, and then passes
    assert consistency.main(arguments + ["--listed", "nor"]) == 1
    assert "opvar:consistency:ihp/nor: arcs between test cells miss" in capsys.readouterr().err
    figures = "N=7 worst stage 3 arc 0 rise +6.00 ps (+15.0%), 2 of 2 edges miss"
    listed.write_text(f"{header}\nopvar:consistency:ihp/nor  unmet; {figures}\n")
    assert consistency.main(arguments + ["--listed", "nor"]) == 0
    assert f"opvar:consistency:ihp/nor listed, not gated: {figures}" in capsys.readouterr().out

    # Not listed: the same miss fails the gate whatever the list holds
    assert consistency.main(arguments) == 1
    assert "2 of 3 gated stage edges outside both 5% and 2 ps" in capsys.readouterr().out

    # A listed stage that is not checked, or a list without the unmet file, is refused
    with pytest.raises(SystemExit):
        consistency.main(arguments + ["--listed", "xor"])
    with pytest.raises(SystemExit):
        consistency.main(arguments[:-2] + ["--listed", "nor"])


def test_laps_are_judged_after_every_ring_is_printed(kit, monkeypatch):
    print("IHP inv 7-stage ring whose arc 3 rise differs by 0.06 ps between laps")
    deck = render.ring_deck(kit, "inv", 7, "nominal")
    unsettled = ring_record(deck)
    unsettled["arcs"][3]["rise"] = [30e-12, 30.06e-12]
    monkeypatch.setattr(consistency, "run_rings", lambda kit, decks, **kwargs: [unsettled for _ in decks])
    lines = []
    with pytest.raises(ConsistencyError, match=r"1 of 1 runs .* 0\.0600 ps"):
        consistency.check(kit, COMMITTED["ihp"], ["inv"], [7], out=lines.append)
    assert any("gated stage" in line for line in lines) and len([line for line in lines if "MISS" in line]) > 0


@pytest.mark.parametrize("liberty_ps, ring_ps, passed", [
    (43.99, 40.0, True),       # 10% of 40 ps is 4 ps, so the floor decides at 40 ps
    (44.01, 40.0, False),
    (35.99, 40.0, False),
    (54.9, 50.0, True),        # 10% of 50 ps is 5 ps, over the 4 ps floor
    (55.1, 50.0, False),
    (45.1, 50.0, True),
])
def test_class_bound_just_inside_and_outside(liberty_ps, ring_ps, passed):
    row = StageRow("ihp", "nor", 7, 3, "sg13g2_nor3_1", "rise", 20e-12, 6e-15, ring_ps * 1e-12, liberty_ps * 1e-12,
                   limit=consistency.CLASS_LIMIT, floor=consistency.CLASS_FLOOR)
    print(f"{liberty_ps} ps against {ring_ps} ps at the class bound: {'pass' if passed else 'miss'}")
    assert row.passed is passed
    assert row.outside == "outside both 10% and 4 ps" and row.within == "within 10% or 4 ps"
    plain = dataclasses.replace(row, limit=consistency.LIMIT, floor=consistency.FLOOR)
    assert plain.outside == consistency.MISS_WORDS
    assert not plain.passed


def test_class_bound_is_given_to_the_gated_arcs_only(kit):
    from dataclasses import replace

    chosen = replace(kit, ring_reltol={stage.name: 1e-3 for stage in kit.stages})
    deck = render.ring_deck(chosen, "inv", 7, "nominal")
    library = consistency.read_library(COMMITTED["ihp"])
    record = ring_record(deck, default_ps=(30.0, 30.0))
    plain = consistency.compare(chosen, library, deck, record)
    wide = consistency.compare(chosen, library, deck, record, class_bound=True)
    assert all(row.limit == consistency.LIMIT for row in plain)
    assert {(row.gated, row.limit, row.floor) for row in wide} == {
        (True, consistency.CLASS_LIMIT, consistency.CLASS_FLOOR), (False, consistency.LIMIT, consistency.FLOOR)}
