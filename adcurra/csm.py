# -----------------------------------------------------------------------------
# csm.py    Current and charge tables of one timing arc
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .logic import vectors
from .ngspice import Run, render
from .solver import SolverError
from .tables import Table2D, TableSet

# sweep span and grids, in shares of VDD
SPAN           = (-0.2, 1.2)
GRID_POINTS    = 99
HOLD_POINTS    = 41

# charge runs
SLOW_RAMP      = 1.0e-9
FAST_RAMP      = 0.25e-9
# Convergence, the same for every run of a kit netlist. At ngspice's default
# tolerances Newton's iteration does not settle at some bias points of the
# stack cells, where an inner node touches only devices that are off or at
# zero drain voltage, and ngspice falls through gmin and source stepping to
# its transient operating-point search. That search reports success on a
# state that need not be a DC solution: at NOR2x1_R, Vin 0.30 V, Vout 0.69 V
# it gave 0.82 uA against 0.086 uA from a converged Newton solve. So every
# deck bounds the search (optran 1 1 1 1p 10p 0) and a run that needs it
# fails (ngspice.FAILURES). The settings below let Newton converge in every
# run kind of the cells built so far: currents to 0.1 nA (1e-6 of the
# smallest peak current of a built arc), node voltages to 10 uV, up to 300
# iterations a point, and 1 TOhm from every node to ground (rshunt, at most
# 0.85 pA a node). doc/method.rst section 15 gives the runs that chose them.
RELTOL         = 1e-6
ABSTOL         = 1e-10
CONVERGENCE    = "abstol=1e-10 vntol=1e-5 itl1=300 itl2=300 rshunt=1e12"
MODEL_OPTIONS  = "reltol=1e-6 " + CONVERGENCE

# The two sweep orders of one current table must give one table: this far
# apart, at most, in amperes and as a share of the current.
DC_ORDER_ABS   = 1e-9
DC_ORDER_REL   = 1e-5
SIGNAL_RATIO   = 100.0
AC_BOUND_PCT   = 5.0       # of the table's largest value, averaged rise and fall against AC

# Samples taken within a step or two of the turn at the top read the current
# while it settles to the new slope, several percent off AC on INVx2_R. The
# ramps therefore run three steps past the span and pause at the top.
MARGIN_STEPS   = 3
TOP_HOLD_STEPS = 8

AC_FREQUENCY   = 1e8
CHARGES        = ("Cin", "Cm", "Cout", "Cmi")


class ModelError(Exception):
    pass


@dataclass
class Setup:
    """What every deck of one cell needs."""
    cell:    object      # kit.CellView
    models:  str
    osdi:    str
    netlist: str         # as the deck names it
    vdd:     float
    temp:    float
    inner_netlist: str = ""     # with the inner nodes brought out as ports, as the deck names it
    inner:   tuple = ()         # those ports, after the kit's own


def grid(vdd):
    return np.linspace(SPAN[0] * vdd, SPAN[1] * vdd, GRID_POINTS)


def holds(vdd):
    return np.linspace(SPAN[0] * vdd, SPAN[1] * vdd, HOLD_POINTS)


def node(pin):
    return f"n_{pin}".lower()


def ports(setup, arc, nodes):
    """Instance line ports in subcircuit order; side inputs sit at their rails."""
    cell = setup.cell
    side = dict(arc.side) if arc is not None else {}
    words = []
    for port in cell.ports:
        if port == cell.ground:
            words.append("0")
        elif port == cell.supply:
            words.append("vdd")
        elif port in nodes:
            words.append(nodes[port])
        elif port in side:
            words.append("vdd" if side[port] else "0")
        else:
            raise ModelError(f"{cell.name}: port {port} has no connection")
    return " ".join(words)


def _common(setup, options=MODEL_OPTIONS):
    return dict(cell=setup.cell.name, models=setup.models, osdi=setup.osdi, netlist=setup.netlist,
                vdd=f"{setup.vdd:.6g}", temp=f"{setup.temp:.6g}", options=options)


def _volts(value):
    return f"{value:.9g}"


# logic
def logic_run(setup):
    cell = setup.cell
    sources = "\n".join(f"V{pin} {node(pin)} 0 0" for pin in cell.inputs)
    nodes = {pin: node(pin) for pin in cell.inputs + cell.outputs}
    names = ["v-sweep"] + [f"v({node(out)})" for out in cell.outputs]
    body = []
    for vector in vectors(cell.inputs):
        body += [f"alter V{pin} dc={_volts(setup.vdd * bit)}" for pin, bit in vector.items()]
        body += ["dc Vstep 0 0 1", "wrdata logic.txt " + " ".join(names[1:]), "destroy all"]
    deck = render("logic.sp", **_common(setup), sources=sources, ports=ports(setup, None, nodes),
                  body="\n".join(body))
    return Run("logic", deck, {"logic.txt": (names, 2 ** len(cell.inputs))})


# DC current
def dc_run(setup, arc):
    """The current table swept twice, Vin fastest and then Vout fastest, in one session."""
    axis = grid(setup.vdd)
    step = axis[1] - axis[0]
    nodes = {arc.pin: node(arc.pin), arc.out: node(arc.out)}
    deck = render("dc.sp", **_common(setup), pin=arc.pin, out=arc.out,
                  ports=ports(setup, arc, nodes),
                  lo=_volts(axis[0]), hi=_volts(axis[-1] + step / 2), step=_volts(step))
    names = ["v-sweep", f"v({node(arc.out)})", "i(vout)", "i(vin)"]
    again = ["v-sweep", f"v({node(arc.pin)})", "i(vout)", "i(vin)"]
    return Run("dc", deck, {"dc.txt": (names, GRID_POINTS ** 2), "dc2.txt": (again, GRID_POINTS ** 2)})


def _sweep(data, axis, vdd, fast):
    """Output current of one sweep, [fast source, slow source]."""
    n = len(axis)
    if any(len(values) != n * n for values in data.values()):
        raise ModelError(f"DC sweep holds {len(data['v-sweep'])} points, the table grid {n * n}")
    fast_v = data["v-sweep"].reshape(n, n)
    slow_v = data[[k for k in data if k.startswith("v(")][0]].reshape(n, n)
    tolerance = 1e-6 * vdd
    if np.abs(fast_v - axis[None, :]).max() > tolerance or np.abs(slow_v - axis[:, None]).max() > tolerance:
        raise ModelError(f"DC sweep points with {fast} fastest are off the table grid")
    # ngspice sweeps the first source fastest
    return data["i(vout)"].reshape(n, n).T


def current_table(setup, results):
    """Current table [Vin, Vout] from the sweep with Vin fastest, checked against the other order.

    The two sweeps reach each point from different neighbours, so a point at
    which ngspice settled on something other than the one DC solution shows
    as a difference between them.
    """
    axis = grid(setup.vdd)
    first = _sweep(results["dc.txt"], axis, setup.vdd, "Vin")
    if "dc2.txt" not in results:
        raise ModelError("DC results hold no sweep with Vout fastest")
    second = _sweep(results["dc2.txt"], axis, setup.vdd, "Vout").T
    apart = np.abs(first - second)
    allowed = DC_ORDER_ABS + DC_ORDER_REL * np.maximum(np.abs(first), np.abs(second))
    if not np.all(apart <= allowed):
        i, j = np.unravel_index(np.argmax(apart - allowed), apart.shape)
        raise ModelError(f"DC sweeps in the two orders differ by {apart[i, j] * 1e9:.3g} nA "
                         f"at Vin {axis[i]:.3f} V, Vout {axis[j]:.3f} V ({first[i, j] * 1e6:.6g} uA "
                         f"against {second[i, j] * 1e6:.6g} uA)")
    return Table2D(axis, axis, first, name="I")


# charge runs
def _ramp_shape(setup):
    """Ramp ends, output step and the hold at the top of the fast ramp."""
    axis = grid(setup.vdd)
    step = axis[1] - axis[0]
    low, high = axis[0] - MARGIN_STEPS * step, axis[-1] + MARGIN_STEPS * step
    intervals = GRID_POINTS - 1 + 2 * MARGIN_STEPS
    tstep = FAST_RAMP / intervals
    return low, high, tstep, TOP_HOLD_STEPS * tstep


def two_rate_ramps(low, high, hold):
    """PWL of the slow and the fast ramp from low to high and back, and the stop time."""
    ratio = SLOW_RAMP / FAST_RAMP
    tstop = 2 * SLOW_RAMP + ratio * hold
    slow = (f"0 {_volts(low)} {SLOW_RAMP:.6e} {_volts(high)} {SLOW_RAMP + ratio * hold:.6e} {_volts(high)} "
            f"{tstop:.6e} {_volts(low)}")
    fast = (f"0 {_volts(low)} {FAST_RAMP:.6e} {_volts(high)} {FAST_RAMP + hold:.6e} {_volts(high)} "
            f"{2 * FAST_RAMP + hold:.6e} {_volts(low)} {tstop:.6e} {_volts(low)}")
    return slow, fast, tstop


def ramp_sample_times(values, low, high, hold, edge):
    """When the slow and fast ramps pass values going up or down, and their rate difference."""
    rate_slow = (high - low) / SLOW_RAMP
    rate_fast = (high - low) / FAST_RAMP
    if edge == "up":
        return (values - low) / rate_slow, (values - low) / rate_fast, rate_fast - rate_slow
    top_slow = SLOW_RAMP + SLOW_RAMP / FAST_RAMP * hold
    top_fast = FAST_RAMP + hold
    return top_slow + (high - values) / rate_slow, top_fast + (high - values) / rate_fast, rate_slow - rate_fast


def charge_run(setup, arc, terminal):
    """Two instances ramped at two rates while the other terminal is held."""
    low, high, tstep, hold = _ramp_shape(setup)
    slow, fast, tstop = two_rate_ramps(low, high, hold)
    if terminal == "in":
        ramped, held = arc.pin, arc.out
    elif terminal == "out":
        ramped, held = arc.out, arc.pin
    else:
        raise ModelError(f"terminal must be in or out, not {terminal!r}")

    names = ["time", "i(vramp1)", "i(vramp2)", "i(vhold1)", "i(vhold2)"]
    rows = int(round(tstop / tstep)) + 1
    body, outputs = [], {}
    for k, value in enumerate(holds(setup.vdd)):
        body += [f"alter Vhold1 dc={_volts(value)}", f"alter Vhold2 dc={_volts(value)}",
                 f"tran {tstep:.6e} {tstop:.6e} 0 {tstep:.6e}", "linearize",
                 f"wrdata q{k}.txt " + " ".join(names[1:]), "destroy all"]
        outputs[f"q{k}.txt"] = (names, rows)
    deck = render("charge.sp", **_common(setup), ramped=ramped, held=held, slow=slow, fast=fast,
                  ports1=ports(setup, arc, {ramped: "r1", held: "h1"}),
                  ports2=ports(setup, arc, {ramped: "r2", held: "h2"}),
                  body="\n".join(body))
    return Run(f"charge-{terminal}", deck, outputs)


def _sample_times(setup, edge):
    low, high, _, hold = _ramp_shape(setup)
    return ramp_sample_times(grid(setup.vdd), low, high, hold, edge)


def _differences(setup, results, edge, ramp_sign, hold_sign):
    """Rate-difference quotients of the ramped and held currents, [hold, grid]."""
    t_slow, t_fast, delta = _sample_times(setup, edge)
    ramped, held, peak = [], [], 0.0
    for k in range(HOLD_POINTS):
        data = results[f"q{k}.txt"]
        t = data["time"]
        pick = lambda name, times: np.interp(times, t, data[name])
        ramped.append(ramp_sign * (pick("i(vramp2)", t_fast) - pick("i(vramp1)", t_slow)) / delta)
        held.append(hold_sign * (pick("i(vhold2)", t_fast) - pick("i(vhold1)", t_slow)) / delta)
        peak = max(peak, *(np.abs(data[n]).max() for n in ("i(vramp1)", "i(vramp2)", "i(vhold1)", "i(vhold2)")))
    signal = abs(delta) * min(np.abs(ramped).max(), np.abs(held).max())
    ratio = signal / (RELTOL * peak + ABSTOL)
    return np.array(ramped), np.array(held), ratio


def charge_tables(setup, arc, results_in, results_out):
    """Cin, Cm, Cout and Cmi for a rising and a falling input."""
    axis, hold = grid(setup.vdd), holds(setup.vdd)
    tables, ratios = {}, []
    for edge, input_ramp in (("rise", "up"), ("fall", "down")):
        out_ramp = input_ramp if not arc.inverting else ("down" if input_ramp == "up" else "up")
        # input ramped: current into the input pin, current driven into the output
        cin, cm, ratio_in = _differences(setup, results_in, input_ramp, -1.0, 1.0)
        # output ramped: charge taken by the output, current out of the input pin
        cout, cmi, ratio_out = _differences(setup, results_out, out_ramp, -1.0, 1.0)
        ratios += [ratio_in, ratio_out]
        # the hold axis is read linearly onto the DC grid, so that every table shares one grid
        tables[edge] = {
            "Cin":  Table2D(axis, axis, _onto_grid(hold, axis, cin).T, name=f"Cin {edge}"),
            "Cm":   Table2D(axis, axis, _onto_grid(hold, axis, cm).T, name=f"Cm {edge}"),
            "Cout": Table2D(axis, axis, _onto_grid(hold, axis, cout), name=f"Cout {edge}"),
            "Cmi":  Table2D(axis, axis, _onto_grid(hold, axis, cmi), name=f"Cmi {edge}"),
        }
    return tables, min(ratios)


def _onto_grid(hold, axis, values):
    """Rows on the hold axis, [hold, grid], resampled to [grid, grid]."""
    return np.array([np.interp(axis, hold, column) for column in values.T]).T


# small-signal check runs
def ac_run(setup, arc):
    hold = holds(setup.vdd)
    omega = f"(2*pi*{AC_FREQUENCY:.6e})"
    body = []
    for vin in hold:
        for vout in hold:
            body += [f"alter Vin1 dc={_volts(vin)}", f"alter Vout1 dc={_volts(vout)}",
                     f"alter Vin2 dc={_volts(vin)}", f"alter Vout2 dc={_volts(vout)}",
                     f"ac lin 1 {AC_FREQUENCY:.6e} {AC_FREQUENCY:.6e}",
                     f"let cin = -imag(i(vin1))/{omega}", f"let cm = imag(i(vout1))/{omega}",
                     f"let cout = -imag(i(vout2))/{omega}", f"let cmi = imag(i(vin2))/{omega}",
                     "wrdata ac.txt cin cm cout cmi", "destroy all"]
    deck = render("ac.sp", **_common(setup), pin=arc.pin, out=arc.out,
                  ports1=ports(setup, arc, {arc.pin: "i1", arc.out: "o1"}),
                  ports2=ports(setup, arc, {arc.pin: "i2", arc.out: "o2"}),
                  body="\n".join(body))
    return Run("ac", deck, {"ac.txt": (["frequency", "cin", "cm", "cout", "cmi"], HOLD_POINTS ** 2)})


def ac_tables(setup, results):
    """AC capacitances on the hold grid, [Vin, Vout]."""
    data = results["ac.txt"]
    n = HOLD_POINTS
    return {name: data[name.lower()].reshape(n, n) for name in CHARGES}


# AC check of the charge tables
@dataclass
class TableCheck:
    name:     str
    worst:    float        # largest difference, farads
    largest:  float        # largest value of the averaged table, farads
    at:       tuple        # (Vin, Vout) of the worst difference

    @property
    def share(self):
        return 100.0 * self.worst / self.largest if self.largest > 0 else np.inf

    @property
    def passed(self):
        return bool(self.share <= AC_BOUND_PCT)


def worst_difference(table, reference, points):
    """Largest |table - reference| and where it lies."""
    table = np.asarray(table, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if table.shape != reference.shape or len(points) != reference.size:
        raise ValueError("tables to compare must match in shape and in their points")
    difference = np.abs(table - reference)
    if not np.all(np.isfinite(difference)):
        raise ValueError("tables to compare must be finite")
    index = int(np.argmax(difference))
    return float(difference.flat[index]), points[index]


def ac_check(model, ac):
    """Rise and fall charge tables, averaged, against AC on the hold grid."""
    axis = holds(model.vdd)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    points = list(zip(vin.ravel(), vout.ravel()))
    checks = []
    for name in CHARGES:
        average = 0.5 * (model.table("rise", name).lookup(vin, vout) + model.table("fall", name).lookup(vin, vout))
        worst, at = worst_difference(average.ravel(), ac[name].ravel(), points)
        checks.append(TableCheck(name, worst, float(np.abs(average).max()), at))
    return checks


# model
@dataclass
class ArcModel:
    arc:     object      # logic.Arc
    vdd:     float
    current: Table2D
    charges: dict        # input edge -> name -> Table2D
    signal:  float       # rate-difference signal over current tolerance

    def table(self, edge, name):
        return self.charges[edge][name]

    def terms(self, edge):
        """Current and charge tables of the model equations, read by both writers."""
        return {"I": self.current, **self.charges[edge]}

    def drive(self):
        """Current with the Miller and output tables of both edges, read together by the solver."""
        if getattr(self, "_drive", None) is None:
            rise, fall = self.terms("rise"), self.terms("fall")
            self._drive = TableSet([rise["I"], rise["Cm"], rise["Cout"], fall["Cm"], fall["Cout"]])
        return self._drive

    def __getstate__(self):
        state = dict(self.__dict__)
        state.pop("_drive", None)
        return state

    # solver interface; every table is read through terms(), as the writers read them
    kind = "one-state"

    @property
    def state_names(self):
        return ("output",)

    def _current(self):
        return self.terms("rise")["I"]

    def spans(self):
        y = self._current().y
        return [(y[0], y[-1])]

    def input_span(self):
        x = self._current().x
        return x[0], x[-1]

    def equilibrium(self, vin):
        """Output voltage where the DC current is zero at this input, as a one-state vector."""
        return np.array([output_level(self._current(), vin, self.arc.label)])

    def rates(self, vin, dvin, weight, x, loads):
        current, cm_rise, cout_rise, cm_fall, cout_fall = self.drive().lookup(vin, x[0])
        cm = cm_fall + weight * (cm_rise - cm_fall)
        cout = cout_fall + weight * (cout_rise - cout_fall)
        return ((current + cm * dvin) / (cout + loads))[None, :]

    def time_constant(self, load):
        """Shortest output time constant, to bound the step."""
        table = self._current()
        conductance = np.abs(np.diff(table.values, axis=1) / np.diff(table.y)[None, :]).max()
        smallest = min(self.terms(e)["Cout"].values.min() for e in self.charges)
        capacitance = smallest + load
        if capacitance <= 0:
            raise SolverError(f"{self.arc.label}: output capacitance {capacitance:.3g} F is not positive")
        return capacitance / max(conductance, 1e-15)

    def charge_time(self, vin, load):
        drive = abs(float(self._current().lookup(vin, 0.5 * self.vdd)))
        largest = max(self.terms(e)["Cout"].values.max() for e in self.charges)
        return (largest + load) * self.vdd / max(drive, 1e-12)

    def largest_input_capacitance(self):
        return max(float(self.terms(edge)["Cin"].values.max()) for edge in self.charges)

    def input_charge(self, vin, states, weight):
        """Charge drawn by the input over each case's samples, [case]."""
        vout = states[0]
        mid_in = 0.5 * (vin[:, 1:] + vin[:, :-1])
        mid_out = 0.5 * (vout[:, 1:] + vout[:, :-1])
        mid_weight = 0.5 * (weight[:, 1:] + weight[:, :-1])
        step_in = np.diff(vin, axis=1)
        step_out = np.diff(vout, axis=1)
        total = np.zeros(vin.shape[0])
        for edge, share in (("rise", mid_weight), ("fall", 1.0 - mid_weight)):
            cin = self.terms(edge)["Cin"].lookup(mid_in, mid_out)
            cmi = self.terms(edge)["Cmi"].lookup(mid_in, mid_out)
            total += (share * (cin * step_in - cmi * step_out)).sum(axis=1)
        return total


def output_level(table, vin, label):
    """Output voltage where a current table [Vin, Vout] falls through zero at this input."""
    axis = table.y
    current = table.lookup(np.full_like(axis, vin), axis)
    sign = np.sign(current)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(index) == 0:
        raise SolverError(f"{label}: no DC level at input {vin:.3f} V")
    roots = []
    for i in index:
        if current[i] == current[i + 1]:
            roots.append(axis[i])
        else:
            roots.append(axis[i] + (axis[i + 1] - axis[i]) * current[i] / (current[i] - current[i + 1]))
    # the cell settles where its current falls through zero
    # a zero on a grid node ends one interval and starts the next, and is one level
    stable = sorted({r for r, i in zip(roots, index) if current[i] >= current[i + 1]})
    if len(stable) != 1:
        raise SolverError(f"{label}: {len(stable)} stable DC levels at input {vin:.3f} V")
    return float(stable[0])


def build(setup, arc, dc, charge_in, charge_out):
    current = current_table(setup, dc)
    charges, signal = charge_tables(setup, arc, charge_in, charge_out)
    if not np.isfinite(signal) or signal < SIGNAL_RATIO:
        raise ModelError(f"{arc.label}: charge signal is {signal:.3g} times the current tolerance, "
                         f"under {SIGNAL_RATIO:g}")
    return ArcModel(arc=arc, vdd=setup.vdd, current=current, charges=charges, signal=signal)

