"""Setup-hold contours: bisections with both data transitions, a monotone fit and its knee."""

import csv
import shlex
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bisection, constraint, reporting

ROOT = Path(__file__).resolve().parent.parent
REACH_NS = 3.0
BOUND_PS = 2.0          # B: four times no more than the measured resolution (doc/method.rst)
DENSIFY_ROUNDS = 6
MERGE_NS = 0.001        # points closer than this are one knot of the fit
DENSIFY_MARGIN = 0.25   # a densifying probe further than this share of B from the fit splits its neighbours
# shares of the way from the independent value to 3 ns, denser near the knee
SHARES = (0.01, 0.02, 0.03, 0.045, 0.06, 0.08, 0.1, 0.125, 0.15, 0.18, 0.22, 0.27, 0.34, 0.44, 0.58, 0.77, 1.0)
COLUMNS = ("clock_slew_ns", "data_slew_ns", "setup_ns", "hold_ns", "side_state", "bracket_ns", "pulse_peak",
           "d_ref_ns")


class ContourError(RuntimeError):
    pass


@dataclass
class Point:
    clock_slew_ns: float
    data_slew_ns: float
    setup_ns: float
    hold_ns: float
    side_state: str
    bracket_ns: float
    pulse_peak: float
    d_ref_ns: float
    bisected: str = ""          # which side was bisected; not written to the file

    def row(self):
        return {
            "clock_slew_ns": f"{self.clock_slew_ns:g}",
            "data_slew_ns": f"{self.data_slew_ns:g}",
            "setup_ns": f"{self.setup_ns:.6f}",
            "hold_ns": f"{self.hold_ns:.6f}",
            "side_state": self.side_state,
            "bracket_ns": f"{self.bracket_ns:.5f}",
            "pulse_peak": f"{self.pulse_peak:.4f}",
            "d_ref_ns": f"{self.d_ref_ns:.6f}",
        }


def fixed_values(independent_ns, shares=SHARES, reach_ns=REACH_NS):
    """The fixed list of one side, from the independent value out to 3 ns."""
    if independent_ns >= reach_ns:
        raise ContourError(f"the independent value {independent_ns} ns lies past {reach_ns} ns")
    return [round(independent_ns + (reach_ns - independent_ns) * share, 6) for share in shares]


def side_label(side):
    return " ".join(f"{pin}={value}" for pin, value in side) or "-"


def parse_side(label):
    """The side state of a contour file's label: "-" or pins as PIN=0 or PIN=1."""
    if label == "-":
        return ()
    if not label.split():
        raise ContourError("an empty side state; a contour without side pins is labelled -")
    found = []
    for word in label.split():
        pin, _, value = word.partition("=")
        if not pin or value not in ("0", "1"):
            raise ContourError(f"side state {label!r} is not PIN=0 or PIN=1 words")
        found.append((pin, int(value)))
    return tuple(found)


def trace(bench, cell, arc, level, clock_slew, data_slew, setting, setup_ns, hold_ns, side=(),
          shares=SHARES):
    """Every contour point of one grid point; a bisection without a value is listed, not dropped."""
    d_ref = constraint.reference(bench, cell, arc, level, clock_slew, data_slew, setting, side)
    points = []
    missing = []
    for bisected, fixed_list in (("setup", fixed_values(hold_ns, shares)), ("hold", fixed_values(setup_ns, shares))):
        kind = f"contour-{bisected}"
        done, values = [], []
        for fixed in fixed_list:
            seed, width = bisection.predict(done, values, fixed)
            try:
                result, _ = constraint.independent(bench, cell, arc, kind, level, clock_slew, data_slew, setting,
                                                   side, seed_ps=seed, fixed_ns=fixed, d_ref=d_ref,
                                                   window_ps=width)
            except (bisection.NotBracketed, RuntimeError) as exc:
                missing.append((bisected, fixed, str(exc)))
                continue
            done.append(fixed)
            values.append(result.value_ps)
            value = result.value_ps / 1e3
            setup, hold = (value, fixed) if bisected == "setup" else (fixed, value)
            timing, _ = constraint.timing(cell, arc, kind, level, clock_slew, data_slew, value,
                                          constraint.frame_ns(result.half_width_ps), d_ref, setting, side, fixed)
            peak = timing.waves[arc.pin].peak
            points.append(Point(clock_slew, data_slew, setup, hold, side_label(side), result.bracket_ps / 1e3,
                                peak, d_ref, bisected))
    if len(points) >= 3:
        points, failed = densify(bench, cell, arc, level, clock_slew, data_slew, setting, points, d_ref, side)
        missing += failed
    return points, missing


def probe(fit, along):
    """The run that checks the fit halfway between points: (kind, fixed side, predicted value).

    S is bisected at the fitted H where the curve is flatter than -1, and H at
    the fitted S where it is steeper, so the bisected side is the one the
    curve depends on least.
    """
    hold, setup = fit.point(along)
    if abs(fit.local_slope(along)) <= 1:
        return "contour-setup", round(hold, 6), setup
    return "contour-hold", round(setup, 6), hold


def densify(bench, cell, arc, level, clock_slew, data_slew, setting, points, d_ref, side=(),
            rounds=DENSIFY_ROUNDS):
    """Add the point halfway between every pair of fitted points, then around each that missed.

    A probe misses when it lies more than a quarter of B from the fit, which leaves
    the unseen check, with the full B, some room. Every bisected point joins
    the contour, so the places that the unseen check later probes, halfway
    between the final points, are new.
    """
    places = None
    failed = []
    for _ in range(rounds):
        fit = Fit(points)
        if places is None:
            places = fit.midpoints()
        if not places:
            break
        missed = []
        for along in places:
            kind, fixed, predicted = probe(fit, along)
            try:
                result, _ = constraint.independent(bench, cell, arc, kind, level, clock_slew, data_slew, setting,
                                                   side, seed_ps=predicted * 1e3, fixed_ns=fixed, d_ref=d_ref,
                                                   window_ps=bisection.NARROW_WINDOW_PS)
            except RuntimeError as exc:
                failed.append((kind[8:], fixed, str(exc)))
                continue
            value = result.value_ps / 1e3
            setup, hold = (value, fixed) if kind == "contour-setup" else (fixed, value)
            timing, _ = constraint.timing(cell, arc, kind, level, clock_slew, data_slew, value,
                                          constraint.frame_ns(result.half_width_ps), d_ref, setting, side, fixed)
            points.append(Point(clock_slew, data_slew, setup, hold, side_label(side), result.bracket_ps / 1e3,
                                timing.waves[arc.pin].peak, d_ref, kind[8:]))
            if abs(value - predicted) * 1e3 > DENSIFY_MARGIN * BOUND_PS:
                missed.append((hold - setup) / np.sqrt(2))
        if not missed:
            break
        fit = Fit(points)
        places = []
        for along in missed:
            position = int(np.argmin(np.abs(fit.along - along)))
            if position > 0:
                places.append((fit.along[position - 1] + fit.along[position]) / 2)
            if position < len(fit.along) - 1:
                places.append((fit.along[position] + fit.along[position + 1]) / 2)
        places = sorted(set(places))
    return points, failed


class Fit:
    """The contour as a curve through its points.

    Setup falls as hold rises, so u = (hold - setup) / sqrt 2 grows along the
    curve. Hold and setup are each fitted against u with the monotone cubic of
    Fritsch and Carlson (PCHIP), which stays monotone wherever the points are
    and adds no extremum of its own. Where a measured contour steps back, the
    fit follows the points; step_back is how far isotonic regression would
    have to move a point to make them monotone. The knee is where
    d setup / d hold is -1.
    """

    def __init__(self, points):
        # loaded at the first fit, because every worker imports this module and most never fit
        from scipy.interpolate import PchipInterpolator
        from sklearn.isotonic import IsotonicRegression

        if len(points) < 3:
            raise ContourError(f"a fit needs three points, not {len(points)}")
        # two bisections that land within a few lattice steps of each other are averaged into one
        # knot; kept apart, their 0.25 ps noise makes the cubic's slopes swing
        ordered = sorted(points, key=lambda point: point.hold_ns - point.setup_ns)
        groups = [[ordered[0]]]
        for point in ordered[1:]:
            last = groups[-1][-1]
            if np.hypot(point.hold_ns - last.hold_ns, point.setup_ns - last.setup_ns) < MERGE_NS:
                groups[-1].append(point)
            else:
                groups.append([point])
        holds = np.array([np.mean([point.hold_ns for point in group]) for group in groups])
        setups = np.array([np.mean([point.setup_ns for point in group]) for group in groups])
        along = (holds - setups) / np.sqrt(2)
        knots, first = np.unique(along, return_index=True)
        if len(knots) < 3:
            raise ContourError("a fit needs three distinct points")
        self.along = knots
        self.holds = np.array([holds[along == knot].mean() for knot in knots])
        self.setups = np.array([setups[along == knot].mean() for knot in knots])
        rising = IsotonicRegression(increasing=True).fit_transform(knots, self.holds)
        falling = IsotonicRegression(increasing=False).fit_transform(knots, self.setups)
        self.step_back = float(max(np.max(np.abs(rising - self.holds)), np.max(np.abs(falling - self.setups))))
        self.hold = PchipInterpolator(knots, self.holds, extrapolate=False)
        self.setup = PchipInterpolator(knots, self.setups, extrapolate=False)
        self.hold_rate = self.hold.derivative()
        self.setup_rate = self.setup.derivative()

    def inside(self, along):
        if not self.along[0] <= along <= self.along[-1]:
            raise ContourError(f"{along} lies outside the fitted {self.along[0]} to {self.along[-1]}")

    def point(self, along):
        """(hold, setup) on the curve at a place along it."""
        self.inside(along)
        return float(self.hold(along)), float(self.setup(along))

    def monotone(self, samples=2001):
        """True where hold never falls and setup never rises along the fitted curve."""
        grid = np.linspace(self.along[0], self.along[-1], samples)
        return bool(np.all(self.hold_rate(grid) >= 0) and np.all(self.setup_rate(grid) <= 0))

    def midpoints(self):
        """Places halfway between adjacent fitted points."""
        return [(low + high) / 2 for low, high in zip(self.along, self.along[1:])]

    def local_slope(self, along):
        """d setup / d hold of the curve at a place along it."""
        self.inside(along)
        rate = float(self.hold_rate(along))
        return float(self.setup_rate(along)) / rate if rate else float("-inf")

    def knee(self, samples=4001):
        """(hold, setup) where the fitted d setup / d hold is -1."""
        grid = np.linspace(self.along[0], self.along[-1], samples)
        # d setup + d hold changes sign at the knee
        balance = self.setup_rate(grid) + self.hold_rate(grid)
        for index in range(len(grid) - 1):
            if balance[index] <= 0.0 <= balance[index + 1]:
                step = balance[index + 1] - balance[index]
                share = -balance[index] / step if step else 0.0
                return self.point(grid[index] + share * (grid[index + 1] - grid[index]))
        raise ContourError("the fitted contour never reaches a slope of -1")


def contour_path(corner, cell, arc, level, folder=ROOT / "contours"):
    edge = "rise" if level == 1 else "fall"
    return Path(folder) / corner / cell / f"{arc.pin}_{edge}__{arc.related_pin}.csv"


def write(path, points):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ordered = sorted(points, key=lambda point: (point.clock_slew_ns, point.data_slew_ns, point.hold_ns,
                                                point.setup_ns))
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for point in ordered:
            writer.writerow(point.row())
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ContourError(f"no contour file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ContourError(f"{path.name}: columns are {reader.fieldnames}, not {list(COLUMNS)}")
        points = []
        for number, row in enumerate(reader, 2):
            try:
                points.append(Point(float(row["clock_slew_ns"]), float(row["data_slew_ns"]), float(row["setup_ns"]),
                                    float(row["hold_ns"]), row["side_state"], float(row["bracket_ns"]),
                                    float(row["pulse_peak"]), float(row["d_ref_ns"])))
            except (TypeError, ValueError) as exc:
                raise ContourError(f"{path.name} line {number}: {exc}") from None
    if not points:
        raise ContourError(f"{path.name} holds no point")
    return points


def by_grid_point(points):
    """Points keyed by (clock slew, data slew, side state label); each key is one contour."""
    found = {}
    for point in points:
        found.setdefault((point.clock_slew_ns, point.data_slew_ns, point.side_state), []).append(point)
    return found


def summary(folder, corner):
    """Per contour file: grid points, points, and the knee and monotonicity of every fit."""
    rows = []
    for path in sorted((Path(folder) / corner).glob("*/*.csv")):
        for (clock, data, side), points in sorted(by_grid_point(read(path)).items()):
            fit = Fit(points)
            knee_hold, knee_setup = fit.knee()
            peaks = [point.pulse_peak for point in points]
            rows.append({"file": f"{path.parent.name}/{path.name}", "clock_slew_ns": clock, "data_slew_ns": data,
                         "side_state": side,
                         "points": len(points), "knee_hold_ns": knee_hold, "knee_setup_ns": knee_setup,
                         "monotone": fit.monotone(), "step_back_ps": fit.step_back * 1e3, "least_peak": min(peaks)})
    if not rows:
        raise ContourError(f"no contour file under {Path(folder) / corner}")
    return rows


def command_contours(args, root):
    rows = summary(root / args.contours, args.corner.name)
    files = sorted({row["file"] for row in rows})
    lines = [f"# Contours at {args.corner}", "",
             "Every contour file is read back and fitted. The knee is the point of the fit where d setup / d hold "
             "is -1, and a fit is monotone where hold never falls and setup never rises along it. The least peak "
             "is the smallest share of the swing that a data pulse of the contour reached. The largest step back "
             "is how far a measured point would have to move to make its contour monotone. A grid point has one "
             "contour for each side state traced there.", "",
             *reporting.run_table(root, shlex.join(["vicorner", "report", "contours", "--corner", args.corner.name,
                                                    "--contours", args.contours] +
                                                   (["--markdown", args.markdown] if args.markdown else []))), "",
             "| File | Contours | Points | Monotone fits | Largest step back (ps) | Knee hold (ns) | Knee setup (ns) "
             "| Least peak |", "| --- | ---: | ---: | ---: | ---: | --- | --- | ---: |"]
    for name in files:
        chosen = [row for row in rows if row["file"] == name]
        holds = [row["knee_hold_ns"] for row in chosen]
        setups = [row["knee_setup_ns"] for row in chosen]
        lines.append(f"| {name} | {len(chosen)} | {sum(row['points'] for row in chosen)} | "
                     f"{sum(row['monotone'] for row in chosen)} | {max(row['step_back_ps'] for row in chosen):.2f} | "
                     f"{min(holds):.3f} to {max(holds):.3f} | "
                     f"{min(setups):.3f} to {max(setups):.3f} | {min(row['least_peak'] for row in chosen):.3f} |")
    text = "\n".join(lines) + "\n"
    print(text)
    if args.markdown:
        Path(args.markdown).write_text(text)
    return 0
