# -----------------------------------------------------------------------------
# nldm.py    NLDM tables and pin capacitance from the model
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from .solver import Case, solve
from .tables import Table2D
from .waveforms import MeasureError, measure, ramp

SHARE_PCT  = 1.5           # interpolation share of the 5 % bound
SHARE_TIME = 0.5e-12       # and of the 2 ps floor
MAX_POINTS = 12            # per axis


class FillError(Exception):
    pass


@dataclass
class Point:
    delay:  float
    slew:   float
    miss:   str = ""
    window: float = np.nan    # solver window in which the output settled


def edge_ramp(edge, slew, vdd, thresholds):
    """Straight input ramp of an edge, its slew taken between the library's thresholds."""
    return ramp(slew, vdd, edge == "rise", thresholds[f"slew_lower_threshold_pct_{edge}"],
                thresholds[f"slew_upper_threshold_pct_{edge}"])


def simulate(model, points, thresholds):
    """Delay and output slew at each (input edge, slew, load) point, in one batch."""
    cases, senses = [], []
    for edge, slew, load in points:
        rising = edge == "rise"
        cases.append(Case(edge_ramp(edge, slew, model.vdd, thresholds), load))
        senses.append((rising, rising != model.arc.inverting))

    figures = []
    for outcome, (rising, out_rising) in zip(solve(model, cases), senses):
        if outcome.miss:
            figures.append(Point(np.nan, np.nan, outcome.miss))
            continue
        try:
            delay, slew = measure(outcome.t, outcome.vin, outcome.vout, model.vdd, thresholds,
                                  rising, out_rising)
        except MeasureError as error:
            figures.append(Point(np.nan, np.nan, str(error)))
            continue
        figures.append(Point(delay, slew, window=outcome.window))
    return figures


# tables of one pin pair
@dataclass
class PinTables:
    """Delay and transition of every side state of one input-output pair."""
    slews:   list
    loads:   list
    tables:  dict = field(default_factory=dict)   # (arc, edge, 'delay' or 'slew') -> array
    misses:  list = field(default_factory=list)   # text of each point the model missed
    worst:   float = 0.0                          # largest excess over the share, seconds
    passed:  bool = True


class Evaluator:
    """Model figures at (slew, load) points, each point simulated once."""

    def __init__(self, models, thresholds):
        self.models = models
        self.thresholds = thresholds
        self.known = {}

    def __call__(self, points):
        new = sorted({p for p in points if p not in self.known})
        if new:
            batch = [(edge, slew, load) for edge in ("rise", "fall") for slew, load in new]
            for model in self.models:
                for (edge, slew, load), figure in zip(batch, simulate(model, batch, self.thresholds)):
                    self.known.setdefault((slew, load), {})[(model.arc, edge)] = figure
        return {p: self.known[p] for p in points}


def _allowed(value):
    return np.maximum(np.abs(value) * SHARE_PCT / 100.0, SHARE_TIME)


PROBES = (0.25, 0.5, 0.75)    # shares of an interval read between grid lines


def _between(axis):
    """Probe values inside each interval, each with its interval's index."""
    return [(a + share * (b - a), i) for i, (a, b) in enumerate(zip(axis, axis[1:])) for share in PROBES]


def _misses_between(evaluate, slews, loads):
    """Largest excess of the table over the model between grid lines, by interval.

    Each interval is read at its quarters and middle along the grid lines of
    the other axis, and at the centre of every cell. A centre miss counts for
    both of its intervals only where neither already misses along a grid line,
    because a point inserted for the grid-line miss changes the centre too.
    """
    grid_points = [(s, c) for s in slews for c in loads]
    along_s = [((s, c), i, None) for s, i in _between(slews) for c in loads]
    along_c = [((s, c), None, j) for s in slews for c, j in _between(loads)]
    centres = [((0.5 * (a + b), 0.5 * (c + d)), i, j)
               for i, (a, b) in enumerate(zip(slews, slews[1:]))
               for j, (c, d) in enumerate(zip(loads, loads[1:]))]
    probes = along_s + along_c + centres
    figures = evaluate(grid_points + [point for point, _, _ in probes])

    keys = list(figures[grid_points[0]].keys())
    excess_s = np.zeros(len(slews) - 1)
    excess_c = np.zeros(len(loads) - 1)
    excess_centre = np.zeros((len(slews) - 1, len(loads) - 1))
    failed = []
    for key in keys:
        for what in ("delay", "slew"):
            table = np.array([[getattr(figures[(s, c)][key], what) for c in loads] for s in slews])
            if not np.all(np.isfinite(table)):
                failed.append(key)
                continue
            lookup = Table2D(slews, loads, table)
            for point, i, j in probes:
                value = getattr(figures[point][key], what)
                if not np.isfinite(value):
                    failed.append(key)
                    continue
                excess = abs(float(lookup.lookup(*point)) - value) - _allowed(value)
                if excess <= 0:
                    continue
                if i is not None and j is not None:
                    excess_centre[i, j] = max(excess_centre[i, j], excess)
                elif i is not None:
                    excess_s[i] = max(excess_s[i], excess)
                else:
                    excess_c[j] = max(excess_c[j], excess)

    worst = float(max(excess_s.max(initial=0.0), excess_c.max(initial=0.0), excess_centre.max(initial=0.0)))
    for i, j in zip(*np.nonzero(excess_centre)):
        if excess_s[i] <= 0 and excess_c[j] <= 0:
            excess_s[i] = max(excess_s[i], excess_centre[i, j])
            excess_c[j] = max(excess_c[j], excess_centre[i, j])
    return figures, excess_s, excess_c, failed, worst


def refine_grid(evaluate, slews, loads, max_points=MAX_POINTS):
    """Axes grown by interval middles until bilinear reading meets its share.

    evaluate maps a list of (slew, load) points to {point: {key: Point}}.
    Returns the axes, the figures and the largest remaining excess.
    """
    slews, loads = sorted(slews), sorted(loads)
    while True:
        figures, excess_s, excess_c, failed, worst = _misses_between(evaluate, slews, loads)
        if failed:
            break
        added = False
        for axis, excess in ((slews, excess_s), (loads, excess_c)):
            order = [i for i in np.argsort(-excess, kind="stable") if excess[i] > 0]
            room = max_points - len(axis)
            middles = [0.5 * (axis[i] + axis[i + 1]) for i in order[:max(room, 0)]]
            axis.extend(middles)
            added = added or bool(middles)
        slews.sort()
        loads.sort()
        if not added:
            break
    return slews, loads, figures, worst


def refine(models, slews, loads, thresholds, max_points=MAX_POINTS):
    """Kit index vectors plus the points that bilinear reading needs."""
    slews, loads, figures, worst = refine_grid(Evaluator(models, thresholds), slews, loads, max_points)
    result = PinTables(slews=list(slews), loads=list(loads), worst=worst)
    for point, by_key in sorted(figures.items()):
        for key, figure in by_key.items():
            if figure.miss:
                result.misses.append(f"{key[0].label} {key[1]} at {point[0] * 1e12:.4g} ps, "
                                     f"{point[1] * 1e15:.4g} fF: {figure.miss}")
    if result.misses:
        result.passed = False
        return result

    for model in models:
        for edge in ("rise", "fall"):
            for what in ("delay", "slew"):
                result.tables[(model.arc, edge, what)] = np.array(
                    [[getattr(figures[(s, c)][(model.arc, edge)], what) for c in loads] for s in slews])
    result.passed = worst <= 0.0
    return result


# pin capacitance
def pin_capacitance(model, slew, load, thresholds):
    """Input charge over the swing, for a rising and a falling input."""
    values = {}
    for edge in ("rise", "fall"):
        rising = edge == "rise"
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        outcome = solve(model, [Case(ramp(slew, model.vdd, rising, lower, upper), load)])[0]
        if outcome.miss:
            raise FillError(f"{model.arc.label} pin capacitance, {edge}: {outcome.miss}")
        swing = outcome.vin[-1] - outcome.vin[0]
        values[edge] = outcome.charge / swing
    return values
