# Crossing, ring and arc measurement tests

import os
import re
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from opvar.kits import load_kit
from opvar.arc_measure import arc
from opvar.measure import MeasureError, crossings, laps, levels, ring, telescope
from opvar.raw import Raw, read_raw
from test_raw import raw_cases  # noqa: F401

ROOT = Path(__file__).parent.parent
VDD = 1.2
EXACT = 1e-18


def header(lower=20.0, upper=80.0, derate=1.0, delay=50.0, delay_out=None):
    out = delay if delay_out is None else delay_out
    return SimpleNamespace(
        input_threshold_pct_rise=delay, input_threshold_pct_fall=delay,
        output_threshold_pct_rise=out, output_threshold_pct_fall=out,
        slew_lower_threshold_pct_rise=lower, slew_lower_threshold_pct_fall=lower,
        slew_upper_threshold_pct_rise=upper, slew_upper_threshold_pct_fall=upper,
        slew_derate_from_library=derate)


def run_ngspice(folder: Path, deck: str):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


# Synthetic rings

def other(edge):
    return "fall" if edge == "rise" else "rise"


def make_ring(inverting, periods, seed=5, t_enable=200e-12, override=None, shift=None):
    """Piecewise-linear ring waveforms with a random delay and ramp on every arc and edge.

    inverting[j] gives the sense of arc j (nodes[j-1] to nodes[j]). Every lap
    repeats the same delays and ramps, except that override (step, delay)
    replaces and shift (step, delta) adds to the delay of one visit. Times are
    whole multiples of 0.01 ps, so pwl corners stay apart in ngspice too.
    """
    count = len(inverting)
    assert sum(inverting) % 2 == 1
    nodes = ["n0"] + [f"n{j}" for j in range(1, count)]
    rng = np.random.default_rng(seed)
    grid = 1e-14

    # Draw one delay and ramp per arc and output edge
    drawn = {}
    for j in range(count):
        for edge in ("rise", "fall"):
            delay = round(rng.uniform(20e-12, 60e-12) / grid) * grid
            ramp = round(rng.uniform(20e-12, 50e-12) / (2 * grid)) * 2 * grid
            drawn[(j, edge)] = (delay, ramp)

    # Propagate the edge around the ring
    events = {j: [] for j in range(count)}
    time, edge = t_enable + 30e-12, "rise"
    events[0].append((time, edge, 30e-12))
    visits = []
    for step in range(2 * count * periods):
        j = (step + 1) % count
        out = other(edge) if inverting[j] else edge
        delay, ramp = drawn[(j, out)]
        if override and override[0] == step:
            delay = override[1]
        if shift and shift[0] == step:
            delay = round((delay + shift[1]) / grid) * grid
        visits.append({"arc": j, "edge": out, "delay": delay, "ramp_in": events[(j - 1) % count][-1][2],
                       "ramp_out": ramp})
        time += delay
        events[j].append((time, out, ramp))
        edge = out
    stop = time + 100e-12

    # Turn events into pwl corners
    corners = {}
    for j in range(count):
        level = 0.0 if events[j][0][1] == "rise" else VDD
        points = [(0.0, level)]
        for middle, edge, ramp in events[j]:
            new = VDD if edge == "rise" else 0.0
            points += [(middle - ramp / 2, level), (middle + ramp / 2, new)]
            level = new
        points.append((stop, level))
        corners[nodes[j]] = points

    arcs = [{"cell": "ideal_inv" if inverting[j] else "ideal_buf", "pin": "A", "from": nodes[j - 1],
             "to": nodes[j], "position": j} for j in range(count)]
    meta = {"name": f"synthetic-ring-{count}", "nodes": nodes, "arcs": arcs, "t_enable": t_enable}
    return SimpleNamespace(meta=meta, visits=visits, corners=corners, count=count, events=events)


def ring_raw(case) -> Raw:
    # Sample every node on the union of all corners
    grid = np.unique(np.concatenate([[t for t, _ in points] for points in case.corners.values()]))
    vectors = {"time": grid}
    for node, points in case.corners.items():
        times, values = zip(*points)
        vectors[f"v({node})"] = np.interp(grid, times, values)
    return Raw(time=grid, vectors=vectors, title="synthetic", plotname="Transient Analysis")


def expected(case, skip, periods, lower=20.0, upper=80.0, derate=1.0):
    def slew(ramp):
        return ramp * (upper - lower) / 100.0 / derate

    arcs = [{key: [] for key in ("rise", "fall", "slew_in_rise", "slew_in_fall", "slew_out_rise",
                                 "slew_out_fall")} for _ in range(case.count)]
    lengths = []
    laps = 2 * case.count
    for k in range(periods):
        chunk = case.visits[(skip + k) * laps:(skip + k + 1) * laps]
        lengths.append(sum(visit["delay"] for visit in chunk))
        for visit in chunk:
            record = arcs[visit["arc"]]
            record[visit["edge"]].append(visit["delay"])
            record[f"slew_in_{visit['edge']}"].append(slew(visit["ramp_in"]))
            record[f"slew_out_{visit['edge']}"].append(slew(visit["ramp_out"]))
    return lengths, arcs


def check_ring(result, case, skip=1, periods=2, tolerance=EXACT, **levels):
    lengths, arcs = expected(case, skip, periods, **levels)
    assert result["periods"] == pytest.approx(lengths, abs=tolerance)
    assert result["period"] == pytest.approx(np.mean(lengths), abs=tolerance)
    for got, want in zip(result["arcs"], arcs):
        for key, values in want.items():
            assert len(values) == periods
            assert got[key] == pytest.approx(values, abs=tolerance), (got["to"], key)


# Crossings

def test_crossing_interpolates():
    t = np.array([0.0, 10.0, 20.0, 30.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([2.5])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([27.5])
    assert len(crossings(t, v, 1.5, "rise")) == 0


def test_crossing_on_a_sample():
    t = np.arange(5.0)
    assert list(crossings(t, np.array([0.0, 0.3, 0.6, 0.9, 1.2]), 0.6, "rise")) == [2.0]
    assert list(crossings(t, np.array([1.2, 0.9, 0.6, 0.3, 0.0]), 0.6, "fall")) == [2.0]

    # A touch from below counts as a rise and a fall at the same time
    touch = np.array([0.0, 0.3, 0.6, 0.3, 0.0])
    assert list(crossings(t, touch, 0.6, "rise")) == [2.0]
    assert list(crossings(t, touch, 0.6, "fall")) == [2.0]
    assert len(crossings(t, 1.2 - touch, 0.6, "rise")) == 0


def test_crossing_bad_input_fails():
    with pytest.raises(MeasureError, match="edge"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(MeasureError, match="shape"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")


def test_crossings_in_ngspice_fixture(raw_cases):
    raw = read_raw(raw_cases / "edges.raw")
    t = raw.time
    assert crossings(t, raw["a"], 0.6, "rise") == pytest.approx([150e-12], abs=EXACT)
    assert crossings(t, raw["a"], 0.24, "rise") == pytest.approx([120e-12], abs=EXACT)
    assert crossings(t, raw["a"], 0.96, "rise") == pytest.approx([180e-12], abs=EXACT)
    assert crossings(t, raw["a"], 0.6, "fall") == pytest.approx([425e-12], abs=EXACT)

    # Node b reaches 0.6 V exactly on a pwl corner, both ways
    assert crossings(t, raw["b"], 0.6, "rise") == pytest.approx([200e-12], abs=EXACT)
    assert crossings(t, raw["b"], 0.6, "fall") == pytest.approx([600e-12], abs=EXACT)


# Ring measurement

def test_ring_inverters():
    case = make_ring([True] * 5, periods=6)
    result = ring(ring_raw(case), case.meta, VDD, header())
    check_ring(result, case)
    assert {entry["sense"] for entry in result["arcs"]} == {"negative_unate"}
    assert [entry["cell"] for entry in result["arcs"]] == ["ideal_inv"] * 5


def test_ring_two_cell_stages():
    # Stages of a buffer and an inverter, with a non-inverting enable
    inverting = [False, False, True, False, True, False, True]
    case = make_ring(inverting, periods=6, seed=8)
    result = ring(ring_raw(case), case.meta, VDD, header())
    check_ring(result, case)
    senses = [entry["sense"] for entry in result["arcs"]]
    assert senses == ["negative_unate" if flag else "positive_unate" for flag in inverting]


def test_ring_delays_differ_by_edge():
    # Rise and fall differ on every arc, so a swap would not pass check_ring
    case = make_ring([True] * 5, periods=6)
    result = ring(ring_raw(case), case.meta, VDD, header())
    for entry in result["arcs"]:
        assert all(abs(r - f) > 1e-15 for r, f in zip(entry["rise"], entry["fall"]))


def test_ring_slew_derate():
    case = make_ring([True] * 5, periods=6)
    raw = ring_raw(case)
    result = ring(raw, case.meta, VDD, header(lower=30.0, upper=70.0, derate=0.5))
    check_ring(result, case, lower=30.0, upper=70.0, derate=0.5)
    plain = ring(raw, case.meta, VDD, header())
    for scaled, base in zip(result["arcs"], plain["arcs"]):
        assert np.allclose(np.array(scaled["slew_out_rise"]) * 0.6, np.array(base["slew_out_rise"]) * 0.8,
                           rtol=1e-9, atol=0)


def test_ring_other_skip_and_count():
    case = make_ring([True] * 7, periods=5, seed=11)
    result = ring(ring_raw(case), case.meta, VDD, header(), skip=2, periods=3)
    check_ring(result, case, skip=2, periods=3)


def test_ring_too_few_periods():
    print("ring with 3 whole periods, then 2")
    case = make_ring([True] * 5, periods=3)
    ring(ring_raw(case), case.meta, VDD, header())
    case = make_ring([True] * 5, periods=2)
    with pytest.raises(MeasureError, match=r"synthetic-ring-5: 2 whole periods .* 3 needed"):
        ring(ring_raw(case), case.meta, VDD, header())

    # A ring that never starts
    raw = ring_raw(case)
    for name in raw.vectors:
        if name != "time":
            raw.vectors[name] = np.full_like(raw.time, VDD)
    with pytest.raises(MeasureError, match="0 whole periods"):
        ring(raw, case.meta, VDD, header())


def test_ring_ignores_edges_before_enable():
    # With the enable moved past the first rise of n0, one period is lost
    case = make_ring([True] * 5, periods=3)
    case.meta["t_enable"] = case.visits[0]["delay"] + 230e-12
    with pytest.raises(MeasureError, match="2 whole periods"):
        ring(ring_raw(case), case.meta, VDD, header())


def test_ring_stopped_node():
    case = make_ring([True] * 5, periods=6)
    raw = ring_raw(case)
    rises = [t for t, edge, _ in case.events[0] if edge == "rise"]
    raw.vectors["v(n3)"] = np.where(raw.time > (rises[1] + rises[3]) / 2, VDD, raw.vectors["v(n3)"])
    with pytest.raises(MeasureError, match="n3"):
        ring(raw, case.meta, VDD, header())


def test_ring_output_before_input_fails():
    # An arc whose output switches before its input loses the edge
    case = make_ring([True] * 5, periods=6, override=(2 * 5 * 2 + 2, -5e-12))
    with pytest.raises(MeasureError, match="switched .* twice in period 2, so an edge was lost"):
        ring(ring_raw(case), case.meta, VDD, header())


def add_pulse(raw, node, middle):
    # Add a 2 ps pulse through mid-rail at a quiet time
    t = raw.time
    corners = [middle - 1e-12, middle, middle + 1e-12]
    grid = np.union1d(t, corners)
    vectors = {name: np.interp(grid, t, values) for name, values in raw.vectors.items()}
    level = np.interp(middle, t, raw[node])
    bump = np.interp(grid, corners, [0.0, 1.0, 0.0], left=0.0, right=0.0)
    vectors[f"v({node})"] += (VDD - 2 * level) * bump
    vectors["time"] = grid
    return Raw(time=grid, vectors=vectors)


def test_ring_glitch_fails():
    case = make_ring([True] * 5, periods=6)
    raw = ring_raw(case)
    rises = [t for t, edge, _ in case.events[0] if edge == "rise"]
    start, stop = rises[2], rises[3]
    for j, node in enumerate(case.meta["nodes"]):
        print(f"pulse on {node}")
        inside = [t for t, _, _ in case.events[j] if start < t <= stop]
        middle = (inside[0] + inside[1]) / 2 if j else (start + inside[0]) / 2
        # A pulse on n0 splits the period, so n1 is short of crossings
        message = f"{node} crosses 4 times" if j else "n1 crosses 1 times"
        with pytest.raises(MeasureError, match=f"{message} in period 2"):
            ring(add_pulse(raw, node, middle), case.meta, VDD, header())


def test_ring_missing_inputs_fail():
    case = make_ring([True] * 5, periods=6)
    raw = ring_raw(case)
    del raw.vectors["v(n2)"]
    with pytest.raises(MeasureError, match=r"synthetic-ring-5: .*'n2'"):
        ring(raw, case.meta, VDD, header())

    raw = ring_raw(case)
    meta = dict(case.meta)
    del meta["t_enable"]
    with pytest.raises(MeasureError, match="t_enable"):
        ring(raw, meta, VDD, header())

    with pytest.raises(MeasureError, match="t_enable is 'soon'"):
        ring(raw, dict(case.meta, t_enable="soon"), VDD, header())

    meta = dict(case.meta, arcs=case.meta["arcs"][1:] + case.meta["arcs"][:1])
    with pytest.raises(MeasureError, match="arc 0"):
        ring(raw, meta, VDD, header())

    with pytest.raises(MeasureError, match="equal input and output"):
        ring(raw, case.meta, VDD, header(delay_out=40.0))

    bad = header()
    del bad.slew_derate_from_library
    with pytest.raises(MeasureError, match="header"):
        ring(raw, case.meta, VDD, bad)


def test_telescope_limit():
    arcs = [{"rise": [30e-12], "fall": [40e-12]}, {"rise": [25e-12], "fall": [35e-12]}]
    telescope("deck", [130e-12], arcs)
    for offset in (0.09e-12, -0.09e-12):
        telescope("deck", [130e-12 + offset], arcs)
    for offset in (0.11e-12, -0.11e-12):
        with pytest.raises(MeasureError, match="deck: period 1"):
            telescope("deck", [130e-12 + offset], arcs)

    # Break one arc delay of the second period instead
    arcs = [{"rise": [30e-12, 31e-12], "fall": [40e-12, 41e-12]}]
    telescope("deck", [70e-12, 72.09e-12], arcs)
    with pytest.raises(MeasureError, match="period 2"):
        telescope("deck", [70e-12, 72.11e-12], arcs)


def test_ring_through_ngspice(tmp_path):
    # Play a synthetic ring back through pwl sources
    print("running a pwl ring in ngspice")
    case = make_ring([False, False, True, False, True, False, True], periods=6, seed=13)
    lines = ["* pwl ring playback"]
    for node, points in case.corners.items():
        pairs = " ".join(f"{t!r} {v!r}" for t, v in points)
        lines.append(f"v{node} {node} 0 pwl({pairs})")
    stop = max(points[-1][0] for points in case.corners.values())
    saved = " ".join(f"v({node})" for node in case.meta["nodes"])
    lines += [".control", "set num_threads=1", f"tran 5p {stop!r}", f"write ring.raw {saved}",
              ".endc", ".end"]
    (tmp_path / "ring.sp").write_text("\n".join(lines) + "\n")
    run_ngspice(tmp_path, "ring.sp")
    result = ring(read_raw(tmp_path / "ring.raw"), case.meta, VDD, header())
    check_ring(result, case, tolerance=1e-17)


# Arc measurement

ARC_META = {"name": "ideal-arc", "loads": [1e-15, 2e-15], "slew": 30e-12, "inputs": {"rise": "a", "fall": "b"},
            "outputs": {"rise": ["y0", "y1"], "fall": ["z0", "z1"]}, "t_start": 100e-12}


def test_arc_ideal_deck(raw_cases):
    result = arc(read_raw(raw_cases / "arc.raw"), ARC_META, VDD, header())
    assert result["loads"] == [1e-15, 2e-15]
    assert result["sense"] == "negative_unate"
    assert result["fall"]["delay"] == pytest.approx([40e-12, -5e-12], abs=EXACT)
    assert result["fall"]["slew"] == pytest.approx([24e-12, 12e-12], abs=EXACT)
    assert result["rise"]["delay"] == pytest.approx([55e-12, 90e-12], abs=EXACT)
    assert result["rise"]["slew"] == pytest.approx([36e-12, 60e-12], abs=EXACT)


def test_arc_slew_derate(raw_cases):
    result = arc(read_raw(raw_cases / "arc.raw"), ARC_META, VDD, header(lower=30.0, upper=70.0, derate=0.5))
    assert result["fall"]["slew"] == pytest.approx([32e-12, 16e-12], abs=EXACT)
    assert result["rise"]["slew"] == pytest.approx([48e-12, 80e-12], abs=EXACT)


def synthetic_arc(output_points):
    # Input ramps of 50 ps, a rising and b falling
    grid = np.arange(0.0, 500e-12 + 0.5e-12, 0.5e-12)
    vectors = {"time": grid, "v(a)": np.interp(grid, [0.0, 100e-12, 150e-12, 500e-12], [0.0, 0.0, VDD, VDD]),
               "v(b)": np.interp(grid, [0.0, 100e-12, 150e-12, 500e-12], [VDD, VDD, 0.0, 0.0])}
    for name, points in output_points.items():
        times, values = zip(*points)
        vectors[f"v({name})"] = np.interp(grid, times, values)
    return Raw(time=grid, vectors=vectors)


def test_arc_positive_unate():
    raw = synthetic_arc({"y0": [(0.0, 0.0), (140e-12, 0.0), (170e-12, VDD), (500e-12, VDD)],
                         "z0": [(0.0, VDD), (160e-12, VDD), (200e-12, 0.0), (500e-12, 0.0)]})
    meta = dict(ARC_META, outputs={"rise": ["y0"], "fall": ["z0"]}, loads=[1e-15])
    result = arc(raw, meta, VDD, header())
    assert result["sense"] == "positive_unate"
    assert result["rise"]["delay"] == pytest.approx([30e-12], abs=1e-17)
    assert result["fall"]["delay"] == pytest.approx([55e-12], abs=1e-17)
    assert result["rise"]["slew"] == pytest.approx([18e-12], abs=1e-17)
    assert result["fall"]["slew"] == pytest.approx([24e-12], abs=1e-17)


def test_arc_failures(raw_cases):
    raw = read_raw(raw_cases / "arc.raw")

    # Missing deck facts
    for key in ("loads", "outputs", "t_start"):
        meta = dict(ARC_META)
        del meta[key]
        with pytest.raises(MeasureError, match=f"ideal-arc: .*{key}"):
            arc(raw, meta, VDD, header())
    with pytest.raises(MeasureError, match="'y7'"):
        arc(raw, dict(ARC_META, outputs={"rise": ["y0", "y7"], "fall": ["z0", "z1"]}), VDD, header())

    # Copies that switch in opposite senses
    with pytest.raises(MeasureError, match="disagree"):
        arc(raw, dict(ARC_META, outputs={"rise": ["y0", "a"], "fall": ["z0", "b"]}), VDD, header())

    # Both copies of one load switching the same way
    with pytest.raises(MeasureError, match="switch fall for both"):
        arc(raw, dict(ARC_META, outputs={"rise": ["y0", "y1"], "fall": ["y1", "z1"]}), VDD, header())

    # An output that never switches
    flat = synthetic_arc({"y0": [(0.0, VDD), (500e-12, VDD)], "z0": [(0.0, 0.0), (500e-12, 0.0)]})
    with pytest.raises(MeasureError, match="y0 crosses 0 times"):
        arc(flat, dict(ARC_META, outputs={"rise": ["y0"], "fall": ["z0"]}, loads=[1e-15]), VDD, header())


# IHP ring period against ngspice's own measurement

def ihp_ring_deck(pdk: Path, options: str) -> str:
    stages = ["x0 n0 n6 en vdd 0 sg13g2_nand2_1"]
    stages += [f"x{k} n{k} n{k - 1} vdd 0 sg13g2_inv_2" for k in range(1, 7)]
    trig = "trig v(n0) val=0.6 td=105p rise={} targ v(n0) val=0.6 td=105p rise={}"
    measures = [f"meas tran period{k} " + trig.format(k + 2, k + 3) for k in range(1, 5)]
    return "\n".join([
        "* IHP 7-stage inv_2 ring with a nand2_1 enable",
        f".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".option {options}",
        ".temp 25",
        "vdd vdd 0 1.2",
        "ven en 0 pwl(0 0 100p 0 110p 1.2)",
        *stages,
        ".control",
        "tran 1p 3n",
        "write out.raw",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def test_ihp_ring_period_hand_check(tmp_path):
    pdk = Path(os.environ["PDK_ROOT"])
    config = tomllib.loads((ROOT / "config" / "ihp.toml").read_text())
    options = load_kit("ihp").options
    osdi = [path.replace("$PDK_ROOT", str(pdk)) for path in config["spice"]["osdi"]]
    assert len(osdi) == 4 and all(Path(path).is_file() for path in osdi)

    # Prepare the run folder
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in osdi]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    (tmp_path / "ring.sp").write_text(ihp_ring_deck(pdk, options))

    print("running the IHP 7-stage inv_2 ring")
    log = run_ngspice(tmp_path, "ring.sp")
    spice = {int(k): float(v) for k, v in re.findall(r"^period(\d)\s*=\s*(\S+)", log, re.M)}
    assert sorted(spice) == [1, 2, 3, 4], log[-2000:]

    # Measure the same four periods here
    nodes = [f"n{k}" for k in range(7)]
    arcs = [{"cell": "sg13g2_nand2_1" if k == 0 else "sg13g2_inv_2", "pin": "A", "from": nodes[k - 1],
             "to": nodes[k], "position": k} for k in range(7)]
    meta = {"name": "ihp-ring-inv-7-hand", "nodes": nodes, "arcs": arcs, "t_enable": 105e-12}
    result = ring(read_raw(tmp_path / "out.raw"), meta, VDD, header(), skip=2, periods=4)
    for k, period in enumerate(result["periods"], start=1):
        print(f"period {k}: opvar {period * 1e12:.4f} ps, ngspice meas {spice[k] * 1e12:.4f} ps, "
              f"difference {(period - spice[k]) * 1e15:.3f} fs")
        assert abs(period - spice[k]) < 0.1e-12
    assert 100e-12 < result["period"] < 1e-9


# Lap agreement and telescoping sums

def lap_step(count, lap, offset=3):
    # Visit `offset` of measured lap `lap` (1 or 2), after one settling period
    return 2 * count * lap + offset


@pytest.mark.parametrize("lap", [1, 2])
def test_laps_just_inside_and_past_the_limit(lap):
    print(f"one arc 0.04 ps, then 0.06 ps slower in lap {lap}")
    step = lap_step(5, lap)
    arc_index = (step + 1) % 5
    case = make_ring([True] * 5, periods=4, shift=(step, 0.04e-12))
    result = ring(ring_raw(case), case.meta, VDD, header())
    check_ring(result, case)
    assert result["lap_spread"] == pytest.approx(0.04e-12, abs=1e-18)

    case = make_ring([True] * 5, periods=4, shift=(step, 0.06e-12))
    message = rf"delay of arc n{arc_index - 1} to n{arc_index} differs by 0.0600 ps between laps"
    with pytest.raises(MeasureError, match=message):
        ring(ring_raw(case), case.meta, VDD, header())


@pytest.mark.parametrize("delta", [0.04e-12, -0.04e-12, 0.06e-12, -0.06e-12])
def test_laps_compare_in_both_orders(delta):
    arcs = [{"from": "n4", "to": "n0", "rise": [40e-12, 40e-12], "fall": [50e-12, 50e-12]},
            {"from": "n0", "to": "n1", "rise": [30e-12, 30e-12 + delta], "fall": [35e-12, 35e-12]}]
    swapped = [dict(arcs[0]), dict(arcs[1], rise=arcs[1]["rise"][::-1])]
    for case in (arcs, swapped):
        if abs(delta) < 0.05e-12:
            assert laps("deck", case) == pytest.approx(abs(delta), abs=1e-18)
        else:
            with pytest.raises(MeasureError, match="n0 to n1 differs by 0.0600 ps"):
                laps("deck", case)


def test_laps_report_the_widest_spread_in_both_orders():
    narrow = {"from": "a", "to": "b", "rise": [30e-12, 30.02e-12], "fall": [31e-12, 31e-12]}
    wide = {"from": "b", "to": "c", "rise": [40e-12, 40e-12], "fall": [41.04e-12, 41e-12]}
    assert laps("deck", [narrow, wide]) == pytest.approx(0.04e-12, abs=1e-18)
    assert laps("deck", [wide, narrow]) == pytest.approx(0.04e-12, abs=1e-18)


@pytest.mark.parametrize("fault", ["one lap", "no fall", "nan", "text"])
def test_laps_missing_or_garbled_fail(fault):
    arc_entry = {"from": "a", "to": "b", "rise": [30e-12, 30e-12], "fall": [31e-12, 31e-12]}
    if fault == "one lap":
        arc_entry["rise"] = [30e-12]
    elif fault == "no fall":
        del arc_entry["fall"]
    elif fault == "nan":
        arc_entry["fall"] = [31e-12, float("nan")]
    else:
        arc_entry["rise"] = ["30p", "30p"]
    with pytest.raises(MeasureError, match="deck: arc a to b"):
        laps("deck", [arc_entry])


def test_ring_needs_two_measured_laps():
    case = make_ring([True] * 5, periods=4)
    raw = ring_raw(case)
    for skip, periods in ((1, 1), (-1, 2), (1, 2.0), (True, 2)):
        with pytest.raises(MeasureError, match="must be an integer"):
            ring(raw, case.meta, VDD, header(), skip=skip, periods=periods)


def test_telescope_checks_each_lap():
    arcs = [{"rise": [30e-12, 31e-12], "fall": [40e-12, 41e-12]},
            {"rise": [25e-12, 26e-12], "fall": [35e-12, 36e-12]}]
    assert telescope("deck", [130e-12, 134e-12], arcs) == 0.0
    for lap, offset in ((0, 0.1001e-12), (1, 0.1001e-12), (0, -0.1001e-12), (1, -0.1001e-12)):
        periods = [130e-12, 134e-12]
        periods[lap] += offset
        with pytest.raises(MeasureError, match=f"deck: period {lap + 1} is"):
            telescope("deck", periods, arcs)
        periods[lap] -= offset - 0.0999e-12 * np.sign(offset)
        assert telescope("deck", periods, arcs) == pytest.approx(0.0999e-12, abs=1e-18)
    with pytest.raises(MeasureError, match="no laps"):
        telescope("deck", [], arcs)


def test_ring_telescopes_both_laps(monkeypatch):
    from opvar import measure

    seen = []
    original = measure.telescope

    def spy(deck, periods, arcs, *args, **kwargs):
        seen.append((list(periods), [len(arc["rise"]) for arc in arcs]))
        return original(deck, periods, arcs, *args, **kwargs)

    monkeypatch.setattr(measure, "telescope", spy)
    case = make_ring([True] * 5, periods=4)
    result = ring(ring_raw(case), case.meta, VDD, header())
    assert seen == [(result["periods"], [2] * 5)]
    assert result["telescope_error"] < 1e-18


# Thresholds

@pytest.mark.parametrize("derate", [0.0, -0.5, "fast", None, float("nan")])
def test_levels_bad_derate_fails(derate):
    bad = header(derate=derate)
    with pytest.raises(MeasureError, match="deck"):
        levels(bad, VDD, "deck")


def test_levels_equal_slew_thresholds_fail():
    with pytest.raises(MeasureError, match="not below"):
        levels(header(lower=50.0, upper=50.0), VDD, "deck")
    with pytest.raises(MeasureError, match="not below"):
        levels(header(lower=80.0, upper=20.0), VDD, "deck")
    found = levels(header(lower=30.0, upper=70.0, derate=0.5), VDD, "deck")
    assert (found.lower_rise, found.upper_fall, found.derate) == pytest.approx((0.36, 0.84, 0.5))
