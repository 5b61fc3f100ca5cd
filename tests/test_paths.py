from pathlib import Path

import pytest

from vicorner import cells, cli, corners
from vicorner.checks import flow, paths
from vicorner.stimulus import StimulusError, full_ramp

REPORT = Path(__file__).parent / "fixtures" / "sta_reg2reg_dfxtp_4.rpt"
CAPTURE = "stage[4]_reg/D"
CASE = paths.Case("shift_register", "dfxtp_4", 0.05, 0.0)


# path list

def test_committed_path_list_reads():
    net, cases = paths.read_cases()
    assert net == "stage[3]"
    assert {case.cell for case in cases} == {"dfxtp_4", "dfrtp_2"}


@pytest.mark.parametrize("text, message", [
    ('net = "n"\n[[path]]\ndesign = "shift_register"\n', "KeyError"),
    ('net = "n"\n[[path\n', "TOMLDecodeError"),
    ('net = "n"\npath = []\n', "no path"),
    ('net = "n"\n[[path]]\ndesign = "d"\ncell = "c"\nclock_slew_ns = 0.0\nnet_load_pf = 0.0\n', "positive"),
    ('net = "n"\n[[path]]\ndesign = "d"\ncell = "c"\nclock_slew_ns = 0.1\nnet_load_pf = -0.01\n', "positive"),
])
def test_garbled_path_list_fails(tmp_path, text, message):
    path = tmp_path / "paths.toml"
    path.write_text(text)
    with pytest.raises(paths.PathError, match=message):
        paths.read_cases(path)


def test_missing_path_list_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no path list"):
        paths.read_cases(tmp_path / "absent.toml")


# limits

@pytest.mark.parametrize("sta, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_figure_just_inside_and_just_past_ten_percent(sta, passed):
    figure = paths.Figure(CASE, "rise", "period", sta, 1.0)
    assert figure.passed is passed


def test_error_is_signed_against_ngspice():
    assert paths.error(0.9, 1.0) == pytest.approx(-0.1)
    assert paths.error(1.0, 0.9) == pytest.approx(0.1 / 0.9)


@pytest.mark.parametrize("own, reference", [(0.5, None), (None, 0.5), (0.5, 0.0), (0.5, -0.1)])
def test_error_without_a_positive_ngspice_figure_fails(own, reference):
    with pytest.raises(paths.PathError):
        paths.error(own, reference)


def test_figure_without_ngspice_value_fails():
    figure = paths.Figure(CASE, "rise", "period", 0.4, None, "bisection not bracketed")
    assert not figure.passed
    assert figure.error is None


# error histogram

def test_error_histogram_leaves_at_most_five_percent_outside():
    errors = [-2.7, -2.1, -1.6, -1.3, -0.8, -0.6, -0.3, -0.1, 0.2, 0.4, 0.45, 0.7, 0.9, 1.1, 1.35, 1.6, 1.9, 2.3,
              2.6, 2.8, 40.0]
    figures = [paths.Figure(CASE, "rise", "period", 1.0 + error / 100, 1.0) for error in errors]
    figures.append(paths.Figure(CASE, "fall", "period", 0.4, None, "bisection not bracketed"))
    lines, histogram = paths.error_histogram(figures)
    # 21 errors, so 40 % may lie outside, and -2.7 to 2.8 % takes 12 bins of 0.5 %
    assert histogram.edges == tuple(step / 2 for step in range(-6, 7))
    assert histogram.total == 21
    assert "| < -3 | 0 |" in lines
    assert "| [2.5, 3) | 2 |" in lines
    assert "| >= 3 | 1 |" in lines


def test_error_histogram_without_ngspice_figures_says_so():
    figures = [paths.Figure(CASE, "rise", "period", 0.4, None, "bisection not bracketed")]
    assert paths.error_histogram(figures) == (["No figure has an ngspice value, so there is no histogram."], None)


# worst edge

def test_worst_edge_is_the_longest_period_in_both_orders():
    assert paths.worst_edge([("rise", 0.42), ("fall", 0.48)]) == "fall"
    assert paths.worst_edge([("fall", 0.48), ("rise", 0.42)]) == "fall"
    assert paths.worst_edge([("rise", 0.50), ("fall", 0.48)]) == "rise"
    assert paths.worst_edge([("fall", 0.48), ("rise", 0.50)]) == "rise"


def test_worst_edge_of_nothing_fails():
    with pytest.raises(paths.PathError):
        paths.worst_edge([])


# comparison

class Outcome:
    def __init__(self, level, figures=None, error=None):
        self.item = paths.Item(0, "sky130_fd_sc_hd__dfxtp_4", "tt_025C_1v80", "extracted", 0.05, 0.0, level,
                               0.1, 0.6, ())
        self.figures = figures or {}
        self.error = error


def sta_paths():
    return flow.parse_report(REPORT.read_text())


def test_compare_pairs_each_edge_with_its_own_run():
    timed = sta_paths()
    rise = paths.setup_path(timed, CAPTURE, "rise")
    fall = paths.setup_path(timed, CAPTURE, "fall")
    outcomes = [Outcome(0, {"arrival_ns": fall.arrival, "period_ns": fall.period * 1.2}),
                Outcome(1, {"arrival_ns": rise.arrival * 1.05, "period_ns": rise.period})]
    figures = {(figure.edge.split(" ")[0], figure.kind): figure for figure in paths.compare(CASE, CAPTURE, timed,
                                                                                             outcomes)}
    assert figures[("rise", "arrival")].error == pytest.approx(1 / 1.05 - 1)
    assert figures[("rise", "period")].error == pytest.approx(0.0)
    assert figures[("fall", "arrival")].error == pytest.approx(0.0)
    assert figures[("fall", "period")].error == pytest.approx(1 / 1.2 - 1)
    assert not figures[("fall", "period")].passed
    worst = figures[("worst", "period")]
    assert worst.sta_ns == max(rise.period, fall.period)
    assert worst.spice_ns == max(rise.period, fall.period * 1.2)


def test_compare_fails_an_edge_that_did_not_simulate():
    timed = sta_paths()
    rise = paths.setup_path(timed, CAPTURE, "rise")
    outcomes = [Outcome(1, {"arrival_ns": rise.arrival, "period_ns": rise.period}),
                Outcome(0, error="bisection not bracketed")]
    figures = paths.compare(CASE, CAPTURE, timed, outcomes)
    failed = [figure for figure in figures if not figure.passed]
    assert {figure.edge.split(" ")[0] for figure in failed} == {"fall", "worst"}
    assert any(figure.reason == "bisection not bracketed" for figure in failed)
    assert len(failed) == 3


def test_compare_fails_an_edge_that_was_never_run():
    timed = sta_paths()
    rise = paths.setup_path(timed, CAPTURE, "rise")
    figures = paths.compare(CASE, CAPTURE, timed, [Outcome(1, {"arrival_ns": rise.arrival,
                                                               "period_ns": rise.period})])
    assert [figure.reason for figure in figures if not figure.passed][0] == "not simulated"


def test_setup_path_missing_an_edge_fails():
    timed = [path for path in sta_paths() if path.data_row(CAPTURE).edge == "rise"]
    with pytest.raises(paths.PathError, match="0 setup paths with data fall"):
        paths.setup_path(timed, CAPTURE, "fall")


# bench stimulus

def test_clock_at_the_least_period_keeps_its_ramps_apart():
    ramp = full_ramp(0.05)
    least = paths.shortest_period(ramp) / 1e3
    edges = paths.Edges(0.05, least)
    edges.clock().points(1.8)
    with pytest.raises(StimulusError):
        paths.Edges(0.05, 2 * ramp - 0.001).clock().points(1.8)


def test_launch_and_capture_are_one_period_apart_after_two_state_edges():
    edges = paths.Edges(0.1, 0.6)
    rising = [ramp.t50 for ramp in edges.clock().ramps if ramp.level == 1]
    assert rising == pytest.approx([edges.first, edges.first + paths.SETTLE_PERIOD_NS, edges.launch,
                                    edges.launch + 0.6])
    falling = [ramp.t50 for ramp in edges.clock().ramps if ramp.level == 0]
    assert falling[-1] == pytest.approx(edges.launch + 0.3)

    # the first stage's data moves once, between the second state edge and launch
    data = edges.data(1)
    assert data.initial == 0 and len(data.ramps) == 1
    assert edges.first + paths.SETTLE_PERIOD_NS < data.ramps[0].start < data.ramps[0].end < edges.launch


def test_least_period_lies_on_the_lattice_past_two_clock_ramps():
    for slew in (0.05, 0.1, 0.2):
        low = paths.shortest_period(full_ramp(slew))
        assert low == round(low) and low > 2 * full_ramp(slew) * 1e3


@pytest.mark.parametrize("cell, expected", [
    ("sky130_fd_sc_hd__dfxtp_4", {}),
    ("sky130_fd_sc_hd__dfrtp_2", {"RESET_B": 1}),
    ("sky130_fd_sc_hd__edfxtp_1", {"DE": 1}),
])
def test_side_inputs_are_tied_where_q_follows_d(cell, expected):
    assert paths.ties(cells.load(cell)) == expected


def test_reset_is_tied_inactive_in_the_path_deck(tmp_path):
    cell = cells.load("sky130_fd_sc_hd__dfrtp_2")
    fake = tmp_path / "dfrtp_2.spice"
    fake.write_text(f".subckt {cell.name} CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    deck = paths.render(cell, corners.Corner.named("tt_025C_1v80"), "extracted", fake)
    assert "xcapture clk n1 vpwr vgnd vnb vpb vpwr n2 sky130_fd_sc_hd__dfrtp_2" in deck
    assert deck.splitlines()[0].startswith("* vicorner path bench")


def test_path_deck_with_an_unknown_port_fails(tmp_path):
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4")
    fake = tmp_path / "dfxtp_4.spice"
    fake.write_text(f".subckt {cell.name} CLK D EXTRA VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(paths.PathError, match="EXTRA"):
        paths.render(cell, corners.Corner.named("tt_025C_1v80"), "extracted", fake)


# the command

def test_check_paths_without_a_library_fails(tmp_path, capsys):
    assert cli.main(["check", "paths", "--liberty", str(tmp_path / "absent.lib"), "--jobs", "1"]) == 1
    assert "paths: FAIL, the check could not run" in capsys.readouterr().out


def test_check_paths_without_opensta_fails(monkeypatch, capsys):
    monkeypatch.setenv("VICORNER_STA", "/nonexistent/sta")
    liberty = Path(__file__).resolve().parent.parent / "liberty" / "vicorner__tt_025C_1v80.lib"
    assert cli.main(["check", "paths", "--liberty", str(liberty), "--jobs", "1"]) == 1
    assert "not installed" in capsys.readouterr().out


def test_check_paths_draws_its_histogram(tmp_path, monkeypatch):
    figures = [paths.Figure(CASE, "rise", "period", 1.02, 1.0), paths.Figure(CASE, "fall", "period", 0.97, 1.0)]
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(paths, "check", lambda *args, **kwargs: (figures, [], []))
    monkeypatch.setattr(paths, "markdown", lambda *args: ("text", paths.error_histogram(figures)[1]))
    assert cli.main(["check", "paths", "--jobs", "1"]) == 0
    assert (tmp_path / "build" / "reports" / "paths_tt_025C_1v80.png").stat().st_size > 0
    assert (tmp_path / "build" / "reports" / "paths_tt_025C_1v80.md").read_text() == "text"
