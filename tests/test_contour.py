import math

import pytest

from vicorner import cells, constraint, contour
from vicorner.stimulus import Pulse, StimulusError


def l_curve(hold):
    # a smooth L: setup falls steeply just past hold -0.2 ns and levels at 0.1 ns
    return 0.1 + 0.004 / (hold + 0.2)


def points_on(curve, holds):
    return [contour.Point(0.5, 0.5, curve(hold), hold, "-", 0.00025, 1.0, 0.3) for hold in holds]


HOLDS = [-0.198, -0.195, -0.19, -0.18, -0.16, -0.13, -0.09, -0.04, 0.03, 0.12, 0.3, 0.6, 1.0]


def test_knee_is_where_the_slope_is_minus_one():
    fit = contour.Fit(points_on(l_curve, HOLDS))
    hold, setup = fit.knee()
    # d setup / d hold = -0.004 / (hold + 0.2)^2 = -1 at hold = -0.2 + sqrt(0.004)
    assert hold == pytest.approx(-0.2 + math.sqrt(0.004), abs=0.004)
    assert setup == pytest.approx(l_curve(hold), abs=0.002)


def test_fit_passes_through_its_points_and_stays_monotone():
    points = points_on(l_curve, HOLDS)
    fit = contour.Fit(points)
    for point in points:
        along = (point.hold_ns - point.setup_ns) / math.sqrt(2)
        hold, setup = fit.point(along)
        assert hold == pytest.approx(point.hold_ns, abs=1e-9)
        assert setup == pytest.approx(point.setup_ns, abs=1e-9)
    assert fit.monotone()


def test_midpoints_lie_between_fitted_points():
    fit = contour.Fit(points_on(l_curve, HOLDS))
    middles = fit.midpoints()
    assert len(middles) == len(HOLDS) - 1
    assert all(low < middle < high for low, middle, high in zip(fit.along, middles, fit.along[1:]))


@pytest.mark.parametrize("hold, steep", [(-0.195, True), (0.8, False)])
def test_local_slope_tells_the_steep_branch_from_the_flat_one(hold, steep):
    fit = contour.Fit(points_on(l_curve, HOLDS))
    along = (hold - l_curve(hold)) / math.sqrt(2)
    assert (abs(fit.local_slope(along)) > 1) is steep


def test_fit_needs_three_points():
    with pytest.raises(contour.ContourError):
        contour.Fit(points_on(l_curve, HOLDS[:2]))


def test_a_contour_that_never_bends_has_no_knee():
    straight = points_on(lambda hold: 0.3 - 0.5 * hold, [0.0, 0.1, 0.2, 0.3])
    with pytest.raises(contour.ContourError):
        contour.Fit(straight).knee()


def test_fixed_values_run_from_the_independent_value_to_three_ns():
    values = contour.fixed_values(-0.237)
    assert values[-1] == pytest.approx(3.0)
    assert all(after > before for before, after in zip(values, values[1:]))
    assert values[0] > -0.237
    steps = [after - before for before, after in zip(values, values[1:])]
    assert steps[0] < steps[-1]
    with pytest.raises(contour.ContourError):
        contour.fixed_values(3.0)


def test_file_round_trip(tmp_path):
    points = points_on(l_curve, HOLDS)
    path = contour.write(tmp_path / "tt" / "cell" / "D_rise__CLK.csv", points)
    back = contour.read(path)
    assert [round(point.hold_ns, 5) for point in back] == [round(hold, 5) for hold in sorted(HOLDS)]
    assert path.read_text().splitlines()[0] == ",".join(contour.COLUMNS)


def test_garbled_or_missing_file_raises(tmp_path):
    with pytest.raises(contour.ContourError):
        contour.read(tmp_path / "missing.csv")
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("setup,hold\n0.1,0.2\n")
    with pytest.raises(contour.ContourError):
        contour.read(wrong)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(",".join(contour.COLUMNS) + "\n0.5,0.5,abc,0.1,-,0.00025,1,0.3\n")
    with pytest.raises(contour.ContourError):
        contour.read(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text(",".join(contour.COLUMNS) + "\n")
    with pytest.raises(contour.ContourError):
        contour.read(empty)


def test_contour_file_name():
    from vicorner.cells import ConstraintArc
    arc = ConstraintArc("sky130_fd_sc_hd__dfxtp_4", "D", "CLK", "rise")
    path = contour.contour_path("tt_025C_1v80", arc.cell, arc, 0, "contours")
    assert str(path) == "contours/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_4/D_fall__CLK.csv"


# pulses as the envelope of their two ramps (a 0.6 ns slew is a 1 ns ramp)

def flat(points):
    return [value for point in points for value in point]


def test_a_wide_pulse_reaches_the_rail():
    pulse = Pulse(0, 1.0, 3.0, 0.6)
    assert pulse.peak == 1.0
    assert pulse.points(1.8) == [(0.0, 0.0), (0.5, 0.0), (1.5, 1.8), (2.5, 1.8), (3.5, 0.0)]


def test_overlapping_ramps_give_a_runt_with_its_peak():
    pulse = Pulse(0, 1.0, 1.5, 0.6)
    assert pulse.peak == pytest.approx(0.75)
    assert flat(pulse.points(1.8)) == pytest.approx([0.0, 0.0, 0.5, 0.0, 1.25, 1.35, 2.0, 0.0])


def test_ramps_that_just_meet_peak_at_the_rail():
    pulse = Pulse(0, 1.0, 2.0, 0.6)
    assert pulse.peak == pytest.approx(1.0)
    assert [time for time, _ in pulse.points(1.8)] == pytest.approx([0.0, 0.5, 1.5, 2.5])


def test_a_pulse_that_leaves_before_it_arrives_is_flat():
    pulse = Pulse(0, 2.0, 0.9, 0.6)
    assert pulse.peak == 0.0
    assert pulse.points(1.8) == [(0.0, 0.0)]


def test_a_low_pulse_is_the_upper_envelope():
    pulse = Pulse(1, 1.0, 1.5, 0.6)
    assert flat(pulse.points(1.8)) == pytest.approx([0.0, 1.8, 0.5, 1.8, 1.25, 0.45, 2.0, 1.8])


def test_a_pulse_starting_at_time_zero_raises():
    with pytest.raises(StimulusError):
        Pulse(0, 0.5, 2.0, 0.6).points(1.8)


def test_a_step_back_is_followed_and_measured():
    points = points_on(l_curve, HOLDS)
    # a hold 2 ps short of its neighbour on the steep branch
    points[1] = contour.Point(0.5, 0.5, points[1].setup_ns, points[0].hold_ns - 0.002, "-", 0.00025, 1.0, 0.3)
    fit = contour.Fit(points)
    assert not fit.monotone()
    assert fit.step_back == pytest.approx(0.001)
    along = (points[1].hold_ns - points[1].setup_ns) / math.sqrt(2)
    assert fit.point(along)[0] == pytest.approx(points[1].hold_ns, abs=1e-12)


def test_a_monotone_contour_has_no_step_back():
    assert contour.Fit(points_on(l_curve, HOLDS)).step_back == 0.0


def test_points_within_a_picosecond_are_one_knot():
    points = points_on(l_curve, HOLDS)
    twin = contour.Point(0.5, 0.5, points[5].setup_ns + 0.00025, points[5].hold_ns, "-", 0.00025, 1.0, 0.3)
    fit = contour.Fit(points + [twin])
    assert len(fit.along) == len(HOLDS)
    assert fit.setups[5] == pytest.approx(points[5].setup_ns + 0.000125)


# the stimulus frame and the pulse's setup

@pytest.mark.parametrize("half_ps, frame", [(1000.0, 3.0), (2999.75, 3.0), (3000.0, 3.0), (3000.25, 3.00025),
                                            (4000.0, 4.0)])
def test_stimulus_is_timed_for_at_least_three_ns(half_ps, frame):
    assert constraint.frame_ns(half_ps) == pytest.approx(frame)


def contour_timing(kind, value, fixed, half=3.0):
    cell = cells.load("sky130_fd_sc_hd__dfxtp_4")
    setting = constraint.Setting(0.05, 0.1)
    return constraint.timing(cell, cell.constraints[0], kind, 1, 0.5, 0.5, value, half, 0.3, setting, (), fixed)


def test_a_pulse_whose_setup_fills_the_frame_is_timed():
    timing, states = contour_timing("contour-setup", 3.0, 0.2)
    assert states.expected == 1
    assert timing.waves["D"].arrive == pytest.approx(timing.t_edge - 3.0)
    assert timing.waves["D"].leave == pytest.approx(timing.t_edge + 0.2)


@pytest.mark.parametrize("kind, value, fixed", [("contour-setup", 3.00025, 0.2), ("contour-hold", 0.2, 3.00025)])
def test_a_setup_just_past_the_frame_raises(kind, value, fixed):
    with pytest.raises(ValueError, match="outside the bracket"):
        contour_timing(kind, value, fixed)


def test_a_contour_run_without_its_fixed_side_raises():
    with pytest.raises(ValueError, match="fixed side"):
        contour_timing("contour-hold", 0.2, None)


# a densified point's fixed side is rounded to 1 fs, and a file that kept 10 fs moved dfrtp_2's knee
# point at tt_025C_1v80 from 0.014433 to 0.01443 ns, where it failed its playback

@pytest.mark.parametrize("setup, hold", [(0.221, 0.014433), (0.014433, 0.221), (-0.000125, 3.0), (0.00025, -0.123456)])
def test_a_written_point_reads_back_exactly(tmp_path, setup, hold):
    point = contour.Point(0.5, 0.5, setup, hold, "RESET_B=1", 0.00025, 0.6413, 0.448322)
    path = tmp_path / "D_rise__CLK.csv"
    contour.write(path, [point])
    (read,) = contour.read(path)
    assert (read.setup_ns, read.hold_ns) == (setup, hold)
