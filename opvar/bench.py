# Run-time benchmark

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from opvar import records
from opvar.spice import BUILD

RESULTS = Path(__file__).resolve().parents[1] / "results"
LIBERTY_CELLS = Path(__file__).resolve().parents[1] / "liberty" / "cells"
NLDM_BUDGET_HOURS = 1.6
ROOT = BUILD / "bench"

RING_LENGTHS = (7, 13, 19)
MISMATCH_SEED = 1001
GLOBAL_SEED = 5001
GLOBAL_LENGTH = 13

# Sample counts of one full Monte Carlo run per stage
POOL_SAMPLES = 100
DIRECT_SAMPLES = 100
PROCESS_SAMPLES = 20

# A sweep runs its edge probe, then the kit grid (7 slews) and its centres (6 slews),
# so one grid pass is scaled by 13/7. Refinement passes come on top where a table misses.
CENTRE_FACTOR = 13 / 7

CSV_COLUMNS = ("kit", "stage", "N", "mode", "seed", "cpu_s", "transient_s", "outside_pct", "timepoints")
NLDM_COLUMNS = ("kit", "cell", "pin", "sweeps", "slews", "step_ps", "edge_ps", "cpu_s_probe", "cpu_s_grid_pass",
                "transient_s_grid_pass", "outside_pct")

RUSAGE_FIELDS = {
    "analysis": ("Total analysis time (seconds)", float),
    "transient": ("Transient analysis time", float),
    "timepoints": ("Transient timepoints", int),
}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Rusage:
    analysis: float
    transient: float
    timepoints: int


@dataclass(frozen=True)
class Timing:
    name: str
    cpu: float
    usage: Rusage

    @property
    def outside(self) -> float:
        return (self.cpu - self.usage.transient) / self.cpu


def parse_rusage(text: str) -> Rusage:
    """Analysis and transient times of one `rusage all` printout; every field exactly once."""
    values = {}
    for key, (label, kind) in RUSAGE_FIELDS.items():
        lines = re.findall(rf"^[ \t]*{re.escape(label)}[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"ngspice log has {len(lines)} '{label}' lines, expected one")
        try:
            value = kind(lines[0])
        except ValueError:
            raise BenchError(f"'{label}' is {lines[0]!r}, not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"'{label}' is {lines[0]!r}")
        values[key] = value
    if values["transient"] > values["analysis"]:
        raise BenchError(f"transient time {values['transient']} s exceeds analysis time {values['analysis']} s")
    if values["timepoints"] < 1:
        raise BenchError("ngspice log reports no transient timepoints")
    return Rusage(**values)


def with_rusage(text: str) -> str:
    """Deck text with `rusage all` after the control block's transient."""
    lines = text.splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    trans = [i for i, line in enumerate(lines) if line.strip().lower().startswith("tran ")]
    if len(ends) != 1 or len(trans) != 1 or not trans[0] < ends[0]:
        raise BenchError("deck needs exactly one control block with one tran line")
    lines.insert(ends[0], "rusage all")
    return "\n".join(lines) + "\n"


def simulate(deck, kit, folder: Path) -> tuple[Timing, Path]:
    """Run one deck alone and return its CPU time, ngspice's own times and the raw file."""
    from opvar.spice.pool import failure, tail

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    (folder / "deck.sp").write_text(with_rusage(deck.text))
    raw_path = folder / "out.raw"
    raw_path.unlink(missing_ok=True)
    log_path = folder / "deck.log"

    # Read CPU time of the waited-for ngspice process only
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    text = log_path.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{deck.name}: ngspice exited with code {code}\n{tail(text)}")
    line = failure(text)
    if line is not None:
        raise BenchError(f"{deck.name}: ngspice reported '{line}'\n{tail(text)}")
    if not raw_path.is_file():
        raise BenchError(f"{deck.name}: ngspice wrote no raw file\n{tail(text)}")
    usage = parse_rusage(text)
    if not cpu > 0:
        raise BenchError(f"{deck.name}: no CPU time recorded for ngspice")
    return Timing(deck.name, cpu, usage), raw_path


def ring_sample(kit, stage, length: int, mode: str, seed: int, step: float) -> tuple[Timing, float]:
    from opvar import measure
    from opvar.raw import read_raw
    from opvar.spice import render

    deck = render.ring_deck(kit, stage.name, length, mode, seed=seed, step=step)
    timing, raw_path = simulate(deck, kit, ROOT / kit.name)

    # Check that the timed run is a good sample
    try:
        period = measure.ring(read_raw(raw_path), deck.meta, kit.vdd, kit.header)["period"]
    finally:
        raw_path.unlink(missing_ok=True)
    return timing, period


def library_arcs(kit) -> list[tuple[str, str]]:
    """Library cells of the kit's stages, each with the pin that its first sweep times."""
    arcs = []
    for stage in kit.stages:
        for index, cell in enumerate(stage.cells):
            if any(cell == known for known, _ in arcs):
                continue
            pin = stage.input if index == 0 else kit.inputs(cell)[0]
            arcs.append((cell, pin))
    return arcs


def sweep_count(kit, cell: str) -> int:
    from opvar.logic import side_states

    inputs = kit.inputs(cell)
    return sum(len(side_states(kit.function(cell), inputs, pin)) for pin in inputs)


def timed_arc(kit, deck) -> tuple[Timing, dict]:
    """Run one arc deck alone; a deck that has not settled fails the bench."""
    from opvar import arc_measure
    from opvar.raw import read_raw

    timing, raw_path = simulate(deck, kit, ROOT / kit.name)
    try:
        result = arc_measure.arc(read_raw(raw_path), deck.meta, kit.vdd, kit.header)
    finally:
        raw_path.unlink(missing_ok=True)
    if not result["settled"]:
        raise BenchError(f"{deck.name} has not settled: {'; '.join(result['unsettled'])}")
    return timing, result


def arc_grid_pass(kit, cell: str, pin: str, step: float) -> tuple[Timing, float, list[Timing], int]:
    """Time the edge probe and the production decks of one sweep at every slew of the kit grid."""
    from opvar.logic import side_states
    from opvar.nldm import heaviest
    from opvar.spice import render

    side, sense = side_states(kit.function(cell), kit.inputs(cell), pin)[0]
    slews, loads = kit.grid(cell)
    pairs = render.edge_pairs(sense)

    # Probe the heaviest output edge in the probe window
    probe = render.arc_deck(kit, cell, pin, pairs, side, max(slews), [max(loads)], step=step)
    probe_timing, result = timed_arc(kit, probe)
    edge = heaviest(kit, result)

    # Time the decks sized from that edge
    timings = []
    for slew in slews:
        deck = render.arc_deck(kit, cell, pin, pairs, side, slew, loads, step=step, edge=edge)
        timings.append(timed_arc(kit, deck)[0])
    return probe_timing, edge, timings, len(slews)


# Budget

def read_csv(path: Path, columns) -> list[dict]:
    """Rows of a bench table; the comment line and the header must be as written."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not lines or not re.match(r"# generated by .*\bopvar\.bench\b", lines[0]):
        raise BenchError(f"{path} does not start with its generator comment")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or tuple(rows[0].keys()) != tuple(columns):
        raise BenchError(f"{path}: expected columns {', '.join(columns)}")
    return rows


def budget(ring_rows: list[dict], arc_rows: list[dict]) -> list[dict]:
    """CPU seconds of a full run per kit and stage, and of the NLDM sweeps per kit and cell."""
    times = {}
    for row in ring_rows:
        times[(row["kit"], row["stage"], row["mode"], int(row["N"]))] = float(row["cpu_s"])
    rows = []
    for kit_name, stage in dict.fromkeys((row["kit"], row["stage"]) for row in ring_rows):
        try:
            parts = {
                "pool": POOL_SAMPLES * times[(kit_name, stage, "mismatch", 13)],
                "direct_7": DIRECT_SAMPLES * times[(kit_name, stage, "mismatch", 7)],
                "direct_19": DIRECT_SAMPLES * times[(kit_name, stage, "mismatch", 19)],
                "process": PROCESS_SAMPLES * times[(kit_name, stage, "global", GLOBAL_LENGTH)],
            }
        except KeyError as error:
            raise BenchError(f"{kit_name} {stage}: no timed sample for {error.args[0][2:]}") from None
        rows.append({"kit": kit_name, "part": stage, **parts, "total": sum(parts.values())})
    for row in arc_rows:
        seconds = int(row["sweeps"]) * (float(row["cpu_s_probe"]) + float(row["cpu_s_grid_pass"]) * CENTRE_FACTOR)
        rows.append({"kit": row["kit"], "part": f"nldm {row['cell']}", "nldm": seconds, "total": seconds})
    return rows


def hours(seconds) -> str:
    return "" if seconds is None else f"{seconds / 3600:.3f}"


def print_budget(rows: list[dict], ci_stage: str = "inv") -> None:
    keys = ("pool", "direct_7", "direct_19", "process", "nldm", "total")
    print("\nCPU hours: kit, part, pool 100x13, direct 100x7, direct 100x19, process 20x13, NLDM, total")
    for row in rows:
        print(f"{row['kit']:7} {row['part']:32} " + " ".join(f"{hours(row.get(key)):>8}" for key in keys))
    for kit_name in dict.fromkeys(row["kit"] for row in rows):
        mc = sum(row["total"] for row in rows if row["kit"] == kit_name and not row["part"].startswith("nldm"))
        nldm = sum(row["total"] for row in rows if row["kit"] == kit_name and row["part"].startswith("nldm"))
        print(f"{kit_name}: Monte Carlo {mc / 3600:.2f} h, NLDM {nldm / 3600:.2f} h, total {(mc + nldm) / 3600:.2f} h")
    full = sum(row["total"] for row in rows)
    ci = sum(row["total"] for row in rows if row["part"] == ci_stage or row["part"].startswith("nldm"))
    print(f"full run {full / 3600:.2f} CPU hours; CI sample ({ci_stage} on every kit, NLDM of every cell) "
          f"{ci / 3600:.2f} CPU hours, {ci / 2 / 60:.0f} min on 2 cores")


# NLDM time by share

SPLIT_COLUMNS = ("kit", "cell", "decks", *(share.replace(" ", "_") + "_s" for share in records.ROLES), "total_s")


def record_files(kits, build: Path = BUILD, committed: Path = LIBERTY_CELLS) -> list[Path]:
    """Records of the cells that make lib characterised and of the committed cells, per kit."""
    files = []
    for kit_name in kits:
        found = sorted((Path(build) / "lib" / kit_name / "cells").glob("*.json"))
        found += sorted((Path(committed) / kit_name).glob("*.json"))
        if not found:
            raise BenchError(f"{kit_name}: no cell records; run make lib first")
        files += found
    return files


def split_rows(files) -> list[tuple]:
    """CPU seconds of every cell's decks by share, from the cell records."""
    rows = []
    seen = set()
    for file in files:
        try:
            record = records.read(file)
            shares = record.seconds()
        except records.RecordError as error:
            raise BenchError(str(error)) from None
        if (record.kit, record.cell) in seen:
            raise BenchError(f"{file}: a second record of {record.kit} {record.cell}")
        seen.add((record.kit, record.cell))
        rows.append((record.kit, record.cell, len(record.decks),
                     *(f"{shares[share]:.1f}" for share in records.ROLES), f"{sum(shares.values()):.1f}"))
    return rows


def print_split(rows, budget_hours: float = NLDM_BUDGET_HOURS) -> None:
    names = [share for share in records.ROLES]
    print("\nNLDM CPU seconds by share, from the cell records")
    print(f"{'kit':7} {'cell':28} {'decks':>5} " + " ".join(f"{name[:10]:>10}" for name in names) + f" {'total':>8}")
    for row in rows:
        print(f"{row[0]:7} {row[1]:28} {row[2]:>5} " + " ".join(f"{value:>10}" for value in row[3:-1])
              + f" {row[-1]:>8}")
    totals = {}
    for row in rows:
        totals[row[0]] = totals.get(row[0], 0.0) + float(row[-1])
    for kit_name, seconds in totals.items():
        print(f"{kit_name}: NLDM {seconds / 3600:.2f} CPU hours")
    whole = sum(totals.values())
    if not whole > 0:
        raise BenchError("the cell records hold no CPU time")
    shares = {name: sum(float(row[3 + k]) for row in rows) for k, name in enumerate(names)}
    largest = max(shares, key=shares.get)
    print(f"all kits: NLDM {whole / 3600:.2f} CPU hours against a budget of {budget_hours:g}; largest share "
          f"{largest} ({shares[largest] / 3600:.2f} h, {100 * shares[largest] / whole:.0f} %)")


# Monte Carlo time of each stage, from the cached runs

MC_BUDGET_HOURS = 13.0
MC_GROUPS = ("pool", "direct_7", "direct_19", "nominal", "process")
MC_SPLIT_COLUMNS = ("kit", "stage", "decks", *(f"{group}_s" for group in MC_GROUPS), "total_s", "bench_estimate_s")


def mc_group(file: str) -> str:
    """Group of a planned Monte Carlo deck from the results file that stores its key."""
    stem = file.removesuffix(".csv").removesuffix("_summary")
    kind, _, rest = stem.partition("_")
    if kind in ("pool", "nominal", "process"):
        return kind
    if kind == "direct":
        return f"direct_{rest.rsplit('_', 1)[-1]}"
    raise BenchError(f"no Monte Carlo group for {file}")


def mc_split_rows(kits, stages=None, cache=None, estimates=None) -> list[tuple]:
    """Recorded CPU seconds of every planned Monte Carlo deck, by kit, stage and group.

    Every deck must be in the cache with its seconds, so a stage that was not run
    (or was run before the seconds were recorded) fails instead of counting as zero.
    """
    from opvar import montecarlo
    from opvar.kits import load_kit
    from opvar.ring_measure import RingMeasure
    from opvar.spice.cache import Cache
    from opvar.spice.pool import deck_key

    cache = cache or Cache()
    rows = []
    for kit_name in kits:
        kit = load_kit(kit_name)
        measure = RingMeasure(kit)
        for stage in stages or [stage.name for stage in kit.stages]:
            seconds = dict.fromkeys(MC_GROUPS, 0.0)
            plan = montecarlo.planned_decks(kit, stage)
            for file, item, deck in plan:
                entry = cache.get(deck_key(deck, kit, measure))
                spent = entry.get("seconds") if isinstance(entry, dict) else None
                if entry is None:
                    raise BenchError(f"{kit_name} {stage}: {deck.name} ({file} {item}) is not in the cache; "
                                     "run make mc first")
                if isinstance(spent, bool) or not isinstance(spent, (int, float)) or not 0 < spent < math.inf:
                    raise BenchError(f"{kit_name} {stage}: the cached run of {deck.name} holds no CPU seconds "
                                     f"({spent!r})")
                seconds[mc_group(file)] += float(spent)
            estimate = "" if estimates is None else f"{estimates[(kit_name, stage)]:.1f}"
            rows.append((kit_name, stage, len(plan), *(f"{seconds[group]:.1f}" for group in MC_GROUPS),
                         f"{sum(seconds.values()):.1f}", estimate))
    return rows


def bench_estimates(path: Path = RESULTS / "bench.csv") -> dict:
    """The bench's Monte Carlo estimate of each kit and stage, in CPU seconds."""
    return {(row["kit"], row["part"]): row["total"] for row in budget(read_csv(path, CSV_COLUMNS), [])}


def print_mc_split(rows, budget_hours: float = MC_BUDGET_HOURS) -> None:
    print("\nMonte Carlo CPU hours by stage, from the cached runs (bench estimate without the nominal rings)")
    print(f"{'kit':7} {'stage':6} {'decks':>5} " + " ".join(f"{group:>9}" for group in MC_GROUPS)
          + f" {'total':>8} {'bench':>8}")
    for row in rows:
        print(f"{row[0]:7} {row[1]:6} {row[2]:>5} " + " ".join(f"{float(value) / 3600:>9.3f}" for value in row[3:-2])
              + f" {float(row[-2]) / 3600:>8.3f} " + (f"{float(row[-1]) / 3600:>8.3f}" if row[-1] != "" else ""))
    whole = sum(float(row[-2]) for row in rows)
    if not whole > 0:
        raise BenchError("the cached runs hold no CPU time")
    print(f"Monte Carlo of {len(rows)} kit and stage pairs: {whole / 3600:.2f} CPU hours (budget {budget_hours:g} "
          "for every stage of both kits)")


def write_csv(path: Path, columns, rows, command: str = "make bench (python -m opvar.bench --kits sky130 ihp)") -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {command}; do not edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m opvar.bench",
                                     description="Time ring samples and arc decks at the configured steps, "
                                                 "one ngspice at a time, and estimate the run budget.")
    parser.add_argument("--kits", nargs="+")
    parser.add_argument("--budget-only", action="store_true",
                        help="print the budget from results/bench.csv and results/bench_nldm.csv without running")
    parser.add_argument("--nldm-only", action="store_true",
                        help="time the arc decks only and keep the ring samples of results/bench.csv")
    parser.add_argument("--split", action="store_true",
                        help="write the NLDM time of every cell by share from the cell records, and run nothing")
    parser.add_argument("--mc-split", action="store_true",
                        help="write the Monte Carlo time of every stage from the cached runs, and run nothing")
    parser.add_argument("--stages", nargs="+", help="with --mc-split: the stages to sum (default: every stage)")
    arguments = parser.parse_args(argv)
    if arguments.mc_split:
        if not arguments.kits:
            parser.error("--kits is required")
        try:
            rows = mc_split_rows(arguments.kits, arguments.stages, estimates=bench_estimates())
        except KeyError as error:
            raise BenchError(f"results/bench.csv has no samples of {error.args[0]}") from None
        command = "python -m opvar.bench --mc-split --kits " + " ".join(arguments.kits)
        if arguments.stages:
            command += " --stages " + " ".join(arguments.stages)
        write_csv(RESULTS / "bench_mc_split.csv", MC_SPLIT_COLUMNS, rows, command)
        print(f"wrote {RESULTS / 'bench_mc_split.csv'}")
        print_mc_split(rows)
        return 0
    if arguments.split:
        if not arguments.kits:
            parser.error("--kits is required")
        rows = split_rows(record_files(arguments.kits))
        command = "make bench (python -m opvar.bench --split --kits " + " ".join(arguments.kits) + ")"
        write_csv(RESULTS / "bench_nldm_split.csv", SPLIT_COLUMNS, rows, command)
        print(f"wrote {RESULTS / 'bench_nldm_split.csv'}")
        print_split(rows)
        return 0
    if arguments.budget_only:
        print_budget(budget(read_csv(RESULTS / "bench.csv", CSV_COLUMNS),
                            read_csv(RESULTS / "bench_nldm.csv", NLDM_COLUMNS)))
        return 0
    if not arguments.kits:
        parser.error("--kits is required")

    from opvar.kits import load_kit
    from opvar.steps import recorded_steps

    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    ring_rows, arc_rows = [], []

    # Note the machine load, because other jobs slow the cache and memory of a shared machine
    print(f"load average {os.getloadavg()[0]:.1f} on {os.cpu_count()} cores at the start", flush=True)
    for kit_name in arguments.kits:
        kit = load_kit(kit_name)
        steps = recorded_steps(kit)
        print(f"{kit.name}: ring samples at {steps['mc_ps'] * 1e12:g} ps, arc decks at "
              f"{steps['nldm_ps'] * 1e12:g} ps", flush=True)

        # Time one sample of every stage and length
        for stage in [] if arguments.nldm_only else kit.stages:
            runs = [("mismatch", length, MISMATCH_SEED) for length in RING_LENGTHS]
            runs.append(("global", GLOBAL_LENGTH, GLOBAL_SEED))
            for mode, length, seed in runs:
                timing, period = ring_sample(kit, stage, length, mode, seed, steps["mc_ps"])
                ring_rows.append((kit.name, stage.name, length, mode, seed, f"{timing.cpu:.3f}",
                                  f"{timing.usage.transient:.3f}", f"{100 * timing.outside:.1f}",
                                  timing.usage.timepoints))
                print(f"{kit.name} {stage.name:4} N={length:2} {mode:8} seed {seed}: CPU {timing.cpu:7.3f} s, "
                      f"transient {timing.usage.transient:7.3f} s, outside {100 * timing.outside:5.1f} %, "
                      f"period {period * 1e12:.2f} ps", flush=True)

        # Time the probe and one grid pass of the first sweep of every library cell
        for cell, pin in library_arcs(kit):
            probe, edge, timings, slews = arc_grid_pass(kit, cell, pin, steps["nldm_ps"])
            sweeps = sweep_count(kit, cell)
            cpu = sum(timing.cpu for timing in timings)
            transient = sum(timing.usage.transient for timing in timings)
            arc_rows.append((kit.name, cell, pin, sweeps, slews, f"{steps['nldm_ps'] * 1e12:g}",
                             f"{edge * 1e12:.1f}", f"{probe.cpu:.3f}", f"{cpu:.3f}", f"{transient:.3f}",
                             f"{100 * (cpu - transient) / cpu:.1f}"))
            print(f"{kit.name} {cell} {pin}: edge {edge * 1e12:.1f} ps, probe CPU {probe.cpu:.3f} s, {slews} arc "
                  f"decks CPU {cpu:.3f} s, transient {transient:.3f} s, {sweeps} sweeps in the cell", flush=True)

    print(f"load average {os.getloadavg()[0]:.1f} at the end", flush=True)

    # Write the tables
    if not arguments.nldm_only:
        write_csv(RESULTS / "bench.csv", CSV_COLUMNS, ring_rows)
        print(f"wrote {RESULTS / 'bench.csv'}")
    command = "python -m opvar.bench " + " ".join(argv if argv is not None else sys.argv[1:])
    write_csv(RESULTS / "bench_nldm.csv", NLDM_COLUMNS, arc_rows, command)
    print(f"wrote {RESULTS / 'bench_nldm.csv'}")

    # Print the budget in CPU hours
    print_budget(budget(read_csv(RESULTS / "bench.csv", CSV_COLUMNS),
                        read_csv(RESULTS / "bench_nldm.csv", NLDM_COLUMNS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
