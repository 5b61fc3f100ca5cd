import math
import subprocess
from dataclasses import dataclass
from datetime import datetime, timezone
from decimal import Decimal


class ReportError(RuntimeError):
    """An input of a report is missing or cannot be read."""


# histogram

STEPS = (1.0, 2.0, 2.5, 5.0)
MOST_BINS = 16


def choose_edges(values):
    """Evenly spaced edges whose two outer bins hold at most 5% of the values.

    The step is 1, 2, 2.5 or 5 times a power of ten, the smallest that covers the narrowest window holding all
    but 5% of the values in at most 16 bins, and so never fewer than 8.
    """
    values = list(values)
    if not values:
        raise ReportError("no errors to bin")
    if any(math.isnan(value) for value in values):
        raise ReportError("an error of NaN cannot be binned")
    count = len(values)
    outside = count // 20
    infinite = sum(math.isinf(value) for value in values)
    if infinite > outside:
        raise ReportError(f"{infinite} of {count} errors are infinite, more than the 5% the outer bins may hold")

    # narrowest window that leaves out the rest of the allowance, the most even split on a tie
    finite = sorted(value for value in values if math.isfinite(value))
    spare = outside - infinite
    keep = len(finite) - spare
    below = min(range(spare + 1), key=lambda start: (finite[start + keep - 1] - finite[start], abs(2 * start - spare)))
    lowest, highest = finite[below], finite[below + keep - 1]

    # equal values are given a window as wide as their magnitude, or one unit about zero
    if highest - lowest <= 1e-9 * max(abs(lowest), abs(highest)):
        half = max(abs(lowest), abs(highest), 1.0) / 2
        lowest, highest = lowest - half, highest + half

    power = math.floor(math.log10((highest - lowest) / MOST_BINS))
    while True:
        for mantissa in STEPS:
            edges = grid(lowest, highest, mantissa, power)
            if len(edges) - 1 <= MOST_BINS:
                return edges
        power += 1


def grid(lowest, highest, mantissa, power):
    """Edges on multiples of the step from at or below lowest to just above highest."""
    step = mantissa * 10.0 ** power
    # edges are rounded to the step's decimals so that labels read 0.3 and not 0.30000000000000004
    digits = max(0, -power + (1 if mantissa == 2.5 else 0))

    def edge(number):
        return round(number * step, digits) + 0.0

    first = math.floor(lowest / step)
    while edge(first) > lowest:
        first -= 1
    while edge(first + 1) <= lowest:
        first += 1
    last = math.floor(highest / step) + 1
    while edge(last) <= highest:
        last += 1
    while edge(last - 1) > highest:
        last -= 1
    return tuple(edge(number) for number in range(first, last + 1))


def edge_text(value):
    text = format(Decimal(repr(value + 0.0)), "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


def bin_labels(edges):
    labels = [f"< {edge_text(edges[0])}"]
    labels += [f"[{edge_text(low)}, {edge_text(high)})" for low, high in zip(edges, edges[1:])]
    labels.append(f">= {edge_text(edges[-1])}")
    return labels


def bin_counts(values, edges):
    """Counts under, inside each half-open bin [low, high) and over the edges."""
    counts = [0] * (len(edges) + 1)
    for value in values:
        if math.isnan(value):
            raise ReportError("an error of NaN cannot be binned")
        if value < edges[0]:
            counts[0] += 1
        elif value >= edges[-1]:
            counts[-1] += 1
        else:
            for position in range(len(edges) - 1):
                if edges[position] <= value < edges[position + 1]:
                    counts[position + 1] += 1
                    break
    return counts


@dataclass
class Histogram:
    edges: tuple
    counts: list

    @property
    def labels(self):
        return bin_labels(self.edges)

    @property
    def total(self):
        return sum(self.counts)


def histogram_of(values):
    values = list(values)
    edges = choose_edges(values)
    return Histogram(edges, bin_counts(values, edges))


def plot_histogram(path, kind, corner, counts, edges, label="error against the kit (%)", cell=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(9, 4))
    labels = bin_labels(edges)
    axes.bar(range(len(counts)), counts, color="tab:blue")
    axes.set_xticks(range(len(counts)), labels, rotation=45, ha="right", fontsize=8)
    axes.set_xlabel(label)
    axes.set_ylabel("entries")
    if not sum(counts):
        axes.set_ylim(0, 1)
    subject = kind if cell is None else f"{kind} of {cell}"
    axes.set_title(f"{subject} at {corner}, {sum(counts)} entries")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# run

def git_state(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        # the reports under runs/ and the corner files under corners/stat are what a run writes, so they do not
        # make the tree dirty
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!runs", ":!corners/stat"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return commit + ("+changes" if status.strip() else "")


def run_table(root, command):
    """Markdown lines that name a run: date, commit and command."""
    return [
        "| Item | Value |",
        "| --- | --- |",
        f"| Date (UTC) | {datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M')} |",
        f"| Commit | {git_state(root)} |",
        f"| Command | `{command}` |",
    ]
