# Array recovery, stage scaling and det flatness

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from opvar import arrays, decompose
from opvar.decompose import log_slope, spread
from opvar.checks import pending
from opvar.checks.figures import Figure, FigureError, mismatch

RECOVERY_LIMIT_PP = 0.1
SLOPE_LIMIT = 0.05
FLATNESS_LIMIT_PP = 0.1
TERMS = ("det", "sys", "rand")
ROUNDING = 1e-9            # a figure exactly at its limit passes despite floating-point subtraction
TERM_NAMES = {"det": "deterministic", "sys": "systematic", "rand": "random"}
ROOT = Path(__file__).resolve().parents[2]

# Figures that the unmet rows quote, by the kind of their key
RECOVERY_FIGURE = Figure("N={length} {term} {error:+.3f} pp", term=TERMS)
RECOVERED_SLOPE_FIGURE = Figure("slope {recovered:+.3f} against planted {planted:+.3f} ({error:+.3f})")
PREDICTED_SLOPE_FIGURE = Figure("planted slope {planted:+.3f} against predicted {predicted:+.3f} ({error:+.3f})")
CORRECTED_SPREAD_FIGURE = Figure("corrected spread {spread:.3f} pp")
PLAIN_SPREAD_FIGURE = Figure("plain spread {spread:.3f} pp")
FIGURES = {"recovery": (RECOVERY_FIGURE,),
           "scaling": (RECOVERED_SLOPE_FIGURE, PREDICTED_SLOPE_FIGURE),
           "flatness": (CORRECTED_SPREAD_FIGURE, PLAIN_SPREAD_FIGURE)}


class ArrayCheckError(Exception):
    pass


def _finite(*values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ArrayCheckError(f"figure {value!r} is not a finite number")


@dataclass(frozen=True)
class Recovery:
    kit: str
    stage: str
    case: str
    length: int
    term: str
    planted_pct: float
    plain_pct: float
    corrected_pct: float
    clipped: bool = False

    def __post_init__(self):
        if self.term not in TERMS:
            raise ArrayCheckError(f"term {self.term!r} is not one of {TERMS}")
        _finite(self.planted_pct, self.plain_pct, self.corrected_pct)

    @property
    def error_pp(self):
        return self.corrected_pct - self.planted_pct

    @property
    def plain_error_pp(self):
        return self.plain_pct - self.planted_pct

    @property
    def passed(self):
        return abs(self.error_pp) <= RECOVERY_LIMIT_PP + ROUNDING

    @property
    def figures(self):
        return [RECOVERY_FIGURE.format(length=self.length, term=self.term, error=self.error_pp)]

    @property
    def figure(self):
        return ", ".join(self.figures)

    def line(self):
        clipped = ", corrected variance clipped at zero" if self.clipped else ""
        return (f"{self.kit} {self.stage} {self.case} N={self.length:2} {self.term:4}: planted {self.planted_pct:.4f} %, "
                f"plain {self.plain_pct:.4f} % ({self.plain_error_pp:+.4f} pp), corrected {self.corrected_pct:.4f} % "
                f"({self.error_pp:+.4f} pp){clipped}, limit {RECOVERY_LIMIT_PP} pp: {'pass' if self.passed else 'MISS'}")


@dataclass(frozen=True)
class Scaling:
    kit: str
    stage: str
    case: str
    lengths: tuple[int, ...]
    planted_pct: tuple[float, ...]
    recovered_pct: tuple[float, ...]
    predicted_pct: tuple[float, ...]
    predicted_slope_error: float   # bootstrap over the pool samples; reported, never judged

    def __post_init__(self):
        _finite(self.predicted_slope_error)
        if self.predicted_slope_error < 0:
            raise ArrayCheckError(f"standard error {self.predicted_slope_error} of the predicted slope is negative")

    @property
    def planted_slope(self):
        return log_slope(self.lengths, self.planted_pct)

    @property
    def recovered_slope(self):
        return log_slope(self.lengths, self.recovered_pct)

    @property
    def predicted_slope(self):
        return log_slope(self.lengths, self.predicted_pct)

    @property
    def error(self):
        return self.recovered_slope - self.planted_slope

    @property
    def composition_error(self):
        return self.planted_slope - self.predicted_slope

    @property
    def recovered_passed(self):
        return abs(self.error) <= SLOPE_LIMIT + ROUNDING

    @property
    def composition_passed(self):
        return abs(self.composition_error) <= SLOPE_LIMIT + ROUNDING

    @property
    def passed(self):
        return self.recovered_passed and self.composition_passed

    @property
    def figures(self):
        figures = []
        if not self.recovered_passed:
            figures.append(RECOVERED_SLOPE_FIGURE.format(recovered=self.recovered_slope, planted=self.planted_slope,
                                                         error=self.error))
        if not self.composition_passed:
            figures.append(PREDICTED_SLOPE_FIGURE.format(planted=self.planted_slope, predicted=self.predicted_slope,
                                                         error=self.composition_error))
        return figures

    @property
    def figure(self):
        return ", ".join(self.figures)

    def line(self):
        return (f"{self.kit} {self.stage} {self.case}: random sigma slope over N = {', '.join(map(str, self.lengths))} "
                f"recovered {self.recovered_slope:+.4f}, planted {self.planted_slope:+.4f} "
                f"({self.error:+.4f}), ring prediction {self.predicted_slope:+.4f} (planted minus predicted "
                f"{self.composition_error:+.4f} +- {self.predicted_slope_error:.4f}), limit {SLOPE_LIMIT} on each: "
                f"{'pass' if self.passed else 'MISS'}")


@dataclass(frozen=True)
class Flatness:
    kit: str
    stage: str
    lengths: tuple[int, ...]
    plain_pct: tuple[float, ...]
    corrected_pct: tuple[float, ...]

    @property
    def plain_spread(self):
        return spread(self.plain_pct)

    @property
    def corrected_spread(self):
        return spread(self.corrected_pct)

    @property
    def corrected_passed(self):
        return self.corrected_spread <= FLATNESS_LIMIT_PP + ROUNDING

    @property
    def plain_failed(self):
        return self.plain_spread > FLATNESS_LIMIT_PP + ROUNDING

    @property
    def passed(self):
        return self.corrected_passed and self.plain_failed

    @property
    def figures(self):
        figures = []
        if not self.corrected_passed:
            figures.append(CORRECTED_SPREAD_FIGURE.format(spread=self.corrected_spread))
        if not self.plain_failed:
            figures.append(PLAIN_SPREAD_FIGURE.format(spread=self.plain_spread))
        return figures

    @property
    def figure(self):
        return ", ".join(self.figures)

    def line(self):
        if self.passed:
            verdict = "pass"
        elif not self.corrected_passed:
            verdict = "MISS, the corrected estimators are not flat"
        else:
            verdict = "MISS, the plain estimators pass too, so the case cannot tell them apart"
        return (f"{self.kit} {self.stage} flatness: det spread over N = {', '.join(map(str, self.lengths))} is "
                f"{self.corrected_spread:.4f} pp corrected and {self.plain_spread:.4f} pp plain, limit "
                f"{FLATNESS_LIMIT_PP} pp (corrected within, plain past it): {verdict}")


# Unmet list

def row_key(kind, kit, stage, case=None):
    return f"opvar:{kind}:{kit}/{stage}" + (f"/{case}" if case else "")


def expected_rows(recoveries, scalings, flatnesses):
    """Unmet-list key of every miss, with the figures that its row must quote."""
    rows = {}
    for item in recoveries:
        if not item.passed:
            rows.setdefault(row_key("recovery", item.kit, item.stage, item.case), []).extend(item.figures)
    for item in scalings:
        if not item.passed:
            rows.setdefault(row_key("scaling", item.kit, item.stage, item.case), []).extend(item.figures)
    for item in flatnesses:
        if not item.passed:
            rows.setdefault(row_key("flatness", item.kit, item.stage), []).extend(item.figures)
    return rows


def row_problems(expected, listed, scopes):
    """Misses without a row, rows whose figures differ from the printed ones, and rows of judged scopes without a miss.

    `listed` maps keys of the unmet list to their reasons. `scopes` are the key
    prefixes that this run judged in full, so a row under one of them whose
    miss has gone is stale.
    """
    problems = []
    folded = {key.lower(): (key, reason) for key, reason in listed.items()}
    for key, figures in sorted(expected.items()):
        if key.lower() not in folded:
            problems.append(f"{key} misses and has no row on the unmet list; add one that quotes {'; '.join(figures)}")
            continue
        kind = key.split(":")[1] if key.count(":") == 2 else None
        if kind not in FIGURES:
            raise ArrayCheckError(f"{key} is not a recovery, scaling or flatness key")
        wrong = mismatch(figures, folded[key.lower()][1], FIGURES[kind])
        if wrong:
            problems.append(f"{key}: the unmet row {wrong}")
    wanted = {key.lower() for key in expected}
    for lowered, (key, _) in sorted(folded.items()):
        inside = any(lowered == scope.lower() or lowered.startswith(scope.lower() + "/") for scope in scopes)
        if lowered not in wanted and inside:
            problems.append(f"{key} stands on the unmet list, but nothing under it misses")
    return problems


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opvar.checks.arrays",
                                     description="Recover planted det, sys and random sigmas from virtual arrays")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--stages", nargs="+", required=True)
    parser.add_argument("--cases", nargs="+", default=None, help="array cases (default: every case)")
    parser.add_argument("--lengths", type=int, nargs="+", default=None, help="ring lengths (default: every length)")
    parser.add_argument("--config", type=Path, default=None)
    parser.add_argument("--results", type=Path, default=None)
    parser.add_argument("--pending", type=Path, default=None,
                        help="hold every miss to its row of this unmet list; needs every case and length")
    args = parser.parse_args(argv)

    try:
        geometry, cases = arrays.read_config(args.config or arrays.CONFIG)
        chosen_cases = args.cases or list(cases)
        chosen_lengths = args.lengths or list(geometry.lengths)
        unknown = sorted(set(chosen_cases) - set(cases)) + sorted(set(chosen_lengths) - set(geometry.lengths))
        if unknown:
            raise ArrayCheckError(f"unknown cases or lengths {unknown}; the configuration has {list(cases)} "
                                  f"and N = {list(geometry.lengths)}")
        whole = sorted(chosen_cases) == sorted(cases) and sorted(chosen_lengths) == sorted(geometry.lengths)
        if args.pending is not None and not whole:
            raise ArrayCheckError("--pending judges the unmet list, so it needs every case and length")
        listed = {}
        if args.pending is not None:
            found, problems = pending.read(args.pending)
            if problems:
                raise ArrayCheckError(f"{args.pending}: " + "; ".join(problems))
            listed = {row.key: row.reason for row in found}

        recoveries, scalings, flatnesses = [], [], []
        print("In stage scaling, +- is the bootstrap standard error of the predicted slope over the pool samples, "
              "with the planted slope held fixed. It is reported, not gated.")
        for stage in args.stages:
            lengths_text = ", ".join(map(str, chosen_lengths))
            print(f"{args.kit} {stage}: decomposing {len(chosen_cases)} cases at N = {lengths_text}", flush=True)
            outcome = arrays.run(args.kit, stage, chosen_cases, chosen_lengths, geometry, cases,
                                 results=args.results or arrays.RESULTS)
            items = judge(outcome, geometry)
            for item in items[0]:
                print("  " + item.line())
            for item in items[1] + items[2]:
                print("  " + item.line())
            if sorted(chosen_lengths) != sorted(geometry.lengths):
                print(f"  stage scaling and det flatness need N = {list(geometry.lengths)}; not selected in this run")
            elif "flatness" not in chosen_cases:
                print("  det flatness needs the flatness case; not selected in this run")
            recoveries += items[0]
            scalings += items[1]
            flatnesses += items[2]

        # Hold the misses to the unmet list
        expected = expected_rows(recoveries, scalings, flatnesses)
        scopes = [row_key(kind, args.kit, stage) for kind in FIGURES for stage in args.stages]
        problems = row_problems(expected, listed, scopes) if args.pending is not None else []
    except (arrays.ArrayError, decompose.DecompositionError, ArrayCheckError, pending.PendingError,
            FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"FAILED to run: array checks of {args.kit}", file=sys.stderr)
        return 2

    misses = [item for item in recoveries + scalings + flatnesses if not item.passed]
    for item in misses:
        if isinstance(item, Recovery):
            print(f"the {TERM_NAMES[item.term]} sigma of {item.kit} {item.stage} {item.case} N={item.length} misses "
                  f"by {item.error_pp:+.4f} pp")
    if args.pending is None:
        if misses:
            print(f"FAIL array checks of {args.kit}: {len(misses)} misses", file=sys.stderr)
            return 1
        print(f"array checks of {args.kit}: every selected item passes")
        return 0

    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        print(f"FAIL array checks of {args.kit}: the unmet list does not match the misses", file=sys.stderr)
        return 1
    if misses:
        print(f"array checks of {args.kit}: {len(misses)} misses, each on the unmet list with its figure "
              f"(not a CI failure)")
    else:
        print(f"array checks of {args.kit}: every item passes")
    return 0


def judge(outcome, geometry):
    """Recovery items, the scaling of each case and the flatness verdict of one kit and stage.

    Recovery and scaling take the first lot of each case. Flatness takes the
    det sigma averaged over every lot of the flatness case at each length.
    """
    recoveries = []
    for (case, length), (array, result) in sorted(outcome.items()):
        for term in TERMS:
            recoveries.append(Recovery(array.kit, array.stage, case, length, term, 100 * array.planted[term],
                                       100 * result.plain[term], 100 * result.corrected[term],
                                       term in result.corrected.clipped))
    lengths = sorted({length for _, length in outcome.arrays})
    cases = sorted({case for case, _ in outcome.arrays})
    scalings, flatnesses = [], []
    if lengths != sorted(geometry.lengths):
        return recoveries, scalings, flatnesses
    for case in cases:
        chosen = [outcome[(case, length)] for length in lengths]
        kit, stage = chosen[0][0].kit, chosen[0][0].stage
        scalings.append(Scaling(kit, stage, case, tuple(lengths),
                                tuple(100 * array.planted["rand"] for array, _ in chosen),
                                tuple(100 * result.corrected["rand"] for _, result in chosen),
                                tuple(100 * outcome.predicted[length] for length in lengths),
                                outcome.predicted_slope_error))
        if case == "flatness":
            means = [outcome.det_means[(case, length)] for length in lengths]
            flatnesses.append(Flatness(kit, stage, tuple(lengths), tuple(100 * mean[1] for mean in means),
                                       tuple(100 * mean[2] for mean in means)))
    return recoveries, scalings, flatnesses


if __name__ == "__main__":
    sys.exit(main())
