import csv
import math
import shutil
from pathlib import Path

import pytest

from kit_files import parsed_corner
from vicorner import cli, kit, reporting
from vicorner.checks import report
from vicorner.checks.report import Entry, ReportError

CASES = Path(__file__).parent / "cases" / "report"
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_4"
INDEX = [0.01, 0.5]


def kit_cell(setup_rise_index=INDEX, hold=True):
    def table(values, index_1=INDEX):
        return kit.Table("vio_2_2_1", list(index_1), list(INDEX), values)

    timing = [
        {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "timing_sense": "",
         "tables": {"rise_constraint": kit.Table("constraint_3_0_1", INDEX, [], [[0.2, 0.8]])}},
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "timing_sense": "",
         "tables": {"rise_constraint": table([[0.080, 0.250], [0.040, -0.025]], setup_rise_index),
                    "fall_constraint": table([[0.250, 0.300], [0.100, 0.010]])}},
    ]
    if hold:
        timing.append(
            {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "timing_sense": "",
             "tables": {"rise_constraint": table([[-0.040, -0.080], [0.020, -0.060]]),
                        "fall_constraint": table([[-0.010, -0.160], [0.050, -0.120]])}})
    return kit.KitCell(CELL, 23.7728, {}, timing, [80.0])


def reader(cell):
    return lambda name: {CELL: cell}[name]


def entry(cell, own, reference, kind="constraint"):
    return Entry(kind, cell, "CLK-D", "setup_rising", "rise_constraint", "0 0", own, reference)


EDGES = tuple(range(-30, 35, 5))


def test_bins_count_edges_once():
    values = [-30.0, -30.001, 30.0, 29.999, 0.0, -5.0, 5.0, 1000.0, -1e9, math.inf, -math.inf]
    counts = reporting.bin_counts(values, EDGES)
    labels = reporting.bin_labels(EDGES)
    assert len(counts) == len(labels) == 14
    assert sum(counts) == len(values)
    by_label = dict(zip(labels, counts))
    assert by_label["< -30"] == 3
    assert by_label["[-30, -25)"] == 1
    assert by_label["[-5, 0)"] == 1
    assert by_label["[0, 5)"] == 1
    assert by_label["[5, 10)"] == 1
    assert by_label["[25, 30)"] == 1
    assert by_label[">= 30"] == 3


def test_bins_refuse_nan():
    with pytest.raises(ReportError):
        reporting.bin_counts([1.0, math.nan], EDGES)


def outer(values, edges):
    counts = reporting.bin_counts(values, edges)
    return counts[0] + counts[-1]


def steps(edges):
    return {round(high - low, 9) for low, high in zip(edges, edges[1:])}


def test_edges_of_a_short_list_by_hand():
    values = [-3.2, -1.1, -0.4, 0.0, 0.3, 0.7, 1.2, 1.9, 2.4, 2.6,
              3.0, 3.3, 3.8, 4.1, 4.5, 5.2, 5.9, 6.4, 7.0, 40.0]
    # 20 values, so 1 may lie outside. Leaving out -3.2 spans -1.1 to 40 and leaving out 40 spans -3.2 to 7,
    # so 40 is left out. Over a span of 10.2 the steps 0.5 and below give more than 16 bins
    # (0.5 needs -3.5 to 7.5, 22 bins), and 1 gives -4 to 8, 12 bins.
    edges = reporting.choose_edges(values)
    assert edges == tuple(float(edge) for edge in range(-4, 9))
    histogram = reporting.histogram_of(values)
    assert dict(zip(histogram.labels, histogram.counts)) == {
        "< -4": 0, "[-4, -3)": 1, "[-3, -2)": 0, "[-2, -1)": 1, "[-1, 0)": 1, "[0, 1)": 3, "[1, 2)": 2,
        "[2, 3)": 2, "[3, 4)": 3, "[4, 5)": 2, "[5, 6)": 2, "[6, 7)": 1, "[7, 8)": 1, ">= 8": 1}
    assert histogram.total == 20


def spread(count):
    # the same values on every call, evenly over [0, 10)
    return [10.0 * position / count for position in range(count)]


def test_edges_leave_out_just_five_percent():
    inside = spread(38) + [1000.0, 2000.0]
    edges = reporting.choose_edges(inside)
    assert edges[-1] <= 10.0
    assert outer(inside, edges) == 2

    past = spread(37) + [1000.0, 2000.0, 3000.0]
    edges = reporting.choose_edges(past)
    assert edges[-1] > 1000.0
    assert outer(past, edges) <= 2


def test_edges_in_both_orders_are_the_same():
    values = [4.1, -2.5, 0.3, 17.0, -9.9, 3.3, 3.3, 0.0, 12.5, -1.0, 6.0, 250.0]
    assert reporting.choose_edges(values) == reporting.choose_edges(list(reversed(values)))
    assert reporting.choose_edges(values) == reporting.choose_edges(sorted(values))


def test_edges_of_symmetric_and_one_sided_errors():
    symmetric = [sign * value for value in spread(50)[1:] for sign in (1, -1)]
    edges = reporting.choose_edges(symmetric)
    assert edges[0] < 0 < edges[-1]
    assert 0.0 in edges
    assert abs(edges[0] + edges[-1]) <= max(steps(edges))
    assert outer(symmetric, edges) <= len(symmetric) // 20

    one_sided = [value + 3.0 for value in spread(60)]
    edges = reporting.choose_edges(one_sided)
    assert 0 <= edges[0] <= 3.0
    assert outer(one_sided, edges) <= 3


def test_edges_past_huge_outliers():
    values = spread(200) + [1e9] * 5 + [-1e12] * 5
    edges = reporting.choose_edges(values)
    assert edges[0] >= -1.0 and edges[-1] <= 11.0
    assert outer(values, edges) == 10

    values.append(1e9)
    edges = reporting.choose_edges(values)
    assert edges[-1] > 1e9
    assert 8 <= len(edges) - 1 <= 16
    assert outer(values, edges) <= 10


@pytest.mark.parametrize("values", [spread(100), [value * 1e-4 for value in spread(30)], [7.0, 7.5],
                                    [-0.013, 250.0, 9.0] * 7])
def test_edges_are_nice_and_8_to_16_bins(values):
    edges = reporting.choose_edges(values)
    assert 8 <= len(edges) - 1 <= 16
    (step,) = steps(edges)
    mantissa = step / 10 ** math.floor(math.log10(step))
    assert round(mantissa, 6) in (1.0, 2.0, 2.5, 5.0)
    assert all(round(edge / step, 6) == round(edge / step) for edge in edges)


@pytest.mark.parametrize("values", [[5.0], [-7.0] * 4, [0.0, 0.0], [3e-5]])
def test_edges_of_one_value(values):
    edges = reporting.choose_edges(values)
    assert 8 <= len(edges) - 1 <= 16
    assert edges[0] <= values[0] < edges[-1]
    assert outer(values, edges) == 0


def test_edges_of_nothing_or_nan_fail():
    with pytest.raises(ReportError, match="no errors to bin"):
        reporting.choose_edges([])
    with pytest.raises(ReportError, match="NaN"):
        reporting.choose_edges([1.0, math.nan, 2.0])


def test_infinite_errors_go_to_the_outer_bins():
    values = spread(38) + [math.inf, -math.inf]
    edges = reporting.choose_edges(values)
    assert edges == reporting.choose_edges(spread(38))
    assert outer(values, edges) == 2
    # the infinite value uses the allowance, so only one of the two large values may be left out
    edges = reporting.choose_edges(spread(37) + [math.inf, 1000.0, 1000.0])
    assert edges[-1] > 1000.0
    with pytest.raises(ReportError, match="3 of 40 errors are infinite"):
        reporting.choose_edges(spread(37) + [math.inf] * 3)


def test_median_error():
    assert report.median_error([3.0, -1.0, 2.0, -10.0]) == 2.5
    assert report.median_error([-7.0, 1.0, 4.0]) == 4.0
    with pytest.raises(ReportError):
        report.median_error([])


def test_percent_of_kit_magnitude():
    assert report.percent(-20.0, -25.0) == pytest.approx(20.0)
    assert report.percent(110.0, 100.0) == pytest.approx(10.0)
    assert report.percent(5.0, 0.0) == math.inf
    assert report.percent(0.0, 0.0) == 0.0


def test_summaries_per_cell():
    entries = [entry("a", 110.0, 100.0), entry("a", 70.0, 100.0), entry("b", 105.0, 100.0)]
    entries += [entry("a", 101.0, 100.0, "delay"), entry("a", 98.0, 100.0, "slew")]
    rows = {(row.kind, row.cell): row for row in report.summaries(entries)}
    assert rows["constraint", "all"].count == 3
    assert rows["constraint", "all"].median_pct == pytest.approx(10.0)
    assert rows["constraint", "all"].worst_pct == pytest.approx(-30.0)
    assert rows["constraint", "a"].median_pct == pytest.approx(20.0)
    assert rows["constraint", "b"].worst_ps == pytest.approx(5.0)
    with pytest.raises(ReportError):
        report.summaries(entries[:3])


def test_constraint_matching():
    entries, unmatched = report.compare_constraints(CASES / "own.lib", reader(kit_cell()))
    assert unmatched == []
    assert len(entries) == 16
    found = {(item.timing_type, item.table, item.index): item for item in entries}
    first = found["setup_rising", "rise_constraint", "0 0"]
    assert first.arc == "CLK-D"
    assert first.own_ps == pytest.approx(100.0)
    assert first.kit_ps == pytest.approx(80.0)
    assert first.error_ps == pytest.approx(20.0)
    assert first.error_pct == pytest.approx(25.0)
    negative = found["setup_rising", "rise_constraint", "1 1"]
    assert negative.error_ps == pytest.approx(5.0)
    assert negative.error_pct == pytest.approx(20.0)
    hold = found["hold_rising", "fall_constraint", "0 0"]
    assert hold.error_pct == pytest.approx(100.0)
    assert all(item.error_ps != pytest.approx(0.0) for item in entries)
    assert report.median_error([item.error_pct for item in entries]) == pytest.approx(20.0)


def test_constraint_unmatched_is_listed():
    entries, unmatched = report.compare_constraints(CASES / "own.lib", reader(kit_cell(hold=False)))
    assert len(entries) == 8
    assert unmatched == [f"{CELL}/D/CLK/hold_rising/fall_constraint (own only)",
                         f"{CELL}/D/CLK/hold_rising/rise_constraint (own only)"]


def test_constraint_index_must_hold_the_kit_points():
    with pytest.raises(ReportError, match="not all in ours"):
        report.compare_constraints(CASES / "own.lib", reader(kit_cell(setup_rise_index=[0.01, 0.6])))


def test_a_refined_grid_is_compared_at_the_kit_points():
    # the kit's grid here is one row of ours: the clock slew 0.5 ns only
    def table(values):
        return kit.Table("vio_1_2_1", [0.5], list(INDEX), values)

    kit_rows = kit.KitCell(CELL, 23.7728, {}, [
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "timing_sense": "",
         "tables": {"rise_constraint": table([[0.040, -0.025]])}}], [80.0])
    full, _ = report.compare_constraints(CASES / "own.lib", reader(kit_cell()))
    coarse, _ = report.compare_constraints(CASES / "own.lib", reader(kit_rows))
    second_row = [item.own_ps for item in full
                  if item.timing_type == "setup_rising" and item.table == "rise_constraint"][2:]
    assert [item.own_ps for item in coarse] == second_row
    # labelled by the place in our table, as signoff labels its reference rows
    assert [item.index for item in coarse] == ["1 0", "1 1"]


def test_constraint_nothing_matched():
    empty = kit.KitCell(CELL, 23.7728, {}, [], [])
    with pytest.raises(ReportError, match="no table of our Liberty matches"):
        report.compare_constraints(CASES / "own.lib", reader(empty))


def test_missing_files(tmp_path):
    with pytest.raises(ReportError, match="no reference comparison"):
        report.read_reference(tmp_path / "reference.tt_025C_1v80.csv")
    with pytest.raises(ReportError, match="no signoff report"):
        report.read_signoff(tmp_path / "report.json", CORNER)
    with pytest.raises(ReportError, match="no Liberty"):
        report.compare_constraints(tmp_path / "vicorner__tt_025C_1v80.lib", reader(kit_cell()))


def test_garbled_csv():
    with pytest.raises(ReportError, match="lacks kit_ps"):
        report.read_reference(CASES / "columns.csv")
    with pytest.raises(ReportError, match=r"garbled.csv:3: own_ps or kit_ps is not a number"):
        report.read_reference(CASES / "garbled.csv")


def test_signoff_of_another_corner():
    with pytest.raises(ReportError, match="no kit_median_error_ss_n40C_1v60_"):
        report.read_signoff(CASES / "report.json", "ss_n40C_1v60")


def build_root(root):
    signoff = root / "build" / "signoff" / "vicorner"
    (signoff / "models").mkdir(parents=True)
    shutil.copy(CASES / "reference.csv", signoff / "models" / f"reference.{CORNER}.csv")
    shutil.copy(CASES / "report.json", signoff / "report.json")
    (root / "build" / "lib" / CORNER).mkdir(parents=True)
    shutil.copy(CASES / "own.lib", root / "build" / "lib" / CORNER / f"vicorner__{CORNER}.lib")
    return signoff


def test_run_writes_report(tmp_path):
    build_root(tmp_path)
    markdown = tmp_path / "runs" / "kit.md"
    result = report.run(parsed_corner(), markdown, tmp_path, read_kit_cell=reader(kit_cell()), command="vicorner test")
    assert result["own_figures"][f"kit_median_error_{CORNER}_extracted_pct"] == pytest.approx(5.0)
    assert result["own_figures"][f"kit_median_error_{CORNER}_constraints_pct"] == pytest.approx(20.0)

    folder = tmp_path / "build" / "reports"
    with open(folder / f"kit_comparison_{CORNER}.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [sum(row["kind"] == kind for row in rows) for kind in report.KINDS] == [3, 2, 16]
    for kind in report.KINDS:
        assert (folder / f"kit_comparison_{CORNER}_{kind}.png").stat().st_size > 0

    text = markdown.read_text()
    assert "`vicorner test`" in text
    assert "| delay | all | 3 | 5.00 | 15.00 | +20.00 | +50.00 | CLK-Q rising_edge cell_rise (0 0) |" in text
    assert "| Delay error (%) | Entries |" in text
    assert "| Constraint error (ps) | Entries |" in text
    assert [line for line in text.splitlines() if line.startswith("| total |")][:3] == \
        ["| total | 3 |", "| total | 2 |", "| total | 16 |"]


def test_run_refuses_stale_signoff(tmp_path):
    signoff = build_root(tmp_path)
    path = signoff / "models" / f"reference.{CORNER}.csv"
    path.write_text(path.read_text().replace("rise_constraint,0 0,100.0", "rise_constraint,0 0,99.0"))
    with pytest.raises(ReportError, match="another build"):
        report.run(parsed_corner(), None, tmp_path, read_kit_cell=reader(kit_cell()))


def test_command_fails_without_input(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main(["report", "kit", "--corner", CORNER]) == 1
    assert "error: no reference comparison" in capsys.readouterr().err
    assert not (tmp_path / "build" / "reports").exists()


LATCH = "sky130_fd_sc_hd__dlxtp_1"
LATCH_ROWS = [
    f"{LATCH},GATE-Q,rising_edge,cell_rise,0 0,125.0,100.0",
    f"{LATCH},GATE-Q,rising_edge,cell_fall,0 0,150.0,200.0",
    f"{LATCH},GATE-Q,rising_edge,cell_fall,0 1,60.0,64.0",
    f"{LATCH},GATE-Q,rising_edge,cell_rise,1 0,200.0,128.0",
    f"{LATCH},GATE-Q,rising_edge,rise_transition,0 0,40.0,32.0",
]


def nonzero(histogram):
    return {label: count for label, count in zip(histogram.labels, histogram.counts) if count}


def cell_section(text, cell):
    section = text.split(f"### {cell}\n", 1)[1]
    return section.split("\n#", 1)[0]


def test_cell_histograms_keep_cells_apart():
    entries = [entry("a", 110.0, 100.0), entry("a", 125.0, 100.0), entry("a", 60.0, 100.0),
               entry("a", 101.0, 100.0, "delay")]
    entries += [entry("b", 76.0, 100.0, "delay"), entry("b", 96.0, 100.0, "delay"), entry("b", 103.0, 100.0, "slew")]
    histograms = report.cell_histograms(entries)
    assert list(histograms) == ["a", "b"]
    # constraints in ps: 10, 25 and -40 span 65 ps, in 14 bins of 5 ps
    assert histograms["a"]["constraint"].edges == tuple(float(edge) for edge in range(-40, 35, 5))
    assert nonzero(histograms["a"]["constraint"]) == {"[-40, -35)": 1, "[10, 15)": 1, "[25, 30)": 1}
    assert nonzero(histograms["a"]["delay"]) == {"[1, 1.1)": 1}
    assert "slew" not in histograms["a"]
    # -24 % and -4 % lie on edges and belong to the bins above them
    assert nonzero(histograms["b"]["delay"]) == {"[-24, -22)": 1, "[-4, -2)": 1}
    assert nonzero(histograms["b"]["slew"]) == {"[3, 3.2)": 1}
    assert "constraint" not in histograms["b"]


def test_constraints_are_binned_in_ps():
    # a kit hold of 2 ps gives +500 %, far past any bin of the other errors
    entries = [entry("a", 100.0 + offset, 100.0) for offset in range(-6, 7)]
    entries += [entry("a", 12.0, 2.0), entry("a", 180.0, 200.0)]
    assert entries[-2].error_pct == pytest.approx(500.0)
    histogram = report.kind_histograms(entries)["constraint"]
    # -20 to 10 ps spans 30 ps, 16 bins of 2 ps
    assert histogram.edges == tuple(float(edge) for edge in range(-20, 14, 2))
    assert nonzero(histogram)["[10, 12)"] == 1
    assert outer([item.error for item in entries], histogram.edges) == 0

    row = report.summaries(entries + [entry("a", 1.0, 1.0, "delay"), entry("a", 1.0, 1.0, "slew")])[-2]
    assert (row.kind, row.cell) == ("constraint", "all")
    assert row.median_ps == pytest.approx(4.0)
    assert row.median_pct == pytest.approx(4.0)
    # the worst constraint is the largest in ps, not the +500 %
    assert row.worst_ps == pytest.approx(-20.0)
    assert row.worst_pct == pytest.approx(-10.0)


def test_run_writes_histograms_by_cell(tmp_path):
    signoff = build_root(tmp_path)
    path = signoff / "models" / f"reference.{CORNER}.csv"
    path.write_text(path.read_text() + "\n".join(LATCH_ROWS) + "\n")
    markdown = tmp_path / "runs" / "kit.md"
    result = report.run(parsed_corner(), markdown, tmp_path, read_kit_cell=reader(kit_cell()))

    histograms = result["cell_histograms"]
    assert list(histograms) == [CELL, LATCH]
    # delays of +20, 0 and -5 % span 25 %, in 14 bins of 2 %
    assert nonzero(histograms[CELL]["delay"]) == {"[-6, -4)": 1, "[0, 2)": 1, "[20, 22)": 1}
    assert nonzero(histograms[CELL]["slew"]) == {"[-5, -4)": 1, "[10, 11)": 1}
    # constraints of -50 to +50 ps, in 11 bins of 10 ps
    assert histograms[CELL]["constraint"].edges == tuple(float(edge) for edge in range(-50, 70, 10))
    assert histograms[CELL]["constraint"].total == 16
    # +25, -25, -6.25 and +56.25 % need 10 % bins, since 5 % bins would be 17
    assert nonzero(histograms[LATCH]["delay"]) == {"[-30, -20)": 1, "[-10, 0)": 1, "[20, 30)": 1, "[50, 60)": 1}
    assert nonzero(histograms[LATCH]["slew"]) == {"[24, 26)": 1}
    assert "constraint" not in histograms[LATCH]
    assert result["histograms"]["delay"].total == 7

    folder = tmp_path / "build" / "reports"
    for short, kinds in (("dfxtp_4", report.KINDS), ("dlxtp_1", ("delay", "slew"))):
        for kind in kinds:
            plot = folder / f"kit_comparison_{CORNER}_{short}_{kind}.png"
            assert plot.stat().st_size > 0
            assert plot in result["written"]
    assert not (folder / f"kit_comparison_{CORNER}_dlxtp_1_constraint.png").exists()

    text = markdown.read_text()
    flop = cell_section(text, CELL)
    latch = cell_section(text, LATCH)
    assert "| Delay error (%) | Entries |\n| --- | ---: |\n| < -6 | 0 |\n| [-6, -4) | 1 |" in flop
    assert "| Constraint error (ps) | Entries |\n| --- | ---: |\n| < -50 | 0 |\n| [-50, -40) | 1 |" in flop
    assert "| >= 60 | 0 |\n| total | 16 |" in flop
    assert "No " not in flop
    assert "| [50, 60) | 1 |\n| >= 60 | 0 |\n| total | 4 |" in latch
    assert "| [24, 26) | 1 |" in latch
    assert "Constraint error" not in latch
    assert "No constraint entries of this cell were compared." in latch
    assert f"kit_comparison_{CORNER}_dlxtp_1_slew.png" in latch
    assert "| total | 7 |" in text


def plain_kit_cell():
    def table(values):
        return kit.Table("del_1_2_2", [0.01, 0.5], [0.001, 0.1], values)

    setup = kit_cell(hold=False).timing
    return kit.KitCell(CELL, 23.7728, {}, setup + [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
         "tables": {"cell_rise": table([[0.25, 0.40], [0.28, 0.50]]),
                    "rise_transition": table([[0.05, 0.20], [0.04, 0.25]])}}], [80.0])


def plain_root(root, limits='[limits]\nreference_plain_pct = 25\n'):
    folder = root / "build" / "lib-plain" / CORNER
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plain.lib", folder / f"vicorner__{CORNER}.lib")
    if limits is not None:
        (root / "signoff").mkdir()
        (root / "signoff" / "vicorner.limits.toml").write_text(limits)
    return root


def test_plain_view_bins_delays_slews_and_constraints(tmp_path):
    markdown = tmp_path / "plain.md"
    result = report.run_plain(parsed_corner(), markdown, plain_root(tmp_path),
                              read_kit_cell=reader(plain_kit_cell()))

    # delays of +20, 0, +25 and -10 % span 35 %, 18 bins of 2 % and 15 of 2.5 %
    delay = result["histograms"]["delay"]
    assert delay.edges[0] == -10.0 and delay.edges[-1] == 27.5 and len(delay.edges) == 16
    assert nonzero(delay) == {"[-10, -7.5)": 1, "[0, 2.5)": 1, "[20, 22.5)": 1, "[25, 27.5)": 1}
    # slews of -20, 0, +10 and -16 % span 30 %, 16 bins of 2 %
    assert nonzero(result["histograms"]["slew"]) == {"[-20, -18)": 1, "[-16, -14)": 1, "[0, 2)": 1, "[10, 12)": 1}
    # setups of +25, +40, +25, +20, +30, +30, +35 and +50 %, which are +5 to +100 ps
    assert result["histograms"]["constraint"].total == 8
    constraint = [row for row in result["summaries"] if (row.kind, row.cell) == ("constraint", "all")]
    assert constraint[0].median_pct == pytest.approx(30.0)
    assert constraint[0].worst_ps == pytest.approx(100.0)
    assert result["unmatched"] == []

    text = markdown.read_text()
    assert "| delay | all | 4 | 15.00 | 50.00 | +25.00 | +70.00 | CLK-Q rising_edge cell_rise (1 0) |" in text
    assert "| constraint | all | 8 | 30.00 | 27.50 | +40.00 | +100.00 | CLK-D setup_rising rise_constraint (0 1) |" in text
    assert "The delays and slews lie 13.00% from the kit at the median, within the 25%." in text
    assert "The setups and holds lie 30.00% from the kit at the median, past the 25%, so they miss it." in text
    assert "| Delay error (%) | Entries |\n| --- | ---: |\n| < -10 | 0 |\n| [-10, -7.5) | 1 |" in text
    assert "| [10, 12) | 1 |\n| >= 12 | 0 |\n| total | 4 |" in text
    assert "| Constraint error (ps) | Entries |" in text
    for kind in report.KINDS:
        assert (tmp_path / "build" / "reports" / f"plain_view_{CORNER}_{kind}.png").stat().st_size > 0


def test_plain_view_names_a_kit_table_it_lacks(tmp_path):
    kit_cell_with_hold = plain_kit_cell()
    kit_cell_with_hold.timing.extend(kit_cell().timing[2:])
    result = report.run_plain(parsed_corner(), tmp_path / "plain.md", plain_root(tmp_path),
                              read_kit_cell=reader(kit_cell_with_hold))
    assert result["unmatched"] == [f"{CELL}/D/CLK/hold_rising/fall_constraint (kit only)",
                                   f"{CELL}/D/CLK/hold_rising/rise_constraint (kit only)"]
    assert "- sky130_fd_sc_hd__dfxtp_4/D/CLK/hold_rising/rise_constraint (kit only)" in (
        tmp_path / "plain.md").read_text()


def test_plain_view_without_constraints_fails(tmp_path):
    root = plain_root(tmp_path)
    library = root / "build" / "lib-plain" / CORNER / f"vicorner__{CORNER}.lib"
    text = library.read_text()
    library.write_text(text[:text.index('        pin ("D")')] + text[text.index('        pin ("Q")'):])
    with pytest.raises(ReportError, match="no tables of setup_rising"):
        report.run_plain(parsed_corner(), tmp_path / "plain.md", root, read_kit_cell=reader(plain_kit_cell()))


@pytest.mark.parametrize("median, side", [(25.0, "within the 25%."), (25.01, "past the 25%, so they miss it."),
                                          (24.99, "within the 25%."), (30.0, "past the 25%, so they miss it.")])
def test_plain_verdict_at_the_limit(median, side):
    row = report.Summary("constraint", "all", 9, median, 40.0, 12.0, "x")
    assert report.plain_verdict("setups and holds", row, 25.0) == (
        f"The setups and holds lie {median:.2f}% from the kit at the median, {side}")


@pytest.mark.parametrize("limits, reason", [
    (None, "cannot read"),
    ("[limits]\narc_error_pct = 5\n", "cannot read"),
    ("[limits\nreference_plain_pct = 25\n", "cannot read"),
    ('[limits]\nreference_plain_pct = "25"\n', "not a positive percentage"),
    ("[limits]\nreference_plain_pct = 0\n", "not a positive percentage"),
    ("[limits]\nreference_plain_pct = true\n", "not a positive percentage"),
])
def test_plain_view_without_its_limit_fails(tmp_path, limits, reason):
    root = plain_root(tmp_path, limits)
    with pytest.raises(ReportError, match=reason):
        report.run_plain(parsed_corner(), tmp_path / "plain.md", root, read_kit_cell=reader(plain_kit_cell()))
    assert not (tmp_path / "plain.md").exists()


def test_run_reads_a_committed_library_where_given(tmp_path):
    build_root(tmp_path)
    committed = tmp_path / "liberty" / f"vicorner__{CORNER}.lib"
    committed.parent.mkdir()
    (tmp_path / "build" / "lib" / CORNER / f"vicorner__{CORNER}.lib").rename(committed)
    with pytest.raises(ReportError, match="no Liberty"):
        report.run(parsed_corner(), None, tmp_path, read_kit_cell=reader(kit_cell()))
    markdown = tmp_path / "runs" / "kit.md"
    result = report.run(parsed_corner(), markdown, tmp_path, read_kit_cell=reader(kit_cell()), liberty_path=committed)
    assert result["own_figures"][f"kit_median_error_{CORNER}_constraints_pct"] == pytest.approx(20.0)
    assert f"(`liberty/vicorner__{CORNER}.lib`)" in markdown.read_text()
