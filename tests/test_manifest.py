import os
import re
import shutil

import pytest

from vicorner import cells, characterise, cli, constraint, corners, delay, grids, kit, libread, liberty
from vicorner import measure, netlist, testbench
from vicorner import library as library_module
from vicorner.cells import DEFAULT_CELLS
from vicorner.checks import manifest

ROOT = manifest.ROOT
CORNER = "tt_025C_1v80"
TT = corners.Corner.named(CORNER)
DFRTP = "sky130_fd_sc_hd__dfrtp_2"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
OTHER = "0" * 64


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    """A project copy with the committed library, its manifest, and the kit's plain netlists as the extracted ones."""
    root = tmp_path_factory.mktemp("base") / "project"
    for folder in ("cells", "decks"):
        shutil.copytree(ROOT / folder, root / folder)
    # tt alone: the other corners' manifests hold the extracted netlists' digests
    (root / "liberty").mkdir()
    shutil.copy(ROOT / "liberty" / f"vicorner__{CORNER}.lib", root / "liberty")
    for name in DEFAULT_CELLS:
        path = netlist.path_of(name, manifest.VIEW, root)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist.plain(name))
    manifest.write(TT, root)
    return root


@pytest.fixture
def project(base, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(base, root)
    return root


@pytest.fixture
def written(project):
    return project, library_module.manifest_path(CORNER, project)


# the digest

def test_the_digest_follows_the_supply_temperature_and_process(project):
    found = {corner: manifest.digest(DFRTP, corners.Corner.named(corner), project)
             for corner in (CORNER, "tt_025C_1v60", "tt_100C_1v80", "ss_025C_1v80")}
    assert len(set(found.values())) == 4


def test_the_digest_follows_the_netlist(project):
    before = manifest.digest(DFRTP, TT, project)
    path = netlist.path_of(DFRTP, manifest.VIEW, project)
    text = path.read_text()
    assert " w=650000u " in text
    path.write_text(text.replace(" w=650000u ", " w=660000u ", 1))
    assert manifest.digest(DFRTP, TT, project) != before


def test_the_digest_follows_the_cell_description(project):
    before = manifest.digest(DFRTP, TT, project)
    path = project / "cells" / f"{DFRTP}.toml"
    path.write_text(path.read_text() + "\n# a changed description\n")
    assert manifest.digest(DFRTP, TT, project) != before


def test_the_digest_follows_the_measurement_code(project, monkeypatch):
    before = manifest.digest(DFRTP, TT, project)
    monkeypatch.setattr(measure, "VERSION", "0123456789abcdef")
    assert manifest.digest(DFRTP, TT, project) != before


def test_the_writer_is_the_writer_and_the_readers_it_uses():
    assert [path.name for path in manifest.WRITER] == ["liberty.py", "libread.py", "results.py"]


@pytest.mark.parametrize("position", [0, 1, 2])
def test_the_digest_follows_the_writer(project, monkeypatch, tmp_path, position):
    before = manifest.digest(DFRTP, TT, project)
    changed = tmp_path / manifest.WRITER[position].name
    changed.write_text(manifest.WRITER[position].read_text() + "\n")
    monkeypatch.setattr(manifest, "WRITER", (*manifest.WRITER[:position], changed, *manifest.WRITER[position + 1:]))
    assert manifest.digest(DFRTP, TT, project) != before


def test_the_digest_follows_the_maximum_step(project, monkeypatch):
    before = manifest.digest(DFRTP, TT, project)
    monkeypatch.setattr(characterise, "MAX_STEP_NS", characterise.MAX_STEP_NS / 2)
    assert manifest.digest(DFRTP, TT, project) != before


def test_the_digest_does_not_move_with_the_project(project, tmp_path):
    moved = tmp_path / "elsewhere" / "copy"
    shutil.copytree(project, moved)
    assert manifest.digest(DFRTP, TT, moved) == manifest.digest(DFRTP, TT, project)
    text = "\n".join(part for _, part in manifest.inputs(DFRTP, TT, moved))
    for folder in (moved, moved.resolve(), kit.kit_root(), kit.kit_root().resolve()):
        assert str(folder) not in text
    assert "<project>/build/netlists/extracted/" in text and "<kit>/libs.tech/" in text


def test_the_digest_does_not_move_with_the_kit(project, tmp_path, monkeypatch):
    before = manifest.digest(DFRTP, TT, project)
    linked = tmp_path / "pdk"
    linked.mkdir()
    (linked / os.environ.get("PDK", "sky130A")).symlink_to(kit.kit_root())
    monkeypatch.setenv("PDK_ROOT", str(linked))
    assert manifest.digest(DFRTP, TT, project) == before



@pytest.mark.parametrize("order", [lambda files: files, lambda files: list(reversed(files))])
def test_the_digest_does_not_follow_the_order_of_the_machine_paths(project, monkeypatch, order):
    # a project under /check sorts its netlist before the kit's /opt files, one under /tmp after them
    before = manifest.digest(DFRTP, TT, project)
    included = testbench.included_files
    monkeypatch.setattr(testbench, "included_files", lambda deck, root: order(included(deck, root)))
    assert manifest.digest(DFRTP, TT, project) == before
    files = dict(manifest.inputs(DFRTP, TT, project))["files"].splitlines()
    assert files == sorted(files) and files[-1].startswith("<project>/build/netlists/extracted/")


# the manifest file

def test_a_manifest_lists_every_cell_of_the_library_sorted(written):
    _, path = written
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by 'vicorner manifest --corner tt_025C_1v80'")
    assert "do not edit" in lines[0]
    assert [line.split()[0] for line in lines[1:]] == sorted(DEFAULT_CELLS)
    assert all(re.fullmatch(r"\S+ [0-9a-f]{64} [0-9a-f]{64}", line) for line in lines[1:])


def test_a_library_that_does_not_parse_gets_no_manifest(project):
    library_module.manifest_path(CORNER, project).unlink()
    library = grids.sample_path(CORNER, project)
    library.write_text(library.read_text()[:-200])
    with pytest.raises(library_module.ManifestError, match="vicorner__tt_025C_1v80.lib"):
        manifest.write(TT, project)
    assert not library_module.manifest_path(CORNER, project).exists()


# the check

def test_the_check_passes_on_a_manifest_just_written(written):
    root, _ = written
    assert manifest.check(None, root) == ([], "manifest: PASS, 5 cells of 1 library", True)


def test_a_digest_that_differs_fails_naming_corner_and_cell(written):
    root, path = written
    path.write_text(re.sub(rf"^{DFRTP} \S+ ", f"{DFRTP} {OTHER} ", path.read_text(), flags=re.MULTILINE))
    assert manifest.check([TT], root) == (
        [f"manifest: {CORNER}/{DFRTP} differs: rebuild the corner (release run)"],
        "manifest: FAIL, 1 of 5 cells differ", False)


def edited_library(root, old="0.07300", new="0.07301"):
    """The committed library with one table value changed by hand; returns the cell whose group holds it."""
    library = grids.sample_path(CORNER, root)
    text = library.read_text()
    place = text.index(old)
    library.write_text(text[:place] + new + text[place + len(old):])
    return next(cell for cell, (start, end) in libread.cell_groups(text, "library").items() if start < place < end)


def test_a_hand_edit_of_a_table_value_fails_naming_corner_and_cell(written):
    root, _ = written
    cell = edited_library(root)
    assert manifest.check([TT], root) == (
        [f"manifest: {CORNER}/{cell}: its group in liberty/vicorner__{CORNER}.lib is not the one its release run "
         "wrote, so the library was edited after it"],
        "manifest: FAIL, 1 of 5 cells differ", False)


def test_a_group_that_differs_from_its_line_fails(written):
    root, path = written
    path.write_text(re.sub(rf"^({DLXTP} \S+) \S+$", rf"\1 {OTHER}", path.read_text(), flags=re.MULTILINE))
    findings, last, passed = manifest.check([TT], root)
    assert findings == [f"manifest: {CORNER}/{DLXTP}: its group in liberty/vicorner__{CORNER}.lib is not the one "
                        "its release run wrote, so the library was edited after it"]
    assert not passed


def test_an_edited_group_and_changed_inputs_count_the_cell_once(written):
    root, _ = written
    cell = edited_library(root)
    description = root / "cells" / f"{cell}.toml"
    description.write_text(description.read_text() + "\n# a changed description\n")
    findings, last, passed = manifest.check([TT], root)
    assert len(findings) == 2 and all(f"{CORNER}/{cell}" in line for line in findings)
    assert last == "manifest: FAIL, 1 of 5 cells differ"


def test_a_manifest_of_input_digests_only_fails_for_its_form(written):
    root, path = written
    lines = path.read_text().splitlines()
    earlier = [f"# generated by 'vicorner manifest --corner {CORNER}' from the committed library; do not edit. "
               "One SHA-256 a cell over the inputs of its tables."]
    path.write_text("".join(line + "\n" for line in earlier + [line.rsplit(" ", 1)[0] for line in lines[1:]]))
    findings, last, passed = manifest.check([TT], root)
    assert findings == [f"manifest: {CORNER}: liberty/vicorner__{CORNER}.manifest holds input digests only, the "
                        "form before each line carried its group's digest: write it again with "
                        f"'vicorner manifest --corner {CORNER}'"]
    assert last == "manifest: FAIL, 5 of 5 cells differ" and not passed


def test_the_committed_manifests_are_of_either_form():
    # the earlier form fails the check for its form alone, until the corner's next release writes it again
    for path in sorted((ROOT / "liberty").glob("*.manifest")):
        first = path.read_text().splitlines()[0]
        corner = path.stem.removeprefix("vicorner__")
        assert library_module.EARLIER_HEADER.match(first) or first == library_module.header(corner)


def test_a_changed_input_fails_the_check(written):
    root, _ = written
    description = root / "cells" / f"{DLXTP}.toml"
    description.write_text(description.read_text() + "\n# a changed description\n")
    findings, last, passed = manifest.check(None, root)
    assert findings == [f"manifest: {CORNER}/{DLXTP} differs: rebuild the corner (release run)"]
    assert not passed


def test_a_missing_manifest_fails(project):
    library_module.manifest_path(CORNER, project).unlink()
    findings, last, passed = manifest.check(None, project)
    assert not passed
    assert findings == [f"manifest: {CORNER}: liberty/vicorner__{CORNER}.manifest is missing "
                        f"(vicorner manifest --corner {CORNER} writes it with the corner's release run)"]
    assert last == "manifest: FAIL, 5 of 5 cells differ"


@pytest.mark.parametrize("change, found", [
    (lambda lines: lines[:2] + [lines[2] + " extra"] + lines[3:], "line 3 is garbled"),
    (lambda lines: lines[:2] + [lines[2][:-1]] + lines[3:], "line 3 is garbled"),
    (lambda lines: lines[:2] + [lines[2].upper()] + lines[3:], "line 3 is garbled"),
    (lambda lines: lines[:2] + [lines[2][:-1] + "g"] + lines[3:], "line 3 is garbled"),
    (lambda lines: lines[:2] + [lines[2] + lines[2][-1]] + lines[3:], "line 3 is garbled"),
    (lambda lines: lines[:2] + [lines[2].rsplit(" ", 1)[0] + " "] + lines[3:], "line 3 is garbled"),
    (lambda lines: lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:], "line 3 has no group digest"),
    (lambda lines: lines[:2] + [""] + lines[2:], "line 3 is garbled"),
    (lambda lines: lines + [lines[1]], "line 7 lists sky130_fd_sc_hd__dfrtp_2 again"),
    (lambda lines: lines[1:], "line 1 is not the header"),
    (lambda lines: [lines[0].replace(CORNER, "ss_100C_1v60")] + lines[1:], "line 1 is not the header"),
    (lambda lines: lines[:1], "lists no cell"),
    (lambda lines: [], "line 1 is not the header"),
])
def test_a_garbled_manifest_fails(written, change, found):
    root, path = written
    lines = path.read_text().splitlines()
    path.write_text("".join(line + "\n" for line in change(lines)))
    findings, last, passed = manifest.check([TT], root)
    assert not passed
    assert len(findings) == 1 and found in findings[0] and CORNER in findings[0]
    assert last == "manifest: FAIL, 5 of 5 cells differ"


def test_a_manifest_that_is_not_text_fails(written):
    root, path = written
    path.write_bytes(path.read_bytes() + b"\xff\xfe\n")
    findings, _, passed = manifest.check([TT], root)
    assert not passed and "cannot be read" in findings[0]


def test_a_cell_the_library_lacks_fails(written):
    root, path = written
    path.write_text(path.read_text() + f"sky130_fd_sc_hd__dfxtp_1 {OTHER} {OTHER}\n")
    findings, last, passed = manifest.check([TT], root)
    assert findings == [f"manifest: {CORNER}/sky130_fd_sc_hd__dfxtp_1 is listed in "
                        f"liberty/vicorner__{CORNER}.manifest but the library has no such cell"]
    assert last == "manifest: FAIL, 0 of 5 cells differ, 1 listed cell not in the library"
    assert not passed


def test_a_library_cell_the_manifest_lacks_fails(written):
    root, path = written
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(DLXTP)))
    findings, last, passed = manifest.check([TT], root)
    assert findings == [f"manifest: {CORNER}/{DLXTP} is not listed in liberty/vicorner__{CORNER}.manifest"]
    assert last == "manifest: FAIL, 1 of 5 cells differ"
    assert not passed


def test_a_digest_that_cannot_be_recomputed_fails(written):
    root, _ = written
    (root / "cells" / f"{DLXTP}.toml").unlink()
    findings, _, passed = manifest.check([TT], root)
    assert not passed
    assert findings == [f"manifest: {CORNER}/{DLXTP} cannot be recomputed: no cell description "
                        f"{root / 'cells' / DLXTP}.toml"]


def test_an_unreadable_library_fails(written):
    root, _ = written
    library = grids.sample_path(CORNER, root)
    library.write_text(library.read_text().replace("{", "", 1))
    findings, last, passed = manifest.check(None, root)
    assert not passed
    assert findings[0].startswith(f"manifest: {CORNER}: liberty/vicorner__{CORNER}.lib: braces do not balance")
    assert last == "manifest: FAIL, 1 of 1 libraries unreadable"


def test_a_library_whose_corner_does_not_parse_fails(written):
    root, _ = written
    shutil.copy(grids.sample_path(CORNER, root), root / "liberty" / "vicorner__nokit.lib")
    findings, last, passed = manifest.check(None, root)
    assert findings == ["manifest: nokit: corner name 'nokit' is not of the form pp_TTTC_VvVV"]
    assert last == "manifest: FAIL, 0 of 5 cells differ, 1 of 2 libraries unreadable"
    assert not passed


def test_a_corner_without_a_library_fails(written):
    root, _ = written
    findings, _, passed = manifest.check([TT, corners.Corner.named("ss_125C_1v60")], root)
    assert not passed
    assert findings == ["manifest: ss_125C_1v60: liberty/vicorner__ss_125C_1v60.lib cannot be read: "
                        "No such file or directory"]


def test_no_library_at_all_fails(project):
    grids.sample_path(CORNER, project).unlink()
    assert manifest.check(None, project) == ([], "manifest: FAIL, no committed library to check", False)


def test_the_commands_write_and_check(project, monkeypatch, capsys):
    library_module.manifest_path(CORNER, project).unlink()
    monkeypatch.setattr(cli, "ROOT", project)
    assert cli.main(["manifest", "--corner", CORNER]) == 0
    assert cli.main(["check", "manifest"]) == 0
    path = library_module.manifest_path(CORNER, project)
    path.write_text(path.read_text().replace(DFRTP, "sky130_fd_sc_hd__dfrtp_1"))
    assert cli.main(["check", "manifest", "--corner", CORNER]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "wrote liberty/vicorner__tt_025C_1v80.manifest with 5 cells: " \
                       "dfrtp_2, dfxtp_4, dlxtp_1, edfxtp_1, sdfxtp_1"
    assert lines[1] == "manifest: PASS, 5 cells of 1 library"
    assert lines[-1] == "manifest: FAIL, 1 of 5 cells differ, 1 listed cell not in the library"


# the cells a sample copies

def test_a_sample_copies_the_cells_whose_groups_are_listed(written):
    root, _ = written
    assert library_module.check_kept(CORNER, [f"sky130_fd_sc_hd__{name}" for name in ("dfxtp_4", "dlxtp_1")], root) == \
        [DFRTP, "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1"]


def test_a_sample_refuses_to_copy_an_edited_group(written):
    root, _ = written
    cell = edited_library(root)
    others = [name for name in DEFAULT_CELLS if name != cell]
    with pytest.raises(library_module.ManifestError) as raised:
        library_module.check_kept(CORNER, others[:2], root)
    assert str(raised.value) == (f"liberty/vicorner__{CORNER}.lib: the group of {cell} is not the one that "
                                 f"liberty/vicorner__{CORNER}.manifest lists, so it is not copied into the sample")
    # rebuilt, the edited group is not copied
    assert cell not in library_module.check_kept(CORNER, [cell], root)


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "is missing"),
    (lambda path: path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                                          if not line.startswith(DFRTP))),
     f"{DFRTP} would be copied into the sample, but liberty/vicorner__{CORNER}.manifest does not list it"),
])
def test_a_sample_refuses_a_kept_cell_that_no_manifest_line_vouches_for(written, change, message):
    root, path = written
    change(path)
    with pytest.raises(library_module.ManifestError, match=re.escape(message)):
        library_module.check_kept(CORNER, ["sky130_fd_sc_hd__dfxtp_4"], root)


def test_a_sample_that_copies_nothing_needs_no_manifest(written):
    root, path = written
    path.unlink()
    assert library_module.check_kept(CORNER, DEFAULT_CELLS, root) == []
    assert library_module.check_kept("ss_125C_1v60", ["sky130_fd_sc_hd__dfxtp_4"], root) == []


def test_the_sample_command_stops_before_it_writes_an_edited_group(written, monkeypatch, capsys):
    root, _ = written
    cell = edited_library(root)
    monkeypatch.setattr(cli, "ROOT", root)
    monkeypatch.setattr(liberty, "write_sample_corner", lambda *args, **kwargs: pytest.fail("the sample was written"))
    sample = [name.removeprefix("sky130_fd_sc_hd__") for name in DEFAULT_CELLS if name != cell][:2]
    assert cli.main(["liberty", "--corner", CORNER, "--sample", *sample]) == 1
    error = capsys.readouterr().err
    assert f"the group of {cell} is not the one that liberty/vicorner__{CORNER}.manifest lists" in error


# every source follows the corner's supply

SS = "ss_125C_1v60"
PWL = re.compile(r"^alter @v(\w+)\[pwl\] = \[ (.*) \]$")


def levels(alter):
    match = PWL.match(alter)
    assert match, alter
    values = match[2].split()
    return [float(value) for value in values[1::2]], values[1::2]


@pytest.mark.parametrize("name", DEFAULT_CELLS)
def test_every_source_follows_the_supply_at_ss(base, name):
    cell = cells.load(name, base / "cells")
    corner = corners.Corner.named(SS)
    load_pf = grids.Grids(corner, [cell], base).load_pf(cell)
    deck = testbench.render(cell, corner, manifest.VIEW, netlist.path_of(name, manifest.VIEW, base), load_pf, base)
    sources = [line for line in deck.splitlines() if re.match(r"^v\w+ \w+ 0 ", line)]
    supplies = [line for line in sources if "pwl" not in line]
    assert len(supplies) == len(cell.supplies) and len(sources) == len(supplies) + len(cell.inputs)
    assert sorted(line.split()[3] for line in supplies) == ["0", "0", "1.6", "1.6"]
    assert all(line.endswith("pwl(0 0 1 0)") for line in sources if "pwl" in line)

    setting = constraint.Setting(characterise.MAX_STEP_NS, 0.1)
    runs = []
    for arc in cell.constraints:
        for level in (0, 1):
            for side in cell.side_states(arc):
                timing, _ = constraint.timing(cell, arc, "setup", level, 0.5, 0.5, 0.1, 3.0, 0.3, setting, side)
                runs.append(constraint.alters(cell, timing.waves, corner.vdd, load_pf))
    for arc in cell.delays:
        for state in delay.arc_states(cell, arc):
            waves, _, _ = delay.edge_waves(cell, arc, 0.5, load_pf, 0.6, state=state)
            runs.append(constraint.alters(cell, waves, corner.vdd, load_pf))
    for lines in runs:
        assert lines[0].startswith("alter cload = ")
        for line in lines[1:]:
            volts, texts = levels(line)
            assert set(volts) <= {0.0, 1.6}, line
            assert not any(text.startswith("1.8") for text in texts), line
    # the constrained and side pins do reach the supply in some run
    for pin in {arc.pin for arc in cell.constraints}:
        assert any(1.6 in levels(line)[0] for lines in runs for line in lines[1:] if f"@v{pin.lower()}[" in line)
