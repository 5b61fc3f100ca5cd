import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "vicorner"


def graph(folder):
    """{module: modules of the same package it imports}, imports inside functions included.

    A module that does not parse raises SyntaxError naming its file.
    """
    folder = Path(folder)
    package = folder.name
    names = {path.stem for path in folder.glob("*.py")}
    found = {}
    for path in sorted(folder.glob("*.py")):
        tree = ast.parse(path.read_text(), filename=str(path))
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                for alias in node.names:
                    parts = alias.name.split(".")
                    if parts[0] == package and len(parts) > 1:
                        targets.add(parts[1])
            elif isinstance(node, ast.ImportFrom):
                if node.level == 1:
                    parts = node.module.split(".") if node.module else []
                elif node.level == 0 and node.module and node.module.split(".")[0] == package:
                    parts = node.module.split(".")[1:]
                else:
                    continue
                if parts:
                    targets.add(parts[0])
                else:
                    targets.update(alias.name for alias in node.names)
        found[path.stem] = sorted((targets & names) - {path.stem})
    return found


def cycle(imports):
    """The first chain of modules that leads back to its start, such as [a, b, a], or None."""
    state = {}

    def visit(module, chain):
        state[module] = "open"
        for target in imports.get(module, ()):
            if state.get(target) == "open":
                return chain[chain.index(target):] + [target]
            if target not in state:
                found = visit(target, chain + [target])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(imports):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_no_module_of_the_package_imports_one_that_imports_it_back():
    imports = graph(PACKAGE)
    found = cycle(imports)
    assert found is None, f"vicorner imports in a circle: {' -> '.join(found)}"


def test_the_graph_holds_the_layers_and_the_imports_inside_functions():
    imports = graph(PACKAGE)
    assert "libread" in imports["grids"] and "results" in imports["liberty"]
    # cli imports its stages inside the commands only
    assert {"characterise", "corners", "library", "refine"} <= set(imports["cli"])
    for low in ("corners", "libread", "results"):
        assert not {"characterise", "liberty", "report", "grids"} & set(imports[low]), low


# the test's own logic, on small packages

def package(tmp_path, modules, name="fake"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for module, text in modules.items():
        (folder / f"{module}.py").write_text(text)
    return folder


@pytest.mark.parametrize("first, second", [
    ("from . import second\n", "from .first import VALUE\n"),
    ("import fake.second\n", "from fake import first\n"),
    ("from fake.second import VALUE\n", "from . import first as named\n"),
])
def test_a_circle_of_two_is_found_naming_both(tmp_path, first, second):
    found = cycle(graph(package(tmp_path, {"first": first + "VALUE = 1\n", "second": second + "VALUE = 2\n"})))
    assert found is not None and set(found) == {"first", "second"} and found[0] == found[-1]


def test_a_circle_closed_inside_a_function_is_found(tmp_path):
    modules = {"first": "from . import second\n",
               "second": "def late():\n    from . import third\n    return third\n",
               "third": "import os\n\n\ndef later():\n    from .first import VALUE\n    return VALUE, os\n"}
    assert cycle(graph(package(tmp_path, modules))) == ["first", "second", "third", "first"]


def test_layers_without_a_circle_pass(tmp_path):
    modules = {"top": "from . import middle, low\n\n\ndef run():\n    from . import low\n    return low\n",
               "middle": "from .low import VALUE\n",
               "low": "import json\nfrom pathlib import Path\n\nVALUE = 1\n"}
    imports = graph(package(tmp_path, modules))
    assert imports["top"] == ["low", "middle"] and imports["low"] == []
    assert cycle(imports) is None


def test_a_module_that_does_not_parse_fails(tmp_path):
    folder = package(tmp_path, {"first": "from . import second\n", "second": "def broken(:\n    pass\n"})
    with pytest.raises(SyntaxError) as raised:
        graph(folder)
    assert raised.value.filename.endswith("second.py")
