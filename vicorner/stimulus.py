"""PWL sources built from ramps, with the kit's slew thresholds."""

from dataclasses import dataclass, field


class StimulusError(ValueError):
    """A source whose PWL times do not increase strictly."""


def full_ramp(slew, fraction=0.6):
    """Duration of the whole swing for a 20% to 80% slew (fraction 0.6)."""
    if slew <= 0:
        raise StimulusError(f"slew must be positive, not {slew}")
    return slew / fraction


@dataclass
class Ramp:
    t50: float          # ns, the 50% point
    level: int          # 0 or 1 after the ramp
    slew: float         # ns, threshold to threshold
    fraction: float = 0.6

    @property
    def start(self):
        return self.t50 - full_ramp(self.slew, self.fraction) / 2

    @property
    def end(self):
        return self.t50 + full_ramp(self.slew, self.fraction) / 2


@dataclass
class Waveform:
    initial: int
    ramps: list = field(default_factory=list)

    def add(self, t50, level, slew, fraction=0.6):
        self.ramps.append(Ramp(t50, level, slew, fraction))
        return self

    def level_at(self, time):
        level = self.initial
        for ramp in self.ramps:
            if ramp.end <= time:
                level = ramp.level
        return level

    def points(self, vdd, name="source"):
        """(time ns, volts) pairs; raises when a ramp starts before the last one ends."""
        points = [(0.0, self.initial * vdd)]
        level = self.initial
        for ramp in self.ramps:
            if ramp.level == level:
                raise StimulusError(f"{name}: ramp at {ramp.t50:.4f} ns does not change the level")
            points.append((ramp.start, level * vdd))
            points.append((ramp.end, ramp.level * vdd))
            level = ramp.level
        check_increasing(points, name)
        return points

    def alter(self, source, vdd, name=None):
        pairs = " ".join(f"{time * 1e-9:.9e} {volts:.6g}" for time, volts in self.points(vdd, name or source))
        return f"alter @{source}[pwl] = [ {pairs} ]"


def check_increasing(points, name="source"):
    for (before, _), (after, _) in zip(points, points[1:]):
        if not after > before:
            raise StimulusError(f"{name}: PWL time {after:.6f} ns does not follow {before:.6f} ns")



@dataclass
class Pulse:
    """Data that moves to a level and back: the envelope of its two ramps.

    Where the ramps overlap the pulse is a runt that peaks short of the rail,
    and where the second ramp ends before the first begins there is no pulse.
    A preset ramp brings the pin to initial from the other level first.
    """
    initial: int
    arrive: float       # ns, 50% point of the ramp away from initial
    leave: float        # ns, 50% point of the ramp back
    slew: float
    fraction: float = 0.6
    preset: Ramp = None

    @property
    def width(self):
        return full_ramp(self.slew, self.fraction)

    @property
    def peak(self):
        """Share of the swing the pulse reaches."""
        rise_start = self.arrive - self.width / 2
        fall_start = self.leave - self.width / 2
        return min(max((fall_start - rise_start + self.width) / (2 * self.width), 0.0), 1.0)

    def shares(self):
        """(time ns, share of swing toward the pulse level) corners of the envelope."""
        width = self.width
        rise_start = self.arrive - width / 2
        fall_start = self.leave - width / 2
        if fall_start > rise_start + width:
            return [(rise_start, 0.0), (rise_start + width, 1.0), (fall_start, 1.0), (fall_start + width, 0.0)]
        if fall_start + width <= rise_start:
            return []
        top = (rise_start + fall_start + width) / 2
        return [(rise_start, 0.0), (top, self.peak), (fall_start + width, 0.0)]

    def level_at(self, time):
        return self.initial

    def points(self, vdd, name="source"):
        points = [(0.0, self.initial * vdd)]
        if self.preset is not None:
            if self.preset.level != self.initial:
                raise StimulusError(f"{name}: the preset ramp ends at {self.preset.level}, not {self.initial}")
            points = [(0.0, (1 - self.initial) * vdd), (self.preset.start, (1 - self.initial) * vdd),
                      (self.preset.end, self.initial * vdd)]
        for time, share in self.shares():
            level = share if self.initial == 0 else 1.0 - share
            points.append((time, level * vdd))
        check_increasing(points, name)
        return points

    def alter(self, source, vdd, name=None):
        pairs = " ".join(f"{time * 1e-9:.9e} {volts:.6g}" for time, volts in self.points(vdd, name or source))
        return f"alter @{source}[pwl] = [ {pairs} ]"
