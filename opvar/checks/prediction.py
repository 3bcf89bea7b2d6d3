# Ring prediction check

import argparse
import sys
from pathlib import Path

from opvar import montecarlo
from opvar.checks import pending, registry
from opvar.checks.figures import Figure, FigureError, mismatch
from opvar.montecarlo import PREDICTION_LIMIT_PP as LIMIT_PP, PredictionError, judge_prediction as judge

LENGTHS = (7, 19)
ROUNDING = 2e-4            # the files give percentages and points to 4 decimals
ROOT = Path(__file__).resolve().parents[2]
FIGURE = Figure("N = {length}: {difference:+.3f} pp")


def key(kit, stage):
    return f"opvar:ring:{kit}/{stage}/prediction"


def figure(row):
    """Text of a row's measured error, which the unmet row of a miss must quote."""
    return FIGURE.format(length=row["length"], difference=row["difference_pp"])


def verdict(kit, stage, rows, pending_rows, entries=registry.BUILT):
    """Printed lines and problems for one kit and stage."""
    lines, problems = [], []
    name = key(kit, stage)
    lengths = sorted(row["length"] for row in rows)
    if lengths != sorted(LENGTHS):
        problems.append(f"{kit} {stage}: prediction rows for N = {lengths}, expected N = {list(LENGTHS)}")
        return lines, problems

    # The file's verdict was judged at full precision, and make mc-check recomputes
    # it from the committed samples, so only its agreement with the rounded figures
    # is checked here, away from the limit by more than the rounding
    for row in sorted(rows, key=lambda row: row["length"]):
        difference, passed = judge(row["direct_pct"], row["predicted_pct"], LIMIT_PP)
        lines.append(f"{kit} {stage} N = {row['length']:2}: direct {row['direct_pct']:.4f} % "
                     f"+- {row['direct_standard_error_pp']:.4f} pp, predicted {row['predicted_pct']:.4f} % "
                     f"+- {row['predicted_standard_error_pp']:.4f} pp with covariance "
                     f"({row['independent_pct']:.4f} % +- {row['independent_standard_error_pp']:.4f} pp independent), "
                     f"difference {row['difference_pp']:+.4f} pp, limit {LIMIT_PP} pp: "
                     f"{'pass' if row['passed'] else 'MISS'}")
        if row["limit_pp"] != LIMIT_PP:
            problems.append(f"{kit} {stage} N = {row['length']}: file limit {row['limit_pp']} pp, the check's is {LIMIT_PP}")
        if abs(difference - row["difference_pp"]) > ROUNDING or (
                passed != row["passed"] and abs(abs(difference) - LIMIT_PP) > ROUNDING):
            problems.append(f"{kit} {stage} N = {row['length']}: file says {row['difference_pp']:+.4f} pp "
                            f"{'passed' if row['passed'] else 'missed'}, its figures give {difference:+.4f} pp")

    # Hold the registry and the unmet list to the verdict
    missed = [row for row in rows if not row["passed"]]
    listed = [row for row in pending_rows if row.key.lower() == name.lower()]
    built = registry.find(name, entries)
    if not missed:
        if built is None:
            problems.append(f"{name} passes but is not in opvar/checks/registry.py (BUILT)")
        if listed:
            problems.append(f"{name} passes but stands on the unmet list (line {listed[0].line})")
        lines.append(f"{kit} {stage}: prediction passes at N = 7 and 19")
        return lines, problems
    if built is not None:
        problems.append(f"{name} misses but the registry lists it as built ({built.key})")
    figures = [figure(row) for row in sorted(missed, key=lambda row: row["length"])]
    if not listed:
        problems.append(f"{name} misses and has no row on the unmet list; add one that quotes {'; '.join(figures)}")
    else:
        wrong = mismatch(figures, listed[0].reason, [FIGURE])
        if wrong:
            problems.append(f"{name}: the unmet row (line {listed[0].line}) {wrong}")
    lines.append(f"{kit} {stage}: prediction misses ({'; '.join(figures)}), listed on the unmet list as {name}")
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opvar.checks.prediction",
                                     description="Committed ring predictions against the limit, the registry and the unmet list")
    parser.add_argument("--kits", nargs="+", required=True)
    parser.add_argument("--stages", nargs="+", required=True)
    parser.add_argument("--results", type=Path, default=ROOT / "results")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = parser.parse_args(argv)

    problems = []
    try:
        pending_rows, list_problems = pending.read(args.pending)
    except pending.PendingError as error:
        pending_rows, list_problems = [], [str(error)]
    problems += list_problems
    print("+- is the bootstrap standard error of the figure before it, reported and not gated")
    for kit in args.kits:
        for stage in args.stages:
            path = args.results / kit / f"prediction_{stage}.csv"
            try:
                rows = montecarlo.read_prediction(path)
                lines, found = verdict(kit, stage, rows, pending_rows)
            except (montecarlo.MonteCarloError, PredictionError, FigureError) as error:
                lines, found = [], [str(error)]
            for line in lines:
                print(line)
            problems += found
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        print(f"FAIL ring prediction: {len(problems)} problems", file=sys.stderr)
        return 1
    print("ring prediction: every committed prediction is judged, and every miss stands on the unmet list")
    return 0


if __name__ == "__main__":
    sys.exit(main())
