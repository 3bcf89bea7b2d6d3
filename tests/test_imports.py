# Package import tests

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = "opvar"
CHECKS = "opvar.checks"


def module_files(top: Path, package: str) -> dict[str, Path]:
    """Every module of a package folder by its dotted name, a package by its own name."""
    modules = {}
    for path in sorted(top.rglob("*.py")):
        parts = [package, *path.relative_to(top).with_suffix("").parts]
        if parts[-1] == "__init__":
            parts.pop()
        modules[".".join(parts)] = path
    return modules


def imported(name: str, path: Path, modules: dict[str, Path]) -> set[str]:
    """Modules of the package that one module imports, at the top or inside a function."""
    found = set()
    home = name if path.name == "__init__.py" else name.rpartition(".")[0]
    for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"), filename=str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in modules)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = home.split(".")[: len(home.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            for alias in node.names:
                if f"{base}.{alias.name}" in modules:
                    found.add(f"{base}.{alias.name}")
                elif base in modules:
                    found.add(base)
    found.discard(name)
    return found


def graph(top: Path, package: str) -> dict[str, set[str]]:
    modules = module_files(top, package)
    if not modules:
        raise FileNotFoundError(f"no modules under {top}")
    return {name: imported(name, path, modules) for name, path in modules.items()}


def circles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected groups of more than one module, each sorted."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(groups)


def below_checks(edges: dict[str, set[str]], checks: str) -> list[str]:
    """Product modules that import a check."""
    inside = lambda name: name == checks or name.startswith(checks + ".")
    return sorted(f"{name} imports {target}" for name, targets in edges.items() if not inside(name)
                  for target in sorted(targets) if inside(target))


def write_package(top: Path, files: dict[str, str]) -> Path:
    for relative, text in files.items():
        path = top / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return top


# The package itself

def test_package_has_no_import_circle():
    edges = graph(ROOT / PACKAGE, PACKAGE)
    print(f"{len(edges)} modules, {sum(map(len, edges.values()))} imports inside the package")
    assert len(edges) > 20
    assert circles(edges) == []


def test_product_modules_never_import_the_checks():
    edges = graph(ROOT / PACKAGE, PACKAGE)
    assert any(name.startswith(CHECKS + ".") for name in edges)
    assert below_checks(edges, CHECKS) == []


# The reader on small packages

def test_reader_finds_a_circle_through_a_function_level_import(tmp_path):
    top = write_package(tmp_path / "pkg", {
        "__init__.py": "",
        "alpha.py": "from pkg import beta\n",
        "beta.py": "def late():\n    from pkg.gamma import value\n    return value\n",
        "gamma.py": "import pkg.alpha\nvalue = 1\n",
        "delta.py": "from pkg import alpha\n",
    })
    edges = graph(top, "pkg")
    assert edges["pkg.beta"] == {"pkg.gamma"}
    assert circles(edges) == [["pkg.alpha", "pkg.beta", "pkg.gamma"]]


def test_reader_tells_a_submodule_from_a_name_of_the_package(tmp_path):
    top = write_package(tmp_path / "pkg", {
        "__init__.py": "ROOT = 1\n",
        "sub/__init__.py": "",
        "sub/cache.py": "from pkg import ROOT\n",
        "sub/pool.py": "from pkg.sub import cache as store\nfrom . import cache\nfrom .. import ROOT\n",
    })
    edges = graph(top, "pkg")
    assert edges["pkg.sub.pool"] == {"pkg.sub.cache", "pkg"}
    assert edges["pkg.sub.cache"] == {"pkg"}
    assert circles(edges) == []


def test_two_separate_circles_are_both_reported(tmp_path):
    top = write_package(tmp_path / "pkg", {
        "__init__.py": "",
        "a.py": "import pkg.b\n", "b.py": "import pkg.a\n",
        "c.py": "import pkg.d\n", "d.py": "import pkg.c\n",
    })
    assert circles(graph(top, "pkg")) == [["pkg.a", "pkg.b"], ["pkg.c", "pkg.d"]]


def test_product_module_importing_a_check_is_named(tmp_path):
    top = write_package(tmp_path / "pkg", {
        "__init__.py": "",
        "model.py": "def key():\n    from pkg.checks.prediction import LIMIT\n    return LIMIT\n",
        "checks/__init__.py": "",
        "checks/prediction.py": "from pkg import model\nLIMIT = 1\n",
    })
    edges = graph(top, "pkg")
    assert below_checks(edges, "pkg.checks") == ["pkg.model imports pkg.checks.prediction"]
    assert circles(edges) == [["pkg.checks.prediction", "pkg.model"]]


def test_garbled_module_fails(tmp_path):
    top = write_package(tmp_path / "pkg", {"__init__.py": "", "broken.py": "from pkg import (\n"})
    with pytest.raises(SyntaxError):
        graph(top, "pkg")


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        graph(tmp_path / "absent", "absent")
