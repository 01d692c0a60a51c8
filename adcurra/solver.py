# -----------------------------------------------------------------------------
# solver.py    Batched implicit integration of arc models
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

STEPS        = 1500        # per case and window, at least one per output time constant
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

# Two-stage Rosenbrock step (ROS2), second order for any Jacobian estimate and
# L-stable with the true one. An inner node of a series stack settles in
# 0.16 ps where its devices conduct, so an explicit step would have to follow it.
GAMMA        = 1.0 + 1.0 / math.sqrt(2.0)
JACOBIAN_DV  = 1e-6        # V, difference step of the Jacobian estimate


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
    states:    np.ndarray = None    # every state [state, sample], the output first


def equilibrium(model, vin):
    """Output voltage of the DC solution at this input."""
    return float(model.equilibrium(vin)[0])


def _first_window(model, case):
    vin_end = float(case.wave.v[-1])
    return case.wave.end + WINDOW_SPAN * model.charge_time(vin_end, case.load)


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


# step
def _jacobian(model, vin, dvin, weight, x, loads, rates):
    """Forward-difference estimate of d(rates)/dx, [case, state, state]."""
    count, cases = x.shape
    jacobian = np.empty((cases, count, count))
    for s in range(count):
        moved = x.copy()
        moved[s] += JACOBIAN_DV
        jacobian[:, :, s] = ((model.rates(vin, dvin, weight, moved, loads) - rates) / JACOBIAN_DV).T
    return jacobian


def _rosenbrock(model, a, c, x, loads, dt):
    """One ROS2 step of every case from sample a to sample c; a and c are (vin, dvin, weight)."""
    if hasattr(model, "rates_jacobian"):
        rates, jacobian = model.rates_jacobian(*a, x, loads)
    else:
        rates = model.rates(*a, x, loads)
        jacobian = _jacobian(model, *a, x, loads, rates)
    count = x.shape[0]
    matrix = np.eye(count)[None, :, :] - (GAMMA * dt)[:, None, None] * jacobian
    k1 = _solve(matrix, rates)
    later = model.rates(*c, x + dt * k1, loads)
    k2 = _solve(matrix, later - 2.0 * k1)
    return x + dt * (1.5 * k1 + 0.5 * k2)


def _solve(matrix, rhs):
    """matrix [case, n, n] solved against rhs [n, case], in closed form for one and two states."""
    if matrix.shape[1] == 1:
        return rhs / matrix[:, 0, 0][None, :]
    if matrix.shape[1] == 2:
        a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
        determinant = a * d - b * c
        return np.array([d * rhs[0] - b * rhs[1], a * rhs[1] - c * rhs[0]]) / determinant
    return np.linalg.solve(matrix, rhs.T[:, :, None])[:, :, 0].T


def _integrate(model, cases, windows, steps):
    """Per case (t, vin, states, charge, left step, left state), or the step count it would need."""
    count = len(cases)
    loads = np.array([c.load for c in cases])
    tau = np.array([model.time_constant(c.load) for c in cases])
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

    times = np.linspace(0.0, 1.0, n + 1)[None, :] * windows[:, None]
    vin = np.array([np.interp(times[c], case.wave.t, case.wave.v) for c, case in enumerate(cases)])
    weight = directions(vin)

    spans = np.asarray(model.spans(), dtype=float)
    dt = windows / n
    x = np.array([model.equilibrium(case.wave.v[0]) for case in cases]).T
    states = np.empty((x.shape[0], count, n + 1))
    states[:, :, 0] = x
    left = np.full(count, -1)
    which = np.full(count, -1)
    for k in range(n):
        # the input's mean slope over the step, so that a corner inside it moves no charge
        slope = (vin[:, k + 1] - vin[:, k]) / dt
        a = (vin[:, k], slope, weight[:, k])
        c = (vin[:, k + 1], slope, weight[:, k + 1])
        x = _rosenbrock(model, a, c, x, loads, dt)
        outside = (x < spans[:, :1]) | (x > spans[:, 1:]) | ~np.isfinite(x)
        fresh = outside.any(axis=0) & (left < 0)
        left[fresh] = k + 1
        which[fresh] = np.argmax(outside[:, fresh], axis=0)
        held = left >= 0
        x = np.where(held[None, :], np.clip(np.nan_to_num(x), spans[:, :1], spans[:, 1:]), x)
        states[:, :, k + 1] = x

    charges = model.input_charge(vin, states, weight)
    return [(times[c], vin[c], states[:, c], float(charges[c]), int(left[c]), int(which[c]))
            for c in range(count)]


def _unfit(model, case):
    """Why a case cannot be integrated at all, or an empty string."""
    low, high = model.input_span()
    if case.wave.v.min() < low or case.wave.v.max() > high:
        return "input waveform leaves the table span"
    try:
        model.equilibrium(case.wave.v[0])
        model.equilibrium(case.wave.v[-1])
    except SolverError as error:
        return str(error)
    return ""


def _left(model, which, time):
    if which == 0:
        return f"output leaves the table at {time * 1e12:.1f} ps"
    return f"state {model.state_names[which]} leaves its measured span at {time * 1e12:.1f} ps"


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
            t, vin, states, charge, left, which = record
            outcome = Outcome(t, vin, states[0], charge, windows[i], attempt, states=states)
            if left >= 0:
                outcome.miss = _left(model, which, t[left])
            elif abs(states[0, -1] - targets[i]) > SETTLE_SHARE * model.vdd:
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
