import dataclasses
import itertools
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from kit_files import parsed_corner
from vicorner.statistics import kit_draws, mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "mismatch"
KIT_FILES = ("global.spice", "fet.spice", "special_nfet.spice", "special_nfet_mismatch.spice")
CELL = "test_cell"
LEVEL = kit_draws.FAMILY_LEVEL


def table_of():
    lines = itertools.chain.from_iterable(mismatch.read_lines(FIXTURES / name) for name in KIT_FILES)
    return mismatch.evaluate([CELL], parsed_corner(), [CASES / "cell.spice"], lines)[0]


def standard(count, seed=3):
    """count values with a sample mean of exactly 0 and a sample spread of exactly 1."""
    values = np.random.Generator(np.random.PCG64(seed)).standard_normal(count)
    values -= values.mean()
    return values / values.std(ddof=1)


def group(mean, spread, count=40, instance="X0"):
    return kit_draws.Group(CELL, "sky130_fd_pr__nfet_01v8", "delvto", "term", instance, mean + spread * standard(count))


def judged(mean, spread, count=40):
    (verdict,) = kit_draws.verdicts([group(mean, spread, count)])
    return verdict


# targets and decks

@pytest.mark.parametrize("target, placed", [
    ("@m.xdut.x4.msky130_fd_pr__nfet_01v8[delvto]", "@m.xdut7.x4.msky130_fd_pr__nfet_01v8[delvto]"),
    ("@xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[vth0]",
     "@xdut7.x1:sky130_fd_pr__special_nfet_01v8__model.1[vth0]"),
])
def test_a_target_moves_under_each_copy(target, placed):
    assert kit_draws.moved(target, "xdut7") == placed


@pytest.mark.parametrize("target", ["@m.xother.x4.m[delvto]", "xdut.x4[delvto]", ""])
def test_a_target_outside_the_bench_instance_is_refused(target):
    with pytest.raises(kit_draws.DrawError, match="cannot place"):
        kit_draws.moved(target, "xdut7")


def test_the_probe_deck_loads_the_mismatch_section_with_one_line_a_copy():
    deck = kit_draws.probe_deck(CELL, CASES / "cell.spice", "tt_mm", 3, 11)
    lines = deck.splitlines()
    assert lines[0] == f"* vicorner kit draws: {CELL} at tt_mm, ngspice seed 11"
    assert lines[1].endswith(" tt_mm") and lines[1].startswith(".lib ")
    assert lines[3:] == [f"xdut{copy} n{copy}_a n{copy}_y n{copy}_vgnd n{copy}_vnb n{copy}_vpb n{copy}_vpwr {CELL}"
                         for copy in range(3)]
    assert kit_draws.mm_section(parsed_corner("ss_100C_1v60")) == "ss_mm"


# intervals

def test_the_intervals_are_the_normal_and_chi_square_ones():
    half, low, high = kit_draws.interval(40, 0.002)
    assert half == pytest.approx(stats.norm.ppf(0.999) / math.sqrt(40), rel=1e-12)
    assert low == pytest.approx(math.sqrt(stats.chi2.ppf(0.001, 39) / 39), rel=1e-12)
    assert high == pytest.approx(math.sqrt(stats.chi2.ppf(0.999, 39) / 39), rel=1e-12)
    assert low < 1 < high


def test_the_level_is_shared_by_every_interval_of_a_run():
    found = [group(0.0, 1.0, instance=f"X{number}") for number in range(5)]
    for verdict in kit_draws.verdicts(found):
        assert (verdict.mean_half, verdict.spread_low, verdict.spread_high) == kit_draws.interval(40, LEVEL / 10)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_mean_just_inside_its_interval_agrees_and_just_outside_does_not(sign):
    half = judged(0.0, 1.0).mean_half
    assert judged(sign * half * (1 - 1e-9), 1.0).mean_agrees
    assert not judged(sign * half * (1 + 1e-9), 1.0).mean_agrees
    assert not judged(sign * half * (1 + 1e-9), 1.0).agrees


def test_a_spread_just_inside_its_interval_agrees_and_just_outside_does_not():
    edge = judged(0.0, 1.0)
    assert judged(0.0, edge.spread_low * (1 + 1e-9)).spread_agrees
    assert not judged(0.0, edge.spread_low * (1 - 1e-9)).spread_agrees
    assert judged(0.0, edge.spread_high * (1 - 1e-9)).spread_agrees
    assert not judged(0.0, edge.spread_high * (1 + 1e-9)).spread_agrees


def test_a_sample_of_120_catches_a_factor_of_2_and_one_of_40_alone_does_not():
    # the CI run's smallest kind sample is 40 draws of 3 instances, judged among 58 intervals
    level = LEVEL / 58
    assert kit_draws.Verdict(group(0.0, 1.0, 120), *kit_draws.interval(120, level)).resolves_factor_2
    assert not kit_draws.Verdict(group(0.0, 1.0, 40), *kit_draws.interval(40, level)).resolves_factor_2


def test_a_sigma_computed_twice_or_half_the_drawn_one_misses():
    table = table_of()
    draws = 40
    normals = np.random.Generator(np.random.PCG64(5)).standard_normal((draws, len(table.rows)))
    for factor, agrees in ((1.0, True), (2.0, False), (0.5, False)):
        values = np.array([[row.base + factor * row.sigma * z for row, z in zip(table.rows, line)]
                           for line in normals])
        sample = kit_draws.Sample(table, "tt_mm", [1], draws, values)
        found = kit_draws.verdicts(kit_draws.groups(sample))
        kinds = [verdict for verdict in found if verdict.group.instance is None]
        assert all(verdict.agrees is agrees for verdict in kinds), factor


# groups and garbled input

def test_a_kind_pools_every_instance_of_its_model_and_term():
    table = table_of()
    values = np.array([[row.base + row.sigma * (draw - 1) for row in table.rows] for draw in range(3)])
    found = kit_draws.groups(kit_draws.Sample(table, "tt_mm", [1], 3, values))
    kinds = {(group.model, group.parameter): group for group in found if group.instance is None}
    assert kinds["sky130_fd_pr__nfet_01v8", "delvto"].count == 6
    assert kinds["sky130_fd_pr__pfet_01v8_hvt", "delvto"].count == 3
    assert len(kinds) == 5 and len(found) == 5 + len(table.rows)
    for found_group in found:
        assert found_group.ratios == pytest.approx(np.tile([-1.0, 0.0, 1.0], found_group.count // 3))


def test_a_draw_that_is_not_finite_or_too_few_draws_fail():
    bad = group(0.0, 1.0)
    bad.ratios[3] = math.nan
    with pytest.raises(kit_draws.DrawError, match="not finite"):
        kit_draws.verdicts([bad])
    with pytest.raises(kit_draws.DrawError, match="no group"):
        kit_draws.verdicts([])
    with pytest.raises(kit_draws.DrawError, match="1 draws give no spread"):
        kit_draws.verdicts([kit_draws.Group(CELL, "sky130_fd_pr__nfet_01v8", "delvto", "term", "X0",
                                            np.array([0.5]))])


def test_a_sigma_that_cannot_scale_a_draw_fails():
    table = table_of()
    table.rows[0] = dataclasses.replace(table.rows[0], sigma=0.0)
    values = np.zeros((3, len(table.rows)))
    with pytest.raises(kit_draws.DrawError, match="sigma 0.0"):
        kit_draws.groups(kit_draws.Sample(table, "tt_mm", [1], 3, values))


def loads_of(table, counts, start=0.0):
    return [[[start + load + 0.001 * copy + 0.01 * column for column in range(len(table.rows))]
             for copy in range(count)] for load, count in enumerate(counts)]


def test_loads_are_joined_into_one_array_of_draws():
    table = table_of()
    values = kit_draws.combined(table, loads_of(table, [2, 1]), 3)
    assert values.shape == (3, len(table.rows)) and values[2, 0] == 1.0


@pytest.mark.parametrize("change, message", [
    (lambda loads: loads[1][0].pop(), "other than its 6 terms"),
    (lambda loads: loads[1].pop(), "give 2 draws of 3"),
    (lambda loads: loads[0][1].__setitem__(2, math.inf), "not finite"),
    (lambda loads: loads.__setitem__(1, [list(loads[0][0])]), "drew the same values"),
])
def test_a_missing_garbled_or_repeated_load_fails(change, message):
    table = table_of()
    loads = loads_of(table, [2, 1])
    change(loads)
    with pytest.raises(kit_draws.DrawError, match=message):
        kit_draws.combined(table, loads, 3)


def test_draws_need_two_at_least():
    with pytest.raises(kit_draws.DrawError, match="no spread"):
        kit_draws.draw(table_of(), CASES / "cell.spice", 1, 1)


# the report

def report_of(order, tmp_path):
    table = table_of()
    sample = kit_draws.Sample(table, "tt_mm", [1, 2], 20, np.zeros((40, len(table.rows))))
    found = kit_draws.verdicts([group(0.0, 1.0, 120, None), *order])
    return kit_draws.markdown([sample], found, "vicorner mismatch test_cell --kit-draws 40", tmp_path)


def test_the_report_names_the_same_extremes_in_either_order(tmp_path):
    devices = [group(0.1, 0.9, instance="X1"), group(-0.3, 1.2, instance="X2"), group(0.0, 1.0, instance="X3")]
    texts = [report_of(order, tmp_path) for order in (devices, devices[::-1])]
    for text in texts:
        assert "| smallest spread / sigma | test_cell X1 delvto | 0.900 |" in text
        assert "| largest spread / sigma | test_cell X2 delvto | 1.200 |" in text
        assert "| mean / sigma farthest from 0 | test_cell X2 delvto | -0.300 |" in text
        assert "| total | 3 |" in text
        assert "| test_cell | 40 | 2 | 20 | 1 to 2 | 6 | 8 | 0 |" in text
        assert "Verdict: every mean and spread lies inside its interval." in text


def test_the_report_names_a_group_outside_its_interval(tmp_path):
    text = report_of([group(0.0, 3.0, instance="X1"), group(0.0, 1.0, instance="X2")], tmp_path)
    assert "Verdict: 1 groups lie outside an interval: test_cell X1 delvto." in text
