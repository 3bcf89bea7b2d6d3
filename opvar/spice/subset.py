# Device model subset

import hashlib
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from opvar.spice import BUILD

FORMAT = "subset-1"

RANDOM_CALL = re.compile(r"\b(a?gauss|a?unif|limit)\s*\(", re.IGNORECASE)
BINNED = re.compile(r"^(.*)\.\d+$")


class SubsetError(Exception):
    pass


@dataclass
class Statement:
    path: Path
    line: int
    lines: list[str]

    @property
    def words(self) -> list[str]:
        return " ".join(text.lstrip("+") for text in self.lines).split()

    @property
    def keyword(self) -> str:
        words = self.words
        return words[0].lower() if words else ""


def statements(path: Path) -> list[Statement]:
    """Logical lines of a SPICE file, without comments and blank lines."""
    try:
        text = Path(path).read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise SubsetError(f"cannot read {path}: {error}") from error

    result: list[Statement] = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue

        # Join continuations across dropped comment lines, as ngspice does
        if stripped.startswith("+"):
            if not result:
                raise SubsetError(f"{path}:{number}: continuation without a statement")
            result[-1].lines.append(raw.rstrip())
            continue
        result.append(Statement(Path(path), number, [raw.rstrip()]))
    return result


def _stamp(files: list[Path]) -> tuple:
    stamps = []
    for file in files:
        try:
            status = file.stat()
        except OSError:
            return ()
        stamps.append((str(file), status.st_mtime_ns, status.st_size))
    return tuple(stamps)


def _unquote(word: str) -> str:
    return word.strip("\"'")


def _resolve(word: str, base: Path) -> Path:
    target = Path(os.path.expandvars(_unquote(word)))
    if not target.is_absolute():
        target = base.parent / target
    target = Path(os.path.normpath(target))
    if not target.is_file():
        raise SubsetError(f"{base}: included file {word} not found")
    return target


def _section_body(path: Path, section: str) -> list[Statement]:
    body: list[Statement] = []
    inside = False
    found = False
    for statement in statements(path):
        words = statement.words
        keyword = statement.keyword
        if not inside and keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = found = True
            continue
        if inside and keyword == ".endl":
            inside = False
            continue
        if inside:
            body.append(statement)
    if not found:
        raise SubsetError(f"{path}: no section {section}")
    if inside:
        raise SubsetError(f"{path}: section {section} has no .endl")
    return body


def _whole_file(path: Path) -> list[Statement]:
    body: list[Statement] = []
    depth = 0
    for statement in statements(path):
        words = statement.words
        keyword = statement.keyword

        # Skip library sections that a plain include only defines
        if keyword == ".lib" and len(words) == 2:
            depth += 1
            continue
        if keyword == ".endl":
            depth -= 1
            continue
        if depth == 0:
            body.append(statement)
    return body


def expand(path: Path, section: str | None = None, files: list[Path] | None = None,
           stack: tuple[Path, ...] = ()) -> list[Statement]:
    """Statements of a file or library section with every include inlined, in order."""
    path = Path(path).resolve()
    if path in stack:
        raise SubsetError(f"include loop through {path}")
    if files is not None and path not in files:
        files.append(path)

    body = _section_body(path, section) if section else _whole_file(path)
    result: list[Statement] = []
    for statement in body:
        words = statement.words
        keyword = statement.keyword
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise SubsetError(f"{path}:{statement.line}: garbled include")
            result += expand(_resolve(words[1], path), None, files, stack + (path,))
        elif keyword == ".lib" and len(words) == 3:
            result += expand(_resolve(words[1], path), words[2], files, stack + (path,))
        else:
            result.append(statement)
    return result


_chains: dict[tuple, tuple[tuple, list[Path]]] = {}


def include_chain(path: Path, section: str | None = None) -> list[Path]:
    """Every file that ngspice reads for a .lib or .include line, the named file first."""
    request = (str(Path(path).resolve()), section)
    if request in _chains:
        stamp, files = _chains[request]
        if _stamp(files) == stamp:
            return list(files)
    files: list[Path] = []
    expand(path, section, files)
    _chains[request] = (_stamp(files), files)
    return list(files)


def deck_files(lines: list[str]) -> list[Path]:
    """Files read through the .lib and .include lines of a deck."""
    files: list[Path] = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) == 2:
            chain = include_chain(Path(_unquote(words[1])))
        elif keyword == ".lib" and len(words) == 3:
            chain = include_chain(Path(_unquote(words[1])), words[2])
        else:
            continue
        files += [file for file in chain if file not in files]
    return files


@dataclass
class Unit:
    statements: list[Statement]
    kind: str              # "subckt", "model" or "other"
    name: str


def _units(flat: list[Statement]) -> list[Unit]:
    units: list[Unit] = []
    block: list[Statement] = []
    depth = 0
    for statement in flat:
        keyword = statement.keyword
        if keyword == ".subckt":
            depth += 1
        if depth:
            block.append(statement)
            if keyword == ".ends":
                depth -= 1
                if depth == 0:
                    units.append(Unit(block, "subckt", block[0].words[1].lower()))
                    block = []
            continue
        if keyword == ".ends":
            raise SubsetError(f"{statement.path}:{statement.line}: .ends without .subckt")
        if keyword == ".model":
            units.append(Unit([statement], "model", statement.words[1].lower()))
        else:
            units.append(Unit([statement], "other", ""))
    if depth:
        raise SubsetError(f"unterminated .subckt {block[0].words[1]} in {block[0].path}")
    return units


def _base(name: str) -> str:
    match = BINNED.match(name)
    return match.group(1) if match else name


def _element_words(block: list[Statement]) -> set[str]:
    words: set[str] = set()
    for statement in block:
        if statement.keyword.startswith("."):
            continue
        words.update(word.lower() for word in statement.words[1:] if "=" not in word)
    return words


def cell_devices(netlist: Path, cells: list[str], files: list[Path] | None = None) -> set[str]:
    """Device subcircuit and model names that the named cells instantiate."""
    blocks = {unit.name: unit for unit in _units(expand(netlist, None, files)) if unit.kind == "subckt"}
    devices: set[str] = set()
    pending = [cell.lower() for cell in cells]
    done: set[str] = set()
    while pending:
        cell = pending.pop()
        if cell in done:
            continue
        done.add(cell)
        if cell not in blocks:
            raise SubsetError(f"{netlist}: no subcircuit {cell}")
        for statement in blocks[cell].statements[1:-1]:
            words = [word for word in statement.words if "=" not in word]
            kind = statement.keyword[:1]
            if kind == "x":
                target = words[-1].lower()
            elif kind == "m" and len(words) >= 6:
                target = words[5].lower()
            elif kind == ".":
                raise SubsetError(f"{netlist}:{statement.line}: unexpected {statement.keyword} in {cell}")
            else:
                raise SubsetError(f"{netlist}:{statement.line}: element {words[0]} not handled")
            if target in blocks:
                pending.append(target)
            else:
                devices.add(target)
    return devices


def select(flat: list[Statement], devices: set[str]) -> list[Statement]:
    """Keep every statement outside device definitions, and the definitions that the devices need."""
    units = _units(flat)
    defined: dict[str, list[int]] = {}
    for index, unit in enumerate(units):
        if unit.kind in ("subckt", "model"):
            defined.setdefault(unit.name, []).append(index)
            if unit.kind == "model":
                defined.setdefault(_base(unit.name), []).append(index)

    missing = sorted(name for name in devices if name not in defined)
    if missing:
        raise SubsetError(f"devices not defined in the model section: {', '.join(missing)}")

    # Follow references from the kept subcircuits
    keep: set[int] = set()
    pending = list(devices)
    seen: set[str] = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        for index in defined.get(name, []):
            if index in keep:
                continue
            keep.add(index)
            if units[index].kind == "subckt":
                pending += [word for word in _element_words(units[index].statements) if word in defined]

    # Unused cards that draw random numbers stay, so the draw order is unchanged.
    result: list[Statement] = []
    for index, unit in enumerate(units):
        if unit.kind == "other" or index in keep:
            result += unit.statements
        elif unit.kind == "model" and any(RANDOM_CALL.search(text) for text in unit.statements[0].lines):
            result += unit.statements
    return result


def _digest(groups: list[tuple[Path, list[Path]]], extra: list[str]) -> str:
    # Name files relative to their root, so the key does not depend on the PDK location
    digest = hashlib.sha256()
    for item in extra:
        digest.update(item.encode() + b"\0")
    for base, files in groups:
        for file in files:
            digest.update(os.path.relpath(file, base).encode() + b"\0")
            digest.update(hashlib.sha256(file.read_bytes()).digest())
    return digest.hexdigest()


def code_digest() -> str:
    """Hash of this module's source, so a change to the selection builds a new subset."""
    return hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


_built: dict[tuple, tuple[tuple, Path]] = {}


def build(library: Path, section: str, netlist: Path, cells: list[str], folder: Path) -> Path:
    """Write the subset file for one section, unless an up-to-date one exists, and return its path."""
    library = Path(library).resolve()
    netlist = Path(netlist).resolve()
    cells = sorted(set(cells))
    code = code_digest()
    request = (str(library), section, str(netlist), tuple(cells), str(folder), code)

    # Reuse the last build while no source file has changed
    if request in _built:
        stamp, path = _built[request]
        if path.is_file() and _stamp([Path(item[0]) for item in stamp]) == stamp:
            return path

    files: list[Path] = []
    flat = expand(library, section, files)
    netlist_files: list[Path] = []
    devices = cell_devices(netlist, cells, netlist_files)
    sources = files + [file for file in netlist_files if file not in files]
    key = _digest([(library.parent, files), (netlist.parent, netlist_files)], [FORMAT, code, section, *cells])
    target = Path(folder) / section / key[:16] / "models.spice"

    if not target.is_file():
        kept = select(flat, devices)
        header = [
            f"* Model subset of section {section} of {library.name}",
            f"* for {' '.join(cells)}",
            "",
        ]
        body = [text for statement in kept for text in statement.lines]
        target.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=".models-", suffix=".tmp")
        try:
            with os.fdopen(handle, "w") as stream:
                stream.write("\n".join(header + body) + "\n")
            os.replace(temporary, target)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise

    _built[request] = (_stamp(sources), target)
    return target


def kit_cells(kit) -> list[str]:
    cells = {kit.enable}
    for stage in kit.stages:
        cells.update(stage.cells)
    return sorted(cells)


def subset_lines(kit, section: str, folder: Path | None = None) -> list[str]:
    """Deck lines that load the subset of a model section for the kit's cells."""
    folder = Path(folder) if folder else BUILD / "models" / kit.name
    path = build(kit.models, section, kit.netlist, kit_cells(kit), folder)
    return [f".include {path}"]
