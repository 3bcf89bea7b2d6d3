# Ring and arc deck rendering

import re
from types import SimpleNamespace

import pytest

from opvar.kits import load_kit
from opvar.spice import cache as spice_cache
from opvar.spice import render
from opvar.spice.render import RenderError


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def ihp():
    return load_kit("ihp")


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_ring_is_a_pure_function(sky130):
    first = render.ring_deck(sky130, "inv", 13, "mismatch", seed=1001)
    again = render.ring_deck(sky130, "inv", 13, "mismatch", seed=1001)
    assert first == again
    assert first.name == "sky130-ring-inv-13-mm-1001"

    other = render.ring_deck(sky130, "inv", 13, "mismatch", seed=1002)
    assert other.text != first.text
    assert other.text.replace("seed=1002", "seed=1001").replace("seed 1002", "seed 1001") == first.text
    settings, version = {"skip": 2}, "v1"
    assert (spice_cache.key(first, sky130, settings, version)
            != spice_cache.key(other, sky130, settings, version))
    assert spice_cache.key(first, sky130, settings, version) == spice_cache.key(again, sky130, settings, version)


def test_ring_modes_pick_their_sections(sky130, ihp):
    nominal = render.ring_deck(ihp, "inv", 7, "nominal")
    mismatch = render.ring_deck(ihp, "inv", 7, "mismatch", seed=3)
    global_ = render.ring_deck(ihp, "inv", 7, "global", seed=3)
    assert "cornerMOSlv.lib mos_tt\n" in nominal.text and "seed" not in nominal.text.split(".temp")[0]
    assert "mos_tt_mismatch\n" in mismatch.text and ".option seed=3\n" in mismatch.text
    assert "mos_tt_stat\n" in global_.text and ".option seed=3\n" in global_.text
    assert [nominal.name, mismatch.name, global_.name] == ["ihp-ring-inv-7-nom", "ihp-ring-inv-7-mm-3",
                                                          "ihp-ring-inv-7-gl-3"]

    # sky130 loads the model subset, whose file is listed with the netlist
    deck = render.ring_deck(sky130, "inv", 7, "mismatch", seed=11)
    include = re.search(r"^\.include (\S+/models/sky130/tt_mm/\w+/models\.spice)$", deck.text, re.M)
    assert include and str(deck.includes[0]) == include.group(1)
    assert deck.includes[-1] == sky130.netlist.resolve()


def test_ring_wiring_of_single_cell_stages(sky130):
    deck = render.ring_deck(sky130, "nor", 7, "nominal")
    lines = instance_lines(deck.text)
    assert len(lines) == 7

    # The enable takes the feedback on A and en on B (ports A B VGND VNB VPB VPWR Y)
    assert lines[0] == ["xs0", "n6", "en", "0", "0", "vdd", "vdd", "n0", "sky130_fd_sc_hd__nand2_1"]
    assert lines[3] == ["xs3", "n2", "0", "0", "0", "0", "vdd", "vdd", "n3", "sky130_fd_sc_hd__nor3_1"]
    assert deck.meta["nodes"] == [f"n{k}" for k in range(7)]
    assert re.search(r"^save v\(n0\) v\(n1\) v\(n2\) v\(n3\) v\(n4\) v\(n5\) v\(n6\) v\(en\)$", deck.text, re.M)

    nand = render.ring_deck(sky130, "nand", 7, "nominal")
    assert instance_lines(nand.text)[1] == ["xs1", "n0", "vdd", "0", "0", "vdd", "vdd", "n1",
                                            "sky130_fd_sc_hd__nand2_1"]


def test_ring_two_cell_stage(sky130, ihp):
    deck = render.ring_deck(sky130, "buf", 7, "nominal")
    nodes = deck.meta["nodes"]
    assert nodes == ["n0", "m1", "n1", "m2", "n2", "m3", "n3", "m4", "n4", "m5", "n5", "m6", "n6"]
    arcs = deck.meta["arcs"]
    assert len(arcs) == len(nodes) == 2 * 6 + 1
    for j, arc in enumerate(arcs):
        assert (arc["from"], arc["to"]) == (nodes[j - 1], nodes[j])
    assert [arc["cell"] for arc in arcs[:3]] == ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_8",
                                                 "sky130_fd_sc_hd__inv_2"]
    assert [arc["position"] for arc in arcs] == [0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6]
    lines = instance_lines(deck.text)
    assert lines[1][0] == "xs1a" and lines[1][1] == "n0" and lines[1][-2] == "m1"
    assert lines[2][0] == "xs1b" and lines[2][1] == "m1" and lines[2][-2] == "n1"
    saved = re.search(r"^save (.*)$", deck.text, re.M).group(1).split()
    assert saved == [f"v({node})" for node in nodes] + ["v(en)"]

    # IHP mux2_1 (ports X A0 A1 S VDD VSS) ties A1 and S low and feeds an inverter
    mux = render.ring_deck(ihp, "mux", 7, "nominal")
    lines = instance_lines(mux.text)
    assert lines[1] == ["xs1a", "m1", "n0", "0", "0", "vdd", "0", "sg13g2_mux2_1"]
    assert lines[2] == ["xs1b", "n1", "m1", "vdd", "0", "sg13g2_inv_2"]
    assert [arc["pin"] for arc in mux.meta["arcs"][:3]] == ["A", "A0", "A"]


def test_ring_timing(sky130):
    deck = render.ring_deck(sky130, "inv", 7, "nominal")
    meta = deck.meta
    assert meta["t_enable"] == pytest.approx(210e-12)
    assert "ven en 0 pwl(0 0 2e-10 0 2.2e-10 1.8)" in deck.text

    # tstop covers the first half period, one settling period, two laps and half a spare period
    guess = sky130.stage("inv").delay_guess_ps * 1e-12
    assert meta["tstop"] == pytest.approx(210e-12 + 4 * 2 * 7 * guess)

    # step comes from the recorded Monte Carlo step
    assert meta["step"] == pytest.approx(sky130.steps["mc_ps"] * 1e-12)
    step = f"{meta['step']:.10g}"
    control = deck.text.split(".control\n")[1].splitlines()
    assert control[1] == f"tran {step} {meta['tstop']:.10g} 0 {step}"
    assert control[2] == "write out.raw"

    given = render.ring_deck(sky130, "inv", 7, "nominal", step=0.5e-12, tstop=3e-9)
    assert "tran 5e-13 3e-09 0 5e-13" in given.text
    assert given.name == "sky130-ring-inv-7-nom-step0p5p"
    for key in ("length", "stage", "mode", "seed", "vdd"):
        assert key in meta
    assert (meta["length"], meta["stage"], meta["mode"], meta["seed"], meta["vdd"]) == (7, "inv", "nominal", None, 1.8)


def test_ring_refuses_bad_parameters(ihp):
    with pytest.raises(RenderError, match="odd"):
        render.ring_deck(ihp, "inv", 8, "nominal")
    with pytest.raises(RenderError, match="odd"):
        render.ring_deck(ihp, "inv", 1, "nominal")
    with pytest.raises(RenderError, match="takes no seed"):
        render.ring_deck(ihp, "inv", 7, "nominal", seed=1)
    with pytest.raises(RenderError, match="needs a positive integer seed"):
        render.ring_deck(ihp, "inv", 7, "mismatch")
    with pytest.raises(RenderError, match="unknown mode"):
        render.ring_deck(ihp, "inv", 7, "typical")
    with pytest.raises(RenderError, match="ends before the enable"):
        render.ring_deck(ihp, "inv", 7, "nominal", tstop=200e-12)
    with pytest.raises(RenderError, match="step must be positive"):
        render.ring_deck(ihp, "inv", 7, "nominal", step=0.0)
    with pytest.raises(Exception, match="no stage 'nokit'"):
        render.ring_deck(ihp, "nokit", 7, "nominal")
    assert render.ring_deck(ihp, "inv", 3, "nominal").meta["nodes"] == ["n0", "n1", "n2"]


def test_ring_refuses_untied_side_pins(ihp):
    stage = ihp.stage("nor")
    loose = type(stage)(stage.name, stage.cells, stage.input, {"B": 0}, stage.delay_guess_ps)
    with pytest.raises(RenderError, match="side inputs"):
        render.ring_deck(ihp, loose, 7, "nominal")
    odd = type(stage)(stage.name, stage.cells, stage.input, {"B": 0, "C": 2}, stage.delay_guess_ps)
    with pytest.raises(RenderError, match="tied to 0 or 1"):
        render.ring_deck(ihp, odd, 7, "nominal")


def test_arc_deck(sky130):
    slews, loads = sky130.grid("sky130_fd_sc_hd__nand2_1")
    pairs = render.edge_pairs("negative_unate")
    deck = render.arc_deck(sky130, "sky130_fd_sc_hd__nand2_1", "B", pairs, {"A": 1}, slews[2], loads[:3])
    meta = deck.meta
    assert render.arc_deck(sky130, "sky130_fd_sc_hd__nand2_1", "B", pairs, {"A": 1}, slews[2], loads[:3]) == deck
    assert meta["copies"] == 6
    assert meta["outputs"] == {"rise": ["yr0", "yr1", "yr2"], "fall": ["yf0", "yf1", "yf2"]}
    assert meta["sources"] == {"rise": "vin", "fall": "vinf"} and meta["inputs"] == {"rise": "in", "fall": "inf"}
    assert meta["loads"] == loads[:3] and meta["slew"] == slews[2]
    assert meta["edge_pairs"] == [["rise", "fall"], ["fall", "rise"]]

    # Two copies per load (ports A B VGND VNB VPB VPWR Y), each with its own capacitor
    lines = instance_lines(deck.text)
    assert lines[1] == ["xr1", "vdd", "in", "0", "0", "vdd", "vdd", "yr1", "sky130_fd_sc_hd__nand2_1"]
    assert lines[4] == ["xf1", "vdd", "inf", "0", "0", "vdd", "vdd", "yf1", "sky130_fd_sc_hd__nand2_1"]
    assert re.search(rf"^cr2 yr2 0 {loads[2]:.10g}$", deck.text, re.M)
    assert re.search(rf"^cf2 yf2 0 {loads[2]:.10g}$", deck.text, re.M)
    assert "save v(in) v(inf) v(yr0) v(yr1) v(yr2) v(yf0) v(yf1) v(yf2)" in deck.text

    # The ramps are straight with their 20-80 % time equal to the slew, both from the operating point
    for source, net, first, last in (("vin", "in", 0, 1.8), ("vinf", "inf", 1.8, 0)):
        ramp = re.search(rf"^{source} {net} 0 pwl\((.*)\)$", deck.text, re.M).group(1).split()
        times = [float(value) for value in ramp[0::2]]
        levels = [float(value) for value in ramp[1::2]]
        assert levels == [first, first, last]
        assert times[2] - times[1] == pytest.approx(slews[2] / 0.6)
        assert times[0] == 0 and times[1] == meta["t_start"]
    assert meta["tstop"] > meta["t_start"] + slews[2] / 0.6 + 1e-9

    # Heavier loads take a longer window
    heavy = render.arc_deck(sky130, "sky130_fd_sc_hd__nand2_1", "B", pairs, {"A": 1}, slews[2], loads[-1:])
    assert heavy.meta["tstop"] > meta["tstop"]
    assert heavy.name != deck.name


def test_arc_deck_refuses_bad_parameters(ihp):
    cell = "sg13g2_nor3_1"
    pairs = render.edge_pairs("negative_unate")
    side = {"B": 0, "C": 0}
    with pytest.raises(RenderError, match="side inputs"):
        render.arc_deck(ihp, cell, "A", pairs, {"B": 0}, 1e-10, [1e-15])
    with pytest.raises(RenderError, match="has no input"):
        render.arc_deck(ihp, cell, "D", pairs, side, 1e-10, [1e-15])
    with pytest.raises(RenderError, match="each input edge once"):
        render.arc_deck(ihp, cell, "A", [("rise", "fall"), ("rise", "rise")], side, 1e-10, [1e-15])
    with pytest.raises(RenderError, match="opposite output edges"):
        render.arc_deck(ihp, cell, "A", [("rise", "fall"), ("fall", "fall")], side, 1e-10, [1e-15])
    with pytest.raises(RenderError, match="slew must be positive"):
        render.arc_deck(ihp, cell, "A", pairs, side, 0.0, [1e-15])
    with pytest.raises(RenderError, match="loads"):
        render.arc_deck(ihp, cell, "A", pairs, side, 1e-10, [])
    with pytest.raises(RenderError, match="loads"):
        render.arc_deck(ihp, cell, "A", pairs, side, 1e-10, [1e-15, -1e-15])
    with pytest.raises(RenderError, match="unknown timing sense"):
        render.edge_pairs("non_unate")
    assert render.edge_pairs("positive_unate") == (("rise", "rise"), ("fall", "fall"))


# Integration method and ring length

def option_line(deck):
    return [line for line in deck.text.splitlines() if line.startswith(".option ") and "seed=" not in line]


def test_decks_take_the_kit_method(sky130, ihp):
    for kit in (sky130, ihp):
        print(f"{kit.name}: method {kit.method}")
        deck = render.ring_deck(kit, "inv", 7, "nominal")
        assert option_line(deck) == [f".option {kit.options}"]
        assert option_line(deck)[0].count("method=") == 1
        assert f"method={kit.method}" in option_line(deck)[0]
        assert deck.meta["method"] is None and not deck.name.endswith(kit.method)


@pytest.mark.parametrize("method", ["gear", "trap"])
def test_ring_and_arc_method_override(sky130, method):
    ring = render.ring_deck(sky130, "inv", 7, "mismatch", seed=2001, step=2e-12, method=method)
    assert ring.name == f"sky130-ring-inv-7-mm-2001-step2p-{method}"
    assert ring.meta["method"] == method
    lines = option_line(ring)
    assert len(lines) == 1 and lines[0].count("method=") == 1 and lines[0].endswith(f" method={method}")
    assert lines[0].replace(f" method={method}", "") == ".option " + sky130.options.replace(
        f" method={sky130.method}", "")

    cell = "sky130_fd_sc_hd__inv_2"
    slews, loads = sky130.grid(cell)
    pairs = render.edge_pairs("negative_unate")
    arc = render.arc_deck(sky130, cell, "A", pairs, {}, slews[0], loads, step=1e-12, method=method)
    plain = render.arc_deck(sky130, cell, "A", pairs, {}, slews[0], loads, step=1e-12)
    assert arc.name == f"{plain.name}-{method}"
    assert option_line(arc)[0].endswith(f" method={method}") and option_line(arc)[0].count("method=") == 1


def test_unknown_method_fails(sky130):
    for bad in ("trapezoidal", "Gear", "", "euler"):
        with pytest.raises(RenderError, match="unknown integration method"):
            render.ring_deck(sky130, "inv", 7, "nominal", method=bad)
        with pytest.raises(RenderError, match="unknown integration method"):
            render.arc_deck(sky130, "sky130_fd_sc_hd__inv_2", "A", render.edge_pairs("negative_unate"), {},
                            1e-10, [1e-15], method=bad)


def test_ring_length_of_every_stage(sky130, ihp):
    for kit in (sky130, ihp):
        for stage in kit.stages:
            for length in (7, 13, 19):
                deck = render.ring_deck(kit, stage.name, length, "nominal")
                period = 2 * len(deck.meta["arcs"]) * stage.delay_guess_ps * 1e-12
                runs = (deck.meta["tstop"] - deck.meta["t_enable"]) / period
                assert runs == pytest.approx(4.0, rel=1e-9), (kit.name, stage.name, length)


# Input ramp

def ramp_kit(lower_rise=20.0, upper_rise=80.0, lower_fall=20.0, upper_fall=80.0, derate=1.0):
    header = SimpleNamespace(slew_lower_threshold_pct_rise=lower_rise, slew_upper_threshold_pct_rise=upper_rise,
                             slew_lower_threshold_pct_fall=lower_fall, slew_upper_threshold_pct_fall=upper_fall,
                             slew_derate_from_library=derate)
    return SimpleNamespace(name="nokit", header=header)


def test_ramp_time_with_a_derate():
    assert render.ramp_time(ramp_kit(), 60e-12) == pytest.approx(100e-12)
    assert render.ramp_time(ramp_kit(30.0, 70.0, 30.0, 70.0, derate=0.5), 40e-12) == pytest.approx(50e-12)
    assert render.ramp_time(ramp_kit(10.0, 90.0, 10.0, 90.0, derate=0.8), 100e-12) == pytest.approx(100e-12)


@pytest.mark.parametrize("spans", [(20.0, 80.0, 10.0, 90.0), (10.0, 90.0, 20.0, 80.0), (30.0, 70.0, 20.0, 80.0)])
def test_ramp_time_unequal_spans_fail(spans):
    with pytest.raises(RenderError, match="nokit: slew thresholds"):
        render.ramp_time(ramp_kit(*spans, derate=0.5), 50e-12)


@pytest.mark.parametrize("derate", [0.0, -1.0, float("nan"), float("inf"), "0.6", None, True])
def test_ramp_time_bad_derate_fails(derate):
    with pytest.raises(RenderError, match="nokit: slew_derate_from_library"):
        render.ramp_time(ramp_kit(derate=derate), 50e-12)


def options_of(text):
    return re.search(r"^\.option (?!seed).*$", text, re.M).group(0)


def test_ring_takes_the_error_control_of_its_kind(sky130):
    from dataclasses import replace

    print("inv keeps the kit's reltol word; nor at 1e-4 replaces it; a kind without a choice fails")
    kit = replace(sky130, ring_reltol={"inv": 1e-3, "nor": 1e-4})
    inv = render.ring_deck(kit, "inv", 7, "nominal")
    assert options_of(inv.text) == ".option " + sky130.options
    assert inv.text == render.ring_deck(sky130, "inv", 7, "nominal").text
    nor = render.ring_deck(kit, "nor", 7, "nominal")
    assert "reltol=0.0001" in options_of(nor.text).split()
    assert options_of(nor.text).replace("reltol=0.0001", "reltol=1e-3") == options_of(inv.text)
    assert nor.meta["reltol"] == 1e-4 and nor.name == "sky130-ring-nor-7-nom"

    # An explicit reltol names the deck, so a trial never shares a name with another setting
    tried = render.ring_deck(kit, "nor", 7, "nominal", reltol=3e-4)
    assert tried.name == "sky130-ring-nor-7-nom-reltol0.0003" and "reltol=0.0003" in tried.text
    with pytest.raises(RenderError, match="no reltol is chosen for xor rings"):
        render.ring_deck(kit, "xor", 7, "nominal")
    for value in (0, 1, -1e-3, True, "1e-3"):
        with pytest.raises(RenderError, match="reltol must lie between 0 and 1"):
            render.ring_deck(kit, "nor", 7, "nominal", reltol=value)


def test_options_line_needs_one_reltol(sky130):
    from dataclasses import replace

    for line in ("noinit method=trap", "reltol=1e-3 reltol=1e-4 method=trap", "reltol=x method=trap"):
        with pytest.raises(RenderError):
            render.options(replace(sky130, options=line), reltol=1e-4)
