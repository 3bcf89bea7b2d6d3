# Built checks and committed cells

import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from opvar.checks import review

CONFIG = Path(__file__).resolve().parents[2] / "config"
KITS = ("sky130", "ihp")
# Cells of every written library: inv_2 and nand2_1 characterised afresh, the others
# replayed from their committed records
LIBRARY_CELLS = {
    "sky130": ("inv_2", "nand2_1", "nor3_1", "xor2_1", "mux2i_1", "buf_8"),
    "ihp": ("inv_2", "nand2_1", "nor3_1", "xor2_1", "mux2_1", "buf_8"),
}
# Ring kinds whose stage consistency is met on both kits. make consistency runs every kind,
# and the others stand on the unmet list with their gated misses.
# Ring kinds whose arcs between test cells gate, at the specification's bound (inv, nand) or the class
# bound; the IHP nor and buf rings miss the class bound and stand on the unmet list
CONSISTENCY_STAGES = {
    "sky130": ("inv", "nand", "nor", "xor", "mux", "buf"),
    "ihp": ("inv", "nand", "xor", "mux"),
}

# Monte Carlo stages built on both kits, with their stage cell
MC_STAGES = {
    "sky130": {"inv": "inv_2", "nand": "nand2_1", "nor": "nor3_1", "xor": "xor2_1", "mux": "mux2i_1",
               "buf": "buf_8 and inv_2"},
    "ihp": {"inv": "inv_2", "nand": "nand2_1", "nor": "nor3_1", "xor": "xor2_1", "mux": "mux2_1 and inv_2",
            "buf": "buf_8 and inv_2"},
}

# Kit and stage of every ring prediction that meets its limit at N = 7 and 19.
# A prediction that misses stays on the unmet list with its measured error, and
# python -m opvar.checks.prediction holds this list to results/KIT/prediction_STAGE.csv.
PREDICTIONS_MET = (("sky130", "inv"), ("sky130", "nand"), ("sky130", "nor"), ("sky130", "xor"), ("sky130", "buf"),
                   ("ihp", "inv"), ("ihp", "nand"), ("ihp", "nor"), ("ihp", "xor"), ("ihp", "mux"), ("ihp", "buf"))

ARRAY_CASES = ("paper", "stress", "flatness")

# Covered design review findings, from the table in doc/design_review.rst. The table is
# read at import, so that a garbled or missing table stops every reader of the unmet list.
COVERED_FINDINGS = review.covered_findings()


@dataclass(frozen=True)
class Entry:
    key: str
    what: str
    gate: bool = False
    words: tuple[str, ...] = ()


def review_entries(numbers) -> tuple[Entry, ...]:
    return tuple(Entry(f"opvar:review:finding_{number}", f"design review finding {number}, covered in "
                       "doc/design_review.rst") for number in numbers)


def _per_kit(key: str, what: str, gate: bool = False) -> tuple[Entry, ...]:
    return tuple(Entry(key.format(kit=kit), what.format(kit=kit), gate) for kit in KITS)


def _per_stage(key: str, what: str) -> tuple[Entry, ...]:
    return tuple(Entry(key.format(kit=kit, stage=stage), what.format(kit=kit, stage=stage, cell=cell))
                 for kit in KITS for stage, cell in MC_STAGES[kit].items())


def _per_cell(key: str, what: str, gate: bool = False) -> tuple[Entry, ...]:
    return tuple(Entry(key.format(kit=kit, cell=cell), what.format(kit=kit, cell=cell), gate)
                 for kit in KITS for cell in LIBRARY_CELLS[kit])


def _per_ring(key: str, what: str, gate: bool = False) -> tuple[Entry, ...]:
    return tuple(Entry(key.format(kit=kit, stage=stage), what.format(kit=kit, stage=stage), gate)
                 for kit in KITS for stage in CONSISTENCY_STAGES[kit])


# A key of two parts covers every item of its check, and * stands for any text.
# Rows of the unmet list may not name anything here.
BUILT = (
    Entry("*:arcs", "signoff's delays and slews against ngspice, on and between grid points", gate=True),
    Entry("*:reference", "signoff's median error against the kit's own tables", gate=True,
          words=("kit_median",)),
    *_per_cell("opvar:nldm:{kit}/{cell}", "NLDM tables and pin capacitance of {cell} on {kit}"),
    *_per_cell("opvar:midpoints:{kit}/{cell}", "midpoints of every {cell} table on {kit} at the specification's bound",
               gate=True),
    Entry("opvar:midpoints", "midpoints of every written table at the specification's bound", gate=True,
          words=("midpoints",)),
    *_per_stage("opvar:mc:{kit}/{stage}", "13-stage pool and direct 7- and 19-stage rings of {cell} on {kit}"),
    *_per_stage("opvar:ring:{kit}/{stage}/direct_7", "direct 7-stage {cell} ring on {kit}, 100 samples"),
    *_per_stage("opvar:ring:{kit}/{stage}/direct_19", "direct 19-stage {cell} ring on {kit}, 100 samples"),
    *_per_stage("opvar:ring:{kit}/{stage}/nominal*", "nominal periods of the 7, 13, 19, 29 and 59-stage {cell} rings on {kit}"),
    *(Entry(f"opvar:ring:{kit}/{stage}/prediction", f"pool prediction of the {stage} rings on {kit} within 0.25 pp "
            "of direct Monte Carlo at N = 7 and 19") for kit, stage in PREDICTIONS_MET),
    *_per_stage("opvar:process:{kit}/{stage}", "20 chips of the 13-stage {cell} ring from the global section of {kit}, "
                "with their D2D sigma"),
    Entry("opvar:checks:d2d_hand", "D2D sigma of three process samples against a hand calculation"),
    Entry("opvar:timed_paths", "OpenSTA arrival through open chains against ngspice", gate=True,
          words=("timed_paths",)),

    # Stage consistency is met for the inv and nand rings only, so it has no two-part key and no
    # words. Either would also name the rows of the other kinds, which miss between test cells.
    *_per_ring("opvar:consistency:{kit}/{stage}*",
                "nominal in-ring delay of the {stage} ring stages between test cells on {kit} against the Liberty", gate=True),
    Entry("opvar:faults:nmos_length_doubled", "planted fault of one ring stage with twice the NMOS length, "
          "caught by stage consistency on both kits"),
    *_per_stage("opvar:array:{kit}/{stage}", "virtual arrays of every case and length from the {cell} pool on {kit}, "
                "decomposed"),
    *(Entry(f"opvar:array:{case}", f"virtual arrays of the {case} case") for case in ARRAY_CASES),
    Entry("opvar:decompose", "equations (1) to (3) with the plain and corrected estimators, D2D and the "
          "single-stage fit"),
    Entry("opvar:checks:array_recovery", "recovered det, sys and random sigma against the planted ones"),
    Entry("opvar:checks:stage_scaling", "slope of the recovered random sigma against the planted slope"),
    Entry("opvar:checks:det_flatness", "spread of the det sigma over the five lengths in the flatness case"),
    Entry("opvar:faults:eq3_plain_subtraction", "planted fault of equation (3) by plain subtraction, caught by "
          "array recovery"),
    Entry("opvar:faults:eq1_bare_sum", "planted fault of equation (1) as a bare sum, caught by array recovery"),
    *review_entries(COVERED_FINDINGS),
    Entry("opvar:mapping", "Yosys mapping onto each written library, simulated against the RTL"),
    Entry("opvar:records", "committed cell files replayed from their records, keys, files and midpoints checked"),
    Entry("opvar:pin_capacitance", "pin capacitance by charge against a second simulation"),
    Entry("opvar:steps", "step rules of the Monte Carlo and NLDM decks"),
    Entry("opvar:bench", "run bench of every stage on both kits"),
)


def overlap(first: str, second: str) -> bool:
    """Whether two glob patterns with * can match one text, ignoring case."""
    first, second = first.lower(), second.lower()

    @cache
    def match(i: int, j: int) -> bool:
        if i == len(first) and j == len(second):
            return True
        if i < len(first) and first[i] == "*":
            return match(i + 1, j) or (j < len(second) and match(i, j + 1))
        if j < len(second) and second[j] == "*":
            return match(i, j + 1) or (i < len(first) and match(i + 1, j))
        return i < len(first) and j < len(second) and first[i] == second[j] and match(i + 1, j + 1)

    return match(0, 0)


def _parts(key: str) -> list[str]:
    parts = key.split(":")
    return parts + ["*"] if len(parts) == 2 else parts


def covers(entry_key: str, row_key: str) -> bool:
    """Whether a row key names something that an entry key names."""
    return all(overlap(a, b) for a, b in zip(_parts(entry_key), _parts(row_key), strict=True))


def find(row_key: str, entries=BUILT) -> Entry | None:
    """First entry that a row key names, gates first."""
    folded = row_key.lower()

    # A built gate is also named by its words anywhere in a project key, so
    # that a row under another check name (opvar:sta:timed_paths) cannot waive it
    own = folded.startswith("opvar:")
    found = [entry for entry in entries
             if covers(entry.key, row_key) or (own and any(word in folded for word in entry.words))]
    found.sort(key=lambda entry: not entry.gate)
    return found[0] if found else None


@cache
def cell_prefixes() -> dict[str, str]:
    """Cell name prefix of every configured kit."""
    prefixes = {}
    for kit in KITS:
        path = CONFIG / f"{kit}.toml"
        try:
            prefixes[kit] = tomllib.loads(path.read_text())["kit"]["cell_prefix"]
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"{path}: no [kit] cell_prefix ({error!r})") from None
    return prefixes


def kit_of(cell: str) -> tuple[str, str]:
    """Kit and short name of a full cell name."""
    found = [(kit, cell[len(prefix):]) for kit, prefix in cell_prefixes().items()
             if cell.lower().startswith(prefix.lower()) and len(cell) > len(prefix)]
    if len(found) != 1:
        raise ValueError(f"cell {cell} belongs to {len(found)} kits, not one")
    return found[0]
