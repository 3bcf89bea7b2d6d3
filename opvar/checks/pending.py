# Unmet list guard

import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from opvar.checks import registry

NAME = re.compile(r"[A-Za-z0-9_.*-]+")
CHECK = re.compile(r"[A-Za-z0-9_-]+")
ITEM = re.compile(r"[^\s:]+")

HEADER = "# OPVAR unmet list: every part, cell, case and fault not built or not met yet, one row each"
CELLS = "# cells"


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def key_problem(key: str) -> str | None:
    parts = key.split(":")
    if len(parts) not in (2, 3):
        return f"key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM"
    patterns = (NAME, CHECK, ITEM)[: len(parts)]
    for part, pattern, label in zip(parts, patterns, ("NAME", "CHECK", "ITEM")):
        if not pattern.fullmatch(part):
            return f"key {key!r} has a bad {label} {part!r}"
    return None


def built_problem(key: str, entries=registry.BUILT) -> str | None:
    """Why a row may not stand on the list, if its key names a built check or committed cell."""
    entry = registry.find(key, entries)
    if entry is None:
        return None
    if entry.gate:
        return f"{key} is an accuracy gate ({entry.key}: {entry.what}), which may never wait on this list"
    return f"{key} names a built part ({entry.key}: {entry.what}), whatever its reason says"


def parse(text: str, entries=registry.BUILT) -> tuple[list[Row], list[str]]:
    rows: list[Row] = []
    problems: list[str] = []
    first_line: dict[str, int] = {}
    comments = 0

    for number, raw_line in enumerate(text.splitlines(), start=1):
        line = raw_line.rstrip()
        if not line:
            continue

        # header comment
        if line.startswith("#"):
            comments += 1
            if rows:
                problems.append(f"line {number}: comment after the first row")
            elif comments > 1:
                problems.append(f"line {number}: only one comment line is allowed")
            continue

        # key and reason
        if line[0].isspace():
            problems.append(f"line {number}: blank key")
            continue
        fields = line.split(None, 1)
        key = fields[0]
        reason = fields[1].strip() if len(fields) > 1 else ""
        if not reason:
            problems.append(f"line {number}: key {key!r} has no reason")
            continue
        problem = key_problem(key)
        if problem:
            problems.append(f"line {number}: {problem}")
            continue

        # repeats, gates and built parts
        folded = key.lower()
        if folded in first_line:
            problems.append(f"line {number}: key {key} repeats line {first_line[folded]}")
        else:
            first_line[folded] = number
        problem = built_problem(key, entries)
        if problem:
            problems.append(f"line {number}: {problem}")
        rows.append(Row(key, reason, number))

    return rows, problems


def _read_text(path: Path) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot be read ({error})") from None


def read(path: Path) -> tuple[list[Row], list[str]]:
    return parse(_read_text(path))


# Rows written by the build

GENERATED = re.compile(r"[^:]+:liberty:[^:]+/present|opvar:refine:[^:]+", re.IGNORECASE)


def generated_keys(cell: str) -> tuple[str, str]:
    """Presence and refinement keys that the build owns for one full cell name."""
    kit, short = registry.kit_of(cell)
    return f"{kit}:liberty:{cell}/tt/present", f"opvar:refine:{kit}/{short}"


def read_build_rows(path: Path) -> tuple[list[str], list[Row]]:
    """Cells characterised in one build and the rows it wrote for them."""
    text = _read_text(path)
    lines = text.splitlines()
    first = lines[0].split() if lines else []
    if first[:2] != CELLS.split() or len(first) < 3:
        raise PendingError(f"{path}: the first line must be '{CELLS} CELL...', naming at least one cell")
    cells = first[2:]
    if len({cell.lower() for cell in cells}) != len(cells):
        raise PendingError(f"{path}: the cell list repeats a cell")

    # Check each row against the cells of the header
    try:
        owned = {key.lower(): cell for cell in cells for key in generated_keys(cell)}
    except ValueError as error:
        raise PendingError(f"{path}: {error}") from None
    rows, problems = parse("\n".join(lines[1:]))
    for row in rows:
        if row.key.lower() not in owned:
            problems.append(f"row {row.key} is neither a presence nor a refinement row of the listed cells")
    if any(line.startswith("#") for line in lines[1:]):
        problems.append("comment lines may only head the file")
    if problems:
        raise PendingError(f"{path}: " + "; ".join(problems))
    return cells, [Row(row.key, row.reason, row.line + 1) for row in rows]


def render(header: str, rows: list[Row]) -> str:
    """The list in its stable order: build rows first by key, then the others as they stand."""
    generated = sorted((row for row in rows if GENERATED.fullmatch(row.key)), key=lambda row: row.key.lower())
    others = [row for row in rows if not GENERATED.fullmatch(row.key)]
    width = max((len(row.key) for row in others), default=0)
    lines = [header] + [f"{row.key:<{width}}  {row.reason}" for row in generated + others]
    return "\n".join(lines) + "\n"


def merge(build_path: Path, pending_path: Path) -> tuple[list[str], int, int, bool]:
    """Replace the build's rows of its cells in the list and write it back."""
    cells, added = read_build_rows(build_path)
    text = _read_text(pending_path)
    rows, problems = parse(text)
    if problems:
        raise PendingError(f"{pending_path}: cannot merge into a list with problems: " + "; ".join(problems))
    first = text.splitlines()[0] if text.strip() else ""
    header = first if first.startswith("#") else HEADER

    # Drop the old rows of the listed cells
    owned = {key.lower() for cell in cells for key in generated_keys(cell)}
    kept = [row for row in rows if row.key.lower() not in owned]
    dropped = len(rows) - len(kept)
    merged = render(header, kept + added)
    if merged != text:
        rows, problems = parse(merged)
        if problems:
            raise PendingError(f"{build_path}: the merged list has problems: " + "; ".join(problems))

        # Write under a temporary name and rename, so a failed write leaves the old list
        path = Path(pending_path)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}-", suffix=".tmp")
        try:
            with os.fdopen(handle, "w", encoding="utf-8") as stream:
                stream.write(merged)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
    return cells, dropped, len(added), merged != text


def print_list(path: Path, rows: list[Row], problems: list[str]) -> int:
    if rows:
        print(f"{path}: {len(rows)} rows")
        width = max(len(row.key) for row in rows)
        for row in rows:
            print(f"  {row.key:<{width}}  {row.reason}")
    elif not problems:
        print(f"{path}: the list is empty")
    for problem in problems:
        print(f"error: {path}: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m opvar.checks.pending")
    parser.add_argument("path", type=Path, help="the unmet list, signoff/pending")
    parser.add_argument("--merge", type=Path, metavar="FILE",
                        help="rows written by the build (build/lib/KIT/unmet.rows) to put in place of its cells' rows")
    args = parser.parse_args(argv)

    # Merge the build's rows
    if args.merge:
        try:
            cells, dropped, added, changed = merge(args.merge, args.path)
        except PendingError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{args.path}: {len(cells)} cells from {args.merge}, {dropped} rows dropped, {added} added, "
              f"{'rewritten' if changed else 'unchanged'}")
        try:
            rows, problems = read(args.path)
        except PendingError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for problem in problems:
            print(f"error: {args.path}: {problem}", file=sys.stderr)
        return 1 if problems else 0

    # Check and print the list
    try:
        rows, problems = read(args.path)
    except PendingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return print_list(args.path, rows, problems)


if __name__ == "__main__":
    sys.exit(main())
