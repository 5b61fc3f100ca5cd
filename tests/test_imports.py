import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "vicorner"
ROOMS = ("statistics", "checks")
# the command line hands every command to the module that does its work, so it alone may import a room
SHELL = ("cli",)


def module_names(folder):
    """{dotted name inside the package: path} of every module; a subpackage's __init__ takes its name."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = list(path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__" and len(parts) > 1:
            parts.pop()
        found[".".join(parts)] = path
    return found


def graph(folder):
    """{module: modules of the same package it imports}, imports inside functions included.

    Modules are named by their dotted path inside the package, such as
    statistics.search. A module that does not parse raises SyntaxError naming
    its file.
    """
    folder = Path(folder)
    package = folder.name
    paths = module_names(folder)
    found = {}
    for name, path in paths.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        # the package that a relative import of this module starts from
        home = name.split(".") if path.name == "__init__.py" and name != "__init__" else name.split(".")[:-1]
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                for alias in node.names:
                    parts = alias.name.split(".")
                    if parts[0] == package and len(parts) > 1:
                        targets.add(".".join(parts[1:]))
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = home[:len(home) - node.level + 1]
                    parts = base + (node.module.split(".") if node.module else [])
                elif node.module and node.module.split(".")[0] == package:
                    parts = node.module.split(".")[1:]
                else:
                    continue
                if parts:
                    targets.add(".".join(parts))
                # an imported name may be a module of its own
                targets.update(".".join(parts + [alias.name]) for alias in node.names)
        found[name] = sorted((targets & set(paths)) - {name})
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
    assert {"characterise", "statistics.search"} <= set(imports["statistics.hsmc"])
    # cli imports its stages inside the commands only
    assert {"characterise", "corners", "library", "checks.check", "statistics.hsmc"} <= set(imports["cli"])
    for low in ("corners", "libread", "results"):
        assert not {"characterise", "liberty", "checks.report", "grids"} & set(imports[low]), low


def room_imports(imports, rooms=ROOMS, shell=SHELL):
    """(module, room module) of every import of a room by a module of the method.

    The method is every module directly in the package but the shell.
    """
    found = []
    for module, targets in sorted(imports.items()):
        if "." in module or module in rooms or module in shell:
            continue
        found += [(module, target) for target in targets if target.split(".")[0] in rooms]
    return found


def check_rooms(folder):
    found = room_imports(graph(folder))
    assert not found, "the method imports a room: " + ", ".join(f"{module} -> {target}" for module, target in found)


def test_no_module_of_the_method_imports_a_room():
    check_rooms(PACKAGE)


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


def rooms_package(tmp_path, kit_text):
    """A package with a method (cells, kit), a shell (cli) and two rooms, kit holding kit_text."""
    folder = package(tmp_path, {"cells": "VALUE = 1\n", "kit": kit_text, "cli": "from .checks import check\n"})
    rooms = {"statistics": {"search": "from .. import cells\n\nVALUE = 2\n"},
             "checks": {"check": "from ..statistics import search\nfrom ..cells import VALUE\n"}}
    for room, modules in rooms.items():
        (folder / room).mkdir()
        (folder / room / "__init__.py").write_text("")
        for module, module_text in modules.items():
            (folder / room / f"{module}.py").write_text(module_text)
    return folder


def test_imports_of_and_from_subpackages_are_resolved(tmp_path):
    imports = graph(rooms_package(tmp_path, "from . import cells\n"))
    assert imports["statistics.search"] == ["cells"]
    assert imports["checks.check"] == ["cells", "statistics", "statistics.search"]
    assert imports["cli"] == ["checks", "checks.check"] and imports["kit"] == ["cells"]
    assert cycle(imports) is None


def test_a_circle_between_rooms_is_found(tmp_path):
    folder = rooms_package(tmp_path, "from . import cells\n")
    (folder / "statistics" / "search.py").write_text("def late():\n    from ..checks import check\n    return check\n")
    assert cycle(graph(folder)) == ["checks.check", "statistics.search", "checks.check"]


@pytest.mark.parametrize("kit_text, named", [
    ("from .statistics import search\n", "statistics.search"),
    ("from . import checks\n", "checks"),
    ("from .checks.check import VALUE\n", "checks.check"),
    ("from fake.checks import check\n", "checks.check"),
    ("import fake.statistics.search\n", "statistics.search"),
    ("def late():\n    from .checks import check\n    return check\n", "checks.check"),
])
def test_a_method_module_that_imports_a_room_fails_until_it_no_longer_does(tmp_path, kit_text, named):
    folder = rooms_package(tmp_path, kit_text)
    with pytest.raises(AssertionError, match=f"the method imports a room: .*kit -> {named}"):
        check_rooms(folder)
    (folder / "kit.py").write_text("from . import cells\n")
    check_rooms(folder)


def test_rooms_and_the_shell_may_import_the_method_and_the_rooms(tmp_path):
    folder = rooms_package(tmp_path, "from .cells import VALUE\n")
    (folder / "cli.py").write_text("from .statistics import search\n\n\ndef run():\n    from . import checks\n")
    check_rooms(folder)
