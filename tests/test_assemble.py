import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kit_files import CORNER, DFXTP, kit_header, parsed_corner
from test_liberty import results
from vicorner import cli, grids, libread, liberty
from vicorner import results as results_module

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "assemble"
DFRTP, DLXTP = "sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__dlxtp_1"
SAMPLE = [DFXTP, DLXTP]


def case(name):
    return (CASES / name).read_text()


def assemble(committed="committed.lib", built="built.lib", cells=SAMPLE, committed_text=None, built_text=None):
    return liberty.assemble(case(committed) if committed_text is None else committed_text,
                            case(built) if built_text is None else built_text, cells, committed, built)


def failure(**given):
    with pytest.raises(liberty.LibertyError) as raised:
        assemble(**given)
    message = str(raised.value)
    assert len(message.splitlines()) == 1
    return message


def group_lines(text, cell):
    # the cases open a cell group on its own line and close it with the next line of four spaces and a brace
    lines = text.splitlines(keepends=True)
    start = lines.index(f'    cell ("{cell}") {{\n')
    end = lines.index("    }\n", start) + 1
    return lines, start, end


def spliced(committed, built, cells):
    for cell in cells:
        lines, start, end = group_lines(committed, cell)
        built_lines, built_start, built_end = group_lines(built, cell)
        committed = "".join(lines[:start] + built_lines[built_start:built_end] + lines[end:])
    return committed


# the assembled text

def test_sample_groups_are_the_built_ones_and_every_other_byte_the_committed():
    assert assemble() == spliced(case("committed.lib"), case("built.lib"), SAMPLE)


def test_assembled_tables_read_back(tmp_path):
    path = tmp_path / "assembled.lib"
    path.write_text(assemble())
    tables = libread.read_tables(path, None, None)
    committed = libread.read_tables(CASES / "committed.lib", None, None)
    built = libread.read_tables(CASES / "built.lib", None, None)
    assert sorted(tables) == sorted(committed)
    for key, table in tables.items():
        source = built if key[0] in SAMPLE else committed
        assert table == source[key], key
    # the built dfrtp_2 differs, so taking it would show
    assert built[(DFRTP, "Q", "CLK", "rising_edge", "cell_rise")] != committed[(DFRTP, "Q", "CLK", "rising_edge",
                                                                                "cell_rise")]


def test_one_cell_leaves_the_other_sample_cell_committed():
    text = assemble(cells=[DLXTP])
    assert text == spliced(case("committed.lib"), case("built.lib"), [DLXTP])
    assert '"0.1, 0.125"' in text and '"0.202, 0.227"' in text


def test_braces_in_strings_and_comments_do_not_count():
    text = case("committed.lib")
    groups = libread.cell_groups(text, "committed.lib")
    assert list(groups) == [DFXTP, DFRTP, DLXTP]
    for cell, (start, end) in groups.items():
        _, first, last = group_lines(text, cell)
        assert text[start:end] == "".join(text.splitlines(keepends=True)[first:last]).strip()
    assert "a } and a { in a string" in text[slice(*groups[DFRTP])]
    built = case("built.lib")
    assert "a } in a comment" in built[slice(*libread.cell_groups(built, "built.lib")[DFXTP])]


def test_an_unquoted_cell_name_is_found():
    built = case("built.lib").replace(f'cell ("{DLXTP}")', f"cell ({DLXTP})")
    assert f"cell ({DLXTP}) {{" in assemble(built_text=built)


# refusals

@pytest.mark.parametrize("given, expected", [
    ({"built": "built_no_dlxtp_1.lib"}, f"built_no_dlxtp_1.lib: no cell {DLXTP}"),
    ({"committed": "committed_no_dfxtp_4.lib"}, f"committed_no_dfxtp_4.lib: no cell {DFXTP}"),
])
def test_a_missing_cell_is_named_with_its_file(given, expected):
    assert failure(**given) == expected


def test_a_cell_not_named_may_be_missing_from_the_built_text():
    assert assemble(built="built_no_dlxtp_1.lib", cells=[DFXTP]) == spliced(case("committed.lib"),
                                                                            case("built.lib"), [DFXTP])


def test_a_refined_grid_needs_its_template_in_the_committed_header():
    message = failure(built="built_vio_3_2_1.lib")
    assert message == f"committed.lib has no lu_table_template vio_3_2_1, which cell {DFXTP} uses in built_vio_3_2_1.lib"


def test_the_refined_cell_left_out_passes():
    assert assemble(built="built_vio_3_2_1.lib", cells=[DLXTP])


def test_a_template_defined_otherwise_fails():
    committed = case("committed.lib").replace(
        "lu_table_template (\"vio_2_2_1\") {\n        variable_1 : related_pin_transition;\n"
        "        variable_2 : constrained_pin_transition;",
        "lu_table_template (\"vio_2_2_1\") {\n        variable_1 : constrained_pin_transition;\n"
        "        variable_2 : related_pin_transition;")
    assert committed != case("committed.lib")
    assert "vio_2_2_1" in failure(committed_text=committed)


def test_other_operating_conditions_fail():
    message = failure(built="built_100C.lib")
    assert message.startswith("built_100C.lib: operating_conditions tt_025C_1v80 (process 1, voltage 1.8, "
                              "temperature 100) differ from committed.lib's")


def test_another_library_name_fails():
    built = case("built.lib").replace('library ("vicorner__tt_025C_1v80")', 'library ("vicorner__ss_100C_1v60")')
    assert failure(built_text=built) == "built.lib is library vicorner__ss_100C_1v60, committed.lib is vicorner__tt_025C_1v80"


@pytest.mark.parametrize("value", ["1.2", "1.5"])
def test_default_max_transition_of_the_built_text_may_reach_as_far_or_less(value):
    built = case("built.lib").replace("default_max_transition : 1.5;", f"default_max_transition : {value};")
    assert assemble(built_text=built) == assemble()


def test_default_max_transition_past_the_committed_fails():
    built = case("built.lib").replace("default_max_transition : 1.5;", "default_max_transition : 1.5001;")
    assert failure(built_text=built) == "built.lib: default_max_transition 1.5001 exceeds committed.lib's 1.5"


def test_committed_default_max_transition_below_the_built_fails():
    committed = case("committed.lib").replace("default_max_transition : 1.5;", "default_max_transition : 1.4999;")
    assert "exceeds committed.lib's 1.4999" in failure(committed_text=committed)


def test_a_missing_default_max_transition_fails():
    built = case("built.lib").replace("    default_max_transition : 1.5;\n", "")
    assert failure(built_text=built) == "built.lib: no default_max_transition"


def test_another_header_attribute_fails():
    built = case("built.lib").replace('time_unit : "1ns";', 'time_unit : "1ps";')
    assert "time_unit" in failure(built_text=built)


@pytest.mark.parametrize("damage, expected", [
    (lambda text: text.replace('area : 25.024;', 'area : 25.024;\n        comment : "open;'),
     "committed.lib: a quoted string opened at line"),
    (lambda text: text.replace(": a } in this comment */", ": a } in this comment"),
     "committed.lib: a comment opened at line 44 is not closed"),
    (lambda text: text.rstrip() + "\n}\n", "committed.lib: the brace at line 81 closes no group"),
    (lambda text: text.rstrip()[:-1], "committed.lib: the group opened at line 2 is not closed"),
    (lambda text: text.replace(f'cell ("{DFRTP}")', f'cell ("{DFXTP}")'), f"committed.lib: cell {DFXTP} is given twice"),
])
def test_a_garbled_committed_text_fails(damage, expected):
    assert failure(committed_text=damage(case("committed.lib"))).startswith(expected)


# the corner's file

@pytest.fixture
def sample_corner(tmp_path):
    """A copy with dfxtp_4's results and a committed library that holds a second cell."""
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", root / "cells")
    source = results_module.results_path(CORNER, "extracted", root)
    source.parent.mkdir(parents=True)
    source.write_text(json.dumps(results()))
    data = results()
    for table in data["tables"][DFXTP]["constraints"].values():
        for row in table["rows"].values():
            row["values"] = [value + 0.001 for value in row["values"]]
    committed, _, _ = liberty.render(parsed_corner(), data, kit_header())
    start, end = libread.cell_groups(committed, "committed")[DFXTP]
    # the second cell is dfxtp_4's group under another name, which only has to be kept
    second = committed[start:end].replace(DFXTP, DLXTP)
    committed = committed[:end] + "\n\n    " + second + committed[end:]
    path = grids.sample_path(CORNER, root)
    path.parent.mkdir()
    path.write_text(committed)
    return root, committed


def test_the_corner_is_written_as_the_committed_library_with_the_sample_rebuilt(sample_corner):
    root, committed = sample_corner
    path, kept, left_out = liberty.write_sample_corner(parsed_corner(), [DFXTP], root=root, pending_rows=[])
    assert path == libread.output_path(CORNER, root)
    assert kept == [DLXTP]
    assert left_out == []
    built, _, _ = liberty.render(parsed_corner(), results(), kit_header())
    text = path.read_text()
    assert text == liberty.assemble(committed, built, [DFXTP])
    tables = libread.read_tables(path)
    key = (DFXTP, "D", "CLK", "setup_rising", "rise_constraint")
    assert tables[key].values == [[0.1, 0.125], [0.05, 0.0775]]
    assert tables[(DLXTP,) + key[1:]].values == [[0.101, 0.126], [0.051, 0.0785]]


def test_a_failed_assembly_keeps_the_previous_file(sample_corner):
    root, _ = sample_corner
    previous = libread.output_path(CORNER, root)
    previous.parent.mkdir(parents=True)
    previous.write_text("/* the previous library */\n")
    with pytest.raises(liberty.LibertyError, match=f"no cell {DLXTP}$"):
        liberty.write_sample_corner(parsed_corner(), [DFXTP, DLXTP], root=root, pending_rows=[])
    assert previous.read_text() == "/* the previous library */\n"


def test_a_sample_cell_left_out_unlisted_is_refused(sample_corner):
    root, _ = sample_corner
    source = results_module.results_path(CORNER, "extracted", root)
    data = json.loads(source.read_text())
    data["tables"][DFXTP]["capacitance"]["D"] = None
    source.write_text(json.dumps(data))
    with pytest.raises(liberty.LibertyError, match=r"not written .*no capacitance for D"):
        liberty.write_sample_corner(parsed_corner(), [DFXTP], root=root, pending_rows=[])


def test_no_committed_library_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError) as raised:
        liberty.write_sample_corner(parsed_corner("ss_100C_1v60"), [DFXTP], root=tmp_path, pending_rows=[])
    assert str(raised.value) == "no committed library liberty/vicorner__ss_100C_1v60.lib to rebuild dfxtp_4 in"


# the command

def test_the_command_refuses_a_corner_without_a_committed_library():
    assert not grids.sample_path("ss_125C_1v60", ROOT).exists()
    done = subprocess.run([sys.executable, "-m", "vicorner", "liberty", "--corner", "ss_125C_1v60",
                           "--sample", "dfxtp_4", "dlxtp_1"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ, timeout=120)
    assert done.returncode == 1
    assert done.stderr.strip().splitlines() == [
        "vicorner: error: no committed library liberty/vicorner__ss_125C_1v60.lib to rebuild dfxtp_4, dlxtp_1 in"]


def test_the_command_refuses_the_plain_view(capsys):
    assert cli.main(["liberty", "--view", "plain", "--sample", "dfxtp_4"]) == 1
    assert capsys.readouterr().err.strip().splitlines() == [
        "vicorner: error: --sample rebuilds cells of the committed library, which holds the extracted view, "
        "not the plain one"]


def test_the_command_names_the_cells_rebuilt_and_kept(monkeypatch, capsys):
    asked = []

    def write(corner, cells):
        asked.append((corner.name, cells))
        return libread.output_path(corner.name), [DFRTP, "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1"], []

    monkeypatch.setattr(liberty, "write_sample_corner", write)
    assert cli.main(["liberty", "--corner", "ss_100C_1v60", "--sample", "dfxtp_4", "dlxtp_1"]) == 0
    assert asked == [("ss_100C_1v60", SAMPLE)]
    assert capsys.readouterr().out.splitlines() == [
        "wrote build/lib/ss_100C_1v60/vicorner__ss_100C_1v60.lib as liberty/vicorner__ss_100C_1v60.lib "
        "with the sample cells rebuilt",
        "  rebuilt dfxtp_4, dlxtp_1",
        "  kept from liberty/vicorner__ss_100C_1v60.lib: dfrtp_2, sdfxtp_1, edfxtp_1"]
