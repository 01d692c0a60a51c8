# -----------------------------------------------------------------------------
# verify.py    Model checks against second simulations
# -----------------------------------------------------------------------------

import glob
import json
import math
import os
import re
import shutil
import zlib
from dataclasses import dataclass, field

import numpy as np

from . import csm, netlist, solver, waveforms, xspice
from .files import file_digest, write_atomic
from .csm import CONVERGENCE, _common, grid, node, ports
from .liberty import LibertyError, read_tables
from .kit import KitError
from .ngspice import Run, render, simulator_install
from .solver import Case
from .waveforms import MeasureError, edges

DIRECT_STEPS   = 2000      # output steps of each direct transient
DIRECT_OPTIONS = "reltol=1e-5 " + CONVERGENCE

# With a step of window / 2000 a slow-tail case of a 16.6 ns window was
# integrated at 8 ps steps and its output slew came 2 ps long; the step is
# therefore also bounded by the shortest edge of the case.
EDGE_ROWS      = 20        # output rows across the shortest edge
EDGE_STEPS     = 100       # simulator steps across it, at most
MAX_ROWS       = 20000

# unseen points
BOUND_PCT      = 5.0       # delay and slew, worst case
BOUND_TIME     = 2e-12
DC_BOUND_PCT   = 2.0       # of the arc's peak current
SLEW_RANGE     = (5e-12, 320e-12)
CLEARANCE      = 0.01      # relative distance kept from every grid value
TAIL_RATIO     = (1.0, 4.0)
HOLD_RANGE     = (10e-12, 200e-12)
PLATEAU_SPAN   = (0.4, 0.6)     # shares of VDD
BAND           = 0.030     # V, plateau levels kept out of, centred on the switching threshold
DIRECT_WINDOW  = 2.0       # direct and playback window over the solver's settled window
SETTLED_SHARE  = 0.01      # of VDD, from the final DC level at the window's end
CHUNK          = 8         # cases a transient session
DC_RANDOM      = 50        # DC points an arc, drawn over the whole table
DC_LAST        = 4         # and in the last interval of each axis, and of both
# ngspice lowers trtol to 1 whenever an A device is in the deck; xtrtol=7
# gives the playback the default trtol of the transistor runs
PLAYBACK_OPTIONS = "reltol=1e-5 xtrtol=7"

# driven inputs: a ramp through each source resistance and each length of the
# platform's signal wire, a case a seed, an arc and an input edge
RESISTANCES    = (100.0, 1e3, 5e3)        # ohms
WIRE_LENGTHS   = (20.0, 150.0)            # micrometres
WIRE_SEGMENTS  = 10
DRIVEN_SETTLE  = 8.0       # time constants of the driver and pin added to the solver's window

# Fixed driven cases where the pin's own charge weighs most: a fast and a slow
# ramp into a light load, behind 5 kOhm and 150 um. Drawn loads fall on light
# loads too rarely for a sign error of the input's Miller term to show on delay.
FIXED_SLEWS    = (27e-12, 290e-12)
FIXED_LOAD     = 1.13      # times the lightest load of the cell's grid
FIXED_DRIVERS  = (("resistor", 5e3), ("wire", 150.0))

# cases a seed, an arc and an input edge; the plateau inside the band is reported, not gated
COUNTS = {"ramp": 6, "rc": 6, "tail": 6, "plateau": 6, "pulse": 2, "band": 1}

# and one fixed case an arc and input edge: the fastest ramp of the drawn span
# into the lightest load of the grid, where an inner node of a stack lags most
FAST_SLEW = SLEW_RANGE[0]
FAMILIES  = tuple(COUNTS) + ("fast",)
GATED     = ("ramp", "rc", "tail", "plateau", "pulse", "fast")


class VerifyError(Exception):
    pass


# drivers of the input pin
@dataclass(frozen=True)
class Network:
    """What lies between the input source and the pin: nothing, a resistor or a wire."""
    kind:        str = "ideal"
    resistance:  float = 0.0      # ohms, whole
    capacitance: float = 0.0      # farads, whole wire
    segments:    int = 0
    length:      float = 0.0      # micrometres, wires

    def __post_init__(self):
        shapes = {"ideal": self.resistance == 0 and self.capacitance == 0 and self.segments == 0,
                  "resistor": self.resistance > 0 and self.capacitance == 0 and self.segments == 0,
                  "wire": self.resistance > 0 and self.capacitance > 0 and self.segments > 0}
        if not shapes.get(self.kind, False):
            raise VerifyError(f"{self.kind} network with {self.resistance:g} Ohm, {self.capacitance:g} F "
                              f"and {self.segments} segments")

    @property
    def topology(self):
        return (self.kind, self.segments)

    @property
    def source(self):
        return "n_src" if self.kind != "ideal" else None

    def text(self, pin):
        """Deck lines from the source Vin to the node of pin; values are set by alter."""
        node = f"n_{pin}".lower()
        if self.kind == "ideal":
            return f"Vin     {node} 0 pwl(0 0 1 0)"
        lines = ["Vin     n_src 0 pwl(0 0 1 0)"]
        if self.kind == "resistor":
            return "\n".join(lines + [f"Rdrive  n_src {node} 1"])
        nodes = ["n_src"] + [f"n_w{k}" for k in range(1, self.segments)] + [node]
        for k in range(self.segments):
            lines += [f"Rw{k + 1} {nodes[k]} {nodes[k + 1]} 1", f"Cw{k + 1} {nodes[k + 1]} 0 1f"]
        return "\n".join(lines)

    def alters(self):
        if self.kind == "resistor":
            return [f"alter Rdrive {self.resistance:.6e}"]
        if self.kind == "wire":
            r, c = self.resistance / self.segments, self.capacitance / self.segments
            return [line for k in range(1, self.segments + 1)
                    for line in (f"alter Rw{k} {r:.6e}", f"alter Cw{k} {c:.6e}")]
        return []

    def describe(self):
        if self.kind == "resistor":
            return f"{self.resistance:g} Ohm"
        if self.kind == "wire":
            return (f"{self.length:g} um wire ({self.resistance:.4g} Ohm, {self.capacitance * 1e15:.4g} fF, "
                    f"{self.segments} segments)")
        return "ideal source"


IDEAL = Network()


# direct transistor-level runs
@dataclass
class DirectCase:
    wave:    object        # waveforms.Wave
    load:    float
    window:  float
    fastest: float = math.inf    # shortest edge of the case, input or output, seconds
    network: Network = IDEAL

    def steps(self, least=DIRECT_STEPS):
        """Output rows and the simulator's largest step of this case."""
        rows = least
        if np.isfinite(self.fastest):
            rows = min(MAX_ROWS, max(least, int(math.ceil(self.window * EDGE_ROWS / self.fastest))))
        tstep = self.window / rows
        return rows, tstep, min(tstep, self.fastest / EDGE_STEPS)


def _transient(case, k, steps, names):
    rows, tstep, tmax = case.steps(steps)
    lines = [f"alter @Vin[pwl] = [ {case.wave.pwl()} ]", f"alter Cload {case.load:.6e}"]
    lines += case.network.alters()
    lines += [f"tran {tstep:.6e} {case.window:.6e} 0 {tmax:.6e}", "linearize",
              f"wrdata tran{k}.txt " + " ".join(names[1:]), "destroy all"]
    return lines, rows + 1


def _network(cases):
    """The one driver topology of a session's cases."""
    found = {case.network.topology for case in cases}
    if len(found) != 1:
        raise VerifyError(f"one session holds cases of {len(found)} driver topologies")
    return cases[0].network


# The direction node of the playback instance holds 2w - 1. ngspice converges
# it only to reltol x 1 V + vntol (1.1e-5 V here), and -1.000006 V was seen,
# so it may pass its range by ten times that; at 1e-4 the blend of the rise and
# fall tables moves by 5e-5 of their difference.
DIRECTION_TRACE    = "v(xcsm.direction)"
DIRECTION_ROUNDING = 1e-4


def trace_names(arc, network, current=False, states=()):
    """Traced vectors of a run; states are the playback's own nodes, such as its direction."""
    names = ["time"] + ([f"v({network.source})"] if network.source else [])
    names += [f"v({node(arc.pin)})", f"v({node(arc.out)})"]
    return names + (["i(vin)"] if current else []) + list(states)


def playback_bounds(model):
    """The playback's own traced states with their ranges: (name, lowest, highest, what)."""
    if getattr(model, "kind", "one-state") == "one-state":
        return [(DIRECTION_TRACE, -1.0 - DIRECTION_ROUNDING, 1.0 + DIRECTION_ROUNDING, "its range")]
    return model.playback_bounds()


def direct_run(setup, arc, cases, steps=DIRECT_STEPS):
    """One session of transients of the kit netlist, a case per load and input."""
    network = _network(cases)
    names = trace_names(arc, network, current=True)
    body, outputs = [], {}
    for k, case in enumerate(cases):
        lines, rows = _transient(case, k, steps, names)
        body += lines
        outputs[f"tran{k}.txt"] = (names, rows)
    nodes = {arc.pin: node(arc.pin), arc.out: node(arc.out)}
    deck = render("tran.sp", **_common(setup, DIRECT_OPTIONS), pin=arc.pin, out=arc.out,
                  driver=network.text(arc.pin), ports=ports(setup, arc, nodes), body="\n".join(body))
    return Run("tran", deck, outputs)


def input_charge(result, arc):
    """Charge drawn from the input source over the run, by the trapezoid rule."""
    t = result["time"]
    current = -result["i(vin)"]
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t)))


def playback_run(setup, model, cases, table_dir, steps=DIRECT_STEPS, options=PLAYBACK_OPTIONS, text=None):
    """One session of transients of the playback subcircuit; table_dir as the run folder sees it.

    text is the subcircuit as model_subcircuit gives it for table_dir, made
    once for the sessions of one arc, because it hashes every table text.
    """
    arc = model.arc
    network = _network(cases)
    name = xspice.subckt_name(arc)
    if text is None:
        text, _ = xspice.model_subcircuit(model, setup.cell, prefix=table_dir)
    names = trace_names(arc, network, states=[bound[0] for bound in playback_bounds(model)])
    body, outputs = [], {}
    for k, case in enumerate(cases):
        lines, rows = _transient(case, k, steps, names)
        body += lines
        outputs[f"tran{k}.txt"] = (names, rows)
    nodes = {arc.pin: node(arc.pin), arc.out: node(arc.out)}
    deck = render("playback.sp", cell=setup.cell.name, name=name, pin=arc.pin, out=arc.out,
                  options=options, subckt=text, vdd=f"{setup.vdd:.6g}", driver=network.text(arc.pin),
                  ports=ports(setup, arc, nodes), body="\n".join(body))
    return Run("playback", deck, outputs, failures=xspice.FAILURES, checks=(xspice.table_check(deck),))


def outside_span(model, trace, names):
    """Where a playback trace leaves the measured span of the tables, or a state of the playback
    its own range; an empty string when none does."""
    low, high = model.input_span()
    bounds = [(name, low, high, "the measured span") for name in names]
    bounds += [bound for bound in playback_bounds(model) if bound[0] in trace]
    for name, lowest, highest, what in bounds:
        values = trace[name]
        bad = np.nonzero((values < lowest) | (values > highest))[0]
        if len(bad):
            k = bad[0]
            return (f"playback {name} at {values[k]:.7g} V leaves {what} {lowest:.7g} to {highest:.7g} V "
                    f"at {trace['time'][k] * 1e12:.2f} ps")
    return ""


# =============================================================================
# Unseen points
# =============================================================================

@dataclass
class Unseen:
    family: str
    edge:   str            # the input's first edge
    seed:   int            # None for a fixed case
    slew:   float
    load:   float
    wave:   object         # waveforms.Wave
    params: dict = field(default_factory=dict)

    @property
    def gated(self):
        return self.family in GATED


def _log_uniform(rng, low, high):
    return float(np.exp(rng.uniform(np.log(low), np.log(high))))


def off_grid(value, axis, clearance=CLEARANCE):
    return all(abs(value - g) > clearance * abs(g) for g in axis)


def draw_point(rng, slews, loads):
    """A (slew, load) pair, both log-uniform, each drawn again while near a grid value."""
    for _ in range(1000):
        slew = _log_uniform(rng, *SLEW_RANGE)
        if off_grid(slew, slews):
            break
    else:
        raise VerifyError("no slew off the grid in 1000 draws")
    for _ in range(1000):
        load = _log_uniform(rng, min(loads), max(loads))
        if off_grid(load, loads):
            break
    else:
        raise VerifyError("no load off the grid in 1000 draws")
    return slew, load


def switching_threshold(model, thresholds, points=701):
    """Input level at which the DC output crosses its delay threshold."""
    vdd = model.vdd
    vin = np.linspace(0.0, vdd, points)
    vout = np.array([solver.equilibrium(model, v) for v in vin])
    level = thresholds["output_threshold_pct_rise"] * vdd
    above = vout >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) != 1:
        raise VerifyError(f"{model.arc.label}: DC output crosses {level:.3f} V {len(index)} times")
    i = index[0]
    return float(vin[i] + (vin[i + 1] - vin[i]) * (level - vout[i]) / (vout[i + 1] - vout[i]))


def _stream(seed, label, edge):
    return np.random.default_rng([seed, zlib.crc32(f"{label}/{edge}".encode())])


def draw(model, slews, loads, thresholds, seeds, counts=COUNTS):
    """Unseen cases of one arc, for each seed and input edge, in a fixed order."""
    vdd = model.vdd
    threshold = switching_threshold(model, thresholds)
    band = (threshold - BAND / 2, threshold + BAND / 2)
    cases = []
    for seed in seeds:
        for edge in ("rise", "fall"):
            rng = _stream(seed, model.arc.label, edge)
            rising = edge == "rise"
            lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
            upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
            for family, count in counts.items():
                for _ in range(count):
                    slew, load = draw_point(rng, slews, loads)
                    params = {}
                    if family == "ramp":
                        wave = waveforms.ramp(slew, vdd, rising, lower, upper)
                    elif family == "rc":
                        wave = waveforms.rc_edge(slew, vdd, rising, lower, upper)
                    elif family == "tail":
                        params["ratio"] = float(rng.uniform(*TAIL_RATIO))
                        wave = waveforms.slow_tail(slew, params["ratio"], vdd, rising, lower, upper)
                    elif family in ("plateau", "band"):
                        params["hold"] = float(rng.uniform(*HOLD_RANGE))
                        if family == "band":
                            params["level"] = float(rng.uniform(*band))
                        else:
                            params["level"] = _plateau_level(rng, vdd, band)
                        wave = waveforms.plateau(slew, params["level"], params["hold"], vdd, rising, lower, upper)
                    elif family == "pulse":
                        # the turn is placed after the model's own ramp response, below
                        params["share"] = float(rng.uniform(0.0, 1.0))
                        wave = waveforms.ramp(slew, vdd, rising, lower, upper)
                    else:
                        raise VerifyError(f"unknown waveform family {family}")
                    cases.append(Unseen(family, edge, seed, slew, load, wave, params))
    for edge in ("rise", "fall"):
        wave = waveforms.ramp(FAST_SLEW, vdd, edge == "rise", thresholds[f"slew_lower_threshold_pct_{edge}"],
                              thresholds[f"slew_upper_threshold_pct_{edge}"])
        cases.append(Unseen("fast", edge, None, FAST_SLEW, min(loads), wave))
    _place_turns(model, cases, thresholds)
    return cases, threshold


def _plateau_level(rng, vdd, band):
    for _ in range(1000):
        level = float(rng.uniform(PLATEAU_SPAN[0] * vdd, PLATEAU_SPAN[1] * vdd))
        if not band[0] <= level <= band[1]:
            return level
    raise VerifyError("no plateau level outside the band in 1000 draws")


def _place_turns(model, cases, thresholds):
    """Turn each pulse back once the model's ramp response has crossed its last slew threshold.

    The hold after the ramp ends is then share times the model's output slew,
    so the return edge starts while the output is still settling.
    """
    pulses = [c for c in cases if c.family == "pulse"]
    if not pulses:
        return
    outcomes = solver.solve(model, [Case(c.wave, c.load) for c in pulses])
    for case, outcome in zip(pulses, outcomes):
        if outcome.miss:
            raise VerifyError(f"{model.arc.label}: pulse ramp at {case.slew * 1e12:.4g} ps, "
                              f"{case.load * 1e15:.4g} fF: {outcome.miss}")
        rising = case.edge == "rise"
        out_rising = rising != model.arc.inverting
        edge, = edges(outcome.t, outcome.vin, outcome.vout, model.vdd, thresholds, rising, out_rising)
        last = edge.crossings[f"slew_{'upper' if out_rising else 'lower'}_threshold_pct"][-1]
        hold = max(0.0, last + case.params["share"] * edge.slew - case.wave.end)
        case.params["hold"] = hold
        lower = thresholds[f"slew_lower_threshold_pct_{case.edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{case.edge}"]
        case.wave = waveforms.pulse(case.slew, hold, model.vdd, rising, lower, upper)


@dataclass
class Driven:
    network: Network
    edge:    str           # the source's edge
    seed:    int           # None for a fixed case
    slew:    float         # of the source
    load:    float
    wave:    object        # waveforms.Wave of the source

    gated = True
    family = "driven"


def wire_network(length, wire, segments=WIRE_SEGMENTS):
    return Network("wire", length * wire.resistance, length * wire.capacitance, segments, length)


def draw_driven(model, slews, loads, thresholds, seeds, wire):
    """Ramps through every driver of the lists, slew and load drawn off the grids, then the fixed cases."""
    networks = [Network("resistor", r) for r in RESISTANCES] + [wire_network(l, wire) for l in WIRE_LENGTHS]
    fixed = [Network("resistor", value) if kind == "resistor" else wire_network(value, wire)
             for kind, value in FIXED_DRIVERS]
    load = FIXED_LOAD * min(loads)
    for value, axis in [(slew, slews) for slew in FIXED_SLEWS] + [(load, loads)]:
        if not off_grid(value, axis):
            raise VerifyError(f"fixed driven point {value:.4g} lies on a grid value")

    cases = []
    for seed in seeds:
        for edge in ("rise", "fall"):
            rng = _stream(seed, f"{model.arc.label}/driven", edge)
            lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
            upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
            for network in networks:
                slew, drawn = draw_point(rng, slews, loads)
                wave = waveforms.ramp(slew, model.vdd, edge == "rise", lower, upper)
                cases.append(Driven(network, edge, seed, slew, drawn, wave))
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        for network in fixed:
            for slew in FIXED_SLEWS:
                wave = waveforms.ramp(slew, model.vdd, edge == "rise", lower, upper)
                cases.append(Driven(network, edge, None, slew, load, wave))
    return cases


# =============================================================================
# Errors
# =============================================================================

# a crossing is judged only in an edge where the output crosses a level more than once
JUDGED = ("delay", "slew", "crossing")


def allowed(reference, pct=BOUND_PCT, floor=BOUND_TIME):
    return max(abs(reference) * pct / 100.0, floor)


@dataclass
class Error:
    """One figure of one edge of a case, against the direct run."""
    what:      str         # delay or slew
    source:    str         # playback, solver or liberty
    value:     float
    reference: float

    @property
    def error(self):
        return self.value - self.reference

    @property
    def share(self):
        """Error over what the bound allows; above 1 misses."""
        return abs(self.error) / allowed(self.reference)

    @property
    def pct(self):
        return 100.0 * abs(self.error) / abs(self.reference) if self.reference else math.inf


def _crossing_errors(source, k, edge, ref):
    """Each crossing of a level that either run crosses more than once in edge k, paired in order.

    Each crossing is timed from its own run's input crossing, so the bound is
    that of a delay to the level.
    """
    found = []
    for name in waveforms.OUTPUT_LEVELS:
        times, ref_times = edge.crossings.get(name, ()), ref.crossings.get(name, ())
        if len(times) <= 1 and len(ref_times) <= 1:
            continue
        if len(times) != len(ref_times):
            raise VerifyError(f"{source} crosses its {name.replace('_pct', '')} {len(times)} times in edge "
                              f"{k + 1}, the direct run {len(ref_times)} times")
        for time, ref_time in zip(times, ref_times):
            value, reference = time - edge.start, ref_time - ref.start
            if not (np.isfinite(value) and np.isfinite(reference)):
                raise VerifyError(f"{source} crossing is not a number")
            found.append(Error("crossing", source, float(value), float(reference)))
    return found


def compare(source, figures, reference):
    """Errors of every edge of one source; edge counts must agree.

    Where both sides carry the output's crossings (waveforms.Edge), a level
    crossed more than once is judged crossing by crossing as well.
    """
    if reference is None:
        raise VerifyError("no direct-run result to compare with")
    if len(figures) != len(reference):
        raise VerifyError(f"{source} gives {len(figures)} edges, the direct run {len(reference)}")
    found = []
    for k, (edge, ref) in enumerate(zip(figures, reference)):
        (delay, slew), (ref_delay, ref_slew) = edge, ref
        for what, value, reference_value in (("delay", delay, ref_delay), ("slew", slew, ref_slew)):
            if not (np.isfinite(value) and np.isfinite(reference_value)):
                raise VerifyError(f"{source} {what} is not a number")
            found.append(Error(what, source, float(value), float(reference_value)))
        if isinstance(edge, waveforms.Edge) and isinstance(ref, waveforms.Edge):
            found += _crossing_errors(source, k, edge, ref)
    return found


def worst(errors):
    """The error with the largest share of its bound; none given fails."""
    if not errors:
        raise VerifyError("no errors to judge")
    return max(errors, key=lambda e: e.share)


def passes(errors):
    return worst(errors).share <= 1.0


# =============================================================================
# Cases of one arc
# =============================================================================

@dataclass
class CaseResult:
    case:     Unseen
    window:   float = math.nan
    errors:   list = field(default_factory=list)
    miss:     str = ""             # a case that cannot be judged misses
    direct:   list = None
    playback: list = None
    solver:   list = None
    final:    float = math.nan     # the solver's last output level, which the runs must reach
    fastest:  float = math.nan     # shortest input or solver output edge, seconds
    traces:   dict = field(default_factory=dict)    # source -> (t, vin, vout)
    inner:    np.ndarray = None    # the solver's inner node, for a model that has one

    def judged(self, source):
        return [e for e in self.errors if e.source == source]


def _figures(t, vin, vout, vdd, thresholds, case, inverting, final=None):
    rising = case.edge == "rise"
    if final is not None and abs(vout[-1] - final) > SETTLED_SHARE * vdd:
        raise MeasureError(f"output ends at {vout[-1]:.4f} V, not settled at {final:.4f} V")
    return edges(t, vin, vout, vdd, thresholds, rising, rising != inverting)


def solver_cases(model, cases, thresholds):
    """Solver figures and the window each case needs."""
    results = [CaseResult(c) for c in cases]
    if not cases:
        return results
    outcomes = solver.solve(model, [Case(c.wave, c.load) for c in cases])
    for result, outcome in zip(results, outcomes):
        if outcome.miss:
            result.miss = f"solver: {outcome.miss}"
            continue
        result.window = DIRECT_WINDOW * outcome.window
        result.final = float(outcome.vout[-1])
        try:
            result.solver = _figures(outcome.t, outcome.vin, outcome.vout, model.vdd, thresholds, result.case,
                                     model.arc.inverting)
        except MeasureError as error:
            result.miss = f"solver: {error}"
        else:
            result.fastest = min([result.case.slew] + [abs(slew) for _, slew in result.solver])
        result.traces["solver"] = (outcome.t, outcome.vin, outcome.vout)
        if outcome.states is not None and len(outcome.states) > 1:
            result.inner = outcome.states[1]
    return results


def transient_figures(data, arc, vdd, thresholds, result):
    return _figures(data["time"], data[f"v({node(arc.pin)})"], data[f"v({node(arc.out)})"], vdd, thresholds,
                    result.case, arc.inverting, result.final)


@dataclass
class DrivenResult:
    case:     Driven
    window:   float = math.nan
    final:    float = math.nan
    fastest:  float = math.nan
    miss:     str = ""
    direct:   list = None      # output (delay from the source, slew) of each edge
    playback: list = None
    pins:     dict = field(default_factory=dict)    # run -> pin (delay from the source, slew) of each edge
    errors:   list = field(default_factory=list)

    def judged(self, source):
        return [e for e in self.errors if e.source == source]


def pin_capacitance(model):
    """Largest input capacitance of the tables, which bounds the pin's time constant."""
    return model.largest_input_capacitance()


def driven_cases(model, cases, thresholds):
    """Window and settled level of each driven case, from the solver's response to the source's ramp."""
    results = [DrivenResult(c) for c in cases]
    if not cases:
        return results
    outcomes = solver.solve(model, [Case(c.wave, c.load) for c in cases])
    pin = pin_capacitance(model)
    for result, outcome in zip(results, outcomes):
        if outcome.miss:
            result.miss = f"solver: {outcome.miss}"
            continue
        network = result.case.network
        tau = network.resistance * (network.capacitance + pin)
        result.window = DIRECT_WINDOW * (outcome.window + DRIVEN_SETTLE * tau)
        result.final = float(outcome.vout[-1])
        result.fastest = result.case.slew
        try:
            figures = _figures(outcome.t, outcome.vin, outcome.vout, model.vdd, thresholds, result.case,
                               model.arc.inverting)
        except MeasureError:
            continue
        result.fastest = min([result.case.slew] + [abs(slew) for _, slew in figures])
    return results


def driven_figures(data, model, thresholds, result, kind):
    """Output and pin figures of one driven run, each timed from the source."""
    arc = model.arc
    pin, out = f"v({node(arc.pin)})", f"v({node(arc.out)})"
    if kind == "playback":
        outside = outside_span(model, data, (pin, out))
        if outside:
            raise MeasureError(outside)
    rising = result.case.edge == "rise"
    source = data[f"v({result.case.network.source})"]
    figures = _figures(data["time"], source, data[out], model.vdd, thresholds, result.case, arc.inverting,
                       result.final)
    try:
        pins = edges(data["time"], source, data[pin], model.vdd, thresholds, rising, rising)
    except MeasureError as error:
        pins = f"pin not measured: {error}"
    return figures, pins


def judge_driven(result):
    if result.miss:
        return
    try:
        result.errors = compare("playback", result.playback, result.direct)
    except VerifyError as error:
        result.miss = str(error)


def judge(result):
    """Errors of the playback and the solver against the direct run of one case."""
    if result.miss:
        return
    try:
        result.errors = compare("playback", result.playback, result.direct) + \
            compare("solver", result.solver, result.direct)
    except VerifyError as error:
        result.miss = str(error)


# =============================================================================
# DC points off the grid
# =============================================================================

def dc_points(vdd, seed, label, random=DC_RANDOM, last=DC_LAST, model=None):
    """Points off every grid line, some inside the last interval of each axis."""
    rng = np.random.default_rng([seed, zlib.crc32(f"{label}/dc".encode())])
    if _stack(model):
        return _kind(model).dc_points(vdd, rng, random, last)
    axis = grid(vdd)
    step = axis[1] - axis[0]

    def value(low, high):
        for _ in range(1000):
            v = float(rng.uniform(low, high))
            if np.min(np.abs(axis - v)) > 0.05 * step:
                return v
        raise VerifyError("no value off the grid in 1000 draws")

    whole = (axis[0], axis[-1])
    top = (axis[-2], axis[-1])
    points = [(value(*whole), value(*whole)) for _ in range(random)]
    points += [(value(*top), value(*whole)) for _ in range(last)]
    points += [(value(*whole), value(*top)) for _ in range(last)]
    points += [(value(*top), value(*top)) for _ in range(last)]
    return points


def _kind(model):
    """The kinds module of a model; one-state for a model that names none."""
    from .kinds import KINDS
    name = getattr(model, "kind", "one-state")
    for module in KINDS:
        if module.NAME == name:
            return module
    raise VerifyError(f"no model kind is named {name!r}")


def _stack(model):
    """Whether a model's kind brings its own DC points, rest state and sessions."""
    return hasattr(_kind(model), "dc_point_run")


def dc_point_run(setup, arc, points):
    body = []
    for vin, vout in points:
        body += [f"alter Vout dc={vout:.9g}", f"dc Vin {vin:.9g} {vin:.9g} 1",
                 "wrdata dcpoints.txt v(n_" + arc.out.lower() + ") i(vout)", "destroy all"]
    nodes = {arc.pin: node(arc.pin), arc.out: node(arc.out)}
    deck = render("dcpoint.sp", **_common(setup), pin=arc.pin, out=arc.out, ports=ports(setup, arc, nodes),
                  body="\n".join(body))
    names = ["v-sweep", f"v({node(arc.out)})", "i(vout)"]
    return Run("dcpoint", deck, {"dcpoints.txt": (names, len(points))})


@dataclass
class DcCheck:
    points:  list            # voltages of each compared value
    table:   np.ndarray
    direct:  np.ndarray
    peak:    float
    names:   list = None     # the current of each value, where a model has more than one
    axes:    tuple = ("Vin", "Vout")

    @property
    def errors(self):
        return np.abs(self.table - self.direct)

    @property
    def worst(self):
        return int(np.argmax(self.errors))

    @property
    def share(self):
        return 100.0 * float(self.errors.max()) / self.peak

    @property
    def passed(self):
        return bool(self.share <= DC_BOUND_PCT)

    def place(self, k):
        text = ", ".join(f"{axis} {value:.4f} V" for axis, value in zip(self.axes, self.points[k]))
        return f"{self.names[k]} at {text}" if self.names else f"at {text}"


def dc_check(model, points, result):
    if _stack(model):
        try:
            found, names, table, direct, peak = _kind(model).dc_compare(model, points, result)
        except csm.ModelError as error:
            raise VerifyError(str(error)) from None
        return DcCheck(found, table, direct, peak, names, ("Vin", "Vout", "Vn"))
    data = result["dcpoints.txt"]
    vin = np.array([p[0] for p in points])
    vout = np.array([p[1] for p in points])
    if len(data["i(vout)"]) != len(points):
        raise VerifyError(f"{len(data['i(vout)'])} DC results for {len(points)} points")
    tolerance = 1e-6
    offset = np.max(np.abs([data["v-sweep"] - vin, data[f"v({node(model.arc.out)})"] - vout]))
    if not offset <= tolerance:
        raise VerifyError("DC results are not at the drawn points")
    current = model.terms("rise")["I"]
    peak = float(np.abs(current.values).max())
    if not peak > 0:
        raise VerifyError(f"{model.arc.label}: the current table is zero")
    return DcCheck(points, current(vin, vout), data["i(vout)"], peak)


# =============================================================================
# Written tables at unseen ramp points
# =============================================================================

def liberty_errors(group, edge, inverting, slew, load, reference):
    """Table figures at one ramp point against the direct run's (delay, slew)."""
    out_edge = edge if not inverting else ("fall" if edge == "rise" else "rise")
    delay_table = group.tables[f"cell_{out_edge}"]
    slew_table = group.tables[f"{out_edge}_transition"]
    if not (delay_table.inside(slew, load) and slew_table.inside(slew, load)):
        raise VerifyError(f"{group.cell}: {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF lies outside its tables")
    figures = [(float(delay_table(slew, load)), float(slew_table(slew, load)))]
    return compare("liberty", figures, reference)


# =============================================================================
# Checks of a configuration
# =============================================================================

@dataclass
class ArcChecks:
    cell:     str
    label:    str
    gated:    bool
    why:      str                   # why an arc is not gated
    cases:    list                  # CaseResult
    dc:       object = None         # DcCheck
    liberty:  list = field(default_factory=list)    # (case, [Error]) of ramp cases
    threshold: float = math.nan
    failures: list = field(default_factory=list)    # text of each gated miss
    row:      str = ""              # the pending row that leaves the cell out
    driven:   list = field(default_factory=list)    # DrivenResult
    stack:    str = ""              # where the input's devices sit in their series stack
    one_state: object = None        # OneState: the one-state model on the same cases, reported
    inner:    list = None           # lowest and highest inner node of every played-back and solved case
    rest:     list = field(default_factory=list)    # rest states of the model and the kit cell, reported

    def widen(self, values):
        values = np.asarray(values, dtype=float)
        if values.size:
            low, high = float(values.min()), float(values.max())
            self.inner = [low, high] if self.inner is None else [min(self.inner[0], low), max(self.inner[1], high)]

    @property
    def left_out(self):
        """Left out of the library by a present row: measured, reported and not gated."""
        return not self.gated and bool(self.row)


STACK_TEXT = {"output": "next to the output", "rail": "next to the rail", "inner": "inside the stack"}


def stack_sides(kit, view):
    """Where each input's devices sit in their series stacks, by input, from the kit's schematic netlist."""
    with open(kit.schematic(view.flavour)) as handle:
        found = netlist.stack_sides(handle.read(), view.name, [view.supply, view.ground], view.outputs,
                                    kit.schematic(view.flavour))
    sides = {}
    for pin in view.inputs:
        places = [STACK_TEXT[p] for p in found.get(pin.lower(), ()) if p != "none"]
        sides[pin] = " and ".join(places) if places else "in no stack"
    return sides


def library_cells(lib_dir, corner):
    """Timing groups of every cell in the written libraries of a corner."""
    found = {}
    for path in sorted(glob.glob(os.path.join(lib_dir, corner, "*.lib"))):
        for cell, groups in read_tables(path).items():
            found[cell] = groups
    return found


def _chunks(items, size=CHUNK):
    return [items[k:k + size] for k in range(0, len(items), size)]


def _driven_chunks(results, size=CHUNK):
    """Sessions of driven cases, each of one driver topology, in a fixed order."""
    topologies = []
    for result in results:
        if result.case.network.topology not in topologies:
            topologies.append(result.case.network.topology)
    return [part for topology in topologies
            for part in _chunks([r for r in results if r.case.network.topology == topology], size)]


def check(config, backend="loky", settings=None, log=print, folder=None, published=None):
    """Unseen-point, DC and written-table checks of every arc; returns the arcs' checks.

    A cell in the written library is played back from the subcircuits that the
    build published (named in published, path to SHA-256); any other cell from
    tables written into the verify folder, so that nothing is published here.
    """
    from . import build
    from .kit import Kit

    settings = settings or build.default_settings()
    folder = folder or os.path.join(build.BUILD, config.name, "verify")
    shipped_folders = {os.path.dirname(name) for name in (published or {})}
    checks = []
    for corner in config.corners:
        kit = Kit(config.kit, corner)
        cells = build.prepare(kit, corner, config.cells)
        build.arc_models(cells, settings, log, backend)
        try:
            written = library_cells(config.lib_dir, corner)
        except LibertyError as error:
            raise VerifyError(str(error)) from None
        pending = build.read_pending()

        jobs, plans = {}, []
        for cell in cells:
            row = build.left_out(pending, config.signoff, cell.name, corner)
            sides = stack_sides(kit, cell.view)
            for arc in cell.arcs:
                model = cell.models.get(arc.label)
                gated = cell.name in written
                why = "" if gated else (f"left out of the library by {row}" if row else
                                        "missing from the written library with no present row")
                if model is None:
                    item = ArcChecks(cell.name, arc.label, gated, why, [], row=row)
                    item.failures.append(f"no model: {cell.misses.get(arc.label, 'not built')}")
                    checks.append(item)
                    continue
                item = ArcChecks(cell.name, arc.label, gated, why, [], row=row, stack=sides.get(arc.pin, ""))
                shipped = build.playback_folder(config, corner, cell.name)
                if gated and shipped in shipped_folders:
                    folder_of_tables = shipped
                else:
                    if gated and published is not None:
                        item.failures.append(f"the build published no playback folder {shipped}")
                    folder_of_tables = os.path.join(folder, "xspice", corner, cell.name)
                    xspice.write(model, cell.view, folder_of_tables)
                table_dir = os.path.relpath(folder_of_tables, os.path.join(settings.runs, "run"))
                thresholds = cell.header.thresholds
                slews = list(cell.view.slews)
                loads = list(cell.view.loads)
                for group in written.get(cell.name, []):
                    slews += list(group.tables["cell_rise"].x)
                    loads += list(group.tables["cell_rise"].y)
                try:
                    cases, item.threshold = draw(model, slews, loads, thresholds, config.seeds)
                except (solver.SolverError, VerifyError, MeasureError) as error:
                    item.failures.append(f"unseen cases cannot be drawn: {error}")
                    cases = []
                item.cases = solver_cases(model, cases, thresholds)
                runnable = [r for r in item.cases if not r.miss]
                single = getattr(model, "one_state", None)
                if single is not None:
                    item.one_state = OneState(single)
                    one_dir = os.path.join(folder, "xspice", corner, cell.name, "one-state")
                    xspice.write(single, cell.view, one_dir)
                    one_dir = os.path.relpath(one_dir, os.path.join(settings.runs, "run"))
                    one_text, _ = xspice.model_subcircuit(single, cell.view, prefix=one_dir)
                text, _ = xspice.model_subcircuit(model, cell.view, prefix=table_dir)
                parts = _chunks(runnable)
                for k, part in enumerate(parts):
                    direct = [DirectCase(r.case.wave, r.case.load, r.window, r.fastest) for r in part]
                    jobs[(arc.label, "direct", k)] = direct_run(cell.setup, arc, direct)
                    jobs[(arc.label, "playback", k)] = playback_run(cell.setup, model, direct, table_dir,
                                                                    text=text)
                    if single is not None:
                        jobs[(arc.label, "one-state-playback", k)] = playback_run(cell.setup, single, direct, one_dir,
                                                                                  text=one_text)

                try:
                    drawn = draw_driven(model, slews, loads, thresholds, config.seeds, kit.wire_rc(cell.view.flavour))
                except (VerifyError, MeasureError, KitError) as error:
                    item.failures.append(f"driven cases cannot be drawn: {error}")
                    drawn = []
                item.driven = driven_cases(model, drawn, thresholds)
                driven = _driven_chunks([r for r in item.driven if not r.miss])
                for k, part in enumerate(driven):
                    cases_of_part = [DirectCase(r.case.wave, r.case.load, r.window, r.fastest, r.case.network)
                                     for r in part]
                    jobs[(arc.label, "driven-direct", k)] = direct_run(cell.setup, arc, cases_of_part)
                    jobs[(arc.label, "driven-playback", k)] = playback_run(cell.setup, model, cases_of_part,
                                                                           table_dir, text=text)
                    if single is not None:
                        jobs[(arc.label, "one-state-driven", k)] = playback_run(cell.setup, single, cases_of_part,
                                                                                one_dir, text=one_text)

                points = dc_points(cell.setup.vdd, config.seeds[0], arc.label, model=model)
                jobs[(arc.label, "dc", 0)] = (_kind(model).dc_point_run(cell.setup, arc, points) if _stack(model)
                                              else dc_point_run(cell.setup, arc, points))
                if _stack(model):
                    jobs[(arc.label, "rest", 0)] = _kind(model).rest_run(cell.setup, arc)
                plans.append((cell, arc, model, item, parts, driven, points))
                checks.append(item)

        log(f"cases drawn and solved for {len(plans)} arcs")
        outputs = dict(zip(jobs, build.run_all(list(jobs.values()), settings, log, backend)))
        for cell, arc, model, item, parts, driven, points in plans:
            vdd, thresholds = cell.setup.vdd, cell.header.thresholds
            for k, part in enumerate(driven):
                for kind in ("direct", "playback"):
                    data = outputs[(arc.label, f"driven-{kind}", k)]
                    for j, result in enumerate(part):
                        for name, *_ in playback_bounds(model) if kind == "playback" and _stack(model) else ():
                            item.widen(data[f"tran{j}.txt"][name])
                        try:
                            figures, result.pins[kind] = driven_figures(data[f"tran{j}.txt"], model, thresholds,
                                                                        result, kind)
                        except MeasureError as error:
                            result.miss = result.miss or f"{kind}: {error}"
                            continue
                        setattr(result, kind, figures)
            for result in item.driven:
                judge_driven(result)

            for k, part in enumerate(parts):
                for kind in ("direct", "playback"):
                    data = outputs[(arc.label, kind, k)]
                    for j, result in enumerate(part):
                        trace = data[f"tran{j}.txt"]
                        for name, *_ in playback_bounds(model) if kind == "playback" and _stack(model) else ():
                            item.widen(trace[name])
                        try:
                            if kind == "playback":
                                outside = outside_span(model, trace, (f"v({node(arc.pin)})", f"v({node(arc.out)})"))
                                if outside:
                                    raise MeasureError(outside)
                            figures = transient_figures(trace, arc, vdd, thresholds, result)
                        except MeasureError as error:
                            result.miss = result.miss or f"{kind}: {error}"
                            continue
                        setattr(result, kind, figures)
                        result.traces[kind] = (trace["time"], trace[f"v({node(arc.pin)})"],
                                               trace[f"v({node(arc.out)})"])
            for result in item.cases:
                judge(result)
                if result.inner is not None:
                    item.widen(result.inner)
            if item.one_state is not None:
                item.one_state.judge(item, parts, driven, outputs, arc, thresholds)
            item.dc = dc_check(model, points, outputs[(arc.label, "dc", 0)])
            if _stack(model):
                try:
                    item.rest = _kind(model).rest_states(model, cell.setup, outputs[(arc.label, "rest", 0)])
                except solver.SolverError as error:
                    item.failures.append(f"no rest state of the model: {error}")
            # a pin with one arc has one timing group, written without when
            single = sum(1 for a in cell.arcs if a.pin == arc.pin) == 1
            when = "" if single else arc.when
            groups = [g for g in written.get(cell.name, []) if g.related_pin == arc.pin and g.when == when]
            if item.gated and len(groups) != 1:
                item.failures.append(f"{len(groups)} timing groups of pin {arc.pin} with when {when!r} "
                                     f"in the written library")
            for result in item.cases:
                if result.case.family != "ramp" or not groups or result.direct is None:
                    continue
                try:
                    errors = liberty_errors(groups[0], result.case.edge, arc.inverting, result.case.slew,
                                            result.case.load, result.direct)
                except VerifyError as error:
                    item.failures.append(f"liberty: {error}")
                    continue
                item.liberty.append((result, errors))
            _judge_arc(item)
    return checks


@dataclass
class OneState:
    """Today's one-state model of a stack arc on the two-state model's own cases, reported and never gated."""
    model:   object
    cases:   list = field(default_factory=list)     # CaseResult
    driven:  list = field(default_factory=list)     # DrivenResult

    def judge(self, item, parts, driven, outputs, arc, thresholds):
        vdd = self.model.vdd
        outcomes = solver.solve(self.model, [Case(r.case.wave, r.case.load) for r in item.cases])
        by_case = {}
        for result, outcome in zip(item.cases, outcomes):
            mine = CaseResult(result.case, window=result.window, final=result.final, fastest=result.fastest,
                              direct=result.direct)
            if outcome.miss:
                mine.miss = f"solver: {outcome.miss}"
            else:
                try:
                    mine.solver = _figures(outcome.t, outcome.vin, outcome.vout, vdd, thresholds, result.case,
                                           arc.inverting)
                except MeasureError as error:
                    mine.miss = f"solver: {error}"
            by_case[id(result)] = mine
            self.cases.append(mine)
        for k, part in enumerate(parts):
            data = outputs[(arc.label, "one-state-playback", k)]
            for j, result in enumerate(part):
                mine = by_case[id(result)]
                trace = data[f"tran{j}.txt"]
                try:
                    outside = outside_span(self.model, trace, (f"v({node(arc.pin)})", f"v({node(arc.out)})"))
                    if outside:
                        raise MeasureError(outside)
                    mine.playback = transient_figures(trace, arc, vdd, thresholds, result)
                except MeasureError as error:
                    mine.miss = mine.miss or f"playback: {error}"
        for mine in self.cases:
            for source in SOURCES:
                figures = getattr(mine, source)
                if figures is None or mine.direct is None:
                    continue
                try:
                    mine.errors += compare(source, figures, mine.direct)
                except VerifyError as error:
                    mine.miss = mine.miss or str(error)

        for k, part in enumerate(driven):
            data = outputs[(arc.label, "one-state-driven", k)]
            for j, result in enumerate(part):
                mine = DrivenResult(result.case, window=result.window, final=result.final, fastest=result.fastest,
                                    direct=result.direct)
                try:
                    mine.playback, _ = driven_figures(data[f"tran{j}.txt"], self.model, thresholds, mine, "playback")
                    mine.errors = compare("playback", mine.playback, mine.direct)
                except (MeasureError, VerifyError) as error:
                    mine.miss = str(error)
                self.driven.append(mine)

    def worst(self, family, source, what):
        errors = [e for r in self.cases if r.case.family == family for e in r.judged(source) if e.what == what]
        return worst(errors) if errors else None

    def driven_worst(self, what):
        errors = [e for r in self.driven for e in r.judged("playback") if e.what == what]
        return worst(errors) if errors else None

    def untimed(self, family, source):
        return sum(1 for r in self.cases if r.case.family == family and not r.judged(source))


def _describe(case):
    if isinstance(case, Driven):
        return (f"driven {case.edge} through {case.network.describe()}, {case.slew * 1e12:.4g} ps, "
                f"{case.load * 1e15:.4g} fF" + (", fixed" if case.seed is None else ""))
    text = f"{case.family} {case.edge}, {case.slew * 1e12:.4g} ps, {case.load * 1e15:.4g} fF"
    extra = {"ratio": "tail {:.3g} slews", "level": "level {:.4f} V", "hold": "hold {:.4g} ps"}
    for key, pattern in extra.items():
        if key in case.params:
            value = case.params[key] * (1e12 if key == "hold" else 1)
            text += ", " + pattern.format(value)
    return text


def _judge_arc(item):
    """Failures of one arc: a gated case that misses or cannot be judged, the DC and table checks."""
    for result in item.cases:
        if not result.case.gated:
            continue
        if result.miss:
            item.failures.append(f"unseen {_describe(result.case)}: {result.miss}")
            continue
        for source in ("playback", "solver"):
            for what in JUDGED:
                errors = [e for e in result.judged(source) if e.what == what]
                if what == "crossing" and not errors:
                    continue
                if not passes(errors):
                    bad = worst(errors)
                    item.failures.append(f"unseen {what} {source} {_describe(result.case)}: "
                                         f"{bad.error * 1e12:+.3f} ps ({bad.pct:.2f} %) against "
                                         f"{bad.reference * 1e12:.3f} ps")
    for result in item.driven:
        if result.miss:
            item.failures.append(f"{_describe(result.case)}: {result.miss}")
            continue
        for what in JUDGED:
            errors = [e for e in result.judged("playback") if e.what == what]
            if what == "crossing" and not errors:
                continue
            if not passes(errors):
                bad = worst(errors)
                item.failures.append(f"{what} playback {_describe(result.case)}: {bad.error * 1e12:+.3f} ps "
                                     f"({bad.pct:.2f} %) against {bad.reference * 1e12:.3f} ps")
    if item.dc is not None and not item.dc.passed:
        item.failures.append(f"DC current {item.dc.share:.3f} % of the peak {item.dc.place(item.dc.worst)}, "
                             f"over {DC_BOUND_PCT:g} %")
    for result, errors in item.liberty:
        if not passes(errors):
            bad = worst(errors)
            item.failures.append(f"liberty {bad.what} {_describe(result.case)}: {bad.error * 1e12:+.3f} ps "
                                 f"({bad.pct:.2f} %) against {bad.reference * 1e12:.3f} ps")
    if item.gated and not item.liberty:
        item.failures.append("liberty: no ramp case to read the written tables at")


# =============================================================================
# Results
# =============================================================================

SOURCES = ("playback", "solver")


def family_worst(item, family, source, what):
    errors = [e for r in item.cases if r.case.family == family and not r.miss
              for e in r.judged(source) if e.what == what]
    return worst(errors) if errors else None


def _error_record(error):
    if error is None:
        return None
    return {"error_ps": error.error * 1e12, "pct": error.pct, "reference_ps": error.reference * 1e12,
            "share_of_bound": error.share}


def _case_record(result):
    case = result.case
    record = {"family": case.family, "edge": case.edge, "seed": case.seed, "slew_ps": case.slew * 1e12,
              "load_fF": case.load * 1e15, "gated": case.gated, "miss": result.miss,
              "params": {k: v for k, v in case.params.items()}}
    for source in ("direct",) + SOURCES:
        figures = getattr(result, source)
        record[f"{source}_ps"] = None if figures is None else [[d * 1e12, s * 1e12] for d, s in figures]
        repeated = _repeated_record(figures)
        if repeated:
            record[f"{source}_crossings_ps"] = repeated
    return record


def _repeated_record(figures):
    """Crossings of every level crossed more than once, by edge, in ps from the input's crossing."""
    if not isinstance(figures, list):
        return None
    found = [{name: [(time - edge.start) * 1e12 for time in edge.crossings[name]] for name in edge.repeated()}
             for edge in figures if isinstance(edge, waveforms.Edge)]
    return found if any(found) else None


def _pair_record(figures):
    if figures is None or isinstance(figures, str):
        return figures
    return [[d * 1e12, s * 1e12] for d, s in figures]


def _driven_record(result):
    case, network = result.case, result.case.network
    record = {"driver": network.kind, "resistance_ohm": network.resistance,
              "wire_capacitance_fF": network.capacitance * 1e15, "length_um": network.length,
              "segments": network.segments, "edge": case.edge, "seed": case.seed, "slew_ps": case.slew * 1e12,
              "load_fF": case.load * 1e15, "miss": result.miss,
              "direct_ps": _pair_record(result.direct), "playback_ps": _pair_record(result.playback),
              "pin_direct_ps": _pair_record(result.pins.get("direct")),
              "pin_playback_ps": _pair_record(result.pins.get("playback"))}
    for what in ("delay", "slew"):
        errors = [e for e in result.judged("playback") if e.what == what]
        record[f"{what}_error"] = _error_record(worst(errors)) if errors else None
    return record


def records(checks):
    out = []
    for item in checks:
        entry = {"cell": item.cell, "arc": item.label, "stack": item.stack, "gated": item.gated,
                 "not_gated_because": item.why,
                 "switching_threshold_V": item.threshold, "failures": item.failures,
                 "cases": [_case_record(r) for r in item.cases], "worst": {},
                 "driven": [_driven_record(r) for r in item.driven]}
        for family in FAMILIES:
            for source in SOURCES:
                for what in ("delay", "slew"):
                    entry["worst"][f"{family}/{source}/{what}"] = _error_record(
                        family_worst(item, family, source, what))
        if item.dc is not None:
            entry["dc"] = {"points": len(item.dc.points), "worst_pct_of_peak": item.dc.share,
                           "at": item.dc.place(item.dc.worst), "at_V": list(map(float, item.dc.points[item.dc.worst])),
                           "peak_uA": item.dc.peak * 1e6}
        if item.inner is not None:
            entry["inner_node_V"] = item.inner
        if item.rest:
            entry["rest_state_V"] = [dict(zip(("vin", "model_vout", "model_vn", "kit_vout", "kit_vn"), row))
                                     for row in item.rest]
        if item.one_state is not None:
            entry["one_state"] = {"worst": {f"{family}/{source}/{what}": _error_record(
                                                item.one_state.worst(family, source, what))
                                            for family in FAMILIES for source in SOURCES
                                            for what in ("delay", "slew")},
                                  "not_timed": {f"{family}/{source}": item.one_state.untimed(family, source)
                                                for family in FAMILIES for source in SOURCES},
                                  "driven": {what: _error_record(item.one_state.driven_worst(what))
                                             for what in ("delay", "slew")},
                                  "driven_not_timed": sum(1 for r in item.one_state.driven if not r.errors)}
        liberty = [e for _, errors in item.liberty for e in errors]
        entry["liberty"] = {"points": len(item.liberty),
                            "delay": _error_record(worst([e for e in liberty if e.what == "delay"])
                                                   if liberty else None),
                            "slew": _error_record(worst([e for e in liberty if e.what == "slew"])
                                                  if liberty else None)}
        out.append(entry)
    return out


def _cell(error):
    if error is None:
        return "none"
    return f"{error.error * 1e12:+.3f} ps ({error.pct:.2f} %)"


def summary(checks, identity, config):
    lines = [f"# Unseen-point checks of {config.source}", "",
             f"Run: {identity}. Seeds {', '.join(str(s) for s in config.seeds)}. Every error is the model "
             f"figure less the direct transistor-level run, and the bound is {BOUND_PCT:g} % or "
             f"{BOUND_TIME * 1e12:g} ps, whichever is larger, on the worst case. Band cases are plateaus held "
             f"within {BAND / 2 * 1e3:g} mV of the switching threshold and are reported, not gated.", ""]
    for item in checks:
        lines += [f"## {item.label}", ""]
        if item.stack:
            lines += [f"Input {item.label.split('/')[1].split('->')[0]}: {item.stack} "
                      f"(its devices in the kit's schematic netlist).", ""]
        if not item.gated:
            lines += [f"Not gated: {item.why}.", ""]
        if item.cases:
            lines += [f"Switching threshold {item.threshold:.4f} V.", "",
                      "| family | cases | playback delay | playback slew | solver delay | solver slew |",
                      "|---|---|---|---|---|---|"]
            for family in FAMILIES:
                count = sum(1 for r in item.cases if r.case.family == family)
                missed = sum(1 for r in item.cases if r.case.family == family and r.miss)
                cells = [_cell(family_worst(item, family, source, what))
                         for source in SOURCES for what in ("delay", "slew")]
                text = f"{count}, {missed} not timed" if missed else f"{count}"
                lines.append(f"| {family} | {text} | " + " | ".join(cells) + " |")
            lines.append("")
        if item.driven:
            lines += ["Driven inputs: delay from the source's 50 % crossing to the output's, and the output "
                      "slew, playback less the transistor run under the same driver. The pin's delay from the "
                      "source and its slew are given for both runs.", "",
                      "| driver | edge | slew ps | load fF | delay ps | error | slew ps | error | "
                      "pin delay ps (direct, playback) | pin slew ps (direct, playback) |",
                      "|---|---|---|---|---|---|---|---|---|---|"]
            for result in item.driven:
                lines.append(_driven_row(result))
            lines.append("")
        repeated = [r for r in list(item.cases) + list(item.driven)
                    if isinstance(r.direct, list) and any(isinstance(e, waveforms.Edge) and e.repeated()
                                                          for e in r.direct)]
        if repeated:
            crossing = [e for r in repeated for e in r.errors if e.what == "crossing"]
            lines.append(f"Cases whose direct output crosses a level more than once in an edge: {len(repeated)}, "
                         f"every crossing paired in order, worst crossing "
                         f"{_cell(worst(crossing)) if crossing else 'not judged'}.")
        if item.inner is not None:
            lines += [f"Inner node from {item.inner[0]:.4f} V to {item.inner[1]:.4f} V over every played-back "
                      f"and solved case; a case that leaves its measured span misses.", ""]
        for vin, model_vout, model_vn, kit_vout, kit_vn in item.rest:
            lines.append(f"Rest state at input {vin:.3f} V: output {model_vout:.4f} V and inner node {model_vn:.4f} V "
                         f"in the model, {kit_vout:.4f} V and {kit_vn:.4f} V in the kit cell (reported, not gated).")
        if item.rest:
            lines.append("")
        if item.one_state is not None:
            lines += one_state_lines(item)
        if item.dc is not None:
            lines.append(f"DC current at {len(item.dc.points)} points off the grid: worst "
                         f"{item.dc.share:.3f} % of the peak {item.dc.peak * 1e6:.1f} uA "
                         f"(bound {DC_BOUND_PCT:g} %).")
        liberty = [e for _, errors in item.liberty for e in errors]
        if liberty:
            lines.append(f"Written tables at {len(item.liberty)} ramp points: worst delay "
                         f"{_cell(worst([e for e in liberty if e.what == 'delay']))}, worst slew "
                         f"{_cell(worst([e for e in liberty if e.what == 'slew']))}.")
        lines.append("")
        for text in item.failures:
            lines.append(f"- FAIL {text}")
        for result in item.cases:
            if not result.case.gated and result.miss:
                lines.append(f"- not gated, {_describe(result.case)}: {result.miss}")
        lines.append("")
    return "\n".join(lines) + "\n"


def one_state_lines(item):
    """The one-state model beside the two-state model, on the same cases and direct runs."""
    single = item.one_state
    lines = ["The same cases with the inner node left out of the state (today's one-state model, built and "
             "checked but not written), against the same direct runs. Reported, not gated.", "",
             "| family | model | playback delay | playback slew | solver delay | solver slew | not timed |",
             "|---|---|---|---|---|---|---|"]
    for family in FAMILIES:
        if not any(r.case.family == family for r in item.cases):
            continue
        two = [_cell(family_worst(item, family, source, what)) for source in SOURCES for what in ("delay", "slew")]
        one = [_cell(single.worst(family, source, what)) for source in SOURCES for what in ("delay", "slew")]
        missed_two = sum(1 for r in item.cases if r.case.family == family and r.miss)
        missed_one = max(single.untimed(family, source) for source in SOURCES)
        lines.append(f"| {family} | two-state | " + " | ".join(two) + f" | {missed_two} |")
        lines.append(f"| {family} | one-state | " + " | ".join(one) + f" | {missed_one} |")
    if single.driven:
        two = []
        for what in ("delay", "slew"):
            errors = [e for r in item.driven for e in r.judged("playback") if e.what == what]
            two.append(_cell(worst(errors) if errors else None))
        one = [_cell(single.driven_worst(what)) for what in ("delay", "slew")]
        lines.append(f"| driven | two-state | {two[0]} | {two[1]} | | | "
                     f"{sum(1 for r in item.driven if r.miss)} |")
        lines.append(f"| driven | one-state | {one[0]} | {one[1]} | | | "
                     f"{sum(1 for r in single.driven if not r.errors)} |")
    lines.append("")
    return lines


def _driven_row(result):
    case = result.case
    head = (f"| {case.network.describe()}{' (fixed)' if case.seed is None else ''} | {case.edge} | "
            f"{case.slew * 1e12:.4g} | {case.load * 1e15:.4g} |")
    if result.miss or not result.errors:
        return head + f" miss: {result.miss} | | | | | |"
    cells = []
    for what in ("delay", "slew"):
        bad = worst([e for e in result.judged("playback") if e.what == what])
        cells += [f"{bad.reference * 1e12:.3f}", _cell(bad)]
    for index in (0, 1):
        pair = []
        for kind in ("direct", "playback"):
            pins = result.pins.get(kind)
            pair.append("none" if not isinstance(pins, list) else
                        "/".join(f"{edge[index] * 1e12:.3f}" for edge in pins))
        cells.append(", ".join(pair))
    return head + " " + " | ".join(cells) + " |"


def save_worst(checks, folder):
    """Traces of the worst case of each family over every arc, for the report's figures."""
    for family in FAMILIES:
        best = None
        for item in checks:
            for result in item.cases:
                if result.case.family != family or result.miss or not result.errors:
                    continue
                share = worst(result.errors).share
                if best is None or share > best[0]:
                    best = (share, item, result)
        if best is None:
            continue
        share, item, result = best
        arrays = {}
        for source, (t, vin, vout) in result.traces.items():
            arrays[f"{source}_t"], arrays[f"{source}_vin"], arrays[f"{source}_vout"] = t, vin, vout
        np.savez_compressed(os.path.join(folder, f"worst_{family}.npz"), **arrays,
                            label=item.label, describe=_describe(result.case), share=share)


def verdict(checks):
    """(fails, line) for every miss; an arc left out by a present row is reported and not gated."""
    lines = []
    for item in checks:
        for text in item.failures:
            if item.left_out:
                lines.append((False, f"not gated, {item.why}: {item.label} {text}"))
            else:
                lines.append((True, f"FAIL {item.label} {text}"))
        if not item.gated and not item.left_out:
            lines.append((True, f"FAIL {item.label} {item.why}"))
    return lines


# =============================================================================
# Build gate
# =============================================================================

RUN_STAMP = re.compile(r"commit (.+?), code ([0-9a-f]+), configuration ([0-9a-f]+), ")


def run_stamp(identity):
    """Commit label, code digest and configuration digest of a run identity."""
    match = RUN_STAMP.match(identity) if isinstance(identity, str) else None
    return (match[1], match[2], match[3]) if match else None


def other_run(recorded, current):
    """Why a recorded run is not of the current code and configuration; empty when it is."""
    theirs, ours = run_stamp(recorded), run_stamp(current)
    if theirs is None:
        return f"its run identity {recorded!r} does not read"
    if ours is None:
        return f"this run's identity {current!r} does not read"
    if theirs[1] != ours[1]:
        return (f"it is of code {theirs[1]} (commit {theirs[0]}), and this run has code {ours[1]} "
                f"(commit {ours[0]})")
    if theirs[2] != ours[2]:
        return f"it is of configuration {theirs[2]}, and this run has configuration {ours[2]}"
    return ""


def command(name, config):
    """The adcurra command line that runs NAME on a configuration."""
    return f"adcurra {name}" + ("" if config.source.startswith("embedded ") else f" --config {config.source}")


def first_line(failures):
    """The first recorded failure on one line, with a count of the rest."""
    if not isinstance(failures, list) or not failures:
        return "no failure recorded"
    text = " ".join(str(failures[0]).split())
    return text + (f", and {len(failures) - 1} more" if len(failures) > 1 else "")


def passed_record(path, config, identity, what, again):
    """The record at path of a passing run of the configuration at this run's commit; fails in one line."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError:
        raise VerifyError(f"{path} is missing, so no {what} of {config.source} passed; {again}") from None
    except ValueError as error:
        raise VerifyError(f"{path} does not parse ({error}); {again}") from None
    if not isinstance(data, dict):
        raise VerifyError(f"{path} holds no {what} record; {again}")
    if data.get("config") != config.source:
        raise VerifyError(f"{path} is of {data.get('config')}, not of {config.source}; {again}")
    if data.get("passed") is not True:
        raise VerifyError(f"{path} records a {what} that did not pass ({first_line(data.get('failures'))}); "
                          f"{again}")
    reason = other_run(data.get("run"), identity)
    if reason:
        raise VerifyError(f"{path}: {reason}; {again}, because only a {what} of the same code is read")
    return data


def unchanged_outputs(path, data, again):
    """The files that a record names by SHA-256, each as it is now; fails in one line otherwise."""
    outputs = data.get("outputs")
    if not isinstance(outputs, dict):
        raise VerifyError(f"{path} names no outputs; {again}")
    for name, digest in sorted(outputs.items()):
        try:
            current = file_digest(name).hex()
        except OSError:
            raise VerifyError(f"{name} is gone since {path} was written; {again}") from None
        if current != digest:
            raise VerifyError(f"{name} has changed since {path} was written; {again}")
    return outputs


def build_gate(config, identity, root=None):
    """Outputs of the last build of the configuration, which must have passed with this code."""
    from . import build

    path = os.path.join(root or build.BUILD, config.name, "checks.json")
    again = f"run {command('lib', config)} first"
    return unchanged_outputs(path, passed_record(path, config, identity, "build", again), again)


# =============================================================================
# Command
# =============================================================================

def _write_record(path, record):
    write_atomic(path, json.dumps(record, indent=1, default=float))


def _clear(folder):
    """Summary, worst-case traces and tables of an earlier run removed before this one starts."""
    for path in [os.path.join(folder, "verify.md")] + glob.glob(os.path.join(folder, "worst_*.npz")):
        try:
            os.remove(path)
        except FileNotFoundError:
            pass
    shutil.rmtree(os.path.join(folder, "xspice"), ignore_errors=True)


def pre_checks(config, folder, settings, identity):
    """Outputs of the build; fails in one line before anything of an earlier run is touched."""
    from . import build
    from .kit import Kit, split_cell_name

    for place in (folder, settings.cache, settings.runs, os.path.join(build.BUILD, "netlists")):
        build.writable(place)
    simulator_install()

    # the kit is checked before the build, so a wrong kit name is the error shown
    flavours = sorted({split_cell_name(name)[1] for name in config.cells})
    for corner in config.corners:
        kit = Kit(config.kit, corner)
        for flavour in flavours:
            kit.wire_rc(flavour)

    return build_gate(config, identity)


def main(config, backend="loky", folder=None):
    from . import build

    folder = folder or os.path.join(build.BUILD, config.name, "verify")
    settings = build.default_settings()
    identity = build.run_id(config)
    outputs = pre_checks(config, folder, settings, identity)

    log = build.Log(os.path.join(folder, "verify.log"))
    log(f"verify {config.source}: seeds {config.seeds}")
    log(f"run: {identity}")

    # written as not passed first, so a killed run leaves no earlier pass behind
    path = os.path.join(folder, "verify.json")
    record = {"run": identity, "config": config.source, "seeds": config.seeds, "passed": False,
              "failures": ["verify did not finish"]}
    _write_record(path, record)
    _clear(folder)

    try:
        record["outputs"] = outputs
        checks = check(config, backend, settings, log=log, folder=folder, published=record["outputs"])
        record.update(bound={"pct": BOUND_PCT, "ps": BOUND_TIME * 1e12, "dc_pct_of_peak": DC_BOUND_PCT},
                      arcs=records(checks))
        with open(os.path.join(folder, "verify.md"), "w") as handle:
            handle.write(summary(checks, identity, config))
        save_worst(checks, folder)
        lines = verdict(checks)
    except BaseException as error:
        record["failures"] = [f"{type(error).__name__}: {error}"]
        _write_record(path, record)
        log(f"verify failed: {error}")
        raise

    failed = False
    for failing, text in lines:
        failed = failed or failing
        log(text)
    record.update(passed=not failed, failures=[text for failing, text in lines if failing])
    _write_record(path, record)
    log(f"wrote {os.path.join(folder, 'verify.md')}")
    log("verify " + ("failed" if failed else "passed"))
    return not failed
