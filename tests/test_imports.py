# Package import graph

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "bowtreesizer"

# Modules that each run one kind of bench
BENCHES = {"leakage", "conversion", "detector", "wellbound", "follower", "trim", "supply"}


def imports_of(source, name="module"):
    """Package modules that one module imports, at its top or inside a function."""
    try:
        tree = ast.parse(source, filename=name)
    except SyntaxError as error:
        raise ValueError(f"{name}: cannot parse ({error.msg})") from None
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("bowtreesizer."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names
                         if alias.name.startswith("bowtreesizer."))
    return found


def graph():
    modules = {path.stem: path for path in PACKAGE.glob("*.py") if path.stem != "__init__"}
    return {name: imports_of(path.read_text(), path.name) & set(modules) for name, path in modules.items()}


def circle(edges):
    """One circle of imports as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(edges.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_reader_sees_relative_absolute_and_lazy_imports():
    source = ("from . import bench, core\nfrom .well import probe\nimport bowtreesizer.order\n"
              "def late():\n    from . import size\n")
    assert imports_of(source) == {"bench", "core", "well", "order", "size"}


def test_garbled_module_fails():
    with pytest.raises(ValueError, match="cannot parse"):
        imports_of("from . import (bench\n", "garbled.py")


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b", "c"}, "b": {"c"}, "c": set()}, None),
])
def test_circle_finder(edges, expected):
    assert circle(edges) == expected


def test_package_has_no_circle():
    edges = graph()
    print(f"read the imports of {len(edges)} modules", flush=True)
    assert circle(edges) is None


REUSED = pytest.mark.xfail(strict=True, reason="the trim and supply benches run their discharges through the "
                                               "conversion bench's session of the core, which belongs in a "
                                               "module of its own")


@pytest.mark.parametrize("bench", [pytest.param(name, marks=REUSED) if name in ("trim", "supply") else name
                                   for name in sorted(BENCHES)])
def test_bench_imports_no_other_bench(bench):
    others = graph()[bench] & (BENCHES - {bench})
    print(f"{bench} imports {', '.join(sorted(graph()[bench]))}", flush=True)
    assert not others
