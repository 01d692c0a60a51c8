# -----------------------------------------------------------------------------
# waveforms.py    Input waveforms and delay and slew measurement
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class MeasureError(Exception):
    pass


@dataclass
class Wave:
    t: np.ndarray
    v: np.ndarray

    def __post_init__(self):
        self.t = np.asarray(self.t, dtype=float)
        self.v = np.asarray(self.v, dtype=float)
        if self.t.shape != self.v.shape or self.t.ndim != 1 or len(self.t) < 2:
            raise MeasureError("a waveform needs matching time and voltage samples")
        if np.any(np.diff(self.t) <= 0):
            raise MeasureError("waveform times must rise strictly")

    @property
    def end(self):
        return float(self.t[-1])

    def pwl(self):
        return " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(self.t, self.v))


# built-in shapes
START        = 2e-12       # flat lead-in before every edge
RC_SAMPLES   = 128         # straight pieces of an RC edge
RC_SPAN      = 9.2         # time constants sampled; the last sample is put on the rail
TAIL_KNEE    = 0.7         # share of the swing where a slow tail leaves its ramp
TAIL_SAMPLES = 96


def _swing(vdd, rising):
    return (0.0, vdd) if rising else (vdd, 0.0)


def _rate(slew, lower, upper):
    """Full swings a second of a straight edge whose lower-to-upper time is slew."""
    if not slew > 0:
        raise MeasureError(f"slew must be positive, not {slew}")
    return (upper - lower) / slew


def ramp(slew, vdd, rising, lower=0.1, upper=0.9, start=START):
    """Straight edge whose lower-to-upper threshold time is the slew."""
    full = 1.0 / _rate(slew, lower, upper)
    v0, v1 = _swing(vdd, rising)
    return Wave([0.0, start, start + full], [v0, v0, v1])


def rc_edge(slew, vdd, rising, lower=0.1, upper=0.9, start=START):
    """VDD (1 - exp(-t/tau)) or its mirror, tau set by the lower-to-upper time."""
    if not slew > 0:
        raise MeasureError(f"slew must be positive, not {slew}")
    # a rising edge crosses the lower share first, a falling edge the upper one
    ratio = (1.0 - lower) / (1.0 - upper) if rising else upper / lower
    tau = slew / np.log(ratio)
    times = np.linspace(0.0, RC_SPAN * tau, RC_SAMPLES + 1)
    share = 1.0 - np.exp(-times / tau)
    share[-1] = 1.0
    v0, v1 = _swing(vdd, rising)
    return Wave(np.concatenate([[0.0], start + times]), np.concatenate([[v0], v0 + (v1 - v0) * share]))


def slow_tail(slew, ratio, vdd, rising, lower=0.1, upper=0.9, start=START):
    """Straight edge at the rate of slew up to 70 %, then an exponential tail.

    The tail's time constant is ratio times the slew.
    """
    if not ratio > 0:
        raise MeasureError(f"tail ratio must be positive, not {ratio}")
    knee = TAIL_KNEE / _rate(slew, lower, upper)
    tau = ratio * slew
    times = np.linspace(0.0, RC_SPAN * tau, TAIL_SAMPLES + 1)[1:]
    share = TAIL_KNEE + (1.0 - TAIL_KNEE) * (1.0 - np.exp(-times / tau))
    share[-1] = 1.0
    v0, v1 = _swing(vdd, rising)
    t = np.concatenate([[0.0, start, start + knee], start + knee + times])
    v = np.concatenate([[0.0, 0.0, TAIL_KNEE], share])
    return Wave(t, v0 + (v1 - v0) * v)


def plateau(slew, level, hold, vdd, rising, lower=0.1, upper=0.9, start=START):
    """Straight edge to level (volts), held for hold, then the rest of the swing."""
    v0, v1 = _swing(vdd, rising)
    share = (level - v0) / (v1 - v0)
    if not 0.0 < share < 1.0:
        raise MeasureError(f"plateau level {level:.4g} V is not inside the swing")
    if not hold > 0:
        raise MeasureError(f"plateau hold must be positive, not {hold}")
    full = 1.0 / _rate(slew, lower, upper)
    t = [0.0, start, start + share * full, start + share * full + hold, start + full + hold]
    return Wave(t, [v0, v0, level, level, v1])


def pulse(slew, hold, vdd, rising, lower=0.1, upper=0.9, start=START):
    """Straight edge to the far rail, held for hold, and straight back."""
    if not hold >= 0:
        raise MeasureError(f"pulse hold must not be negative, not {hold}")
    full = 1.0 / _rate(slew, lower, upper)
    v0, v1 = _swing(vdd, rising)
    t = [0.0, start, start + full, start + full + hold, start + 2 * full + hold]
    if hold == 0:
        del t[3]
        return Wave(t, [v0, v0, v1, v0])
    return Wave(t, [v0, v0, v1, v1, v0])


# measurement
OUTPUT_LEVELS = ("output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")


def crossings(t, v, level):
    """Times where v crosses level, each with +1 rising or -1 falling."""
    t = np.asarray(t, dtype=float)
    s = np.asarray(v, dtype=float) - level
    if not np.all(np.isfinite(s)):
        raise MeasureError("waveform holds NaN")
    above = s >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = -s[index] / (s[index + 1] - s[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    signs = np.where(above[index + 1], 1, -1)
    return list(zip(times.tolist(), signs.tolist()))


def measure(t, vin, vout, vdd, thresholds, in_rising, out_rising):
    """Delay and slew of a wave with one edge, by the library's thresholds."""
    figures = edges(t, vin, vout, vdd, thresholds, in_rising, out_rising)
    if len(figures) != 1:
        raise MeasureError(f"input crosses its delay threshold {len(figures)} times, expected once")
    return figures[0]


def _levels_text(rise_level, fall_level):
    if rise_level == fall_level:
        return f"{rise_level:.4g} V"
    return f"{rise_level:.4g} V rising and {fall_level:.4g} V falling"


def _senses(found):
    return ", ".join("up" if sense > 0 else "down" for _, sense in found) or "none"


def _turns(t, v, rise_level, fall_level, first_rising, what):
    up = [c for c in crossings(t, v, rise_level) if c[1] > 0]
    down = [c for c in crossings(t, v, fall_level) if c[1] < 0]
    found = sorted(up + down)
    first = 1 if first_rising else -1
    if [sense for _, sense in found] != [first * (-1) ** k for k in range(len(found))]:
        raise MeasureError(f"{what} crosses {_levels_text(rise_level, fall_level)} out of turn, the crossings "
                           f"do not alternate from {'up' if first > 0 else 'down'}: "
                           + (", ".join(f"{time * 1e12:.2f} ps {'up' if sense > 0 else 'down'}"
                                        for time, sense in found) or "none"))
    return found


def turns(t, v, rise_level, fall_level, first_rising, what):
    """Times where v rises through rise_level and falls through fall_level, which must alternate."""
    return [time for time, _ in _turns(t, v, rise_level, fall_level, first_rising, what)]


class Edge(tuple):
    """Delay and slew of one output edge, unpacked as (delay, slew).

    start is the input's crossing of its delay threshold, and crossings holds,
    for each output level by its threshold name, every time at which the
    output crossed that level in this edge, in order.
    """

    def __new__(cls, delay, slew, start=0.0, crossings=None):
        edge = super().__new__(cls, (delay, slew))
        edge.start = start
        edge.crossings = crossings or {}
        return edge

    def __getnewargs__(self):
        return (self[0], self[1], self.start, self.crossings)

    @property
    def delay(self):
        return self[0]

    @property
    def slew(self):
        return self[1]

    def repeated(self):
        """Names of the levels that the output crosses more than once in this edge."""
        return [name for name, times in self.crossings.items() if len(times) > 1]


def _split(times, starts):
    """Crossings of one level split into one run an input edge, each of odd length.

    A run ends on a crossing in its own edge's sense, the latest one before the
    input's next crossing, or its first crossing where none comes before it.
    """
    runs, first = [], 0
    for k in range(1, len(starts)):
        latest = len(times) - 1 - (len(starts) - k)
        ends = [end for end in range(first, latest + 1, 2) if times[end] < starts[k]]
        end = ends[-1] if ends else first
        runs.append(times[first:end + 1])
        first = end + 1
    runs.append(times[first:])
    return runs


def edges(t, vin, vout, vdd, thresholds, in_rising, out_rising):
    """Delay and slew of every output edge in order, the input's first edge as given.

    Each output level is crossed once in each edge, or an odd number of times
    where the output turns back across it. Delay and slew are then taken at
    the last crossing of each level in the edge, after which the output stays
    past it, and every crossing is kept for pairing with another run.
    """
    def levels(name):
        return thresholds[f"{name}_rise"] * vdd, thresholds[f"{name}_fall"] * vdd

    input_levels = levels("input_threshold_pct")
    t_in = turns(t, vin, *input_levels, in_rising, "input")
    if not t_in:
        raise MeasureError("the input never crosses its delay threshold")
    runs = {}
    for name in OUTPUT_LEVELS:
        found = _turns(t, vout, *levels(name), out_rising, "output")
        if len(found) < len(t_in) or (len(found) - len(t_in)) % 2:
            raise MeasureError(f"output crosses {_levels_text(*levels(name))} {len(found)} times "
                               f"({_senses(found)}), the input crosses {_levels_text(*input_levels)} "
                               f"{len(t_in)} times")
        runs[name] = _split([time for time, _ in found], t_in)

    figures = []
    for k, start in enumerate(t_in):
        rising = out_rising == (k % 2 == 0)
        crossings = {name: tuple(runs[name][k]) for name in OUTPUT_LEVELS}
        low, high = crossings["slew_lower_threshold_pct"][-1], crossings["slew_upper_threshold_pct"][-1]
        delay = crossings["output_threshold_pct"][-1] - start
        figures.append(Edge(delay, (high - low) if rising else (low - high), start, crossings))
    return figures
