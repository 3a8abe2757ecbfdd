import ast
from pathlib import Path

import pytest

SOURCE = Path(__file__).parent.parent / "src"


def _module_name(path, top):
    parts = list(path.relative_to(top).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(top):
    """Module -> the modules of the same tree that it imports, at any depth of its code."""
    paths = {_module_name(path, top): path for path in sorted(Path(top).rglob("*.py"))}
    graph = {}
    for name, path in paths.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names if alias.name in paths)
            elif isinstance(node, ast.ImportFrom):
                base = package
                for _ in range(node.level - 1):
                    base = base.rpartition(".")[0]
                base = ".".join(part for part in (base if node.level else "", node.module or "") if part)
                for alias in node.names:
                    target = f"{base}.{alias.name}"
                    if target in paths:
                        found.add(target)
                    elif base in paths:
                        found.add(base)
        graph[name] = found - {name}
    return graph


def loop(graph):
    """One import loop as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for target in sorted(graph.get(name, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def _tree(tmp_path, files):
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def test_the_house_has_no_import_loop():
    assert loop(imports(SOURCE)) is None


def test_layout_only_draws():
    found = imports(SOURCE)["yardcells.layout"]
    assert not {name for name in found if name.startswith(("yardcells.char", "yardcells.route"))}


def test_only_the_top_run_imports_both_characterisers():
    graph = imports(SOURCE)
    assert "yardcells.char.combinational" not in graph["yardcells.char.clocked"]
    assert "yardcells.char.clocked" not in graph["yardcells.char.combinational"]
    below = [name for name in graph if not name.startswith(("yardcells.char", "yardcells.build", "yardcells.__main__"))]
    assert not [name for name in below if any(target.startswith("yardcells.char") for target in graph[name])]


@pytest.mark.parametrize("files, expected", [
    ({"p/__init__.py": "", "p/a.py": "from . import b\n", "p/b.py": "def f():\n    from .a import g\n"},
     ["p.a", "p.b", "p.a"]),
    ({"p/__init__.py": "", "p/b.py": "from .a import g\n", "p/a.py": "from .b import f\n"}, ["p.a", "p.b", "p.a"]),
    ({"p/__init__.py": "", "p/q/__init__.py": "", "p/q/c.py": "from ...p import d\n", "p/d.py": "from .q import c\n"},
     ["p.d", "p.q.c", "p.d"]),
])
def test_a_loop_is_found_in_either_order(tmp_path, files, expected):
    assert loop(imports(_tree(tmp_path, files))) == expected


def test_a_tree_without_a_loop_passes(tmp_path):
    files = {"p/__init__.py": "from .a import g\n", "p/a.py": "import os\nfrom . import b\n", "p/b.py": "x = 1\n"}
    assert loop(imports(_tree(tmp_path, files))) is None


def test_a_garbled_module_fails(tmp_path):
    with pytest.raises(SyntaxError):
        imports(_tree(tmp_path, {"p/__init__.py": "", "p/a.py": "from . import (\n"}))
