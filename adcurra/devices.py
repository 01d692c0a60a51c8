# -----------------------------------------------------------------------------
# devices.py    finFET sweeps, square-law fits and closed-form times
# -----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np

from . import netlist
from .csm import (ABSTOL, AC_FREQUENCY, FAST_RAMP, MARGIN_STEPS, MODEL_OPTIONS, RELTOL, SIGNAL_RATIO,
                  TOP_HOLD_STEPS, ramp_sample_times, two_rate_ramps)
from .kit import KitError
from .ngspice import Run, render

# test device
LENGTH          = 20e-9
FINS            = 1
SWEEP_STEP      = 0.01        # volts, both axes of Id(Vgs, Vds) and the C-V axis

# fit windows, shares of VDD
BETA_WINDOW     = (0.4, 0.7)  # Vgs, with Vds at VDD
LAMBDA_WINDOW   = (0.9, 1.0)  # Vds, with Vgs at VDD
MIN_POINTS      = 5

RC_DELAY        = 0.69        # ln 2, step response of an RC to its 50 % point
POLARITIES      = ("n", "p")


class DeviceError(Exception):
    pass


# =============================================================================
# Decks
# =============================================================================

@dataclass
class DeviceSetup:
    """One test finFET of a flavour."""
    flavour:  str
    polarity: str             # n or p
    device:   str             # model name on the kit card
    models:   str
    osdi:     str
    vdd:      float
    temp:     float

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    @property
    def label(self):
        return f"{self.device} ({self.flavour})"


def device_setups(kit, flavour, header):
    """The n and p finFET of a flavour, named from the adapter's flavour table."""
    table = kit.flavour(flavour)
    with open(kit.models) as handle:
        card = handle.read()
    setups = []
    for polarity, device in (("n", table.nmos), ("p", table.pmos)):
        if not re.search(r"^\s*\.model\s+" + re.escape(device) + r"\s", card, re.M | re.I):
            raise KitError(f"{kit.models} defines no model {device} for flavour {flavour}")
        setups.append(DeviceSetup(flavour, polarity, device, kit.models, kit.osdi, header.vdd, header.temp))
    return setups


def axis(vdd):
    """Magnitudes of the sweep, 0 to VDD in whole steps."""
    intervals = round(vdd / SWEEP_STEP)
    if intervals < MIN_POINTS or abs(intervals * SWEEP_STEP - vdd) > 1e-9:
        raise DeviceError(f"VDD {vdd:g} V is not a whole number of {SWEEP_STEP * 1e3:g} mV sweep steps")
    return np.linspace(0.0, vdd, intervals + 1)


def _common(setup):
    return dict(device=setup.device, models=setup.models, osdi=setup.osdi, temp=f"{setup.temp:.6g}",
                options=MODEL_OPTIONS, length=f"{LENGTH:.6g}", fins=str(FINS))


def _volts(value):
    return f"{value:.9g}"


def iv_run(setup):
    points = len(axis(setup.vdd))
    step = setup.sign * SWEEP_STEP
    stop = setup.sign * (setup.vdd + SWEEP_STEP / 2)
    deck = render("device_iv.sp", **_common(setup), stop=_volts(stop), step=_volts(step))
    return Run("device-iv", deck, {"iv.txt": (["v-sweep", "v(d)", "i(vdrain)"], points ** 2)})


def _ramp_shape(vdd):
    """Ramp ends in magnitude, output step and the hold at the top of the fast ramp."""
    points = len(axis(vdd))
    low, high = -MARGIN_STEPS * SWEEP_STEP, vdd + MARGIN_STEPS * SWEEP_STEP
    tstep = FAST_RAMP / (points - 1 + 2 * MARGIN_STEPS)
    return low, high, tstep, TOP_HOLD_STEPS * tstep


def cv_run(setup):
    low, high, tstep, hold = _ramp_shape(setup.vdd)
    slow, fast, tstop = two_rate_ramps(setup.sign * low, setup.sign * high, hold)
    deck = render("device_cv.sp", **_common(setup), slow=slow, fast=fast, tstep=f"{tstep:.6e}",
                  tstop=f"{tstop:.6e}")
    rows = int(round(tstop / tstep)) + 1
    return Run("device-cv", deck, {"cv.txt": (["time", "i(vslow)", "i(vfast)"], rows)})


def ac_run(setup):
    omega = f"(2*pi*{AC_FREQUENCY:.6e})"
    body = []
    for value in setup.sign * axis(setup.vdd):
        body += [f"alter Vgate dc={_volts(value)}",
                 f"ac lin 1 {AC_FREQUENCY:.6e} {AC_FREQUENCY:.6e}",
                 f"let cgg = -imag(i(vgate))/{omega}",
                 "wrdata ac.txt cgg", "destroy all"]
    deck = render("device_ac.sp", **_common(setup), body="\n".join(body))
    return Run("device-ac", deck, {"ac.txt": (["frequency", "cgg"], len(axis(setup.vdd)))})


def runs(setup):
    return [iv_run(setup), cv_run(setup), ac_run(setup)]


# =============================================================================
# Results
# =============================================================================

@dataclass
class Sweep:
    """Drain current magnitude on the grid [Vgs, Vds], both axes in magnitude."""
    vgs:     np.ndarray
    vds:     np.ndarray
    current: np.ndarray


def sweep_from_points(vgs, vds, current):
    """Grid of a flat sweep; a missing, repeated or NaN point fails."""
    vgs, vds, current = (np.asarray(a, dtype=float).ravel() for a in (vgs, vds, current))
    if not (len(vgs) == len(vds) == len(current)):
        raise DeviceError("sweep columns differ in length")
    if not np.all(np.isfinite(vgs) & np.isfinite(vds) & np.isfinite(current)):
        bad = int(np.nonzero(~(np.isfinite(vgs) & np.isfinite(vds) & np.isfinite(current)))[0][0])
        raise DeviceError(f"sweep holds NaN or infinity at point {bad}")
    gate = np.unique(np.round(vgs, 9))
    drain = np.unique(np.round(vds, 9))
    if len(gate) * len(drain) != len(current):
        raise DeviceError(f"sweep holds {len(current)} points, its axes span {len(gate)} by {len(drain)}")
    i = np.searchsorted(gate, np.round(vgs, 9))
    j = np.searchsorted(drain, np.round(vds, 9))
    grid = np.full((len(gate), len(drain)), np.nan)
    grid[i, j] = current
    if np.isnan(grid).any():
        raise DeviceError("sweep repeats a point and misses another")
    return Sweep(gate, drain, grid)


def sweep(setup, results):
    data = results["iv.txt"]
    # ngspice sweeps the first source fastest; current into the drain is -i(Vdrain)
    return sweep_from_points(setup.sign * data["v-sweep"], setup.sign * data["v(d)"],
                             -setup.sign * data["i(vdrain)"])


@dataclass
class GateCapacitance:
    vgs:    np.ndarray       # magnitude
    rise:   np.ndarray       # charge runs, gate ramped away from 0
    fall:   np.ndarray       # and back
    ac:     np.ndarray
    signal: float            # rate-difference signal over current tolerance

    @property
    def charge(self):
        return 0.5 * (self.rise + self.fall)


def gate_capacitance(setup, cv, ac):
    vdd = setup.vdd
    grid = axis(vdd)
    low, high, _, hold = _ramp_shape(vdd)
    data = cv["cv.txt"]
    t = data["time"]
    # current into the gate
    slow = -data["i(vslow)"]
    fast = -data["i(vfast)"]

    # the ramps run in magnitude, so the p device's rates change sign
    values, deltas = {}, []
    for edge, ramp in (("rise", "up"), ("fall", "down")):
        t_slow, t_fast, delta = ramp_sample_times(grid, low, high, hold, ramp)
        values[edge] = (np.interp(t_fast, t, fast) - np.interp(t_slow, t, slow)) / (setup.sign * delta)
        deltas.append(abs(delta))

    peak = max(np.abs(slow).max(), np.abs(fast).max())
    largest = max(np.abs(values["rise"]).max(), np.abs(values["fall"]).max())
    signal = min(deltas) * largest / (RELTOL * peak + ABSTOL)
    if not np.isfinite(signal) or signal < SIGNAL_RATIO:
        raise DeviceError(f"{setup.label}: gate charge signal is {signal:.3g} times the current "
                          f"tolerance, under {SIGNAL_RATIO:g}")
    return GateCapacitance(grid, values["rise"], values["fall"], ac["ac.txt"]["cgg"], signal)


# =============================================================================
# Square-law fit
# =============================================================================

@dataclass
class Fit:
    beta:            float    # A/V^2, per device
    vt:              float    # V, magnitude
    lam:             float    # 1/V
    vdd:             float
    beta_window:     tuple    # Vgs, volts
    lambda_window:   tuple    # Vds, volts
    beta_points:     int
    lambda_points:   int
    beta_residual:   float    # largest |fit - data| over the largest current of the window
    lambda_residual: float
    top_ratio:       float    # fitted current at Vgs = Vds = VDD over the sweep's

    @property
    def idsat(self):
        """Square-law saturation current at Vgs = VDD, without the lambda factor."""
        return 0.5 * self.beta * (self.vdd - self.vt) ** 2

    def current(self, vgs, vds):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float))
        overdrive = np.maximum(vgs - self.vt, 0.0)
        linear = self.beta * (overdrive * vds - 0.5 * vds ** 2)
        saturated = 0.5 * self.beta * overdrive ** 2
        return np.where(vds >= overdrive, saturated, linear) * (1.0 + self.lam * vds)


def _window(values, window, vdd, what):
    low, high = window[0] * vdd, window[1] * vdd
    tolerance = 1e-6 * vdd
    if not low < high:
        raise DeviceError(f"{what} window {low:.3f} to {high:.3f} V is empty")
    if low < values[0] - tolerance or high > values[-1] + tolerance:
        raise DeviceError(f"{what} window {low:.3f} to {high:.3f} V reaches past the sweep, "
                          f"{values[0]:.3f} to {values[-1]:.3f} V")
    mask = (values >= low - tolerance) & (values <= high + tolerance)
    if mask.sum() < MIN_POINTS:
        raise DeviceError(f"{what} window {low:.3f} to {high:.3f} V holds {mask.sum()} points, "
                          f"fewer than {MIN_POINTS}")
    return mask, (low, high)


def _index_of(values, target, what):
    index = int(np.argmin(np.abs(values - target)))
    if abs(values[index] - target) > 1e-6 * max(abs(target), 1.0):
        raise DeviceError(f"sweep has no point at {what} = {target:.3f} V")
    return index


def _largest_residual(model, data):
    return float(np.abs(model - data).max() / np.abs(data).max())


@dataclass
class Line:
    """Straight line of sqrt(Id) against Vgs at Vds = VDD."""
    vt:       float
    slope:    float           # sqrt(A)/V
    residual: float           # largest |line^2 - Id| over the largest Id of the window
    span:     tuple           # Vgs, volts
    points:   int


def threshold_line(sweep, vdd, window=BETA_WINDOW):
    top_drain = _index_of(sweep.vds, vdd, "Vds")
    mask, span = _window(sweep.vgs, window, vdd, "beta")
    vgs = sweep.vgs[mask]
    saturated = sweep.current[mask, top_drain]
    if np.any(saturated <= 0):
        raise DeviceError("drain current is not positive across the beta window")
    slope, intercept = np.polyfit(vgs, np.sqrt(saturated), 1)
    if slope <= 0:
        raise DeviceError("sqrt(Id) does not rise with Vgs across the beta window")
    vt = -intercept / slope
    if span[0] <= vt:
        raise DeviceError(f"beta window starts at {span[0]:.3f} V, at or below the fitted "
                          f"Vt of {vt:.3f} V")
    residual = _largest_residual((slope * (vgs - vt)) ** 2, saturated)
    return Line(vt, slope, residual, span, len(vgs))


def fit(sweep, vdd, beta_window=BETA_WINDOW, lambda_window=LAMBDA_WINDOW):
    """Square law Id = beta/2 (Vgs - Vt)^2 (1 + lambda Vds), fitted in saturation."""
    top_gate = _index_of(sweep.vgs, vdd, "Vgs")
    top_drain = _index_of(sweep.vds, vdd, "Vds")
    line = threshold_line(sweep, vdd, beta_window)
    vt, slope = line.vt, line.slope

    # lambda from the output slope at Vgs = VDD
    drain_mask, drain_span = _window(sweep.vds, lambda_window, vdd, "lambda")
    vds = sweep.vds[drain_mask]
    output = sweep.current[top_gate, drain_mask]
    gain, offset = np.polyfit(vds, output, 1)
    if offset <= 0:
        raise DeviceError("output current does not extrapolate to a positive value at Vds = 0")
    lam = gain / offset
    if drain_span[0] < vdd - vt:
        raise DeviceError(f"lambda window starts at {drain_span[0]:.3f} V, below the square law's "
                          f"saturation edge VDD - Vt = {vdd - vt:.3f} V")

    beta = 2.0 * slope ** 2 / (1.0 + lam * vdd)
    return Fit(beta, vt, lam, vdd, line.span, drain_span, line.points, len(vds),
               beta_residual=line.residual,
               lambda_residual=_largest_residual(offset + gain * vds, output),
               top_ratio=float(0.5 * beta * (vdd - vt) ** 2 * (1.0 + lam * vdd) / sweep.current[top_gate, top_drain]))


# =============================================================================
# Equivalent resistance and closed-form times
# =============================================================================

def req_simple(beta, vt, vdd):
    """R = 1/(beta (VDD - Vt)), CMOS Inverter Switching Characteristic, section "RC models"."""
    return 1.0 / (beta * (vdd - vt))


def req_averaged(beta, vt, lam, vdd):
    """Average of VDD/I at the two ends of the swing from VDD to VDD/2, with lambda."""
    idsat = 0.5 * beta * (vdd - vt) ** 2
    return 0.5 * (vdd / (idsat * (1.0 + lam * vdd)) + 0.5 * vdd / (idsat * (1.0 + 0.5 * lam * vdd)))


def _check_vt(vt, vdd, low, high, formula):
    # the lower limit is allowed, so it gets a rounding margin
    if not low * vdd - 1e-12 <= vt < high * vdd:
        raise DeviceError(f"{formula} assumes {low:g} VDD <= Vt < {high:g} VDD; Vt is {vt:.3f} V "
                          f"at VDD {vdd:.3f} V")


def transition_time(beta, vt, vdd, load):
    """90 to 10 % (t_FALL, n device) or 10 to 90 % (t_RISE, p device) under a step."""
    # the saturated part runs from 0.9 VDD to VDD - Vt and the linear part on to 0.1 VDD
    _check_vt(vt, vdd, 0.1, 0.9, "the transition time")
    tau = load * req_simple(beta, vt, vdd)
    return tau * (2.0 * (vt - 0.1 * vdd) / (vdd - vt) + math.log((19.0 * vdd - 20.0 * vt) / vdd))


def propagation_delay(beta, vt, vdd, load):
    """Step to the 50 % point of the output (t_PHL, n device, or t_PLH, p device)."""
    # the saturated part must end above VDD/2
    _check_vt(vt, vdd, 0.0, 0.5, "the propagation delay")
    tau = load * req_simple(beta, vt, vdd)
    return tau * (2.0 * vt / (vdd - vt) + math.log((3.0 * vdd - 4.0 * vt) / vdd))


def rc_delay(req, load):
    return RC_DELAY * req * load


# =============================================================================
# Fins of a cell's pull-down and pull-up
# =============================================================================

def cell_fins(path, cell, supply, ground):
    """Fins of the n and p devices of a cell whose every device touches its rail.

    Two such stages in series (a buffer) pass this check too, because the
    extracted net names do not tell the stages apart; callers give inverters.
    """
    subckts = netlist.read_subckts(path)
    if cell not in subckts:
        raise KitError(f"cell {cell} not found in {path}")
    fins = {"n": 0, "p": 0}
    for line in subckts[cell][1:]:
        words = line.split()
        if not words or words[0][0] not in "Mm":
            continue
        model = netlist.device_model(words, path)
        polarity = "n" if model.startswith("nmos") else "p"
        rail = ground if polarity == "n" else supply
        if rail not in (words[1], words[3]):
            raise DeviceError(f"{cell}: device {words[0]} does not touch {rail}, so the cell is not one "
                              f"stage of parallel devices")
        values = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        try:
            count = int(float(values["nfin"]))
            length = float(values["l"])
        except (KeyError, ValueError):
            raise DeviceError(f"{cell}: device {words[0]} has no readable nfin and L") from None
        if abs(length - LENGTH) > 1e-3 * LENGTH:
            raise DeviceError(f"{cell}: device {words[0]} has L = {length:g}, the test devices "
                              f"{LENGTH:g}")
        fins[polarity] += count
    if not fins["n"] or not fins["p"]:
        raise DeviceError(f"{cell}: needs n and p devices, found {fins}")
    return fins
