# -----------------------------------------------------------------------------
# solver.py    Batched integration of the current-source model
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

STEPS        = 1500        # per case and window, at least one per time constant
MAX_STEPS    = 100_000
MAX_SAMPLES  = 4_000_000   # steps times cases held at once; a larger batch is split
DOUBLINGS    = 12
SETTLE_SHARE = 0.01        # of VDD, from the final DC level
WINDOW_SPAN  = 3.0         # charge times after the input ends, first window

# Direction state: it moves toward 1 while the input rises and toward 0 while
# it falls, by a factor e for every DIRECTION_VOLTS of input travel, and holds
# while the input is flat. The charge tables are its blend of rise and fall.
# Counting in volts, not seconds, keeps the playback's state as smooth as its
# input, so that ngspice takes no extra steps at a turn.
DIRECTION_VOLTS = 0.05
DIRECTION_START = 0.5      # no edge seen yet, as at the operating point


class SolverError(Exception):
    pass


@dataclass
class Case:
    wave: object           # waveforms.Wave
    load: float


@dataclass
class Outcome:
    t:         np.ndarray
    vin:       np.ndarray
    vout:      np.ndarray
    charge:    float       # input charge over the window
    window:    float
    doublings: int
    miss:      str = ""


def _current(model):
    # one DC table serves both edges
    return model.terms("rise")["I"]


def _charge(model, edge, name):
    return model.terms(edge)[name]


# DC level
def equilibrium(model, vin):
    """Output voltage where the DC current is zero at this input."""
    table = _current(model)
    axis = table.y
    current = table.lookup(np.full_like(axis, vin), axis)
    sign = np.sign(current)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(index) == 0:
        raise SolverError(f"{model.arc.label}: no DC level at input {vin:.3f} V")
    roots = []
    for i in index:
        if current[i] == current[i + 1]:
            roots.append(axis[i])
        else:
            roots.append(axis[i] + (axis[i + 1] - axis[i]) * current[i] / (current[i] - current[i + 1]))
    # the cell settles where its current falls through zero
    stable = [r for r, i in zip(roots, index) if current[i] >= current[i + 1]]
    if len(stable) != 1:
        raise SolverError(f"{model.arc.label}: {len(stable)} stable DC levels at input {vin:.3f} V")
    return float(stable[0])


def _time_constant(model, load):
    """Shortest output time constant, to bound the step."""
    table = _current(model)
    conductance = np.abs(np.diff(table.values, axis=1) / np.diff(table.y)[None, :]).max()
    smallest = min(_charge(model, e, "Cout").values.min() for e in model.charges)
    capacitance = smallest + load
    if capacitance <= 0:
        raise SolverError(f"{model.arc.label}: output capacitance {capacitance:.3g} F is not positive")
    return capacitance / max(conductance, 1e-15)


def _first_window(model, case):
    vin_end = float(case.wave.v[-1])
    drive = abs(float(_current(model).lookup(vin_end, 0.5 * model.vdd)))
    largest = max(_charge(model, e, "Cout").values.max() for e in model.charges)
    charge_time = (largest + case.load) * model.vdd / max(drive, 1e-12)
    return case.wave.end + WINDOW_SPAN * charge_time


def _input_samples(wave, times):
    vin = np.interp(times, wave.t, wave.v)
    slopes = np.diff(wave.v) / np.diff(wave.t)
    segment = np.searchsorted(wave.t, times, side="right") - 1
    inside = (segment >= 0) & (segment < len(slopes))
    dvin = np.where(inside, slopes[np.clip(segment, 0, len(slopes) - 1)], 0.0)
    return vin, dvin


def directions(vin, start=DIRECTION_START):
    """Direction state at every sample of vin [case, sample], exact along straight pieces."""
    vin = np.atleast_2d(np.asarray(vin, dtype=float))
    weight = np.empty(vin.shape)
    state = np.full(vin.shape[0], float(start))
    weight[:, 0] = state
    for k in range(1, vin.shape[1]):
        step = (vin[:, k] - vin[:, k - 1]) / DIRECTION_VOLTS
        state = np.where(step > 0, 1.0 - (1.0 - state) * np.exp(-np.maximum(step, 0.0)),
                         state * np.exp(np.minimum(step, 0.0)))
        weight[:, k] = state
    return weight


def _slope(model, vin, vout, dvin, weight, load):
    current, cm_rise, cout_rise, cm_fall, cout_fall = model.drive().lookup(vin, vout)
    cm = cm_fall + weight * (cm_rise - cm_fall)
    cout = cout_fall + weight * (cout_rise - cout_fall)
    return (current + cm * dvin) / (cout + load)


def _integrate(model, cases, windows, steps):
    """Per case (t, vin, vout, charge, left step), or the step count it would need."""
    count = len(cases)
    loads = np.array([c.load for c in cases])
    tau = np.array([_time_constant(model, c.load) for c in cases])
    needed = np.maximum(steps, np.ceil(windows / tau)).astype(int)
    if count == 1 and needed[0] > MAX_STEPS:
        return [int(needed[0])]
    n = int(needed.max())
    if n > MAX_STEPS or n * count > MAX_SAMPLES:
        # split by step count, so that a long case does not drag the short ones
        order = np.argsort(needed, kind="stable")
        records = [None] * count
        for part in (order[: count // 2], order[count // 2:]):
            for index, record in zip(part, _integrate(model, [cases[i] for i in part], windows[part], steps)):
                records[index] = record
        return records

    half = np.linspace(0.0, 1.0, 2 * n + 1)[None, :] * windows[:, None]
    vin = np.empty((count, 2 * n + 1))
    dvin = np.empty((count, 2 * n + 1))
    for c, case in enumerate(cases):
        vin[c], dvin[c] = _input_samples(case.wave, half[c])
    weight = directions(vin)

    y = _current(model).y
    dt = windows / n
    vout = np.empty((count, n + 1))
    v = np.array([equilibrium(model, case.wave.v[0]) for case in cases])
    vout[:, 0] = v
    left = np.full(count, -1)
    for k in range(n):
        a, b, c = 2 * k, 2 * k + 1, 2 * k + 2
        k1 = _slope(model, vin[:, a], v, dvin[:, a], weight[:, a], loads)
        k2 = _slope(model, vin[:, b], v + 0.5 * dt * k1, dvin[:, b], weight[:, b], loads)
        k3 = _slope(model, vin[:, b], v + 0.5 * dt * k2, dvin[:, b], weight[:, b], loads)
        k4 = _slope(model, vin[:, c], v + dt * k3, dvin[:, c], weight[:, c], loads)
        v = v + dt / 6.0 * (k1 + 2 * k2 + 2 * k3 + k4)
        outside = ((v < y[0]) | (v > y[-1]) | ~np.isfinite(v)) & (left < 0)
        left[outside] = k + 1
        v = np.where(left >= 0, np.clip(np.nan_to_num(v), y[0], y[-1]), v)
        vout[:, k + 1] = v

    times = half[:, ::2]
    vin_full = vin[:, ::2]
    charges = _input_charge(model, vin_full, vout, weight[:, ::2])
    return [(times[c], vin_full[c], vout[c], float(charges[c]), int(left[c])) for c in range(count)]


def _input_charge(model, vin, vout, weight):
    mid_in = 0.5 * (vin[:, 1:] + vin[:, :-1])
    mid_out = 0.5 * (vout[:, 1:] + vout[:, :-1])
    mid_weight = 0.5 * (weight[:, 1:] + weight[:, :-1])
    step_in = np.diff(vin, axis=1)
    step_out = np.diff(vout, axis=1)
    total = np.zeros(vin.shape[0])
    for edge, share in (("rise", mid_weight), ("fall", 1.0 - mid_weight)):
        cin = _charge(model, edge, "Cin").lookup(mid_in, mid_out)
        cmi = _charge(model, edge, "Cmi").lookup(mid_in, mid_out)
        total += (share * (cin * step_in - cmi * step_out)).sum(axis=1)
    return total


def _unfit(model, case):
    """Why a case cannot be integrated at all, or an empty string."""
    x = _current(model).x
    if case.wave.v.min() < x[0] or case.wave.v.max() > x[-1]:
        return "input waveform leaves the table span"
    try:
        equilibrium(model, case.wave.v[0])
        equilibrium(model, case.wave.v[-1])
    except SolverError as error:
        return str(error)
    return ""


def solve(model, cases, steps=STEPS, doublings=DOUBLINGS):
    """Output waveforms for many cases at once, each window grown until settled."""
    outcomes = [None] * len(cases)
    todo = []
    for i, case in enumerate(cases):
        reason = _unfit(model, case)
        if reason:
            outcomes[i] = Outcome(np.array([]), np.array([]), np.array([]), math.nan, math.nan, 0, miss=reason)
        else:
            todo.append(i)
    windows = np.full(len(cases), math.nan)
    targets = np.full(len(cases), math.nan)
    for i in todo:
        windows[i] = _first_window(model, cases[i])
        targets[i] = equilibrium(model, cases[i].wave.v[-1])

    for attempt in range(doublings + 1):
        if not todo:
            break
        batch = [cases[i] for i in todo]
        records = _integrate(model, batch, windows[todo], steps)
        again = []
        for record, i in zip(records, todo):
            if not isinstance(record, tuple):
                outcomes[i] = Outcome(np.array([]), np.array([]), np.array([]), math.nan, windows[i],
                                      attempt, miss=f"needs {record} steps, over {MAX_STEPS}")
                continue
            t, vin, vout, charge, left = record
            outcome = Outcome(t, vin, vout, charge, windows[i], attempt)
            if left >= 0:
                outcome.miss = f"output leaves the table at {t[left] * 1e12:.1f} ps"
            elif abs(vout[-1] - targets[i]) > SETTLE_SHARE * model.vdd:
                outcome.miss = f"not settled within 1 % after {attempt} doublings"
                again.append(i)
            outcomes[i] = outcome
        if attempt < doublings:
            for i in again:
                windows[i] *= 2.0
            todo = again
        else:
            todo = []
    return outcomes
