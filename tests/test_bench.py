# Benchmark tests

from pathlib import Path

import pytest

from opvar import bench
from opvar.bench import BenchError, parse_rusage, with_rusage

CASE = Path(__file__).parent / "cases" / "rusage_ihp_ring_inv_7.txt"


def sample() -> str:
    return CASE.read_text()


def replace_line(text: str, label: str, new: str | None) -> str:
    lines = []
    for line in text.splitlines():
        if line.strip().startswith(label):
            if new is not None:
                lines.append(new)
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_sample_log_parses():
    usage = parse_rusage(sample())
    print(f"analysis {usage.analysis} s, transient {usage.transient} s, {usage.timepoints} timepoints")
    assert 0 < usage.transient <= usage.analysis
    assert usage.timepoints > 100


def test_missing_transient_line_fails():
    with pytest.raises(BenchError, match="Transient analysis time"):
        parse_rusage(replace_line(sample(), "Transient analysis time", None))


def test_garbled_value_fails():
    text = replace_line(sample(), "Transient analysis time", "Transient analysis time = 0.12x")
    with pytest.raises(BenchError, match="not a number"):
        parse_rusage(text)
    text = replace_line(sample(), "Transient timepoints", "Transient timepoints = 1.5")
    with pytest.raises(BenchError, match="not a number"):
        parse_rusage(text)
    text = replace_line(sample(), "Total analysis time (seconds)", "Total analysis time (seconds) = nan")
    with pytest.raises(BenchError):
        parse_rusage(text)


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 'Transient analysis time' lines"):
        parse_rusage(sample() + "Transient analysis time = 0.1\n")


def test_transient_longer_than_analysis_fails():
    usage = parse_rusage(sample())
    text = replace_line(sample(), "Transient analysis time", f"Transient analysis time = {usage.analysis * 2}")
    with pytest.raises(BenchError, match="exceeds"):
        parse_rusage(text)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        parse_rusage("")


def test_rusage_goes_after_the_transient():
    deck = "* title\n.control\nsave v(n0)\ntran 1e-12 1e-09 0 1e-12\nwrite out.raw\n.endc\n.end\n"
    lines = with_rusage(deck).splitlines()
    assert lines.index("rusage all") == lines.index(".endc") - 1
    with pytest.raises(BenchError):
        with_rusage("* title\n.control\nwrite out.raw\n.endc\n.end\n")
    with pytest.raises(BenchError):
        with_rusage("* title\ntran 1e-12 1e-09\n.end\n")


# NLDM budget and arc timing


def ring_rows(kit="ihp", stage="inv"):
    rows = [{"kit": kit, "stage": stage, "mode": "mismatch", "N": str(n), "cpu_s": "1.0"} for n in (7, 13, 19)]
    return rows + [{"kit": kit, "stage": stage, "mode": "global", "N": "13", "cpu_s": "2.0"}]


def test_budget_counts_the_probe_once_per_sweep():
    arc = {"kit": "ihp", "cell": "sg13g2_nand2_1", "sweeps": "2", "cpu_s_probe": "3.0", "cpu_s_grid_pass": "7.0"}
    rows = bench.budget(ring_rows(), [arc])
    nldm = [row for row in rows if row["part"] == "nldm sg13g2_nand2_1"]
    assert len(nldm) == 1
    assert nldm[0]["nldm"] == pytest.approx(2 * (3.0 + 7.0 * 13 / 7))


def test_old_or_garbled_nldm_table_fails(tmp_path):
    path = tmp_path / "bench_nldm.csv"
    old = ("kit", "cell", "pin", "sweeps", "slews", "step_ps", "cpu_s_grid_pass", "transient_s_grid_pass",
           "outside_pct")
    bench.write_csv(path, old, [("ihp", "sg13g2_inv_2", "A", 1, 7, 1, 1.0, 1.0, 1.0)])
    with pytest.raises(BenchError, match="expected columns"):
        bench.read_csv(path, bench.NLDM_COLUMNS)
    path.write_text("kit,cell\nihp,sg13g2_inv_2\n")
    with pytest.raises(BenchError, match="generator comment"):
        bench.read_csv(path, bench.NLDM_COLUMNS)
    bench.write_csv(path, bench.NLDM_COLUMNS, [("ihp", "sg13g2_inv_2", "A", 1, 7, 1, 100.0, 1.0, 1.0, 1.0, 1.0)],
                    "python -m opvar.bench --kits ihp --nldm-only")
    assert bench.read_csv(path, bench.NLDM_COLUMNS)[0]["edge_ps"] == "100.0"


def test_unsettled_arc_deck_fails_the_bench(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from opvar import arc_measure

    usage = bench.Rusage(1.0, 0.9, 1000)
    raw_path = tmp_path / "out.raw"
    raw_path.write_text("")
    monkeypatch.setattr(bench, "simulate", lambda deck, kit, folder: (bench.Timing(deck.name, 1.0, usage), raw_path))
    monkeypatch.setattr("opvar.raw.read_raw", lambda path: None)
    monkeypatch.setattr(arc_measure, "arc", lambda raw, meta, vdd, header: {
        "settled": False, "unsettled": ["y0 is at 0.6 V at the end"]})
    deck = SimpleNamespace(name="ihp-arc-inv_2", meta={})
    kit = SimpleNamespace(name="ihp", vdd=1.2, header=None)
    with pytest.raises(BenchError, match="ihp-arc-inv_2 has not settled: y0 is at 0.6 V"):
        bench.timed_arc(kit, deck)
    assert not raw_path.exists()


# NLDM split from the cell records

def _record(folder, cell, seconds):
    from opvar import records

    decks = [{"role": role, "name": f"{cell}-{k}", "key": f"{k:064x}", "seconds": value, "measurement": {}}
             for k, (role, value) in enumerate(seconds)]
    midpoints = [{"arc": "A", "table": "cell_rise", "passes": 1, "miss": 1e-13, "value": 1e-10, "slew": 1e-11,
                  "load": 1e-15}]
    return records.write(records.Record(Path(folder) / f"{cell}.json", "make cells (test)", "sky130", cell, True,
                                        midpoints, {"A": {"rise": 1e-15, "fall": 1e-15}}, decks))


def test_split_sums_each_share_of_every_cell(tmp_path):
    first = _record(tmp_path, "sky130_fd_sc_hd__inv_2", [("grid", 2.0), ("grid", 3.0), ("midpoints", 1.5)])
    second = _record(tmp_path, "sky130_fd_sc_hd__nor3_1", [("refinement 1", 7.0), ("pin capacitance", 0.5)])
    rows = bench.split_rows([first, second])
    columns = dict(zip(bench.SPLIT_COLUMNS, rows[0]))
    assert columns["grid_s"] == "5.0" and columns["midpoints_s"] == "1.5" and columns["total_s"] == "6.5"
    assert dict(zip(bench.SPLIT_COLUMNS, rows[1]))["refinement_1_s"] == "7.0"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_split_names_the_largest_share_in_either_order(tmp_path, capsys, order):
    files = [_record(tmp_path, "sky130_fd_sc_hd__inv_2", [("grid", 4.0), ("midpoints", 1.0)]),
             _record(tmp_path, "sky130_fd_sc_hd__nor3_1", [("midpoints", 3.5), ("refinement 2", 2.0)])]
    bench.print_split(bench.split_rows([files[k] for k in order]))
    last = capsys.readouterr().out.splitlines()[-1]
    print(last)
    assert "largest share midpoints" in last and "(0.00 h, 43 %)" in last


@pytest.mark.parametrize("seconds, words", [
    ([("grid", None)], "no recorded time"),
    ([("grid", 0.0)], "no CPU time"),
])
def test_split_without_time_fails(tmp_path, seconds, words):
    path = _record(tmp_path, "sky130_fd_sc_hd__inv_2", seconds)
    with pytest.raises(BenchError, match=words):
        bench.print_split(bench.split_rows([path]))


def test_split_of_a_garbled_or_repeated_record_fails(tmp_path):
    path = _record(tmp_path, "sky130_fd_sc_hd__inv_2", [("grid", 1.0)])
    with pytest.raises(BenchError, match="a second record"):
        bench.split_rows([path, path])
    path.write_text(path.read_text().replace('"role": "grid"', '"role": "warm-up"'))
    with pytest.raises(BenchError, match="role"):
        bench.split_rows([path])
    with pytest.raises(BenchError, match="no cell records"):
        bench.record_files(["sky130"], build=tmp_path / "build", committed=tmp_path / "none")


# Monte Carlo time from the cached runs

class SecondsCache:
    """Answers every key with one CPU second, except the keys it is told to garble."""

    def __init__(self, garble=None, value=None):
        self.garble = garble
        self.value = value
        self.asked = []

    def get(self, key):
        self.asked.append(key)
        if self.garble is not None and len(self.asked) == self.garble:
            return None if self.value == "missing" else {"measurement": {}, "seconds": self.value}
        return {"measurement": {}, "seconds": 1.0}


def test_mc_group_of_every_results_file():
    assert [bench.mc_group(name) for name in ("pool_buf.csv", "direct_buf_7.csv", "direct_buf_19_summary.csv",
                                              "nominal_buf.csv", "process_buf_summary.csv")] == \
        ["pool", "direct_7", "direct_19", "nominal", "process"]
    with pytest.raises(bench.BenchError):
        bench.mc_group("prediction_buf.csv")


def test_mc_split_counts_every_planned_deck():
    print("ihp inv: 100 pool, 101 + 101 direct, 5 nominal and 21 process decks at one second each")
    rows = bench.mc_split_rows(["ihp"], ["inv"], cache=SecondsCache(), estimates={("ihp", "inv"): 7.0})
    assert rows == [("ihp", "inv", 328, "100.0", "101.0", "101.0", "5.0", "21.0", "328.0", "7.0")]


@pytest.mark.parametrize("value", ["missing", None, 0.0, float("nan"), "1.0", True])
def test_mc_split_fails_on_a_run_without_cpu_seconds(value):
    with pytest.raises(bench.BenchError, match="not in the cache|holds no CPU seconds"):
        bench.mc_split_rows(["ihp"], ["inv"], cache=SecondsCache(garble=17, value=value))
