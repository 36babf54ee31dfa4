import ast

import pytest

from conftest import ROOT

PACKAGE = ROOT / "kurstack"
RUNNER = {"SimulationError", "SPICEINIT", "ERRORS", "run", "VALUE", "printed"}


def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def modules():
    return {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imported(name, path, known):
    """The kurstack modules that a module imports anywhere in its body, functions included."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in known)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.rsplit(".", node.level - 1)[0]
                source = f"{base}.{node.module}" if node.module else base
            else:
                source = node.module
            for alias in node.names:
                # a name can be a submodule (from . import ngspice) or a name the module defines
                submodule = f"{source}.{alias.name}"
                if submodule in known:
                    found.add(submodule)
                elif source in known:
                    found.add(source)
    found.discard(name)
    return found


def graph():
    known = modules()
    return {name: imported(name, path, known) for name, path in known.items()}


def find_cycle(edges):
    """A list of modules that leads back to its first, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        trail.append(node)
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail)
                if found:
                    return found
        state[node] = "done"
        trail.pop()
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [])
            if found:
                return found
    return None


def from_pairs(pairs):
    edges = {}
    for source, target in pairs:
        edges.setdefault(source, set()).add(target)
    return edges


@pytest.mark.parametrize("order", [1, -1])
def test_cycle_finder(order):
    looped = [("a", "b"), ("b", "c"), ("c", "a"), ("c", "d")][::order]
    cycle = find_cycle(from_pairs(looped))
    assert cycle and cycle[0] == cycle[-1] and set(cycle) == {"a", "b", "c"}
    assert find_cycle(from_pairs([("a", "b"), ("b", "c"), ("a", "c"), ("c", "d")][::order])) is None


def test_package_has_no_import_cycle():
    edges = graph()

    # every form of import is seen
    assert "kurstack.ngspice" in edges["kurstack.devices"]
    assert "kurstack.devices" in edges["kurstack.etest"]
    assert "kurstack.design" in edges["kurstack.sizing.tables"]
    assert "kurstack.devices" in edges["kurstack.cli"]

    cycle = find_cycle(edges)
    assert cycle is None, "import cycle: " + " -> ".join(cycle)


def test_design_imports_no_kurstack_module():
    assert graph()["kurstack.design"] == set()


def test_ngspice_only_runs_ngspice():
    tree = ast.parse((PACKAGE / "ngspice.py").read_text())
    defined = set()
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            defined.add(node.name)
        elif isinstance(node, ast.Assign):
            for target in node.targets:
                defined.update(item.id for item in ast.walk(target) if isinstance(item, ast.Name))
        elif isinstance(node, (ast.AnnAssign, ast.AugAssign)) and isinstance(node.target, ast.Name):
            defined.add(node.target.id)
    assert defined <= RUNNER, f"ngspice.py defines {sorted(defined - RUNNER)}"

    # design for DesignError alone
    taken = {(node.module, alias.name) for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.level
             for alias in node.names}
    assert taken <= {("design", "DesignError")}
