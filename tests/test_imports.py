import ast
from pathlib import Path

import pytest

import shelfchar

PACKAGE = Path(shelfchar.__file__).parent


def module_names(root):
    root = Path(root)
    names = {}
    for path in sorted(root.rglob("*.py")):
        parts = (root.name,) + path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def _targets(node, module, is_package, known):
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names if alias.name in known]

    if node.level == 0:
        base = node.module
    else:
        anchor = module.split(".") if is_package else module.split(".")[:-1]
        if node.level - 1 >= len(anchor):
            return []
        anchor = anchor[:len(anchor) - (node.level - 1)]
        base = ".".join(anchor + ([node.module] if node.module else []))

    # a name taken from a package is its submodule if there is one, else the package itself
    found = []
    for alias in node.names:
        submodule = f"{base}.{alias.name}"
        if submodule in known:
            found.append(submodule)
        elif base in known:
            found.append(base)
    return found


def import_graph(root):
    """Modules of the package that each module imports, at load time or inside a function."""
    known = module_names(root)
    graph = {}
    for module, path in known.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        is_package = path.name == "__init__.py"
        graph[module] = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                graph[module].update(_targets(node, module, is_package, known))
    return graph


def find_cycle(graph):
    """One import circle as a list of modules that starts and ends on the same one, or None."""
    state = {}
    trail = []

    def visit(module):
        state[module] = "open"
        trail.append(module)
        for target in sorted(graph.get(module, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        trail.pop()
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return None


def plant(root, files):
    root.mkdir()
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


# PACKAGE

def test_package_has_no_import_circle():
    cycle = find_cycle(import_graph(PACKAGE))
    assert cycle is None, "import circle: " + " -> ".join(cycle)


def test_package_graph_is_read():
    graph = import_graph(PACKAGE)
    assert "shelfchar.__main__" in graph
    assert "shelfchar.liberty" in graph["shelfchar.kit"]
    assert {"shelfchar.kit", "shelfchar.liberty"} <= graph["shelfchar.merge"]
    assert "shelfchar.runner" in graph["shelfchar.datasheet"]


def test_liberty_imports_nothing_of_the_package():
    assert import_graph(PACKAGE)["shelfchar.liberty"] == set()


# PLANTED PACKAGES

def test_every_import_form_is_resolved(tmp_path):
    root = plant(tmp_path / "plant", {
        "__init__.py": "",
        "top.py": "import plant.low\nfrom plant import mid\nfrom . import side as other\nfrom plant.inner import deep\n",
        "mid.py": "def later():\n    from .low import VALUE\n    return VALUE\n",
        "low.py": "import os\nVALUE = 1\n",
        "side.py": "from . import VALUE_THAT_IS_NOT_A_MODULE\n",
        "inner/__init__.py": "from .. import low\n",
        "inner/deep.py": "from ..mid import later\n",
    })
    assert import_graph(root) == {
        "plant": set(),
        "plant.top": {"plant.low", "plant.mid", "plant.side", "plant.inner.deep"},
        "plant.mid": {"plant.low"},
        "plant.low": set(),
        "plant.side": {"plant"},
        "plant.inner": {"plant.low"},
        "plant.inner.deep": {"plant.mid"},
    }


def test_planted_circle_is_reported(tmp_path):
    root = plant(tmp_path / "plant", {
        "__init__.py": "",
        "first.py": "from . import second\n",
        "second.py": "def late():\n    from .third import thing\n    return thing\n",
        "third.py": "import plant.first\nthing = 1\n",
    })
    assert find_cycle(import_graph(root)) == ["plant.first", "plant.second", "plant.third", "plant.first"]


def test_module_importing_itself_is_a_circle(tmp_path):
    root = plant(tmp_path / "plant", {"__init__.py": "", "alone.py": "from plant import alone\n"})
    assert find_cycle(import_graph(root)) == ["plant.alone", "plant.alone"]


def test_line_of_imports_is_no_circle(tmp_path):
    root = plant(tmp_path / "plant", {
        "__init__.py": "",
        "first.py": "from . import second, third\n",
        "second.py": "from . import third\n",
        "third.py": "import json\n",
    })
    assert find_cycle(import_graph(root)) is None


def test_module_that_does_not_parse_fails(tmp_path):
    root = plant(tmp_path / "plant", {"__init__.py": "", "broken.py": "def half(:\n    return\n"})
    with pytest.raises(SyntaxError) as error:
        import_graph(root)
    assert error.value.filename.endswith("broken.py")
