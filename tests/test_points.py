import dataclasses
import itertools
import math
import pickle
import re
from pathlib import Path

import numpy as np
import pytest

from kit_files import parsed_corner
from vicorner import characterise, delay, testbench
from vicorner.statistics import mismatch, points

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "mismatch"
KIT_FILES = ("global.spice", "fet.spice", "special_nfet.spice", "special_nfet_mismatch.spice")
CELL = "test_cell"
NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"

# the key of one nominal run as the bench made it before process points existed (commit 219697e)
NOMINAL_KEY = "007982a66f27faac418efac0f268cf20801eefe173e4d4f52f87999b5249561a"
NOMINAL_ALTERS = ["alter cload = 5.000000e-16", "alter @vd[pwl] = [ 0 0 1e-9 1.8 ]"]
NOMINAL_ANALYSIS = "tran 1.000000e-11 2.000000000e-09 0 5.000000e-11"
NOMINAL_MEASURE = {"kind": "criterion", "version": "0123456789abcdef"}


def kit_lines():
    return itertools.chain.from_iterable(mismatch.read_lines(FIXTURES / name) for name in KIT_FILES)


def table_of(corner="tt_025C_1v80"):
    return mismatch.evaluate([CELL], parsed_corner(corner), [CASES / "cell.spice"], kit_lines())[0]


# draws and dimensions

def test_dimensions_follow_the_instances_and_then_the_kit_statements():
    table = table_of()
    assert points.dimensions(table.rows) == [
        ("X0", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt"), ("X1", f"sw_mm_vth0_{NFET}"),
        ("X2", f"{SPECIAL}__toxe_slope"), ("X2", f"{SPECIAL}__vth0_slope"), ("X2", f"{SPECIAL}__voff_slope"),
        ("X3", f"sw_mm_vth0_{NFET}")]
    assert len(points.dimensions(table.rows)) == table.dimensions


def test_a_point_is_a_run_of_pcg64_normals_of_its_seed():
    table = table_of()
    expected = np.random.Generator(np.random.PCG64(7)).standard_normal(3 * 6).reshape(3, 6)
    drawn = points.points(table, 7, 3)
    assert [point.z for point in drawn] == [tuple(row) for row in expected]
    assert points.points(table, 7, 1, first=2)[0] == drawn[2]
    assert [point.index for point in drawn] == [0, 1, 2] and drawn[1].label == "seed 7 point 1"
    assert points.points(table, 8, 1)[0].z != drawn[0].z


def test_shifts_are_sigma_times_z():
    table = table_of()
    point = points.points(table, 3, 1)[0]
    position = {key: number for number, key in enumerate(points.dimensions(table.rows))}
    for row, shift in zip(table.rows, point.shifts()):
        assert shift == row.sigma * point.z[position[(row.instance, row.term)]]


def test_the_state_sets_every_target_to_its_loaded_value_plus_its_shift():
    table = table_of()
    point = points.Point(CELL, table.corner, table.rows, (1.0, -2.0, 0.5, 0.0, -0.0, 3.0))
    state = point.state()
    assert len(state) == len(table.rows) == 6
    nfet = next(row for row in table.rows if row.instance == "X1")
    assert state[1] == f"alter @m.xdut.x1.m{NFET}[delvto] = base_x1_delvto - {2 * nfet.sigma:.12e}"
    assert state[0].startswith("alter @m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt[delvto] = base_x0_delvto + ")
    assert state[3] == f"altermod @xdut.x2:{SPECIAL}__model.1[vth0] = base_x2_vth0 + 0.000000000000e+00"
    assert state[4].endswith("= base_x2_voff + 0.000000000000e+00")
    assert [target for _, target, _ in point.targets()] == [row.target for row in table.rows]


def test_every_target_of_the_zero_point_is_set_to_its_loaded_value():
    table = table_of()
    for line in points.zero(table).state():
        assert re.fullmatch(r"alter(mod)? \S+ = base_x\d_\w+ \+ 0\.000000000000e\+00", line), line


def test_terms_that_reach_one_parameter_add_their_shifts():
    table = table_of()
    row = table.rows[1]
    second = dataclasses.replace(row, term="test_second_term", sigma=0.01)
    point = points.Point(CELL, table.corner, (row, second), (1.0, 2.0))
    assert point.state() == [f"alter {row.target} = base_x1_delvto + {row.sigma + 0.02:.12e}"]


@pytest.mark.parametrize("z, message", [((0.0,) * 5, "5 entries where the cell has 6"),
                                        ((0.0,) * 7, "7 entries"),
                                        ((0.0, 0.0, math.nan, 0.0, 0.0, 0.0), "not finite"),
                                        ((0.0, 0.0, 0.0, math.inf, 0.0, 0.0), "not finite")])
def test_a_z_of_the_wrong_size_or_not_finite_is_refused(z, message):
    table = table_of()
    with pytest.raises(points.PointError, match=message):
        points.Point(CELL, table.corner, table.rows, z)


def test_a_term_drawn_once_for_the_circuit_cannot_be_a_dimension():
    row = dataclasses.replace(table_of().rows[0], per_instance=False)
    with pytest.raises(points.PointError, match="cannot be set per instance"):
        points.Point(CELL, parsed_corner(), (row,), (1.0,))


def test_two_targets_that_would_share_a_base_vector_are_refused():
    row = table_of().rows[1]
    other = dataclasses.replace(row, term="test_other", target=row.target.replace("[delvto]", "x[delvto]"))
    with pytest.raises(points.PointError, match="in one vector, base_x1_delvto"):
        points.Point(CELL, parsed_corner(), (row, other), (1.0, 1.0))


def test_scaling_puts_the_largest_term_at_the_given_sigma():
    table = table_of()
    point = points.scaled(points.points(table, 10, 1)[0], 3.0)
    assert max(abs(value) for value in point.z) == pytest.approx(3.0, rel=1e-15)
    with pytest.raises(points.PointError, match="no term to scale"):
        points.scaled(points.zero(table), 3.0)


# the bench

class FakeSession:
    """Records commands; a 'let' of a target named in refuse prints an error, as ngspice does."""
    version = "ngspice-45"

    def __init__(self, refuse=()):
        self.deck = None
        self.commands = []
        self.output = []
        self.refuse = refuse
        self.bases = set()
        self.altered = {}

    def load(self, deck):
        self.deck = deck
        self.bases, self.altered = set(), {}

    def take_output(self):
        found, self.output = self.output, []
        return found

    def command(self, text):
        self.commands.append(text)
        if any(target in text for target in self.refuse):
            self.output.append("Error: no such device or model name")

    def vector(self, name):
        return np.array([0.0, 1.0])


@pytest.fixture
def bench(monkeypatch):
    session = FakeSession()
    monkeypatch.setattr(testbench.spice.Session, "get", lambda: session)
    root = testbench.ROOT
    deck = f'* vicorner cell bench: test\n.include "{root}/build/netlists/extracted/test.spice"\n'
    files = [(f"{root}/build/netlists/extracted/test.spice", "ab" * 32)]
    return testbench.Bench(deck, files, 1.8, 0.0005, root=root)


def nominal_run(made):
    made.run(NOMINAL_ALTERS, 0.01, 2.0, 0.05, ("time", "v(q)"), NOMINAL_MEASURE, lambda data: {"q": 1.0})
    return made.written[-1][0]


def test_a_nominal_run_keeps_the_key_and_commands_it_had_before_points(bench):
    assert nominal_run(bench) == NOMINAL_KEY
    assert bench.session.commands == [*NOMINAL_ALTERS, NOMINAL_ANALYSIS, "destroy all"]
    assert NOMINAL_KEY == testbench.run_key(bench.deck, bench.files, "ngspice-45", NOMINAL_ALTERS, NOMINAL_ANALYSIS,
                                            NOMINAL_MEASURE)


def test_a_point_reads_each_base_once_and_its_alters_lead_the_key(bench):
    table = table_of()
    point = points.points(table, 1, 1)[0]
    bench.point = point
    key = nominal_run(bench)
    reads = [f"let {row.base_name} = {row.target}" for row in table.rows]
    assert bench.session.commands == ["setplot const", *reads, *point.state(), *NOMINAL_ALTERS, NOMINAL_ANALYSIS,
                                      "destroy all"]
    assert key == testbench.run_key(bench.deck, bench.files, "ngspice-45", [*point.state(), *NOMINAL_ALTERS],
                                    NOMINAL_ANALYSIS, NOMINAL_MEASURE)
    assert key != NOMINAL_KEY

    # the same point again: no second read, every alter again
    bench.session.commands.clear()
    bench.made.clear()
    assert nominal_run(bench) == key
    assert bench.session.commands == [*point.state(), *NOMINAL_ALTERS, NOMINAL_ANALYSIS, "destroy all"]


def test_the_zero_point_has_a_key_of_its_own(bench):
    bench.point = points.zero(table_of())
    assert nominal_run(bench) != NOMINAL_KEY


def test_a_run_without_a_point_restores_every_base_first_and_keeps_the_nominal_key(bench):
    table = table_of()
    bench.point = points.points(table, 1, 1)[0]
    nominal_run(bench)
    bench.point = None
    bench.session.commands.clear()
    assert nominal_run(bench) == NOMINAL_KEY
    restores = [f"{row.command} {row.target} = {row.base_name}" for row in table.rows]
    assert bench.session.commands == [*restores, *NOMINAL_ALTERS, NOMINAL_ANALYSIS, "destroy all"]
    assert bench.session.altered == {}

    # nothing is moved now, so the next nominal run sets nothing
    bench.session.commands.clear()
    bench.made.clear()
    nominal_run(bench)
    assert bench.session.commands == [*NOMINAL_ALTERS, NOMINAL_ANALYSIS, "destroy all"]


def test_a_point_of_fewer_targets_restores_the_others(bench):
    table = table_of()
    bench.point = points.points(table, 1, 1)[0]
    nominal_run(bench)
    fewer = points.Point(CELL, table.corner, table.rows[:1], (0.5,))
    bench.point = fewer
    bench.session.commands.clear()
    nominal_run(bench)
    restores = [f"{row.command} {row.target} = {row.base_name}" for row in table.rows[1:]]
    assert bench.session.commands[:len(restores) + 1] == [*restores, *fewer.state()]
    assert list(bench.session.altered) == [table.rows[0].target]


def test_a_target_ngspice_refuses_stops_the_run_and_nothing_is_kept(monkeypatch, bench):
    table = table_of()
    bench.session.refuse = (table.rows[2].target,)
    bench.point = points.points(table, 1, 1)[0]
    with pytest.raises(testbench.PointNotSet, match=re.escape(table.rows[2].target)):
        nominal_run(bench)
    assert bench.written == [] and bench.made == {}


def test_a_refused_alter_leaves_its_target_to_be_put_back(bench):
    table = table_of()
    bench.session.refuse = ("= base_x2_vth0 ",)
    bench.point = points.points(table, 1, 1)[0]
    with pytest.raises(testbench.PointNotSet, match="base_x2_vth0"):
        nominal_run(bench)
    bench.point = None
    bench.session.refuse = ()
    bench.session.commands.clear()
    assert nominal_run(bench) == NOMINAL_KEY
    restores = [f"{row.command} {row.target} = {row.base_name}" for row in table.rows[:4]]
    assert bench.session.commands[:4] == restores and bench.session.commands[4] == NOMINAL_ALTERS[0]


def test_a_work_item_carries_its_point_to_the_bench(monkeypatch):
    table = table_of()
    point = points.points(table, 1, 1)[0]
    made = testbench.Bench.__new__(testbench.Bench)
    made.written, made.transients, made.hits, made.loads, made.load_seconds = [], 0, 0, 0, 0.0
    made.point = "left by an earlier item"
    seen = []
    monkeypatch.setattr(characterise, "worker_bench", lambda job, item: (made, None))
    monkeypatch.setattr(delay, "capacitance", lambda bench, *args: seen.append(bench.point) or 1.0)
    monkeypatch.setitem(characterise._state, "job", characterise.Job(parsed_corner(), "extracted", ".", "cache"))
    item = characterise.Item("capacitance", CELL, 0.0005, 0.1, (), "A")
    characterise.measure_item(dataclasses.replace(item, point=point))
    characterise.measure_item(item)
    assert seen == [point, None]
    assert dataclasses.replace(item, point=point).name == f"{CELL}/A/capacitance at seed 1 point 0"
    assert item.name == f"{CELL}/A/capacitance"


def test_a_work_item_with_its_point_crosses_to_a_worker_whole():
    point = points.points(table_of(), 1, 1)[0]
    item = characterise.Item("probes", CELL, 0.0005, 0.1, (), "A", "CLK", "rise", level=1, slew=0.5,
                             columns=(0.5,), test="setup", seeds=(0.1,), point=point)
    assert pickle.loads(pickle.dumps(item)) == item
    assert hash(item) == hash(pickle.loads(pickle.dumps(item)))


# statistical corner files

def written(tmp_path, point, name="case"):
    path = points.corner_path(CELL, point.corner, name, tmp_path)
    return points.write_corner(point, CASES / "cell.spice", path, kit_lines())


def value_of(text, owner, parameter):
    """The value given to parameter on the statement that starts with owner, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.lower().startswith(owner.lower()))
    return float(re.search(rf"(?<!\S){parameter} = (\S+)", line).group(1))


def test_a_corner_file_writes_each_term_as_the_readers_base_plus_its_shift(tmp_path):
    table = table_of()
    point = points.points(table, 5, 1)[0]
    text = written(tmp_path, point).read_text()
    shifts = {row.target: (row, shift) for row, shift in zip(table.rows, point.shifts())}
    for target, (row, shift) in shifts.items():
        owner = f"Msky130_fd_pr__{row.model.split('__')[1]}" if row.command == "alter" else ".model " + \
            target.split(":")[1].split("[")[0]
        section = text.split(f".subckt vicorner_{row.instance.lower()}__{row.model}")[1].split(".ends")[0]
        assert value_of(section, owner, row.parameter) == row.base + shift, target
    # the 0.42/0.15 nfet of the ss cut starts at +62 mV, and the file keeps it
    x1 = next(row for row in table.rows if row.instance == "X1")
    assert x1.base == pytest.approx(0.0622, abs=5e-5)


def test_a_corner_file_holds_the_cell_with_each_transistor_on_its_own_copy(tmp_path):
    table = table_of()
    text = written(tmp_path, points.points(table, 5, 1)[0]).read_text()
    assert re.search(r"^\.subckt test_cell A Y VGND VNB VPB VPWR$", text, re.MULTILINE)
    assert re.search(r"^X3 Y A VGND VNB vicorner_x3__sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=2$", text,
                     re.MULTILINE)
    assert "Cw0 A VGND 1.946e-17" in text
    special = text.split(f".subckt vicorner_x2__{SPECIAL}")[1].split(".ends")[0]
    # the 0.36 um device takes card 1 only, and no kit expression of a term is left in it
    assert f".model {SPECIAL}__model.1 " in special and f"{SPECIAL}__model.0" not in special
    assert "AGAUSS" not in special.upper().replace("+ ", "")
    assert text.count(".subckt ") == 5 and text.count(".ends") == 5


def test_a_corner_file_header_gives_the_point_back(tmp_path):
    table = table_of()
    point = points.points(table, 5, 1, first=4)[0]
    stat = points.read_corner(written(tmp_path, point))
    assert (stat.cell, stat.corner, stat.seed, stat.index) == (CELL, parsed_corner(), 5, 4)
    assert stat.z == point.z
    assert stat.point(table) == point
    named = points.Point(CELL, table.corner, table.rows, point.z, name="corner.a")
    assert points.read_corner(written(tmp_path, named, "named")).point(table) == named


def test_a_corner_file_of_another_corner_or_cell_does_not_give_a_point(tmp_path):
    table = table_of()
    stat = points.read_corner(written(tmp_path, points.points(table, 5, 1)[0]))
    with pytest.raises(points.PointError, match="not test_cell at ss_100C_1v60"):
        stat.point(dataclasses.replace(table, corner=parsed_corner("ss_100C_1v60")))


def garbled(tmp_path, old, new):
    path = written(tmp_path, points.points(table_of(), 5, 1)[0])
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("* z: ", "* zz: ", "has no 'z'"),
    ("* corner: ", "* corners: ", "has no 'corner'"),
    ("* seed: 5", "* seed: five", "seed 'five' is not a whole number"),
    ("* dimensions: 6", "* dimensions: 7", "z has 6 finite values where the header gives 7"),
    ("* z: ", "* z: nan ", "z has 7 finite values"),
    ("* z: ", "* z: 0.1x ", "not a number"),
    ("* corner: tt_025C_1v80", "* corner: tt_025C", "tt_025C"),
    ("* cell: ", "* cell: test_cell\n* cell: ", "'cell' is given twice"),
])
def test_a_garbled_corner_file_header_is_refused(tmp_path, old, new, message):
    with pytest.raises(points.PointError, match=re.escape(message)):
        points.read_corner(garbled(tmp_path, old, new))


@pytest.mark.parametrize("keep", [-1, -12])
def test_a_corner_file_or_record_cut_inside_its_last_line_is_refused_naming_the_line(tmp_path, keep):
    point = points.points(table_of(), 5, 1)[0]
    for path in (written(tmp_path, point), points.write_record(point, tmp_path / "record.point")):
        text = path.read_text()
        path.write_text(text[:keep])
        with pytest.raises(points.PointError,
                           match=f"{path.name}:{len(text.splitlines())}: the last line has no newline, so the file is "
                                 "cut short"):
            points.read_corner(path)


def test_a_missing_corner_file_is_refused(tmp_path):
    with pytest.raises(points.PointError, match="no such corner file"):
        points.read_corner(tmp_path / "none.spice")


def test_a_point_on_an_instance_the_netlist_lacks_is_refused(tmp_path):
    table = table_of()
    row = dataclasses.replace(table.rows[0], instance="X9", target=table.rows[0].target.replace("x0", "x9"))
    point = points.Point(CELL, table.corner, (row,), (1.0,))
    with pytest.raises(points.PointError, match="has no instance x9"):
        written(tmp_path, point)


# records: the committed form of a corner file

NOTES = ["arc: D rise setup", "value_ps: 212.25"]


def record_of(tmp_path, point, notes=NOTES):
    return points.write_record(point, tmp_path / "case__tt_025C_1v80__3sigma.point", notes)


def test_a_record_holds_no_kit_text_and_expands_to_the_corner_file_of_its_point(tmp_path):
    table = table_of()
    point = points.points(table, 5, 1, first=4)[0]
    record = record_of(tmp_path, point)
    text = record.read_text()
    assert all(line.startswith("* ") for line in text.splitlines())
    assert ".subckt" not in text.lower() and ".model" not in text.lower() and "statistical corner record" in text
    expanded = points.expand(record, table, CASES / "cell.spice", tmp_path / "out" / "case.spice", kit_lines())
    direct = points.write_corner(point, CASES / "cell.spice", tmp_path / "direct.spice", kit_lines(), notes=NOTES)
    assert expanded.read_text() == direct.read_text()
    assert points.record_notes(record) == NOTES and points.read_corner(expanded).point(table) == point
    assert points.record_rows(record) == points.point_rows(point)


def edited(record, number, value):
    """The record with the written value of its term row number (from 1) replaced."""
    lines = record.read_text().splitlines()
    start = lines.index(points.ROWS_LINE)
    line = lines[start + number]
    lines[start + number] = line[:line.index("value=")] + f"value={value!r}"
    record.write_text("\n".join(lines) + "\n")
    return record


@pytest.mark.parametrize("factor, agrees", [(1 + 0.9e-9, True), (1 - 0.9e-9, True), (1 + 1.1e-9, False),
                                            (1 - 1.1e-9, False), (2.0, False)])
def test_a_record_expands_only_while_the_kit_gives_its_values(tmp_path, factor, agrees):
    table = table_of()
    point = points.points(table, 5, 1, first=4)[0]
    value = points.point_rows(point)[2][4]
    record = edited(record_of(tmp_path, point), 3, value * factor)
    out = tmp_path / "case.spice"
    if agrees:
        points.expand(record, table, CASES / "cell.spice", out, kit_lines())
        assert out.is_file()
    else:
        with pytest.raises(points.PointError, match=rf"{re.escape(str(record))}: X2 .* in the record where the kit"):
            points.expand(record, table, CASES / "cell.spice", out, kit_lines())
        assert not out.exists()


@pytest.mark.parametrize("change, message", [
    (lambda lines, start: lines[:-1], "the record has 5 term rows where the kit gives 6"),
    (lambda lines, start: lines + [lines[-1]], "the record has 7 term rows where the kit gives 6"),
    (lambda lines, start: lines[:start + 1] + [lines[start + 2], lines[start + 1]] + lines[start + 3:],
     "term row 1 is"),
    (lambda lines, start: lines[:start + 1] + ["*   1 X0 term"] + lines[start + 2:], "cannot be read"),
    (lambda lines, start: lines[:start + 1] + [lines[start + 1].replace("value=", "value=nan#")[:-1] + ""]
     + lines[start + 2:], "cannot be read"),
    (lambda lines, start: lines[:start], "the header has no term rows"),
    (lambda lines, start: [line for line in lines if not line.startswith("* z:")], "the header has no 'z'"),
])
def test_a_garbled_or_truncated_record_is_refused_with_its_name(tmp_path, change, message):
    table = table_of()
    record = record_of(tmp_path, points.points(table, 5, 1, first=4)[0])
    lines = record.read_text().splitlines()
    record.write_text("\n".join(change(lines, lines.index(points.ROWS_LINE))) + "\n")
    with pytest.raises(points.PointError, match=re.escape(str(record)) + ".*" + re.escape(message)):
        points.expand(record, table, CASES / "cell.spice", tmp_path / "case.spice", kit_lines())


def test_a_record_that_is_missing_or_misnamed_is_refused(tmp_path):
    table = table_of()
    with pytest.raises(points.PointError, match="no such corner file"):
        points.expand(tmp_path / "none.point", table, CASES / "cell.spice", tmp_path / "case.spice", kit_lines())
    with pytest.raises(points.PointError, match="a record's name ends in .point"):
        points.write_record(points.points(table, 5, 1)[0], tmp_path / "case.spice")


def test_a_record_of_another_corner_is_refused(tmp_path):
    record = record_of(tmp_path, points.points(table_of(), 5, 1)[0])
    with pytest.raises(points.PointError, match="written for test_cell at tt_025C_1v80, not test_cell at ss_100C_1v60"):
        points.expand(record, table_of("ss_100C_1v60"), CASES / "cell.spice", tmp_path / "case.spice", kit_lines())


@pytest.mark.parametrize("name", ["", "a b", "../up", "-first", "a/b"])
def test_a_corner_name_that_is_not_a_plain_word_is_refused(tmp_path, name):
    with pytest.raises(points.PointError, match="corner name"):
        points.corner_path(CELL, parsed_corner(), name, tmp_path)


@pytest.mark.parametrize("text, name, expected", [
    ("m1 d g s b model l = {l} delvto = {swx_vth*(0.008*8/l+0.992)} nf = {nf}", "delvto",
     "m1 d g s b model l = {l} delvto = 0.25 nf = {nf}"),
    (".model c nmos lvth0 = 1e-7 vth0 = {-0.29+MC_MM_SWITCH*AGAUSS(0,1.0,1)} wvth0 = 2", "vth0",
     ".model c nmos lvth0 = 1e-7 vth0 = 0.25 wvth0 = 2"),
    (".model c nmos (toxe='4.1e-9*f' toxm=4e-9)", "toxe", ".model c nmos (toxe=0.25 toxm=4e-9)"),
    ("m1 d g s b model DELVTO=0.1", "delvto", "m1 d g s b model DELVTO=0.25"),
])
def test_a_value_is_replaced_whole_and_only_under_its_own_name(text, name, expected):
    assert points.assign(text, name, 0.25) == expected


@pytest.mark.parametrize("text, message", [("m1 d g s b model lvth0 = 1", "set 0 times"),
                                           ("m1 d g s b model vth0 = 1 vth0 = 2", "set 2 times"),
                                           ("m1 d g s b model vth0 = {1 + 2", "not closed")])
def test_a_value_that_is_missing_twice_given_or_open_is_refused(text, message):
    with pytest.raises(points.PointError, match=message):
        points.assign(text, "vth0", 0.25)


def test_long_statements_wrap_without_splitting_a_value():
    text = "m1 d g s b model " + " ".join(f"p{number} = {{a + b*{number}}}" for number in range(30))
    lines = points.wrapped(text, 60)
    assert all(len(line) <= 60 for line in lines) and all(line.startswith("+ ") for line in lines[1:])
    assert " ".join(line.removeprefix("+ ") for line in lines) == text
    assert all(any(f"p{number} = {{a + b*{number}}}" in line for line in lines) for number in range(30))


# the command

def test_the_command_writes_a_point_as_a_corner_file(monkeypatch, tmp_path, capsys):
    from vicorner import cli
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["mismatch", "dlxtp_1", "--seed", "3", "--point", "2"]) == 0
    path = tmp_path / "corners" / "stat" / "dlxtp_1__tt_025C_1v80__seed3_point2.spice"
    assert "wrote corners/stat/dlxtp_1__tt_025C_1v80__seed3_point2.spice" in capsys.readouterr().out
    stat = points.read_corner(path)
    assert (stat.cell, stat.seed, stat.index, len(stat.z)) == ("sky130_fd_sc_hd__dlxtp_1", 3, 2, 24)
    table = mismatch.evaluate([stat.cell], stat.corner, [characterise.netlist.path_of(stat.cell, "extracted")])[0]
    assert stat.point(table) == points.points(table, 3, 1, first=2)[0]


@pytest.mark.parametrize("option", [["--point", "0"], ["--kit-draws", "40"]])
def test_a_point_or_kit_draws_without_a_seed_is_refused(monkeypatch, tmp_path, capsys, option):
    from vicorner import cli
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["mismatch", "dlxtp_1", *option]) == 1
    assert "need --seed" in capsys.readouterr().err



def test_the_committed_record_of_the_release_search_expands_from_the_kit(monkeypatch, tmp_path, capsys):
    from vicorner import cli
    record = next((Path(__file__).resolve().parent.parent / "corners" / "stat").glob("dfxtp_4__*__3sigma.point"))
    out = tmp_path / "dfxtp_4.spice"
    assert cli.main(["expand", str(record), "--out", str(out)]) == 0
    assert f"wrote {out}" in capsys.readouterr().out
    assert points.read_corner(out).z == points.read_corner(record).z
    assert points.record_notes(out) == points.record_notes(record)
    assert cli.main(["expand", str(record), str(record), "--out", str(out)]) == 1
    assert "--out takes one record" in capsys.readouterr().err
