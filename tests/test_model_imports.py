"""The model's modules import without a circle: each module of model/ imports alone in a fresh
interpreter, and the graph of the imports written in model/'s source (at a module's top and inside
its functions alike) between model/'s and ebbquad/'s modules has no circle. The graph is read
from the source because a circle closed by an import inside a function (model.slice's of
model.centre, while model.centre imported model.slice at its top) imports alone without error.

An edge goes from the importing module to the deepest module of the repository that the import
names (`from . import centre` in model/slice.py: model.centre; `from model.characterise.common
import X`: model.characterise.common, not the package's __init__). The checker is tried on the
packages of tests/cases/import_circle/ (README.md there): a known circle found, a clean package
passed, a module that does not parse refused."""

import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "import_circle"


def module_files(root, packages):
    """{dotted module name: path} of every .py under each package folder of root."""
    found = {}
    for package in packages:
        base = root / package
        if not (base / "__init__.py").is_file():
            raise FileNotFoundError(f"{base} is not a package")
        for path in sorted(base.rglob("*.py")):
            parts = list(path.relative_to(root).with_suffix("").parts)
            if parts[-1] == "__init__":
                parts = parts[:-1]
            found[".".join(parts)] = path
    return found


def _deepest(name, modules):
    """The longest prefix of the dotted name that is a module of the set, or None."""
    parts = name.split(".")
    for n in range(len(parts), 0, -1):
        if ".".join(parts[:n]) in modules:
            return ".".join(parts[:n])
    return None


def import_graph(root, packages):
    """{module: set of the repository's modules it imports anywhere in its source}. A file that
    does not parse raises SyntaxError."""
    modules = module_files(root, packages)
    graph = {}
    for name, path in modules.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        is_package = path.name == "__init__.py"
        package = name if is_package else name.rpartition(".")[0]
        edges = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = package.split(".")
                    if node.level - 1 > len(base) - 1:
                        raise ImportError(f"{path}: relative import beyond the top package")
                    base = base[:len(base) - (node.level - 1)]
                    stem = ".".join(base + ([node.module] if node.module else []))
                else:
                    stem = node.module
                # `from P import m` names the module P.m where m is one, else P itself
                names = [f"{stem}.{alias.name}" for alias in node.names
                         if f"{stem}.{alias.name}" in modules] or [stem]
            else:
                continue
            for target in names:
                hit = _deepest(target, modules)
                if hit is not None and hit != name:
                    edges.add(hit)
        graph[name] = edges
    return graph


def circles(graph):
    """Each circle of the graph once, as a list of modules from its first to itself again."""
    found, seen_keys = [], set()
    state = {}

    def visit(node, path):
        state[node] = "open"
        path.append(node)
        for nxt in sorted(graph.get(node, ())):
            if state.get(nxt) == "open":
                loop = path[path.index(nxt):] + [nxt]
                key = frozenset(loop)
                if key not in seen_keys:
                    seen_keys.add(key)
                    found.append(loop)
            elif nxt not in state:
                visit(nxt, path)
        path.pop()
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node, [])
    return found


def test_checker_finds_a_circle_closed_inside_a_function():
    graph = import_graph(CASES, ["circled"])
    assert graph["circled.a"] == {"circled.b"}
    assert graph["circled.b"] == {"circled.a"}
    assert circles(graph) == [["circled.a", "circled.b", "circled.a"]]


def test_checker_passes_a_clean_package_and_reads_each_form_of_import():
    graph = import_graph(CASES, ["clean"])
    assert graph["clean.a"] == {"clean.common", "clean.b"}
    assert graph["clean.b"] == {"clean.common"}
    assert graph["clean.pkg"] == {"clean.pkg.leaf"}
    assert graph["clean.pkg.leaf"] == {"clean.common"}
    assert circles(graph) == []


def test_checker_refuses_a_module_that_does_not_parse():
    with pytest.raises(SyntaxError):
        import_graph(CASES, ["garbled"])


def test_checker_refuses_a_missing_package():
    with pytest.raises(FileNotFoundError):
        import_graph(CASES, ["absent"])


def test_circle_of_two_found_in_either_order():
    assert circles({"x": {"y"}, "y": {"x"}}) == [["x", "y", "x"]]
    assert circles({"y": {"x"}, "x": {"y"}}) == [["x", "y", "x"]]
    assert circles({"x": {"y"}, "y": {"z"}, "z": set()}) == []


def test_model_has_no_import_circle():
    graph = import_graph(ROOT, ["model", "ebbquad"])
    assert "model.slice" in graph and "model.centre" in graph
    assert "model.centre" in graph["model.slice"]            # the import inside ser_centre is read
    assert "model.slice" not in graph["model.centre"]
    assert circles(graph) == []


MODEL_MODULES = sorted(n for n in module_files(ROOT, ["model"]) if not n.endswith("__main__"))


@pytest.mark.parametrize("name", MODEL_MODULES)
def test_model_module_imports_alone(name):
    done = subprocess.run([sys.executable, "-c", f"import {name}"], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, f"import {name} alone failed:\n{done.stderr}"
