import pytest

from vicorner import stimulus
from vicorner.stimulus import StimulusError, Waveform

# a slew of 0.6 ns gives a whole swing of 1 ns, so a ramp spans t50 - 0.5 to t50 + 0.5


def test_full_ramp():
    assert stimulus.full_ramp(0.6) == 1.0
    assert stimulus.full_ramp(0.3, 0.6) == pytest.approx(0.5)


@pytest.mark.parametrize("slew", [0.0, -0.01])
def test_full_ramp_of_no_slew_raises(slew):
    with pytest.raises(StimulusError):
        stimulus.full_ramp(slew)


def test_points():
    points = Waveform(0).add(1.0, 1, 0.6).add(3.0, 0, 0.6).points(1.8)
    assert points == [(0.0, 0.0), (0.5, 0.0), (1.5, 1.8), (2.5, 1.8), (3.5, 0.0)]


def test_ramps_apart_by_a_hair_pass():
    points = Waveform(0).add(1.0, 1, 0.6).add(2.0 + 1e-6, 0, 0.6).points(1.8)
    assert points[3][0] - points[2][0] == pytest.approx(1e-6, abs=1e-9)


@pytest.mark.parametrize("second", [2.0 - 1e-6, 2.0])
def test_overlapping_or_touching_ramps_raise(second):
    with pytest.raises(StimulusError, match="vd"):
        Waveform(0).add(1.0, 1, 0.6).add(second, 0, 0.6).points(1.8, "vd")


def test_first_ramp_after_time_zero_passes():
    assert Waveform(1).add(0.5 + 1e-6, 0, 0.6).points(1.8)[1][0] == pytest.approx(1e-6, abs=1e-9)


def test_first_ramp_at_time_zero_raises():
    with pytest.raises(StimulusError):
        Waveform(1).add(0.5, 0, 0.6).points(1.8)


@pytest.mark.parametrize("initial, levels", [(0, (1, 1)), (1, (0, 0)), (0, (0,)), (1, (1,))])
def test_ramp_that_keeps_the_level_raises(initial, levels):
    wave = Waveform(initial)
    for number, level in enumerate(levels):
        wave.add(1.0 + 2.0 * number, level, 0.6)
    with pytest.raises(StimulusError, match="does not change the level"):
        wave.points(1.8)


def test_level_at():
    wave = Waveform(0).add(1.0, 1, 0.6).add(3.0, 0, 0.6)
    assert [wave.level_at(time) for time in (0.0, 1.4999, 1.5, 3.4999, 3.5)] == [0, 0, 1, 1, 0]


def test_alter_in_seconds():
    wave = Waveform(0).add(1.0, 1, 0.6).add(3.0, 0, 0.6)
    line = wave.alter("vd", 1.8)
    assert line.startswith("alter @vd[pwl] = [")
    assert line.endswith("]")
    numbers = [float(value) for value in line.split("= [", 1)[1].rstrip("]").split()]
    times, volts = numbers[0::2], numbers[1::2]
    expected = wave.points(1.8)
    assert times == pytest.approx([time * 1e-9 for time, _ in expected], rel=1e-9, abs=1e-21)
    assert volts == pytest.approx([value for _, value in expected])


def test_alter_of_overlapping_ramps_raises():
    with pytest.raises(StimulusError):
        Waveform(0).add(1.0, 1, 0.6).add(1.5, 0, 0.6).alter("vd", 1.8)
