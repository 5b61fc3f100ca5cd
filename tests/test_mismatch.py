import concurrent.futures
import csv
import dataclasses
import itertools
import math
import multiprocessing
import statistics
from pathlib import Path

import pytest

from kit_files import parsed_corner
from vicorner import cli, kit, pending
from vicorner.statistics import mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "mismatch"
OTHER_FETS = CASES / "other_fets.spice"
CELL = "test_cell"
KIT_FILES = ("global.spice", "fet.spice", "special_nfet.spice", "special_nfet_mismatch.spice")
NFET = "sky130_fd_pr__nfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"


def case_lines(*names):
    # a bare name is a cut of the kit's files; the project's own models are given by their path
    return itertools.chain.from_iterable(mismatch.read_lines(FIXTURES / name) for name in names)


def table_of(files=KIT_FILES, netlist=CASES / "cell.spice", cell=CELL, prefix="xdut"):
    return mismatch.evaluate([cell], parsed_corner(), [netlist], case_lines(*files), prefix)[0]


def rows_by(table):
    return {(row.instance, row.parameter): row for row in table.rows}


def one_cell(tmp_path, *instances):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt {CELL} A Y VGND VNB\n" + "\n".join(instances) + "\n.ends\n")
    return path


# the kit's expressions, written out by hand

def nfet_factor(length, width):
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def test_every_term_of_the_test_cell_matches_a_hand_calculation():
    rows = rows_by(table_of())
    assert rows["X1", "delvto"].sigma == pytest.approx(3.356e-3 / math.sqrt(0.15 * 0.42) * nfet_factor(0.15, 0.42),
                                                       rel=1e-12)
    assert rows["X1", "delvto"].sigma == pytest.approx(0.055446, rel=1e-4)
    assert rows["X3", "delvto"].sigma == pytest.approx(
        3.356e-3 / math.sqrt(0.15 * 0.65 * 2) * nfet_factor(0.15, 0.65), rel=1e-12)
    assert rows["X0", "delvto"].sigma == pytest.approx(5.5e-3 / math.sqrt(0.15 * 1.0), rel=1e-12)
    area = math.sqrt(0.15 * 0.36)
    assert rows["X2", "vth0"].sigma == pytest.approx(3.356e-3 / area, rel=1e-12)
    assert rows["X2", "voff"].sigma == pytest.approx(0.007 / area, rel=1e-12)
    assert rows["X2", "toxe"].sigma == pytest.approx(4.148e-9 * 3.443e-3 / area, rel=1e-12)
    assert [rows["X2", name].unit for name in ("vth0", "voff", "toxe")] == ["V", "V", "m"]


def test_terms_are_named_by_the_kit_constant_and_set_per_instance():
    table = table_of()
    rows = rows_by(table)
    assert rows["X1", "delvto"].term == f"sw_mm_vth0_{NFET}"
    assert rows["X1", "delvto"].statement == "swx_vth"
    assert rows["X1", "delvto"].alter(0.01) == f"alter @m.xdut.x1.m{NFET}[delvto] = 1.000000000000e-02"
    assert rows["X0", "delvto"].term == f"sw_mm_vth0_{HVT}"
    assert rows["X2", "vth0"].term == f"{SPECIAL}__vth0_slope"
    assert rows["X2", "vth0"].target == f"@xdut.x2:{SPECIAL}__model.1[vth0]"
    assert rows["X2", "vth0"].command == "altermod"
    assert table.dimensions == 6
    assert table.pending == [] and table.without == []


def test_the_base_is_the_corner_value_the_kit_sets_before_any_draw():
    # global.spice holds the ss shift of 15 mV, so a 0.42/0.15 nfet starts 62 mV up
    rows = rows_by(table_of())
    assert rows["X1", "delvto"].base == pytest.approx(0.015 * nfet_factor(0.15, 0.42), rel=1e-12)
    assert rows["X1", "delvto"].base == pytest.approx(0.0622, abs=5e-5)
    hvt = (-0.02 * (0.023 * 8 / 0.15 + 0.977) * (0.024 * 7 / 1 + 0.976) * (0.00055 * 56 / 0.15 + 0.99945)
           - 0.0025 / 0.15 + 4e-4 / 0.15)
    assert rows["X0", "delvto"].base == pytest.approx(hvt, rel=1e-12)
    assert rows["X2", "vth0"].base == pytest.approx(-0.2993931675, rel=1e-12)


def test_commented_statements_and_unread_constants_are_no_terms():
    table = table_of()
    assert {row.term for row in table.rows} == {f"sw_mm_vth0_{NFET}", f"sw_mm_vth0_{HVT}",
                                                f"{SPECIAL}__toxe_slope", f"{SPECIAL}__vth0_slope",
                                                f"{SPECIAL}__voff_slope"}
    assert sorted(table.unused[SPECIAL]) == [f"{SPECIAL}__lint_slope", f"{SPECIAL}__nfactor_slope",
                                             f"{SPECIAL}__vth0_slope1", f"{SPECIAL}__wint_slope"]
    printed = "\n".join(mismatch.lines_of(table))
    assert f"{SPECIAL}__vth0_slope1 = 7.356e-03 is declared but no live statement reads it" in printed


def test_the_lib_section_is_followed_as_the_deck_reads_it():
    lines = mismatch.deck_lines("tt", CASES / "models.lib.spice")
    by_section = mismatch.evaluate([CELL], parsed_corner(), [CASES / "cell.spice"], lines)[0]
    assert by_section.rows == table_of().rows


# a missing or garbled statement stops the run and names the term

def test_a_removed_constant_names_the_term_and_the_file():
    with pytest.raises(mismatch.MismatchError, match=rf"{SPECIAL}__vth0_slope is not defined in any file") as caught:
        table_of(("global.spice", "fet.spice", "special_nfet.spice", "special_nfet_mismatch_without_vth0.spice"))
    assert "special_nfet.spice" in str(caught.value)


def test_a_removed_constant_in_a_section_stops_the_run():
    with pytest.raises(mismatch.MismatchError, match=rf"{SPECIAL}__vth0_slope"):
        mismatch.evaluate([CELL], parsed_corner(), [CASES / "cell.spice"],
                          mismatch.deck_lines("cut", CASES / "models.lib.spice"))


def test_a_garbled_value_names_the_term_and_the_file():
    with pytest.raises(mismatch.MismatchError, match=rf"sw_mm_vth0_{NFET}") as caught:
        table_of(("global_garbled.spice", "fet.spice", "special_nfet.spice", "special_nfet_mismatch.spice"))
    assert "global_garbled.spice" in str(caught.value) and "3.356e-0x3" in str(caught.value)


def test_a_garbled_expression_names_its_term_and_file():
    with pytest.raises(mismatch.MismatchError, match=rf"delvto \(terms sw_mm_vth0_{HVT}\)") as caught:
        table_of(("global.spice", "fet_garbled_expression.spice", "special_nfet.spice",
                  "special_nfet_mismatch.spice"))
    assert "fet_garbled_expression.spice" in str(caught.value)


def test_a_removed_statement_is_not_read_as_no_mismatch(tmp_path):
    netlist = one_cell(tmp_path, f"X0 Y A VGND VNB {NFET} w=0.42 l=0.15")
    with pytest.raises(mismatch.MismatchError, match=r"swx_vth is not defined .*fet_without_swx_vth.spice"):
        table_of(("global.spice", "fet_without_swx_vth.spice"), netlist)


def test_a_missing_included_file_stops_the_run():
    with pytest.raises(mismatch.MismatchError, match="nothere.spice is missing"):
        list(mismatch.deck_lines("lost", CASES / "models.lib.spice"))


def test_a_missing_section_stops_the_run():
    with pytest.raises(mismatch.MismatchError, match="has no .lib section nope"):
        list(mismatch.deck_lines("nope", CASES / "models.lib.spice"))


def test_a_missing_netlist_or_cell_stops_the_run(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no such netlist"):
        table_of(netlist=tmp_path / "none.spice")
    with pytest.raises(mismatch.MismatchError, match="no .subckt other_cell"):
        table_of(netlist=CASES / "cell.spice", cell="other_cell")


def test_a_model_the_deck_does_not_define_stops_the_run(tmp_path):
    netlist = one_cell(tmp_path, "X0 Y A VGND VNB sky130_fd_pr__nokit_fet w=0.42 l=0.15")
    with pytest.raises(mismatch.MismatchError, match="defines no subckt sky130_fd_pr__nokit_fet"):
        table_of(netlist=netlist)


# models without mismatch and terms that cannot be set per instance

def test_a_model_without_mismatch_is_named(tmp_path):
    netlist = one_cell(tmp_path, f"X0 Y A VGND VNB {NFET} w=0.42 l=0.15",
                       "X1 Y A VGND VNB test_plain_fet w=0.42 l=0.15",
                       "X2 Y A VGND VNB test_process_fet w=0.42 l=0.15")
    table = table_of(KIT_FILES + (OTHER_FETS,), netlist)
    assert table.without == ["test_plain_fet", "test_process_fet"]
    assert [row.instance for row in table.rows] == ["X0"]
    printed = "\n".join(mismatch.lines_of(table))
    assert "test_plain_fet: the kit gives no mismatch for this model" in printed
    assert "test_process_fet: the kit gives no mismatch for this model" in printed


def test_a_draw_taken_once_for_the_circuit_is_pending_with_its_sigma(tmp_path):
    netlist = one_cell(tmp_path, "X0 Y A VGND VNB test_global_fet w=0.5 l=0.2")
    table = table_of(KIT_FILES + (OTHER_FETS,), netlist)
    assert table.rows == [] and table.dimensions == 0
    (row,) = table.pending
    assert row.sigma == pytest.approx(0.004 / 2 / math.sqrt(0.1), rel=1e-12)
    assert row.reason == "drawn once for the whole circuit"
    assert "pending X0 test_global_draw" in "\n".join(mismatch.lines_of(table))


def test_a_draw_that_does_not_enter_linearly_stops_the_run(tmp_path):
    netlist = one_cell(tmp_path, "X0 Y A VGND VNB test_curved_fet w=0.5 l=0.2")
    with pytest.raises(mismatch.MismatchError, match="not one normal term"):
        table_of(KIT_FILES + (OTHER_FETS,), netlist)


def test_a_draw_in_a_shared_model_card_stops_the_run(tmp_path):
    netlist = one_cell(tmp_path, "X0 Y A VGND VNB test_shared_fet w=0.5 l=0.2")
    with pytest.raises(mismatch.MismatchError, match="test_shared_model is shared by every instance"):
        table_of(KIT_FILES + (OTHER_FETS,), netlist)


# bins, just inside and just past each edge, 1 nm counted in

@pytest.mark.parametrize("width, card", [
    (0.3591, "model.1"), (0.36, "model.1"), (0.389, "model.1"), (0.39, "model.1"), (0.3909, "model.1"),
    (0.3911, "model.0"), (0.42, "model.0"), (0.4209, "model.0"),
])
def test_a_size_inside_a_bin_takes_the_last_card_that_holds_it(tmp_path, width, card):
    netlist = one_cell(tmp_path, f"X0 Y A VGND VNB {SPECIAL} w={width} l=0.15")
    rows = rows_by(table_of(netlist=netlist))
    assert rows["X0", "vth0"].target == f"@xdut.x0:{SPECIAL}__{card}[vth0]"
    assert rows["X0", "vth0"].sigma == pytest.approx(3.356e-3 / math.sqrt(0.15 * width), rel=1e-12)


@pytest.mark.parametrize("width, length", [(0.3589, 0.15), (0.4211, 0.15), (0.36, 0.1489), (0.36, 0.1811)])
def test_a_size_past_every_bin_stops_the_run(tmp_path, width, length):
    netlist = one_cell(tmp_path, f"X0 Y A VGND VNB {SPECIAL} w={width} l={length}")
    with pytest.raises(mismatch.MismatchError, match="no bin"):
        table_of(netlist=netlist)


# the greatest and least sigma of a term, whatever the row order

def test_extremes_do_not_follow_the_row_order():
    table = table_of()
    nfet = [row for row in table.rows if row.term == f"sw_mm_vth0_{NFET}"]
    assert nfet[0].sigma != nfet[1].sigma
    for order in (nfet, nfet[::-1]):
        shuffled = mismatch.Table(CELL, parsed_corner(), order, [], [], {}, 2)
        low, high = mismatch.extremes([shuffled])[(f"sw_mm_vth0_{NFET}", "delvto", "V")]
        assert (low.instance, high.instance) == ("X3", "X1")


# expressions and statements

@pytest.mark.parametrize("text, value", [
    ("1.0u", 1e-6), ("2meg", 2e6), ("3m", 3e-3), ("4.148E-09", 4.148e-9), (".5", 0.5), ("-2^2", -4.0),
    ("2**3", 8.0), ("max(1, 2)*pwr(-4, 0.5)", -4.0), ("agauss(1, 0.2, 2)", 1.0),
])
def test_expressions_read_as_spice_does(text, value):
    statement = mismatch.Statement("x", text, CASES / "none", 1)
    assert mismatch.Scope([{}]).value(statement) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3.356e-0x3", "1.0uF", "sqrt(2", "2 3", "unknown(1)", ""])
def test_a_garbled_expression_raises(text):
    statement = mismatch.Statement("x", text, CASES / "none", 1)
    with pytest.raises(mismatch.EvaluationError):
        mismatch.Scope([{}]).value(statement)


def test_statement_fields_keep_braced_and_quoted_values_whole():
    positional, assigned = mismatch.fields("m1 d g s b model l = {l} w='w*2' delvto = {a + (b*c)} nf=2")
    assert positional == ["m1", "d", "g", "s", "b", "model"]
    assert assigned == [("l", "l"), ("w", "w*2"), ("delvto", "a + (b*c)"), ("nf", "2")]
    with pytest.raises(ValueError, match="not closed"):
        mismatch.fields("a = {b")


def test_words_after_a_parameter_value_garble_it():
    positional, assigned = mismatch.fields(".param a = {1} + c*AGAUSS(0, 1, 1)")
    (statement,) = mismatch.statements(assigned, CASES / "none", 1)
    assert statement.garbled
    with pytest.raises(mismatch.EvaluationError, match="garbled|followed"):
        mismatch.Scope([{}]).value(statement)


# the kit itself

def test_the_kit_gives_the_hand_sigmas_at_tt_and_the_62_mv_base_at_ss():
    tt, ss = (mismatch.evaluate([CELL], parsed_corner(corner), [CASES / "cell.spice"])[0]
              for corner in ("tt_025C_1v80", "ss_100C_1v60"))
    rows = rows_by(tt)
    assert rows["X1", "delvto"].sigma == pytest.approx(3.356e-3 / math.sqrt(0.063) * nfet_factor(0.15, 0.42),
                                                       rel=1e-12)
    assert rows["X1", "delvto"].base == 0.0
    assert rows["X2", "voff"].sigma == pytest.approx(0.007 / math.sqrt(0.054), rel=1e-12)
    assert rows_by(ss)["X1", "delvto"].base == pytest.approx(0.015 * nfet_factor(0.15, 0.42), rel=1e-12)
    assert rows_by(ss)["X2", "toxe"].sigma == pytest.approx(4.148e-9 * 1.0365 * 3.443e-3 / math.sqrt(0.054),
                                                            rel=1e-12)


# the command

def test_the_command_writes_the_table_and_d(capsys):
    assert cli.main(["mismatch", "dlxtp_1"]) == 0
    printed = capsys.readouterr().out
    assert "sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80: 18 instances, D = 24" in printed
    path = mismatch.report_path("sky130_fd_sc_hd__dlxtp_1", "tt_025C_1v80", cli.ROOT)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert list(rows[0])[:8] == ["instance", "model", "l", "w", "mult", "term", "sigma", "unit"]
    assert len({(row["instance"], row["term"]) for row in rows}) == 24
    assert all(float(row["sigma"]) > 0 for row in rows)


def test_the_command_fails_on_a_missing_section(capsys):
    assert cli.main(["mismatch", "dlxtp_1", "--corner", "zz_025C_1v80"]) == 1
    assert "the kit ships no zz corner" in capsys.readouterr().err
    unknown = dataclasses.replace(parsed_corner(), name="zz_025C_1v80", process="zz")
    with pytest.raises(mismatch.MismatchError, match="has no .lib section zz"):
        mismatch.evaluate([CELL], unknown, [CASES / "cell.spice"])


@pytest.mark.parametrize("listed, code", [([], 1), ([("mismatch:sky130_fd_sc_hd__dlxtp_1/X0", "drawn once")], 0)])
def test_the_command_fails_on_an_unlisted_pending_term(monkeypatch, capsys, listed, code):
    row = mismatch.Row("X0", "test_global_fet", 0.2, 0.5, 1.0, "test_global_draw", "delvto", 0.002, "V", 0.0,
                       "alter", "@m.xdut.x0.mfet[delvto]", "test_global_draw", "other_fets.spice:22", False,
                       "drawn once for the whole circuit")
    table = mismatch.Table("sky130_fd_sc_hd__dlxtp_1", parsed_corner(), [], [row], [], {}, 1)
    monkeypatch.setattr(mismatch, "evaluate", lambda cells, corner, paths: [table])
    monkeypatch.setattr(pending, "read", lambda: listed)
    assert cli.main(["mismatch", "dlxtp_1"]) == code
    assert "pending X0 test_global_draw" in capsys.readouterr().out


# the kit's own draw at tt_mm against the alters

def in_fresh_process(function, *args):
    # every further deck loaded into one libngspice loads more slowly, so each check gets its own
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=context) as pool:
        return pool.submit(function, *args).result()


def read_value(session, name):
    (line,) = [line for line in session.show(f"print {name}") if "=" in line]
    return float(line.split("=")[-1])


def probe_run(netlist, devices, section, seed=None, values=None):
    """The value of every target in the probe deck at a section, then drain currents with the given values set."""
    from vicorner import spice
    table = mismatch.evaluate(["probe"], parsed_corner(), [netlist], prefix="xprobe")[0]
    session = spice.Session.get()
    session.command("set numdgt=12")
    if seed is not None:
        session.command(f"setseed {seed}")
    session.load(f"* vicorner mismatch test at {section}\n.lib \"{kit.models_path()}\" {section}\n"
                 f".include \"{netlist}\"\nvd d 0 1.8\nvg g 0 0.9\nvgp gp 0 0.9\nvdd vpwr 0 1.8\n"
                 "xprobe d g gp 0 vpwr probe\n")
    loaded = {row.target: read_value(session, row.target) for row in table.rows}
    for row in table.rows if values else ():
        session.command(row.alter(values[row.target]))
    session.command("op")
    currents = {name: read_value(session, device) for name, device in devices.items()}
    return table, loaded, currents


@pytest.mark.spice
def test_alters_reproduce_the_kit_draw_and_the_draws_have_the_computed_spread(tmp_path):
    count = 40
    sizes = {NFET: (0.42, 0.15), HVT: (0.42, 0.15), SPECIAL: (0.36, 0.15)}
    lines = [".subckt probe d g gp VGND VPWR"]
    devices = {}
    for kind, (model, (width, length)) in enumerate(sizes.items()):
        for index in range(count):
            name = f"X{kind}_{index}"
            nodes = "VGND gp VPWR VPWR" if model == HVT else "d g VGND VGND"
            lines.append(f"{name} {nodes} {model} w={width} l={length}")
            devices[name] = f"@m.xprobe.{name.lower()}.m{model}[id]"
    netlist = tmp_path / "probe.spice"
    netlist.write_text("\n".join(lines) + "\n.ends\n")

    table, drawn, kit_currents = in_fresh_process(probe_run, netlist, devices, "tt_mm", 11)
    _, read_base, altered = in_fresh_process(probe_run, netlist, devices, "tt", None, drawn)
    assert table.dimensions == 5 * count
    spread = {}
    for row in table.rows:
        assert read_base[row.target] == pytest.approx(row.base, rel=1e-9, abs=1e-15), row.target
        spread.setdefault(row.term, []).append((drawn[row.target] - row.base) / row.sigma)
    assert len(spread) == 5
    for term, values in spread.items():
        assert len(values) == count
        assert abs(statistics.mean(values)) < 0.5, term
        assert 0.75 < statistics.stdev(values) < 1.3, term
    assert min(abs(current) for current in kit_currents.values()) > 1e-7
    for name, current in kit_currents.items():
        assert altered[name] == pytest.approx(current, rel=1e-6), name


def cell_targets(corner_name, cell_name):
    """Each row of a cell's table with the value its loaded deck holds, and the value read after base plus 3 sigma."""
    from vicorner import cells, corners, netlist, spice, testbench
    corner = corners.Corner.named(corner_name)
    cell = cells.load(cell_name)
    path = netlist.build(cell.name, "extracted")
    table = mismatch.evaluate([cell.name], corner, [path])[0]
    session = spice.Session.get()
    session.command("set numdgt=12")
    session.load(testbench.render(cell, corner, "extracted", path, 0.0005))
    found = []
    for row in table.rows:
        loaded = read_value(session, row.target)
        session.command(row.alter(row.base + 3 * row.sigma))
        found.append((row, loaded, read_value(session, row.target)))
        session.command(row.alter(row.base))
    return found


@pytest.mark.spice
def test_every_alter_name_of_a_cell_reads_back_its_base_in_the_loaded_deck():
    found = in_fresh_process(cell_targets, "ss_100C_1v60", "sky130_fd_sc_hd__dlxtp_1")
    assert len(found) == 24
    for row, loaded, moved in found:
        assert loaded == pytest.approx(row.base, rel=1e-9, abs=1e-15), row.target
        assert moved == pytest.approx(row.base + 3 * row.sigma, rel=1e-9), row.target
    nfet = [row for row, _, _ in found if row.model == NFET and (row.w, row.l) == (0.42, 0.15)]
    assert nfet and nfet[0].base == pytest.approx(0.0622, abs=5e-5)
