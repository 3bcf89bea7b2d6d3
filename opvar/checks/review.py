# Design review table

import re
from dataclasses import dataclass
from pathlib import Path

DOC = Path(__file__).resolve().parents[2] / "doc" / "design_review.rst"
COLUMNS = ("No.", "Failing case", "Severity", "Fix", "Covered by")
SEVERITIES = ("high", "medium", "low")

DIRECTIVE = re.compile(r"\.\. list-table::")
ROW_AFTER = re.compile(r" +\* - ")
OWN_ROW = re.compile(r"\bopvar:review:finding_(\d+)\b", re.IGNORECASE)
TEST_FILE = re.compile(r"\btests/[\w/.-]+\.py\b")
MAKE_RUN = re.compile(r"``make [^`]+``")
SIGNOFF_CHECK = re.compile(r"\bsignoff's \w+ check\b")


class ReviewTableError(ValueError):
    pass


@dataclass(frozen=True)
class Finding:
    number: int
    severity: str
    covered_by: str
    line: int

    @property
    def own_row(self) -> str:
        return f"opvar:review:finding_{self.number}"

    @property
    def names_own_row(self) -> bool:
        return any(int(match.group(1)) == self.number for match in OWN_ROW.finditer(self.covered_by))

    @property
    def covered(self) -> bool:
        """A finding is covered when its cell names a test file, a make run or a signoff check, and not its own row."""
        if self.names_own_row:
            return False
        return any(pattern.search(self.covered_by) for pattern in (TEST_FILE, MAKE_RUN, SIGNOFF_CHECK))


def _rows(text: str, source: str) -> list[tuple[int, list[str]]]:
    """Cells of every row of the one list-table, each with the line that starts its row."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if DIRECTIVE.match(line)]
    if len(starts) != 1:
        raise ReviewTableError(f"{source}: {len(starts)} list-tables, not one")

    rows: list[tuple[int, list[str]]] = []
    cells: list[list[str]] = []
    marker = None
    for index in range(starts[0] + 1, len(lines)):
        line = lines[index].rstrip()
        number = index + 1
        if not line:
            continue
        indent = len(line) - len(line.lstrip())
        body = line.strip()

        # End of the directive, which must hold every row
        if indent == 0:
            stray = [later + 1 for later in range(index, len(lines)) if ROW_AFTER.match(lines[later])]
            if stray:
                raise ReviewTableError(f"{source} line {stray[0]}: a table row after the table ends at line {number}")
            break

        # Options before the first row
        if marker is None and body.startswith(":"):
            continue
        if marker is None and body.startswith("* "):
            marker = indent

        # Row, cell or continuation
        if indent == marker and (body == "* -" or body.startswith("* - ")):
            cells = [[body[3:].strip()]]
            rows.append((number, cells))
        elif rows and indent == marker + 2 and (body == "-" or body.startswith("- ")):
            cells.append([body[1:].strip()])
        elif rows and indent >= marker + 4:
            cells[-1].append(body)
        else:
            raise ReviewTableError(f"{source} line {number}: not a row, a cell or a continuation of one: {body!r}")

    if not rows:
        raise ReviewTableError(f"{source}: the list-table has no rows")
    return [(number, [" ".join(part for part in cell if part) for cell in row]) for number, row in rows]


def parse(text: str, source: str = "design review") -> list[Finding]:
    """Findings of the review table in their order, failing on a garbled table."""
    rows = _rows(text, source)

    # Header
    line, header = rows[0]
    if tuple(header) != COLUMNS:
        raise ReviewTableError(f"{source} line {line}: the header is {header}, not {list(COLUMNS)}")

    # Findings
    findings: list[Finding] = []
    seen: dict[int, int] = {}
    for line, cells in rows[1:]:
        if len(cells) != len(COLUMNS):
            raise ReviewTableError(f"{source} line {line}: a row of {len(cells)} cells, not {len(COLUMNS)}")
        label, _, severity, _, covered_by = cells
        if not label.isdecimal():
            raise ReviewTableError(f"{source} line {line}: finding number {label!r} is not a number")
        number = int(label)
        if number in seen:
            raise ReviewTableError(f"{source} line {line}: finding {number} repeats line {seen[number]}")
        seen[number] = line
        if severity not in SEVERITIES:
            raise ReviewTableError(f"{source} line {line}: finding {number} has severity {severity!r}, "
                                   f"not one of {', '.join(SEVERITIES)}")
        if not covered_by:
            raise ReviewTableError(f"{source} line {line}: finding {number} has an empty Covered by cell")
        findings.append(Finding(number, severity, covered_by, line))

    # Numbers from 1 without a gap
    if not findings:
        raise ReviewTableError(f"{source}: the table has a header and no findings")
    missing = sorted(set(range(1, max(seen) + 1)) - set(seen))
    if missing or 0 in seen:
        problem = f"no row for finding {', '.join(map(str, missing))}" if missing else "finding 0 is not allowed"
        raise ReviewTableError(f"{source}: {problem}; the numbers must run from 1 without a gap")
    return findings


def read(path: Path = DOC) -> list[Finding]:
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ReviewTableError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReviewTableError(f"{path}: cannot be read ({error})") from None
    return parse(text, str(path))


def covered_findings(path: Path = DOC) -> tuple[int, ...]:
    return tuple(finding.number for finding in read(path) if finding.covered)
