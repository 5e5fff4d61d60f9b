"""The package's imports run one way: no import cycle, and no module takes another module's underscore names."""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "imports"


def modules(root: Path, package: str) -> dict[str, Path]:
    """{dotted name: file} of every module under root/package; a package's __init__.py stands for the package."""
    out = {}
    for path in sorted((root / package).rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        out[".".join(parts)] = path
    if not out:
        raise FileNotFoundError(f"no module under {root / package}")
    return out


def imports(name: str, path: Path, known: set[str]) -> list[tuple[str, str | None, ast.AST]]:
    """(module, name or None, node) of every import of a known module anywhere in the file, function bodies
    included. `from P import x` imports the submodule P.x when that is a module, else the name x of P."""
    tree = ast.parse(path.read_text(), filename=str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            out += [(alias.name, None, node) for alias in node.names if alias.name in known]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                if node.level > len(parts):
                    raise ValueError(f"{path}:{node.lineno}: relative import beyond the top of the package")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            for alias in node.names:
                if f"{base}.{alias.name}" in known:
                    out.append((f"{base}.{alias.name}", None, node))
                elif base in known:
                    out.append((base, alias.name, node))
    return out


def graph(root: Path, package: str) -> dict[str, set[str]]:
    """{module: the package's modules it imports}."""
    mods = modules(root, package)
    return {name: {target for target, _, _ in imports(name, path, set(mods))} for name, path in mods.items()}


def reachable(edges: dict[str, set[str]], start: str) -> set[str]:
    """Every module that importing `start` imports, directly or through others."""
    seen, todo = set(), [start]
    while todo:
        for nxt in edges[todo.pop()] - seen:
            seen.add(nxt)
            todo.append(nxt)
    return seen


def cycles(edges: dict[str, set[str]]) -> list[list[str]]:
    """One cycle per edge that closes one in a depth-first walk, as [a, b, ..., a]."""
    found, state, path = [], {}, []

    def visit(node):
        state[node] = "open"
        path.append(node)
        for nxt in sorted(edges.get(node, ())):
            if state.get(nxt) == "open":
                found.append(path[path.index(nxt):] + [nxt])
            elif nxt not in state:
                visit(nxt)
        path.pop()
        state[node] = "done"

    for node in sorted(edges):
        if node not in state:
            visit(node)
    return found


def private_uses(root: Path, package: str) -> list[str]:
    """Every use of another module's underscore name (dunder names aside): imported by name, or read as an
    attribute of a name bound to a module of the package."""
    mods = modules(root, package)
    out = []
    for name, path in mods.items():
        found = imports(name, path, set(mods))
        bound = {}
        for target, imported, node in found:
            if imported is None:
                for alias in node.names:
                    if isinstance(node, ast.ImportFrom):
                        bound[alias.asname or alias.name] = target
                    elif alias.asname:
                        bound[alias.asname] = alias.name
                    else:
                        bound[alias.name.partition(".")[0]] = alias.name.partition(".")[0]
            elif target != name and imported.startswith("_") and not imported.startswith("__"):
                out.append(f"{path.relative_to(root)}:{node.lineno}: imports {imported} from {target}")

        def module_of(node):
            if isinstance(node, ast.Name):
                return bound.get(node.id)
            if isinstance(node, ast.Attribute):
                base = module_of(node.value)
                if base and f"{base}.{node.attr}" in mods:
                    return f"{base}.{node.attr}"
            return None

        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Attribute) and node.attr.startswith("_") and not node.attr.startswith("__"):
                target = module_of(node.value)
                if target and target != name:
                    out.append(f"{path.relative_to(root)}:{node.lineno}: reads {target}.{node.attr}")
    return out


# the package

def test_the_package_imports_in_one_direction():
    edges = graph(ROOT, "overtime")
    assert "overtime.idvg" in edges["overtime.inject.card"]                  # a module-level import
    assert "overtime.characterise" in edges["overtime.cli"]                  # one inside a function
    found = cycles(edges)
    assert not found, "import cycles: " + "; ".join(" -> ".join(c) for c in found)


def test_the_characteriser_knows_nothing_of_ageing_and_the_bottom_imports_nothing():
    edges = graph(ROOT, "overtime")
    ageing = {"overtime.ageing", "overtime.profile", "overtime.stress.logtime", "overtime.stress.powerlaw",
              "overtime.inject.source", "overtime.inject.card", "overtime.idvg"}
    assert reachable(edges, "overtime.cli") >= ageing
    assert reachable(edges, "overtime.characterise") == {"overtime.corners", "overtime.kit", "overtime.netlist",
                                                         "overtime.spice"}
    for bottom in ("overtime.corners", "overtime.kit", "overtime.spice"):
        assert edges[bottom] == set(), bottom


def test_no_module_takes_another_modules_underscore_names():
    found = private_uses(ROOT, "overtime")
    assert not found, "\n".join(found)


# the cases

def test_a_cycle_through_a_function_level_absolute_import_is_named():
    assert cycles(graph(CASES, "cyclic")) == [["cyclic.a", "cyclic.b", "cyclic.c", "cyclic.a"]]


def test_importing_a_sibling_submodule_is_no_edge_to_the_package():
    edges = graph(CASES, "acyclic")
    assert edges == {"acyclic": {"acyclic.a"}, "acyclic.a": {"acyclic.b"}, "acyclic.b": set()}
    assert cycles(edges) == []


def test_underscore_names_of_another_module_are_found_and_own_ones_are_not():
    assert private_uses(CASES, "private") == ["private/b.py:4: imports _helper from private.a",
                                              "private/b.py:10: reads private.a._limit"]


def test_a_module_that_does_not_parse_fails(tmp_path):
    (tmp_path / "garbled").mkdir()
    (tmp_path / "garbled" / "a.py").write_text("from . import (b\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path, "garbled")


def test_a_missing_package_or_an_import_past_its_top_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        graph(tmp_path, "absent")
    (tmp_path / "flat").mkdir()
    (tmp_path / "flat" / "a.py").write_text("from ... import b\n")
    with pytest.raises(ValueError, match="beyond the top"):
        graph(tmp_path, "flat")
