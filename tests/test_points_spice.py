import concurrent.futures
import dataclasses
import multiprocessing

import pytest

from kit_files import parsed_corner
from vicorner import bisection, characterise, netlist
from vicorner.statistics import kit_draws, mismatch, points

pytestmark = pytest.mark.spice

CELL = "sky130_fd_sc_hd__dfxtp_4"
LOAD_PF = 0.0005
SLEW_NS = 0.5
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
# nominal setups of D rising at 0.5 ns slews (runs/resolution_tt_025C_1v80.md at tt), each seeding its bracket
SEED_PS = {TT: 99.25, SS: 179.25}
# the bisection resolution of dfxtp_4 is 0.19 ps, so two setups of one state lie on one lattice point or the next
AGREE_PS = bisection.LATTICE_PS
# one load of 40 copies costs less than two of 20 (the committed run loads again and again)
KIT_DRAWS, KIT_DRAWS_CELL, KIT_DRAWS_SEED, KIT_DRAWS_COPIES = 40, "sky130_fd_sc_hd__dlxtp_1", 2027, 40


def shifted_point(table):
    """The first point of seed 10, scaled so that its largest term lies at 3 sigma."""
    return points.scaled(points.points(table, 10, 1)[0], 3.0)


class ReplacedDelvto(points.Point):
    """The fault of the design review's finding 6: a delvto set to the shift alone, the kit's own value lost."""

    def state(self):
        return [f"{row.command} {row.target} = {shift:.12e}" if row.parameter == "delvto"
                else points.assignment(row, shift) for row, shift in self.settings().values()]


def setup_run(made, cell, seed_ps, window_ps):
    from vicorner import constraint
    setting = constraint.Setting(characterise.MAX_STEP_NS, 0.1)
    result, d_ref = constraint.independent(made, cell, cell.constraints[0], "setup", 1, SLEW_NS, SLEW_NS, setting,
                                           seed_ps=seed_ps, window_ps=window_ps)
    return {"setup_ps": result.value_ps, "d_ref_ns": d_ref, "runs": result.runs}


def read_targets(session, table):
    values = {}
    for row in table.rows:
        session.command(f"let probe = {row.target}")
        values[row.target] = float(session.vector("probe")[0])
    return values


def alter_runs(corner_name, full):
    """Nominal, z = 0, a shifted point (and where full, a point with delvto replaced) and nominal again."""
    from vicorner import cells, corners, testbench
    corner = corners.Corner.named(corner_name)
    cell = cells.load(CELL)
    path = netlist.build(CELL, "extracted")
    table = mismatch.evaluate([CELL], corner, [path])[0]
    deck = testbench.render(cell, corner, "extracted", path, LOAD_PF)
    made = testbench.Bench(deck, testbench.included_files(deck), corner.vdd, LOAD_PF)
    found = {"nominal": setup_run(made, cell, SEED_PS[corner_name], bisection.SAMPLE_WINDOW_PS)}
    nominal_keys = [key for key, *_ in made.written]

    made.point = points.zero(table)
    found["zero"] = setup_run(made, cell, SEED_PS[corner_name], bisection.SAMPLE_WINDOW_PS)
    shifted = shifted_point(table)
    made.point = shifted
    if full:
        found["shifted"] = setup_run(made, cell, SEED_PS[corner_name], bisection.SEED_WINDOW_PS)
        found["altered"] = read_targets(made.session, table)
        made.point = ReplacedDelvto(shifted.cell, shifted.corner, shifted.rows, shifted.z, name="delvto replaced")
        found["replaced"] = setup_run(made, cell, found["shifted"]["setup_ps"], bisection.SEED_WINDOW_PS)
    else:
        from vicorner import constraint
        setting = constraint.Setting(characterise.MAX_STEP_NS, 0.1)
        found["shifted_d_ref_ns"] = constraint.reference(made, cell, cell.constraints[0], 1, SLEW_NS, SLEW_NS,
                                                         setting)

    # a bench of its own, so that nothing is answered from the first bench's runs
    again = testbench.Bench(deck, made.files, corner.vdd, LOAD_PF)
    found["again"] = setup_run(again, cell, SEED_PS[corner_name], bisection.SAMPLE_WINDOW_PS)
    found["again_keys"] = [key for key, *_ in again.written]
    found["nominal_keys"] = nominal_keys
    found["moved_after"] = dict(again.session.altered)
    found["restored"] = read_targets(again.session, table)
    found["loaded"] = {row.target: float(again.session.vector(row.base_name)[0]) for row in table.rows}
    found["reader"] = {row.target: row.base for row in table.rows}
    found["expected"] = {row.target: row.base + shift for row, shift in shifted.settings().values()}
    return found


def file_runs(path, seed_ps):
    """The setup of a fresh session that reads the statistical corner file in place of the netlist."""
    made, cell, stat = points.corner_bench(path, LOAD_PF)
    found = setup_run(made, cell, seed_ps, bisection.SEED_WINDOW_PS)
    found["stat"] = (stat.cell, stat.corner, stat.seed, stat.index)
    found["loaded"] = read_targets(made.session, mismatch.evaluate([CELL], stat.corner,
                                                                   [netlist.build(CELL, "extracted")])[0])
    return found


@pytest.fixture(scope="module")
def runs(decks, tmp_path_factory):
    """Every simulation of this file, one deck a process, tt in the process that the bench and d_ref tests reuse."""
    path = netlist.build(CELL, "extracted")
    table = mismatch.evaluate([CELL], parsed_corner(SS), [path])[0]
    corner_file = points.write_corner(shifted_point(table), path,
                                      tmp_path_factory.mktemp("stat") / f"dfxtp_4__{SS}__shifted.spice")
    draws_path = netlist.build(KIT_DRAWS_CELL, "extracted")
    draws_table = mismatch.evaluate([KIT_DRAWS_CELL], parsed_corner(TT), [draws_path])[0]
    targets = [row.target for row in draws_table.rows]
    section = kit_draws.mm_section(parsed_corner(TT))
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(2, mp_context=context, max_tasks_per_child=1) as pool:
        # the longest two first
        futures = {
            SS: pool.submit(alter_runs, SS, True),
            "draws": [pool.submit(kit_draws.load_draws, KIT_DRAWS_CELL, str(draws_path), section, KIT_DRAWS_COPIES,
                                  KIT_DRAWS_SEED + number, targets)
                      for number in range(KIT_DRAWS // KIT_DRAWS_COPIES)],
            TT: decks.shared((CELL, TT), alter_runs, TT, False),
            "file": pool.submit(file_runs, corner_file, SEED_PS[SS]),
        }
        found = {name: future.result() for name, future in futures.items() if name != "draws"}
        loads = [future.result() for future in futures["draws"]]
    values = kit_draws.combined(draws_table, loads, KIT_DRAWS)
    seeds = [KIT_DRAWS_SEED + number for number in range(len(loads))]
    found["draws"] = kit_draws.Sample(draws_table, section, seeds, KIT_DRAWS_COPIES, values)
    return found


# finding 6: z = 0 and the restore

@pytest.mark.parametrize("corner", [TT, SS])
def test_the_zero_point_gives_the_nominal_d_ref_and_setup_exactly(runs, corner):
    nominal, zero = runs[corner]["nominal"], runs[corner]["zero"]
    assert zero["d_ref_ns"] == nominal["d_ref_ns"]
    assert zero["setup_ps"] == nominal["setup_ps"]


def test_the_kit_sets_delvto_at_ss_so_the_zero_point_is_not_trivial(runs):
    loaded = runs[SS]["loaded"]
    nfet = [value for target, value in loaded.items() if "nfet_01v8[delvto]" in target and "special" not in target]
    assert min(nfet) > 0.04
    assert all(value == pytest.approx(runs[SS]["reader"][target], rel=1e-9, abs=1e-15)
               for target, value in loaded.items())


@pytest.mark.parametrize("corner", [TT, SS])
def test_a_nominal_run_after_a_point_gives_the_nominal_figures_again(runs, corner):
    found = runs[corner]
    assert found["again"] == found["nominal"]
    assert found["again_keys"] == found["nominal_keys"]
    assert found["moved_after"] == {}
    assert found["restored"] == found["loaded"]


def test_the_shifted_point_moves_the_figures(runs):
    assert runs[TT]["shifted_d_ref_ns"] != runs[TT]["nominal"]["d_ref_ns"]
    assert runs[SS]["shifted"]["setup_ps"] - runs[SS]["nominal"]["setup_ps"] > 5 * AGREE_PS


# the second simulation of the alters

def test_the_session_holds_base_plus_shift_at_the_point(runs):
    for target, value in runs[SS]["altered"].items():
        assert value == pytest.approx(runs[SS]["expected"][target], rel=1e-9, abs=1e-18), target


def test_the_corner_file_loads_the_values_the_alters_set(runs):
    assert runs["file"]["stat"] == (CELL, parsed_corner(SS), 10, 0)
    for target, value in runs["file"]["loaded"].items():
        assert value == pytest.approx(runs[SS]["altered"][target], rel=1e-9, abs=1e-18), target


def test_the_corner_file_gives_the_setup_of_the_alters_and_a_replaced_base_does_not(runs):
    by_file = runs["file"]["setup_ps"]
    assert abs(runs[SS]["shifted"]["setup_ps"] - by_file) <= AGREE_PS
    assert abs(runs[SS]["replaced"]["setup_ps"] - by_file) > AGREE_PS


# the second simulation of the sigmas

def test_the_kits_own_draws_have_the_computed_mean_and_spread(runs):
    sample = runs["draws"]
    found = kit_draws.verdicts(kit_draws.groups(sample))
    missed = [kit_draws.label(verdict) for verdict in found if not verdict.agrees]
    assert missed == []
    kinds = [verdict for verdict in found if verdict.group.instance is None]
    assert len(kinds) == 5 and all(verdict.resolves_factor_2 for verdict in kinds)
    assert min(verdict.group.count for verdict in kinds) >= KIT_DRAWS


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_the_kits_own_draws_catch_a_sigma_off_by_a_factor_of_2(runs, factor):
    sample = runs["draws"]
    rows = [dataclasses.replace(row, sigma=row.sigma * factor) for row in sample.table.rows]
    table = mismatch.Table(sample.table.cell, sample.table.corner, rows, [], [], {}, sample.table.instances)
    found = kit_draws.verdicts(kit_draws.groups(kit_draws.Sample(table, sample.section, sample.seeds, sample.copies,
                                                                 sample.values)))
    assert all(not verdict.agrees for verdict in found if verdict.group.instance is None)
