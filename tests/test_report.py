import csv
import math
import shutil
from pathlib import Path

import pytest

from vicorner import cli, kit, report
from vicorner.report import Entry, ReportError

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


def test_bins_count_edges_once():
    values = [-30.0, -30.001, 30.0, 29.999, 0.0, -5.0, 5.0, 1000.0, -1e9, math.inf, -math.inf]
    counts = report.bin_counts(values)
    labels = report.bin_labels()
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
        report.bin_counts([1.0, math.nan])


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
    result = report.run(CORNER, markdown, tmp_path, read_kit_cell=reader(kit_cell()), command="vicorner test")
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
    assert "| total | 3 | 2 | 16 |" in text
    assert "| delay | all | 3 | 5.00 | +20.00 | +50.00 | CLK-Q rising_edge cell_rise (0 0) |" in text


def test_run_refuses_stale_signoff(tmp_path):
    signoff = build_root(tmp_path)
    path = signoff / "models" / f"reference.{CORNER}.csv"
    path.write_text(path.read_text().replace("rise_constraint,0 0,100.0", "rise_constraint,0 0,99.0"))
    with pytest.raises(ReportError, match="another build"):
        report.run(CORNER, None, tmp_path, read_kit_cell=reader(kit_cell()))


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


def nonzero(counts):
    return {label: count for label, count in zip(report.bin_labels(), counts) if count}


def cell_section(text, cell):
    section = text.split(f"### {cell}\n", 1)[1]
    return section.split("\n#", 1)[0]


def test_cell_histograms_keep_cells_apart():
    entries = [entry("a", 110.0, 100.0), entry("a", 125.0, 100.0), entry("a", 60.0, 100.0),
               entry("a", 101.0, 100.0, "delay")]
    entries += [entry("b", 75.0, 100.0, "delay"), entry("b", 96.0, 100.0, "delay"), entry("b", 103.0, 100.0, "slew")]
    histograms = report.cell_histograms(entries)
    assert list(histograms) == ["a", "b"]
    assert nonzero(histograms["a"]["constraint"]) == {"[10, 15)": 1, "[25, 30)": 1, "< -30": 1}
    assert nonzero(histograms["a"]["delay"]) == {"[0, 5)": 1}
    assert nonzero(histograms["a"]["slew"]) == {}
    # -25 % lies on an edge and belongs to the bin above it
    assert nonzero(histograms["b"]["delay"]) == {"[-25, -20)": 1, "[-5, 0)": 1}
    assert nonzero(histograms["b"]["slew"]) == {"[0, 5)": 1}
    assert histograms["b"]["constraint"] == [0] * len(report.bin_labels())


def test_run_writes_histograms_by_cell(tmp_path):
    signoff = build_root(tmp_path)
    path = signoff / "models" / f"reference.{CORNER}.csv"
    path.write_text(path.read_text() + "\n".join(LATCH_ROWS) + "\n")
    markdown = tmp_path / "runs" / "kit.md"
    result = report.run(CORNER, markdown, tmp_path, read_kit_cell=reader(kit_cell()))

    histograms = result["cell_histograms"]
    assert list(histograms) == [CELL, LATCH]
    assert nonzero(histograms[CELL]["delay"]) == {"[-5, 0)": 1, "[0, 5)": 1, "[20, 25)": 1}
    assert nonzero(histograms[CELL]["slew"]) == {"[-5, 0)": 1, "[10, 15)": 1}
    assert sum(histograms[CELL]["constraint"]) == 16
    assert nonzero(histograms[LATCH]["delay"]) == {"[-25, -20)": 1, "[-10, -5)": 1, "[25, 30)": 1, ">= 30": 1}
    assert nonzero(histograms[LATCH]["slew"]) == {"[25, 30)": 1}
    assert sum(histograms[LATCH]["constraint"]) == 0

    folder = tmp_path / "build" / "reports"
    for short in ("dfxtp_4", "dlxtp_1"):
        for kind in report.KINDS:
            plot = folder / f"kit_comparison_{CORNER}_{short}_{kind}.png"
            assert plot.stat().st_size > 0
            assert plot in result["written"]

    text = markdown.read_text()
    flop = cell_section(text, CELL)
    latch = cell_section(text, LATCH)
    assert "| [20, 25) | 1 | 0 | " in flop
    assert "| total | 3 | 2 | 16 |" in flop
    assert "No " not in flop
    assert "| [-25, -20) | 1 | 0 | 0 |" in latch
    assert "| [25, 30) | 1 | 1 | 0 |" in latch
    assert "| total | 4 | 1 | 0 |" in latch
    assert "No constraint entries of this cell were compared" in latch
    assert f"kit_comparison_{CORNER}_dlxtp_1_constraint.png" in latch
    assert "| total | 7 | 3 | 16 |" in text
