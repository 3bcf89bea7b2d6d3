# Pin capacitance against a second simulation

import dataclasses

import numpy as np
import pytest

from opvar import pincap
from opvar.checks import pin_capacitance
from opvar.checks.pin_capacitance import DISTINCT, LIMIT, WRITTEN_LIMIT, PinCapacitanceError, Result
from opvar.kits import load_kit
from opvar.measure import MeasureError
from opvar.raw import Raw
from opvar.spice import render
from opvar.spice.pool import RunError

FF = 1e-15
PINS = {"ihp": "inv_2", "sky130": "inv_2"}

LIBRARY = """library (small) {
  capacitive_load_unit (1, pf);
  cell (cell_a) {
    pin (A) {
      direction : input;
      capacitance : 0.0045;
      rise_capacitance : 0.005;
      fall_capacitance : 0.004;
    }
  }
}
"""


def result(first=(5 * FF, 4 * FF), second=None, written=None) -> Result:
    first = dict(zip(("rise", "fall"), first))
    second = dict(first) if second is None else dict(zip(("rise", "fall"), second))
    if written is None:
        written = {**first, "mean": 0.5 * (first["rise"] + first["fall"])}
    return Result("ihp", "sg13g2_inv_2", "A", 300e-12, 1 * FF, pincap.HOLD_EDGES, {}, first, second, written)


# Limits

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("ratio, passed", [
    (1 + LIMIT * 1.001, False), (1 + LIMIT * 0.999, True),
    (1 - LIMIT * 1.001, False), (1 - LIMIT * 0.999, True),
])
def test_second_calculation_limit(edge, ratio, passed):
    found = result()
    found.second[edge] *= ratio
    assert (pin_capacitance.failures(found) == []) is passed


@pytest.mark.parametrize("edge", ["rise", "fall", "mean"])
@pytest.mark.parametrize("ratio, passed", [
    (1 + WRITTEN_LIMIT * 1.01, False), (1 + WRITTEN_LIMIT * 0.99, True),
    (1 - WRITTEN_LIMIT * 1.01, False), (1 - WRITTEN_LIMIT * 0.99, True),
    (1000, False), (1e-3, False), (2, False), (0.5, False),
])
def test_written_limit(edge, ratio, passed):
    found = result()
    found.written[edge] *= ratio
    assert (pin_capacitance.failures(found) == []) is passed


def test_written_rise_and_fall_swapped_fails():
    found = result()
    found.written["rise"], found.written["fall"] = found.written["fall"], found.written["rise"]
    assert len(pin_capacitance.failures(found)) == 2


# Rise and fall order

@pytest.mark.parametrize("first", [(1.006, 0.995), (0.995, 1.006)])
def test_swapped_order_fails_when_distinct(first):
    first = tuple(value * FF for value in first)
    found = result(first, second=first[::-1])
    assert pin_capacitance.distinct(*first)
    assert [line for line in pin_capacitance.failures(found) if "opposite order" in line]


@pytest.mark.parametrize("first", [(1.004, 0.995), (0.995, 1.004)])
def test_order_is_free_within_distinct(first):
    first = tuple(value * FF for value in first)
    assert not pin_capacitance.distinct(*first)
    found = result(first, second=first[::-1])
    assert pin_capacitance.failures(found) == []


def test_distinct_limit():
    mean = 1.0
    assert pin_capacitance.distinct(mean + DISTINCT * 0.5005, mean - DISTINCT * 0.5005)
    assert not pin_capacitance.distinct(mean + DISTINCT * 0.4995, mean - DISTINCT * 0.4995)


@pytest.mark.parametrize("reference", [0.0, -1 * FF, float("nan"), float("inf")])
def test_unusable_reference_fails(reference):
    with pytest.raises(PinCapacitanceError):
        pin_capacitance.relative(1 * FF, reference)


# Charge integrals

GOOD_LOG = "pcap_rise = -5.473602000e-14\npcap_fall = 5.3747880000e-14\n"


def test_charges_parse_and_give_capacitance():
    found = pin_capacitance.charges("pcap_rise   =  -5.47360e-14 from=  1e-10 to=  1.2e-09\n" + GOOD_LOG)
    assert found == {"rise": -5.473602e-14, "fall": 5.374788e-14}
    caps = pin_capacitance.second(found, 1.2)
    assert caps["rise"] == pytest.approx(5.473602e-14 / 1.2)
    assert caps["fall"] == pytest.approx(5.374788e-14 / 1.2)


@pytest.mark.parametrize("log", [
    "",
    GOOD_LOG.splitlines()[0] + "\n",
    GOOD_LOG + "pcap_fall = 1e-14\n",
    GOOD_LOG.replace("5.3747880000e-14", "nan"),
    GOOD_LOG.replace("5.3747880000e-14", "five"),
])
def test_missing_or_garbled_charges_fail(log):
    with pytest.raises(PinCapacitanceError):
        pin_capacitance.charges(log)


# Windows

@pytest.fixture(scope="module")
def kits():
    return {name: load_kit(name) for name in PINS}


@pytest.fixture(scope="module")
def decks(kits):
    return {name: pin_capacitance.deck(kit, PINS[name], "A") for name, kit in kits.items()}


@pytest.mark.parametrize("name", list(PINS))
def test_deck_is_the_capacitance_deck(kits, decks, name):
    kit, found = kits[name], decks[name]
    reference = pincap.deck(kit, PINS[name], "A")
    assert found.meta == reference.meta
    lines = found.text.splitlines()
    tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert lines[:tran + 1] + lines[tran + 4:] == reference.text.splitlines()
    assert lines[tran + 1].startswith("meas tran pcap_rise integ i(vin) from=")
    assert lines[tran + 2].startswith("meas tran pcap_fall integ i(vin) from=")


def test_windows_span_the_whole_hold(decks):
    meta = decks["ihp"].meta
    found = pin_capacitance.windows(meta)
    assert found["rise"] == (pytest.approx(meta["t_rise_start"]), pytest.approx(meta["t_fall_start"]))
    assert found["fall"] == (pytest.approx(meta["t_fall_start"]), pytest.approx(meta["tstop"]))


@pytest.mark.parametrize("key, fraction", [("t_fall_start", 0.999), ("tstop", 0.999)])
def test_hold_shorter_than_the_ramp_fails(decks, key, fraction):
    meta = dict(decks["ihp"].meta)
    start = meta["t_rise_start"] if key == "t_fall_start" else meta["t_fall_start"]
    meta[key] = start + fraction * meta["ramp"]
    if key == "t_fall_start":
        meta["tstop"] = meta[key] + 2 * meta["ramp"]
    with pytest.raises(PinCapacitanceError, match="do not fit"):
        pin_capacitance.windows(meta)


@pytest.mark.parametrize("key, value", [("ramp", None), ("ramp", 0.0), ("t_fall_start", "late"), ("tstop", 0.0)])
def test_garbled_deck_facts_fail(decks, key, value):
    meta = dict(decks["ihp"].meta)
    if value is None:
        del meta[key]
    else:
        meta[key] = value
    with pytest.raises(PinCapacitanceError):
        pin_capacitance.windows(meta)


def test_shifted_ramp_fails(kits, decks):
    kit, meta = kits["ihp"], decks["ihp"].meta
    found = pin_capacitance.windows(meta)
    ramp = meta["ramp"] * 1.01
    time = np.array([0.0, meta["t_rise_start"], meta["t_rise_start"] + ramp, meta["t_fall_start"],
                     meta["t_fall_start"] + ramp, meta["tstop"]])
    volts = np.array([0.0, 0.0, kit.vdd, kit.vdd, 0.0, 0.0])
    raw = Raw(time, {"time": time, "v(in)": volts})
    with pytest.raises(PinCapacitanceError, match="ramp"):
        pin_capacitance.check_windows(raw, meta, kit.header, kit.vdd, found)


def test_tran_line_must_be_single():
    with pytest.raises(PinCapacitanceError):
        pin_capacitance.with_measures("* t\n.control\nwrite out.raw\n.endc\n", "vin", {})


# Written library

def test_written_values_in_farads(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBRARY)
    found = pin_capacitance.written(path, "cell_a", "A")
    assert found == {"rise": pytest.approx(5 * FF), "fall": pytest.approx(4 * FF), "mean": pytest.approx(4.5 * FF)}
    path.write_text(LIBRARY.replace("(1, pf)", "(1, ff)"))
    assert pin_capacitance.written(path, "cell_a", "A")["rise"] == pytest.approx(0.005 * FF)


@pytest.mark.parametrize("cell, pin, text", [
    ("cell_b", "A", LIBRARY),
    ("cell_a", "B", LIBRARY),
    ("cell_a", "A", LIBRARY.replace("      rise_capacitance : 0.005;\n", "")),
    ("cell_a", "A", LIBRARY.replace("rise_capacitance : 0.005", "rise_capacitance : -0.005")),
    ("cell_a", "A", LIBRARY.replace("(1, pf)", "(1, farad)")),
    ("cell_a", "A", LIBRARY.replace("  capacitive_load_unit (1, pf);\n", "")),
    ("cell_a", "A", LIBRARY[:-4]),
])
def test_missing_or_garbled_library_fails(tmp_path, cell, pin, text):
    path = tmp_path / "small.lib"
    path.write_text(text)
    with pytest.raises(PinCapacitanceError):
        pin_capacitance.written(path, cell, pin)


def test_missing_library_fails(tmp_path):
    with pytest.raises(PinCapacitanceError):
        pin_capacitance.written(tmp_path / "nokit.lib", "cell_a", "A")


# Simulation

@pytest.fixture(scope="module")
def small_deck(kits):
    return pin_capacitance.deck(kits["ihp"], PINS["ihp"], "A")


@pytest.mark.parametrize("broken, old, new, error", [
    ("no ramp source", "\nvin ", "\n* vin ", RunError),
    ("no saved source current", "save v(in) i(vin) ", "save v(in) ", RunError),
    ("no saved input", "save v(in) i(vin) ", "save i(vin) ", MeasureError),
    ("no printed integrals", "\nprint pcap_rise pcap_fall", "", PinCapacitanceError),
    ("a garbled tran line", "\ntran ", "\ntrann ", RunError),
])
def test_failed_run_or_missing_vector_fails(kits, small_deck, tmp_path, broken, old, new, error):
    print(f"ihp pin-capacitance deck with {broken}, must fail", flush=True)
    deck = dataclasses.replace(small_deck)
    assert deck.text.count(old) == 1
    deck.text = deck.text.replace(old, new)
    with pytest.raises(error):
        pin_capacitance.simulate(kits["ihp"], deck, tmp_path)


def test_small_deck_runs(kits, small_deck, tmp_path):
    print("ihp pin-capacitance deck as rendered", flush=True)
    found = pin_capacitance.simulate(kits["ihp"], small_deck, tmp_path)
    assert found["settled"]
    for edge in ("rise", "fall"):
        assert abs(pin_capacitance.relative(found["second"][edge], found["first"][edge])) <= LIMIT


def test_second_calculation_catches_a_window_that_closes_early(kits, tmp_path):
    # The first issue's window, ramp end plus one ramp, on the heaviest sky130 inv_2 load
    kit = kits["sky130"]
    heaviest = max(kit.grid(kit.cell_name("inv_2"))[1])
    deck = pin_capacitance.deck(kit, "inv_2", "A", hold_edges=80, load=heaviest)
    print(f"sky130 inv_2 A with {heaviest * 1e15:.4g} fF, window cut at ramp end plus one ramp", flush=True)
    found = pin_capacitance.simulate(kit, deck, tmp_path)
    assert found["settled"]

    # Integrate the same run again over the early window
    spans = {edge: (start, render.exact(start + 2 * deck.meta["ramp"]))
             for edge, (start, _) in pin_capacitance.windows(deck.meta).items()}
    plain = pincap.deck(kit, "inv_2", "A", hold_edges=80, load_value=heaviest)
    early = dataclasses.replace(plain, text=pin_capacitance.with_measures(plain.text, "vin", spans))
    cut = pin_capacitance.simulate(kit, early, tmp_path)["second"]
    for edge in ("rise", "fall"):
        print(f"{edge}: settled {found['first'][edge] / FF:.4f} fF, whole hold {found['second'][edge] / FF:.4f} fF, "
              f"early window {cut[edge] / FF:.4f} fF", flush=True)
    assert abs(pin_capacitance.relative(found["second"]["rise"], found["first"]["rise"])) <= LIMIT
    broken = result((cut["rise"], cut["fall"]), (found["second"]["rise"], found["second"]["fall"]))
    assert pin_capacitance.failures(broken)


@pytest.mark.parametrize("name", list(PINS))
def test_pin_capacitance_agrees(kits, tmp_path, name):
    kit = kits[name]
    found = pin_capacitance.check(kit, PINS[name], "A", tmp_path, log=print)
    for line in pin_capacitance.describe(found):
        print(line, flush=True)
    assert pin_capacitance.failures(found) == []
    if pin_capacitance.distinct(found.first["rise"], found.first["fall"]):
        print(f"{name}: rise and fall differ, order agrees", flush=True)


def test_command_checks_every_pin_of_a_cell(tmp_path, capsys):
    library = pin_capacitance.LIBERTY / "opvar_ihp_tt_025C_1v20.lib"
    code = pin_capacitance.main(["--kit", "ihp", "--lib", str(library), "--cells", "nand2_1",
                                 "--work", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0 and out.count("sg13g2_nand2_1 A input") == 2 and out.count("sg13g2_nand2_1 B input") == 2


def test_command_fails_on_a_missing_library(tmp_path, capsys):
    code = pin_capacitance.main(["--kit", "ihp", "--lib", str(tmp_path / "none.lib"), "--cells", "inv_2",
                                 "--work", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1 and "FAIL" in captured.out and "none.lib" in captured.err
