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
def ramp(slew, vdd, rising, lower=0.1, upper=0.9, start=2e-12):
    """Straight edge whose lower-to-upper threshold time is the slew."""
    if slew <= 0:
        raise MeasureError(f"slew must be positive, not {slew}")
    full = slew / (upper - lower)
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    return Wave([0.0, start, start + full], [v0, v0, v1])


# measurement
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


def single_crossing(t, v, level, sign, what):
    """The one crossing of a level; a second one either way fails."""
    found = crossings(t, v, level)
    if len(found) != 1 or found[0][1] != sign:
        senses = ", ".join("up" if s > 0 else "down" for _, s in found) or "none"
        raise MeasureError(f"{what} crosses {level:.4g} V {len(found)} times ({senses}), "
                           f"expected once {'up' if sign > 0 else 'down'}")
    return found[0][0]


def measure(t, vin, vout, vdd, thresholds, in_rising, out_rising):
    """Delay and slew of one edge, by the library's thresholds."""
    edge_in = "rise" if in_rising else "fall"
    edge_out = "rise" if out_rising else "fall"
    sign_in = 1 if in_rising else -1
    sign_out = 1 if out_rising else -1

    t_in = single_crossing(t, vin, thresholds[f"input_threshold_pct_{edge_in}"] * vdd, sign_in, "input")
    t_out = single_crossing(t, vout, thresholds[f"output_threshold_pct_{edge_out}"] * vdd, sign_out, "output")
    t_low = single_crossing(t, vout, thresholds[f"slew_lower_threshold_pct_{edge_out}"] * vdd, sign_out, "output")
    t_high = single_crossing(t, vout, thresholds[f"slew_upper_threshold_pct_{edge_out}"] * vdd, sign_out, "output")
    slew = (t_high - t_low) if out_rising else (t_low - t_high)
    return t_out - t_in, slew


def pair_crossings(model, direct):
    """Crossings of two runs paired in order; their counts must be equal."""
    if len(model) != len(direct):
        raise MeasureError(f"model crosses {len(model)} times, direct run {len(direct)} times")
    for (tm, sm), (td, sd) in zip(model, direct):
        if sm != sd:
            raise MeasureError("model and direct run cross in opposite senses")
    return [(tm, td) for (tm, _), (td, _) in zip(model, direct)]


def within(value, reference, pct, floor):
    """Error against a reference, allowed the larger of pct and floor."""
    error = abs(value - reference)
    return error <= max(abs(reference) * pct / 100.0, floor)
