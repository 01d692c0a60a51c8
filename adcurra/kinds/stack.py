# -----------------------------------------------------------------------------
# kinds/stack.py    Two-state arc model, output and stack inner node
# -----------------------------------------------------------------------------

import os
from dataclasses import dataclass, field

import numpy as np

from .. import csm
from ..csm import ModelError, TableCheck, _common, _volts, node, ports, ramp_sample_times
from ..ngspice import Run, render
from ..solver import SolverError
from ..table3d import framed3d, model_line3d, table3d_text
from ..tables import Table3D, TableSet3D, lookup_slopes
from . import onestate

NAME = "stack"

# =============================================================================
# Grids
# =============================================================================

# Segments of the DC axes, each (from, to, intervals) in shares of VDD. Vin is
# 5 mV apart (at 0.7 V) from 0.25 to 0.75 VDD, over which the DC output of
# every built arc passes both slew thresholds, and Vout within 0.05 VDD of
# each slew threshold; elsewhere both are about 20 mV apart. An output parked
# near a slew threshold crosses it at a time set by the tables' DC level
# there, which 20 mV points put 1.25 mV high.
SPAN         = csm.SPAN
INNER_SPAN   = (-0.3, 1.3)
INPUT_AXIS   = ((-0.2, 0.0, 7), (0.0, 0.25, 9), (0.25, 0.75, 70), (0.75, 1.0, 9), (1.0, 1.2, 7))
OUTPUT_AXIS  = ((-0.2, 0.0, 7), (0.0, 0.05, 2), (0.05, 0.15, 14), (0.15, 0.85, 25), (0.85, 0.95, 14),
                (0.95, 1.0, 2), (1.0, 1.2, 7))
INNER_AXIS   = ((-0.3, 1.3, 56),)
K_POINTS     = 21           # Vin and Vout of the charge tables, 49 mV at 0.7 V
K_INNER      = 23           # Vn, 51 mV at 0.7 V
AC_POINTS    = 8            # a lattice of AC points a side, in the middle of charge-table cells

# sessions
DC_LEVELS    = 6            # Vn levels a DC session
AC_SESSION   = 64           # AC points a session

# Rise and fall charge tables are one table when they differ by at most this
# share of the table's largest value, the AC bound.
UPDOWN_PCT   = csm.AC_BOUND_PCT

TERMINALS    = ("A", "Y", "N")
K_NAMES      = tuple(i + j for i in TERMINALS for j in TERMINALS)
INNER        = "n_inner"

# Restoring conductance of the current tables beyond their span, at least. At
# Vn = -0.2 VDD the inner node can be held by 0.01 nA, so the frame does not
# lean on the measured slope alone.
FRAME_SLOPE  = 1e-9         # S


def claims(structure):
    return len(structure.inner) == 1 and not structure.others


def segments(layout, vdd):
    """Evenly spaced pieces of an axis in volts, each starting one step after the last ended."""
    pieces = []
    for k, (low, high, intervals) in enumerate(layout):
        if not (isinstance(intervals, int) and intervals > 0 and high > low):
            raise ModelError(f"axis segment {low:g} to {high:g} VDD in {intervals} intervals is not a segment")
        if k and low != layout[k - 1][1]:
            raise ModelError(f"axis segments meet at {layout[k - 1][1]:g} and {low:g} VDD")
        values = np.linspace(low * vdd, high * vdd, intervals + 1)
        pieces.append(values if k == 0 else values[1:])
    return pieces


def axes(vdd):
    """DC axes (Vin, Vout, Vn) in volts."""
    return tuple(np.concatenate(segments(layout, vdd)) for layout in (INPUT_AXIS, OUTPUT_AXIS, INNER_AXIS))


def charge_axes(vdd):
    """Charge-table axes (Vin, Vout, Vn) in volts."""
    return (np.linspace(SPAN[0] * vdd, SPAN[1] * vdd, K_POINTS),
            np.linspace(SPAN[0] * vdd, SPAN[1] * vdd, K_POINTS),
            np.linspace(INNER_SPAN[0] * vdd, INNER_SPAN[1] * vdd, K_INNER))


def stack_ports(setup, arc, nodes, inner):
    """Instance ports of the netlist with the inner node brought out."""
    return ports(setup, arc, nodes) + " " + inner


def _common3(setup):
    values = _common(setup)
    values["netlist"] = setup.inner_netlist
    return values


# =============================================================================
# DC currents
# =============================================================================

def _sweep(source, values):
    step = values[1] - values[0] if len(values) > 1 else 1.0
    return f"{source} {_volts(values[0])} {_volts(values[-1] + step / 2)} {_volts(step)}"


def dc_runs(setup, arc):
    """I_Y and I_N over the DC grid in both sweep orders, a session for each block of Vn levels.

    Each pair of an input and an output segment is one nested sweep, because
    ngspice steps a source evenly.
    """
    vdd = setup.vdd
    vin, vout, vn = axes(vdd)
    pieces = {"in": segments(INPUT_AXIS, vdd), "out": segments(OUTPUT_AXIS, vdd)}
    pin, out = node(arc.pin), node(arc.out)
    instance = stack_ports(setup, arc, {arc.pin: pin, arc.out: out}, INNER)
    sweeps = {}
    for order, other, slow in (("in", "out", out), ("out", "in", pin)):
        source, second = f"V{order}", f"V{other}"
        sweeps[order] = ([f"dc {_sweep(source, fast)} {_sweep(second, rest)}"
                          for fast in pieces[order] for rest in pieces[other]], slow)
    points = len(vin) * len(vout)
    runs = {}
    for order, (commands, slow) in sweeps.items():
        names = ["v-sweep", f"v({slow})", f"v({INNER})", "i(vout)", "i(vinner)"]
        for block in range(0, len(vn), DC_LEVELS):
            levels = vn[block:block + DC_LEVELS]
            body = []
            for level in levels:
                body.append(f"alter Vinner dc={_volts(level)}")
                for command in commands:
                    body += [command, f"wrdata dc.txt v({slow}) v({INNER}) i(vout) i(vinner)", "destroy all"]
            deck = render("dc3.sp", **_common3(setup), pin=arc.pin, out=arc.out, ports=instance,
                          body="\n".join(body))
            runs[f"dc-{order}-{block // DC_LEVELS}"] = Run("dc3", deck, {"dc.txt": (names, len(levels) * points)})
    return runs


def _grid_index(values, axis, what):
    """Index of each value on the axis; a value off every grid point fails."""
    index = np.clip(np.searchsorted(axis, values), 1, len(axis) - 1)
    index = np.where(np.abs(values - axis[index - 1]) < np.abs(values - axis[index]), index - 1, index)
    off = np.abs(values - axis[index])
    tolerance = 1e-6 * (axis[-1] - axis[0])
    if off.size and off.max() > tolerance:
        raise ModelError(f"DC sweep points of {what} are off the table grid, by {off.max() * 1e3:.3g} mV")
    return index


def _dc_order(results, order, vdd):
    """I_Y and I_N [Vin, Vout, Vn] of one sweep order; every grid point must come exactly once."""
    vin, vout, vn = axes(vdd)
    shape = (len(vin), len(vout), len(vn))
    blocks = [k for k in results if k.startswith(f"dc-{order}-")]
    if not blocks:
        raise ModelError(f"DC results hold no sweep with V{order} fastest")
    current_y, current_n = np.zeros(shape), np.zeros(shape)
    count = np.zeros(shape, dtype=int)
    for key in blocks:
        data = results[key]["dc.txt"]
        slow = data[[name for name in data if name.startswith("v(") and name != f"v({INNER})"][0]]
        fast = data["v-sweep"]
        first, second = (fast, slow) if order == "in" else (slow, fast)
        index = (_grid_index(first, vin, "Vin"), _grid_index(second, vout, "Vout"),
                 _grid_index(data[f"v({INNER})"], vn, "Vn"))
        np.add.at(count, index, 1)
        current_y[index] = data["i(vout)"]
        current_n[index] = data["i(vinner)"]
    if not np.all(count == 1):
        raise ModelError(f"DC sweeps with V{order} fastest miss {int((count == 0).sum())} grid points and "
                         f"repeat {int((count > 1).sum())}")
    return current_y, current_n


def current_tables(setup, results):
    """I_Y and I_N from the sweep with Vin fastest, each checked against the sweep with Vout fastest."""
    grid = axes(setup.vdd)
    first = _dc_order(results, "in", setup.vdd)
    second = _dc_order(results, "out", setup.vdd)
    tables = []
    for name, one, other in zip(("I_Y", "I_N"), first, second):
        apart = np.abs(one - other)
        allowed = csm.DC_ORDER_ABS + csm.DC_ORDER_REL * np.maximum(np.abs(one), np.abs(other))
        if not np.all(apart <= allowed):
            i, j, k = np.unravel_index(np.argmax(apart - allowed), apart.shape)
            raise ModelError(f"{name} of the two sweep orders differs by {apart[i, j, k] * 1e9:.3g} nA at Vin "
                             f"{grid[0][i]:.3f} V, Vout {grid[1][j]:.3f} V, Vn {grid[2][k]:.3f} V")
        tables.append(Table3D(*grid, one, name=name))
    return tables


# =============================================================================
# Charges
# =============================================================================

def _ramp_shape(axis):
    step = axis[1] - axis[0]
    low, high = axis[0] - csm.MARGIN_STEPS * step, axis[-1] + csm.MARGIN_STEPS * step
    tstep = csm.FAST_RAMP / (len(axis) - 1 + 2 * csm.MARGIN_STEPS)
    return low, high, tstep, csm.TOP_HOLD_STEPS * tstep


def dense_ramps(low, high, hold, tstep):
    """Two-rate ramps as two_rate_ramps gives them, with a corner at every sample time.

    Each corner is a breakpoint, so that ngspice solves at every sample time.
    Read between its own time points instead, the DC current of a held
    terminal, which bends within one step of the fast ramp, swamps its charge
    current. The slow ramp passes the same values at ratio times the steps.
    """
    intervals = int(round(csm.FAST_RAMP / tstep))
    ratio = int(round(csm.SLOW_RAMP / csm.FAST_RAMP))
    held = int(round(hold / tstep))
    span = high - low

    def points(scale, end):
        times = [k * scale * tstep for k in range(intervals + 1)]
        values = [low + span * k / intervals for k in range(intervals + 1)]
        times += [(intervals + held + k) * scale * tstep for k in range(intervals + 1)]
        values += [high - span * k / intervals for k in range(intervals + 1)]
        if end > times[-1] + 0.5 * tstep:
            times.append(end)
            values.append(low)
        return " ".join(f"{t:.9e} {_volts(v)}" for t, v in zip(times, values))

    tstop = (2 * intervals + held) * ratio * tstep
    return points(ratio, tstop), points(1, tstop), tstop


def _held(ramped):
    return [t for t in TERMINALS if t != ramped]


def charge_runs(setup, arc):
    """A session for each ramped terminal and level of the first held one, the second held one stepped."""
    grid = dict(zip(TERMINALS, charge_axes(setup.vdd)))
    pins = {"A": arc.pin, "Y": arc.out}
    runs = {}
    for ramped in TERMINALS:
        low, high, tstep, hold = _ramp_shape(grid[ramped])
        slow, fast, tstop = dense_ramps(low, high, hold, tstep)
        outer, inner = _held(ramped)
        rows = int(round(tstop / tstep)) + 1
        names = ["time", "i(vr1)", "i(vr2)", "i(vp1)", "i(vp2)", "i(vq1)", "i(vq2)"]
        instances = []
        for copy in ("1", "2"):
            nodes = {ramped: f"r{copy}", outer: f"p{copy}", inner: f"q{copy}"}
            instances.append(stack_ports(setup, arc, {pins[t]: nodes[t] for t in ("A", "Y")}, nodes["N"]))
        for level_index, level in enumerate(grid[outer]):
            body = [f"alter Vp1 dc={_volts(level)}", f"alter Vp2 dc={_volts(level)}"]
            outputs = {}
            for k, value in enumerate(grid[inner]):
                body += [f"alter Vq1 dc={_volts(value)}", f"alter Vq2 dc={_volts(value)}",
                         f"tran {tstep:.6e} {tstop:.6e} 0 {tstep:.6e}", "linearize",
                         f"wrdata q{k}.txt " + " ".join(names[1:]), "destroy all"]
                outputs[f"q{k}.txt"] = (names, rows)
            deck = render("charge3.sp", **_common3(setup), ramped=ramped, outer=outer, inner=inner,
                          slow=slow, fast=fast, ports1=instances[0], ports2=instances[1], body="\n".join(body))
            runs[f"charge-{ramped}-{level_index}"] = Run("charge3", deck, outputs)
    return runs


def charge_tables(setup, results):
    """Every K [Vin, Vout, Vn] of a rising and a falling ramp, and the rate-difference signal."""
    grid = dict(zip(TERMINALS, charge_axes(setup.vdd)))
    shape = tuple(len(grid[t]) for t in TERMINALS)
    tables = {edge: {name: np.zeros(shape) for name in K_NAMES} for edge in ("up", "down")}
    ratios = []
    for ramped in TERMINALS:
        low, high, _, hold = _ramp_shape(grid[ramped])
        outer, inner = _held(ramped)
        currents = {ramped: "i(vr{})", outer: "i(vp{})", inner: "i(vq{})"}
        for edge in ("up", "down"):
            t_slow, t_fast, delta = ramp_sample_times(grid[ramped], low, high, hold, edge)
            peak = 0.0
            for p in range(len(grid[outer])):
                data_run = results[f"charge-{ramped}-{p}"]
                for q in range(len(grid[inner])):
                    data = data_run[f"q{q}.txt"]
                    t = data["time"]
                    for terminal, name in currents.items():
                        slow = np.interp(t_slow, t, data[name.format(1)])
                        fast = np.interp(t_fast, t, data[name.format(2)])
                        # charge current into the cell at the terminal, per volt a second of the ramped one
                        values = -(fast - slow) / delta
                        index = {ramped: slice(None), outer: p, inner: q}
                        tables[edge][terminal + ramped][tuple(index[t] for t in TERMINALS)] = values
                    peak = max(peak, *(np.abs(data[n.format(c)]).max() for n in currents.values() for c in (1, 2)))
            signal = abs(delta) * np.abs(tables[edge][ramped + ramped]).max()
            ratios.append(signal / (csm.RELTOL * peak + csm.ABSTOL))
    return tables, min(ratios)


def up_down(tables):
    """Largest difference of the rising and falling tables, as a share of each table's largest value."""
    shares = {}
    for name in K_NAMES:
        up, down = tables["up"][name], tables["down"][name]
        largest = np.abs(0.5 * (up + down)).max()
        shares[name] = 100.0 * np.abs(up - down).max() / largest if largest > 0 else 0.0
    return shares


# =============================================================================
# AC check
# =============================================================================

def ac_points(vdd):
    """Lattice of points in the middle of charge-table cells, the last interval of every axis among them."""
    lattice = []
    for axis in charge_axes(vdd):
        cells = np.unique(np.round(np.linspace(0, len(axis) - 2, AC_POINTS)).astype(int))
        lattice.append(0.5 * (axis[cells] + axis[cells + 1]))
    vin, vout, vn = np.meshgrid(*lattice, indexing="ij")
    return np.stack([vin.ravel(), vout.ravel(), vn.ravel()], axis=1)


def ac_runs(setup, arc):
    """Small-signal K at the lattice points; instance j carries the AC source on terminal j."""
    points = ac_points(setup.vdd)
    omega = f"(2*pi*{csm.AC_FREQUENCY:.6e})"
    pins = {"A": arc.pin, "Y": arc.out}
    instances = {}
    for driven in TERMINALS:
        nodes = {t: f"{t.lower()}_{driven.lower()}" for t in TERMINALS}
        instances[driven] = stack_ports(setup, arc, {pins[t]: nodes[t] for t in ("A", "Y")}, nodes["N"])
    names = ["frequency"] + [f"k{name.lower()}" for name in K_NAMES]
    runs = {}
    for start in range(0, len(points), AC_SESSION):
        body = []
        for point in points[start:start + AC_SESSION]:
            for driven in TERMINALS:
                for terminal, value in zip(TERMINALS, point):
                    body.append(f"alter V{terminal.lower()}_{driven.lower()} dc={_volts(value)}")
            body.append(f"ac lin 1 {csm.AC_FREQUENCY:.6e} {csm.AC_FREQUENCY:.6e}")
            for i in TERMINALS:
                for j in TERMINALS:
                    body.append(f"let k{(i + j).lower()} = -imag(i(v{i.lower()}_{j.lower()}))/{omega}")
            body += ["wrdata ac.txt " + " ".join(names[1:]), "destroy all"]
        deck = render("ac3.sp", **_common3(setup), pin=arc.pin, out=arc.out, ports_a=instances["A"],
                      ports_y=instances["Y"], ports_n=instances["N"], body="\n".join(body))
        runs[f"ac-{start // AC_SESSION}"] = Run("ac3", deck, {"ac.txt": (names, len(points[start:start + AC_SESSION]))})
    return runs


def ac_values(setup, results):
    """AC K at the lattice points, by name."""
    keys = sorted((k for k in results if k.startswith("ac-")), key=lambda k: int(k.split("-")[1]))
    if not keys:
        raise ModelError("no AC results")
    values = {name: np.concatenate([results[k]["ac.txt"][f"k{name.lower()}"] for k in keys]) for name in K_NAMES}
    count = len(ac_points(setup.vdd))
    if any(len(v) != count for v in values.values()):
        raise ModelError(f"AC results hold {len(values['AA'])} points, the lattice {count}")
    return values


def ac_check(model, ac):
    """Every K against AC at the lattice points, as a share of the table's largest value."""
    points = ac_points(model.vdd)
    checks = []
    for name in K_NAMES:
        table = model.charges[name]
        worst, at = csm.worst_difference(table.lookup(*points.T), ac[name], [tuple(p) for p in points])
        checks.append(TableCheck(f"K_{name}", worst, float(np.abs(table.values).max()), at))
    return checks


# =============================================================================
# Model
# =============================================================================

@dataclass
class StackModel:
    arc:       object            # logic.Arc
    vdd:       float
    current_y: Table3D
    current_n: Table3D
    charges:   dict              # name -> Table3D on the charge grid, rise and fall as one
    signal:    float
    up_down:   dict = field(default_factory=dict)    # name -> share of the largest value, percent
    one_state: object = None     # csm.ArcModel of the same arc, reported beside this one

    kind = NAME
    state_names = ("output", "inner node")

    def __post_init__(self):
        self._sets()

    def terms(self):
        """Current and charge tables of the model equations, read by the solver and the writer."""
        return {"I_Y": self.current_y, "I_N": self.current_n, **self.charges}

    def _sets(self):
        self._levels = {}
        self._terms = self.terms()
        self._currents = TableSet3D([self._terms["I_Y"], self._terms["I_N"]])
        self._charges = TableSet3D([self._terms[name] for name in K_NAMES])

    def __getstate__(self):
        state = dict(self.__dict__)
        for name in ("_currents", "_charges", "_levels", "_terms"):
            state.pop(name, None)
        return state

    def __setstate__(self, state):
        self.__dict__.update(state)
        self._sets()

    # solver interface
    def spans(self):
        y, z = self._terms["I_Y"].y, self._terms["I_Y"].z
        return [(y[0], y[-1]), (z[0], z[-1])]

    def input_span(self):
        return self._terms["I_Y"].x[0], self._terms["I_Y"].x[-1]

    def inner_level(self, vin, vout):
        """Inner node voltage where I_N is zero at each (vin, vout), NaN where there is none or more."""
        vin, vout = np.broadcast_arrays(np.atleast_1d(vin), np.atleast_1d(vout))
        axis = self._terms["I_N"].z
        count = len(vin)
        current = self._terms["I_N"].lookup(np.repeat(vin, len(axis)), np.repeat(vout, len(axis)),
                                        np.tile(axis, count)).reshape(count, len(axis))
        falling = (current[:, :-1] > 0) & (current[:, 1:] <= 0)
        rising = (current[:, :-1] < 0) & (current[:, 1:] >= 0)
        level = np.full(count, np.nan)
        single = (falling.sum(axis=1) == 1) & ~rising.any(axis=1)
        for c in np.nonzero(single)[0]:
            i = int(np.argmax(falling[c]))
            low, high = current[c, i], current[c, i + 1]
            level[c] = axis[i] + (axis[i + 1] - axis[i]) * low / (low - high)
        return level

    def _output_current(self, vin, vout):
        """I_Y with the inner node at its DC level, NaN where that level is not single."""
        level = self.inner_level(vin, vout)
        current = self._terms["I_Y"].lookup(np.broadcast_to(vin, level.shape), vout, np.nan_to_num(level))
        return np.where(np.isnan(level), np.nan, current), level

    def equilibrium(self, vin):
        """(Vout, Vn) where I_Y and I_N are both zero at this input."""
        vin = float(vin)
        if vin not in self._levels:
            self._levels[vin] = self._equilibrium(vin)
        return self._levels[vin].copy()

    def _equilibrium(self, vin):
        axis = self._terms["I_Y"].y
        current, level = self._output_current(np.full_like(axis, vin), axis)
        if np.isnan(level).any():
            k = int(np.argmax(np.isnan(level)))
            raise SolverError(f"{self.arc.label}: the inner node has no single DC level at input {vin:.3f} V, "
                              f"output {axis[k]:.3f} V")
        # a zero on a grid node counts once, in the interval that ends there
        falling = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
        rising = np.nonzero((current[:-1] < 0) & (current[1:] >= 0))[0]
        if len(falling) != 1 or len(rising):
            # a rising crossing leaves a second stable level beyond an end of the span
            raise SolverError(f"{self.arc.label}: {len(falling)} stable DC levels at input {vin:.3f} V, and "
                              f"{len(rising)} unstable")
        low, high = axis[falling[0]], axis[falling[0] + 1]
        # three rounds of sixteen points narrow a bracket of 20 mV at most to 5 uV, read linearly at the end
        for _ in range(3):
            points = np.linspace(low, high, 17)
            values = self._output_current(np.full_like(points, vin), points)[0]
            below = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
            if len(below) == 0:
                break
            low, high = points[below[0]], points[below[0] + 1]
            current_low, current_high = values[below[0]], values[below[0] + 1]
        else:
            vout = low + (high - low) * current_low / (current_low - current_high)
            return np.array([vout, float(self.inner_level(vin, vout)[0])])
        vout = 0.5 * (low + high)
        return np.array([vout, float(self.inner_level(vin, vout)[0])])

    def rates(self, vin, dvin, weight, x, loads):
        vout, vn = x
        current_y, current_n = self._currents.lookup(vin, vout, vn)
        return self._rates(vin, dvin, x, loads, current_y, current_n)[0]

    def _rates(self, vin, dvin, x, loads, current_y, current_n):
        k = dict(zip(K_NAMES, self._charges.lookup(vin, *x)))
        a, b = k["YY"] + loads, k["YN"]
        c, d = k["NY"], k["NN"]
        first = current_y - k["YA"] * dvin
        second = current_n - k["NA"] * dvin
        determinant = a * d - b * c
        inverse = np.array([[d, -b], [-c, a]]) / determinant
        return np.array([inverse[0, 0] * first + inverse[0, 1] * second,
                         inverse[1, 0] * first + inverse[1, 1] * second]), inverse

    def rates_jacobian(self, vin, dvin, weight, x, loads):
        """Rates and the Jacobian estimate M^-1 dI/dx, [case, state, state], leaving out the slopes of K.

        The Rosenbrock step keeps its order with any estimate, and the
        currents' slopes are what make the inner node stiff.
        """
        values, slope_y, slope_z = lookup_slopes(self._currents, vin, *x)
        rates, inverse = self._rates(vin, dvin, x, loads, *values)
        conductance = np.array([[slope_y[0], slope_z[0]], [slope_y[1], slope_z[1]]])
        jacobian = np.einsum("ikc,kjc->cij", inverse, conductance)
        return rates, jacobian

    def time_constant(self, load):
        """Shortest output time constant, to bound the step."""
        table = self._terms["I_Y"]
        conductance = np.abs(np.diff(table.values, axis=1) / np.diff(table.y)[None, :, None]).max()
        capacitance = self._terms["YY"].values.min() + load
        if capacitance <= 0:
            raise SolverError(f"{self.arc.label}: output capacitance {capacitance:.3g} F is not positive")
        return capacitance / max(conductance, 1e-15)

    def charge_time(self, vin, load):
        drive = abs(float(self._output_current(np.array([vin]), np.array([0.5 * self.vdd]))[0][0]))
        if not np.isfinite(drive):
            drive = 0.0
        largest = self._terms["YY"].values.max()
        return (largest + load) * self.vdd / max(drive, 1e-12)

    def input_charge(self, vin, states, weight):
        """Charge drawn by the input, K_AA dVin + K_AY dVout + K_AN dVn summed over each case's samples."""
        vout, vn = states
        mid = [0.5 * (v[:, 1:] + v[:, :-1]) for v in (vin, vout, vn)]
        steps = [np.diff(v, axis=1) for v in (vin, vout, vn)]
        shape = mid[0].shape
        flat = [m.ravel() for m in mid]
        total = np.zeros(shape)
        for name, step in zip(("AA", "AY", "AN"), steps):
            total += self._terms[name].lookup(*flat).reshape(shape) * step
        return total.sum(axis=1)

    # writers and checks
    def largest_input_capacitance(self):
        return float(self._terms["AA"].values.max())

    def subcircuit(self, view, prefix=""):
        return subcircuit(self, view, prefix)

    def playback_bounds(self):
        """Trace names of the playback's own states, with their measured spans."""
        z = self._terms["I_Y"].z
        return [(f"v(xcsm.{PLAYBACK_INNER})", z[0], z[-1], "the measured span of the inner node")]


def model(cell, arc, results):
    """Stack model and its AC checks from named results; raises ModelError."""
    setup = cell.setup
    current_y, current_n = current_tables(setup, results)
    tables, signal = charge_tables(setup, results)
    if not np.isfinite(signal) or signal < csm.SIGNAL_RATIO:
        raise ModelError(f"{arc.label}: charge signal is {signal:.3g} times the current tolerance, "
                         f"under {csm.SIGNAL_RATIO:g}")
    shares = up_down(tables)
    grid = charge_axes(setup.vdd)
    charges = {name: Table3D(*grid, 0.5 * (tables["up"][name] + tables["down"][name]), name=f"K_{name}")
               for name in K_NAMES}
    built = StackModel(arc, setup.vdd, current_y, current_n, charges, signal, shares)
    return built, ac_check(built, ac_values(setup, results))


def runs(cell, arc):
    found = {**dc_runs(cell.setup, arc), **charge_runs(cell.setup, arc), **ac_runs(cell.setup, arc)}
    # today's one-state model of the same arc, built and checked but never written
    found.update({f"one-state-{name}": run for name, run in onestate.runs(cell, arc).items()})
    return found


def build(cell, arc, results, log):
    label = arc.label
    try:
        built, checks = model(cell, arc, results)
    except (ModelError, SolverError) as error:
        cell.misses[label] = str(error)
        return
    single = {name[len("one-state-"):]: value for name, value in results.items() if name.startswith("one-state-")}
    try:
        built.one_state, one_checks = onestate.model(cell, arc, single)
    except ModelError as error:
        built.one_state, one_checks = None, []
        log(f"{label}: no one-state model to report beside the stack model: {error}")
    onestate.record(cell, built, checks, log)
    cell.checks[label]["up_down_pct"] = built.up_down
    cell.checks[label]["one_state_ac"] = onestate.ac_record(built.one_state, one_checks)["ac"] if one_checks else {}
    apart = {name: share for name, share in built.up_down.items() if share > UPDOWN_PCT}
    if apart:
        worst = max(apart, key=apart.get)
        cell.misses.setdefault(label, f"rising and falling K_{worst} differ by {apart[worst]:.2f} % of its "
                                      f"largest value, over {UPDOWN_PCT:g} %, and the stack kind keeps one table")


# =============================================================================
# Playback subcircuit
# =============================================================================

PLAYBACK_INNER = "inner"
CAP_SCALE      = 1e15
SLOPE_CAP      = 1e-15


def subcircuit(model, view, prefix=""):
    """Subcircuit text and its table3D files {file name: text} for one stack arc."""
    from ..xspice import file_list, subckt_name

    arc = model.arc
    name = subckt_name(arc)
    pin, out, ground, inner = arc.pin, arc.out, view.ground, PLAYBACK_INNER
    sense = f"%vd({pin} {ground}) %vd({out} {ground}) %vd({inner} {ground})"
    files = {}
    terms = model.terms()

    def table_file(table, label, **frame):
        file = f"{name}_{label}.t3d"
        files[file] = table3d_text(framed3d(table, **frame), f"{name} {label}: Vin on x, Vout on y, Vn on z")
        return os.path.join(prefix, file) if prefix else file

    body = [f".subckt {name} {' '.join(view.ports)}",
            "",
            "* output and inner node currents",
            f"Acurrent_y {sense} %id({ground} {out}) {name}_I_Y",
            model_line3d(f"{name}_I_Y", table_file(terms["I_Y"], "I_Y", extend_axis=1, least_slope=FRAME_SLOPE)),
            f"Acurrent_n {sense} %id({ground} {inner}) {name}_I_N",
            model_line3d(f"{name}_I_N", table_file(terms["I_N"], "I_N", extend_axis=2, least_slope=FRAME_SLOPE)),
            "", "* charge tables K in fF, current into terminal i per dV_j/dt"]
    for key in K_NAMES:
        body += [f"Ak_{key.lower()} {sense} %vd(k_{key.lower()} {ground}) {name}_K_{key}",
                 model_line3d(f"{name}_K_{key}", table_file(terms[key], f"K_{key}"), CAP_SCALE)]

    nodes = {"A": pin, "Y": out, "N": inner}
    body += ["", f"* slopes: each branch current is -{SLOPE_CAP * CAP_SCALE:g} fF times the slope of its node"]
    for terminal in TERMINALS:
        body += [f"Eslope_{terminal.lower()} slope_{terminal.lower()} {ground} {nodes[terminal]} {ground} 1",
                 f"Cslope_{terminal.lower()} slope_{terminal.lower()} {ground} {SLOPE_CAP:g}"]

    def charge(terminal):
        return " + ".join(f"V(k_{(terminal + j).lower()}) * i(Eslope_{j.lower()})" for j in TERMINALS)

    body += ["", "* charge currents: K_ij dV_j/dt drawn from each terminal",
             f"Boutput {ground} {out} I = {charge('Y')}",
             f"Binner {ground} {inner} I = {charge('N')}",
             f"Binput {pin} {ground} I = -({charge('A')})",
             f".ends {name}"]

    y, z = terms["I_Y"].y, terms["I_Y"].z
    head = [f"* {name}: current-source model of {arc.label}, with the inner node of its stack",
            "* written by adcurra kinds/stack.py from the cell's DC, charge and AC runs",
            f"* measured span {y[0]:.6g} to {y[-1]:.6g} V on Vin and Vout, {z[0]:.6g} to {z[-1]:.6g} V on the",
            "* inner node; a state outside it is not measured, and the tables carry a frame only so",
            "* that Newton keeps a value there",
            "* ngspice lowers trtol to 1 for any A device; .options xtrtol=7 restores its default",
            "* table3D stops a run with 'Not enough data' on a file cut short, so these files carry",
            "* no guard; its AC gains of y and z are wrong in ngspice 45, so an .ac through this",
            "* subcircuit is not its small-signal response",
            "* the files, with their rows and SHA-256:"]
    return "\n".join(head + file_list(files, 6) + [""] + body) + "\n", files


# =============================================================================
# DC points off the grid
# =============================================================================

def dc_points(vdd, rng, random, last):
    """Points off every grid line of the DC axes, some in the last interval of each axis and of all three."""
    grid = axes(vdd)

    def value(axis, low, high):
        for _ in range(1000):
            v = float(rng.uniform(low, high))
            # off by a twentieth of the interval that holds it
            k = min(max(int(np.searchsorted(axis, v)), 1), len(axis) - 1)
            if min(v - axis[k - 1], axis[k] - v) > 0.05 * (axis[k] - axis[k - 1]):
                return v
        raise ModelError("no value off the grid in 1000 draws")

    def point(tops):
        return tuple(value(axis, axis[-2] if top else axis[0], axis[-1]) for axis, top in zip(grid, tops))

    points = [point((False, False, False)) for _ in range(random)]
    for tops in ((True, False, False), (False, True, False), (False, False, True), (True, True, True)):
        points += [point(tops) for _ in range(last)]
    return points


def dc_point_run(setup, arc, points):
    pin, out = node(arc.pin), node(arc.out)
    body = []
    for vin, vout, vn in points:
        body += [f"alter Vout dc={vout:.9g}", f"alter Vinner dc={vn:.9g}", f"dc Vin {vin:.9g} {vin:.9g} 1",
                 f"wrdata dcpoints.txt v({out}) v({INNER}) i(vout) i(vinner)", "destroy all"]
    deck = render("dc3.sp", **_common3(setup), pin=arc.pin, out=arc.out,
                  ports=stack_ports(setup, arc, {arc.pin: pin, arc.out: out}, INNER), body="\n".join(body))
    names = ["v-sweep", f"v({out})", f"v({INNER})", "i(vout)", "i(vinner)"]
    return Run("dcpoint3", deck, {"dcpoints.txt": (names, len(points))})


def dc_compare(model, points, result):
    """I_Y and I_N of the tables against the direct points: (points, names, table, direct, peak)."""
    data = result["dcpoints.txt"]
    found = np.array([data["v-sweep"], data[f"v({node(model.arc.out)})"], data[f"v({INNER})"]]).T
    if found.shape != (len(points), 3):
        raise ModelError(f"{len(found)} DC results for {len(points)} points")
    if not np.abs(found - np.array(points)).max() <= 1e-6:
        raise ModelError("DC results are not at the drawn points")
    vin, vout, vn = np.array(points).T
    peak = float(np.abs(model.current_y.values).max())
    if not peak > 0:
        raise ModelError(f"{model.arc.label}: the output current table is zero")
    table = np.concatenate([model.current_y(vin, vout, vn), model.current_n(vin, vout, vn)])
    direct = np.concatenate([data["i(vout)"], data["i(vinner)"]])
    names = ["I_Y"] * len(points) + ["I_N"] * len(points)
    return list(points) * 2, names, table, direct, peak


# =============================================================================
# Rest state
# =============================================================================

def rest_run(setup, arc, levels=None):
    """The kit cell's own DC state at each input level (both rails unless given), output free and the inner
    node read inside it."""
    pin, out = node(arc.pin), node(arc.out)
    inner = f"v(xdut.{setup.inner[0].lower()})"
    levels = (0.0, setup.vdd) if levels is None else levels
    body = []
    for level in levels:
        body += [f"dc Vin {_volts(level)} {_volts(level)} 1", f"wrdata rest.txt v({out}) {inner}", "destroy all"]
    deck = render("rest.sp", **_common(setup), pin=arc.pin, out=arc.out, ports=ports(setup, arc, {arc.pin: pin, arc.out: out}),
                  body="\n".join(body))
    return Run("rest", deck, {"rest.txt": (["v-sweep", f"v({out})", inner], len(levels))})


def rest_states(model, setup, result):
    """(Vin, model Vout, model Vn, kit Vout, kit Vn) at each input level of the rest run."""
    data = result["rest.txt"]
    inner = f"v(xdut.{setup.inner[0].lower()})"
    rows = []
    for k, vin in enumerate(data["v-sweep"]):
        vout, vn = model.equilibrium(float(vin))
        rows.append((float(vin), float(vout), float(vn), float(data[f"v({node(model.arc.out)})"][k]),
                     float(data[inner][k])))
    return rows
