# -----------------------------------------------------------------------------
# test_stack.py    Two-state stack model against closed-form cells
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np
import pytest

from adcurra import kinds
from adcurra.csm import ModelError, TableCheck
from adcurra.kinds import onestate, stack
from adcurra.kinds.stack import K_NAMES, StackModel
from adcurra.kit import KitError
from adcurra.logic import Arc
from adcurra.solver import Case, SolverError, solve
from adcurra.tables import Table3D
from adcurra.verify import allowed
from adcurra.waveforms import Wave, measure, ramp
from shared import THRESHOLDS

VDD   = 0.7
PS    = 1e-12
FF    = 1e-15
AC    = 1e-18               # attocoulomb
US    = 1e-6                # siemens
STEP  = 0.1 * PS            # 10-90 slew of a near-step input
ARC   = Arc("NAND2xp33_ASAP7_75t_R", "A", "Y", (("B", 1),))
HIGH  = 0.6975              # DC output at Vin = 0, between output grid nodes
LOW   = 0.0025              # DC output at Vin = VDD, between output grid nodes

DC_AXES     = stack.axes(VDD)
CHARGE_AXES = stack.charge_axes(VDD)
OUTPUTS     = DC_AXES[1]    # -0.14 V to 0.84 V, 5 mV apart around each slew threshold


# =============================================================================
# Synthetic models
# =============================================================================

def _table(axes, value, name):
    grid = np.meshgrid(*axes, indexing="ij")
    values = value(*grid) if callable(value) else value
    return Table3D(*axes, np.broadcast_to(values, grid[0].shape), name=name)


def stack_model(current_y, current_n, charges):
    """Model on the kit's own axes; a K is a constant or a function of (Vin, Vout, Vn)."""
    tables = {name: _table(CHARGE_AXES, charges.get(name, 0.0), f"K_{name}") for name in K_NAMES}
    return StackModel(ARC, VDD, _table(DC_AXES, current_y, "I_Y"), _table(DC_AXES, current_n, "I_N"),
                      tables, signal=1e3)


def divider(conductance):
    """I_N = G (Vout - 2 Vn), which holds N at half the output."""
    return lambda vin, vout, vn: conductance * (vout - 2.0 * vn)


@dataclass
class LinearStack:
    """Output pulled by the input, and a two-device stack from output to ground.

    I_Y = (gy + gs)(HIGH - m Vin) - gy Vout - g1 (Vout - Vn)
    I_N = g1 (Vout - Vn) - g2 Vn
    with gs = g1 g2 / (g1 + g2) and m = (HIGH - LOW) / VDD. The DC output runs
    from HIGH to LOW as the input rises, with N at g1 / (g1 + g2) of it.
    Every term is linear, so trilinear reading is exact.
    """
    output: float       # gy
    upper:  float       # g1, output to N
    lower:  float       # g2, N to ground

    def matrices(self):
        """G, b0 and b1 of I = G x + b0 + b1 Vin, x = (Vout, Vn)."""
        gy, g1, g2 = self.output, self.upper, self.lower
        drive = gy + g1 * g2 / (g1 + g2)
        conductance = np.array([[-(gy + g1), g1], [g1, -(g1 + g2)]])
        return conductance, np.array([drive * HIGH, 0.0]), np.array([-drive * (HIGH - LOW) / VDD, 0.0])

    def model(self, charges):
        conductance, offset, gain = self.matrices()

        def current(row):
            return lambda vin, vout, vn: (offset[row] + gain[row] * vin + conductance[row, 0] * vout
                                          + conductance[row, 1] * vn)
        return stack_model(current(0), current(1), charges)


def closed_form(cell, charges, load, wave):
    """State (Vout, Vn) at time t of M x' = G x + b0 + b1 Vin - K_A dVin/dt.

    Along a straight piece of the input the forcing is p + q s, s the time into
    the piece, so x = u + w s + V exp(L s) V^-1 (x0 - u), with L and V the
    eigenvalues and eigenvectors of A = M^-1 G, w = -A^-1 q and u = A^-1 (w - p).
    """
    conductance, offset, gain = cell.matrices()
    k = {name: charges.get(name, 0.0) for name in K_NAMES}
    mass = np.array([[k["YY"] + load, k["YN"]], [k["NY"], k["NN"]]])
    coupling = np.array([k["YA"], k["NA"]])
    inverse = np.linalg.inv(mass)
    system = inverse @ conductance
    rates, vectors = np.linalg.eig(system)
    unmix = np.linalg.inv(vectors)
    back = np.linalg.inv(system)

    def along(piece, s):
        u, w, weights = piece
        return u + w * s + (vectors @ (np.exp(rates * s) * weights)).real

    x = np.linalg.solve(conductance, -(offset + gain * wave.v[0]))
    pieces = []
    for i, start in enumerate(wave.t):
        last = i + 1 == len(wave.t)
        slope = 0.0 if last else (wave.v[i + 1] - wave.v[i]) / (wave.t[i + 1] - start)
        p = inverse @ (offset + gain * wave.v[i] - coupling * slope)
        w = -back @ (inverse @ gain * slope)
        u = back @ (w - p)
        pieces.append((start, (u, w, unmix @ (x - u))))
        if not last:
            x = along(pieces[-1][1], wave.t[i + 1] - start)

    def state(t):
        start, piece = [entry for entry in pieces if entry[0] <= t][-1]
        return along(piece, t - start)
    return state


def crossing(state, level, start, stop, row=0):
    """First time row of the closed-form state passes level, to 1e-20 s."""
    times = np.linspace(start, stop, 4001)
    values = np.array([state(t)[row] for t in times]) - level
    k = int(np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0][0])
    low, high = times[k], times[k + 1]
    sign = np.sign(values[k])
    while high - low > 1e-20:
        middle = 0.5 * (low + high)
        if np.sign(state(middle)[row] - level) == sign:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def closed_delay_and_slew(state, wave, rising):
    """Delay and slew of the closed-form output for a ramp input."""
    middle = 0.5 * (wave.t[1] + wave.t[2])
    stop = wave.t[-1] + 2000 * PS
    first, second = (0.1, 0.9) if not rising else (0.9, 0.1)
    delay = crossing(state, 0.5 * VDD, wave.t[1], stop) - middle
    slew = crossing(state, second * VDD, wave.t[1], stop) - crossing(state, first * VDD, wave.t[1], stop)
    return delay, slew


def delay_and_slew(outcome, rising):
    return measure(outcome.t, outcome.vin, outcome.vout, VDD, THRESHOLDS, rising, not rising)


# =============================================================================
# DC solution
# =============================================================================

def test_equilibrium_off_the_grid():
    # I_Y = 100 uS (VDD - Vin)(VDD - Vout) / VDD - 200 uS (Vout - Vn)
    # I_N = 200 uS (Vout - Vn) - 500 uS/V Vin Vn
    # At Vin = 0.4123 V, off the 20 mV input grid:
    #   pull-up p = 100 uS x 0.2877 / 0.7 = 41.100 uS, bottom device 500 x 0.4123 = 206.15 uS
    #   Vn = 200 / 406.15 Vout = 0.492429 Vout
    #   p (0.7 - Vout) = 200 uS x 0.507571 Vout = 101.514 uS Vout
    #   Vout = 28.770 uA / 142.614 uS = 0.201733 V, Vn = 0.099339 V
    # so N sits between ground and the output.
    def current_y(vin, vout, vn):
        return 100 * US * (VDD - vin) * (VDD - vout) / VDD - 200 * US * (vout - vn)

    def current_n(vin, vout, vn):
        return 200 * US * (vout - vn) - 500 * US * vin * vn

    model = stack_model(current_y, current_n, {"YY": 1 * FF, "NN": 1 * FF})
    vout, vn = model.equilibrium(0.4123)
    assert vout == pytest.approx(0.201733, rel=0, abs=1e-6)
    assert vn == pytest.approx(0.099339, rel=0, abs=1e-6)
    assert 0.0 < vn < vout


def test_equilibrium_on_a_grid_node():
    # I_Y = 100 uS (V0 - Vout) with V0 the node of the output axis nearest
    # 0.30 V, so the table holds an exact zero there and the single level is V0.
    node = OUTPUTS[int(np.argmin(np.abs(OUTPUTS - 0.3)))]
    model = stack_model(lambda vin, vout, vn: 100 * US * (node - vout), divider(50 * US), {"YY": 1 * FF})
    assert model.equilibrium(0.3)[0] == pytest.approx(node, rel=0, abs=1e-9)


def test_equilibrium_with_two_stable_levels_fails():
    # falling crossings of I_Y at 0.1234 V and 0.5678 V, a rising one at 0.3456 V
    def current_y(vin, vout, vn):
        return -1e-3 * (vout - 0.1234) * (vout - 0.3456) * (vout - 0.5678) + 0.0 * vin

    model = stack_model(current_y, divider(50 * US), {"YY": 1 * FF})
    with pytest.raises(SolverError, match="2 stable DC levels at input 0.000 V"):
        model.equilibrium(0.0)


# The first output without a level of N is named. I_N = G (Vout + offset - Vn)
# puts N outside its -0.21 V to 0.91 V span above Vout = 0.61 V with +0.3 V,
# and below Vout = 0.09 V with -0.3 V. Cubic in Vn, N has two stable levels.
@pytest.mark.parametrize("current_n, output", [
    (lambda vin, vout, vn: 1e-6 + 0.0 * vn,                                           -0.14),
    (lambda vin, vout, vn: 50 * US * (vout + 0.3 - vn),                               0.615),
    (lambda vin, vout, vn: 50 * US * (vout - 0.3 - vn),                               -0.14),
    (lambda vin, vout, vn: -1e-3 * (vn - 0.1) * (vn - 0.3) * (vn - 0.5) + 0.0 * vout, -0.14),
])
def test_equilibrium_without_inner_level_fails(current_n, output):
    model = stack_model(lambda vin, vout, vn: 100 * US * (0.35 - vout), current_n, {"YY": 1 * FF})
    with pytest.raises(SolverError, match=rf"inner node has no single DC level at input 0.000 V, "
                                          rf"output {output:.3f} V"):
        model.equilibrium(0.0)


def test_case_without_inner_level_is_a_miss_of_that_case_only():
    # I_N = 50 uS (Vout + 0.4 Vin - Vn) puts N above its 0.91 V top at
    # Vin = VDD once Vout passes 0.63 V; a 0.1 V input step keeps it inside.
    model = stack_model(lambda vin, vout, vn: 100 * US * (0.6 - vout),
                        lambda vin, vout, vn: 50 * US * (vout + 0.4 * vin - vn), {"YY": 1 * FF, "NN": 1 * FF})
    full = Case(ramp(STEP, VDD, True), 1 * FF)
    small = Case(Wave([0.0, 2 * PS, 10 * PS], [0.0, 0.0, 0.1]), 1 * FF)
    missed, kept = solve(model, [full, small], steps=100)
    assert missed.miss == (f"{ARC.label}: the inner node has no single DC level at input 0.700 V, "
                           f"output 0.635 V")
    assert kept.miss == ""


# =============================================================================
# Signs of the two-state equations
# =============================================================================

# gs = 12.5 uS, so the cell falls from 0.695 V to 5 mV through N, with N at half
# the output. K_YN and K_NY take opposite signs so that det M stays positive
# with K_NN dropped: with a reciprocal pair the dropped case has a growing mode.
SIGN_CELL    = LinearStack(4 * US, 25 * US, 25 * US)
SIGN_LOAD    = 0.1 * FF
SIGN_CHARGES = {"YY": 0.4 * FF, "YN": 0.2 * FF, "NY": -0.2 * FF, "NN": 0.4 * FF,
                "YA": -0.02 * FF, "NA": -0.01 * FF,
                "AA": 0.5 * FF, "AY": -0.15 * FF, "AN": -0.1 * FF}
VARIANTS     = {"as built":     {},
                "K_NN dropped": {"NN": 1e-21},
                "K_YN flipped": {"YN": -0.2 * FF}}

CLOSED_ABS   = 0.03 * PS     # 30 fs, solver delay and slew against the closed form


@pytest.fixture(scope="module")
def signs():
    """Solver outcome and closed-form delay and slew of every variant, a falling output."""
    wave = ramp(STEP, VDD, True)
    found = {}
    for name, change in VARIANTS.items():
        charges = {**SIGN_CHARGES, **change}
        outcome = solve(SIGN_CELL.model(charges), [Case(wave, SIGN_LOAD)])[0]
        found[name] = (outcome, closed_delay_and_slew(closed_form(SIGN_CELL, charges, SIGN_LOAD, wave), wave, True))
    return found


@pytest.mark.parametrize("name", list(VARIANTS))
def test_stack_delay_matches_closed_form(signs, name):
    # closed form: 26.81 ps as built, 23.14 ps with K_NN dropped, 18.28 ps with K_YN flipped
    outcome, (delay, slew) = signs[name]
    assert outcome.miss == ""
    assert delay_and_slew(outcome, True) == pytest.approx((delay, slew), rel=0, abs=CLOSED_ABS)


@pytest.mark.parametrize("name", ["K_NN dropped", "K_YN flipped"])
def test_inner_terms_move_the_delay_past_the_bound(signs, name):
    # bound at 26.81 ps: max(5 % = 1.34 ps, 2 ps) = 2 ps; moves of 3.67 ps and 8.53 ps
    built = delay_and_slew(signs["as built"][0], True)[0]
    changed = delay_and_slew(signs[name][0], True)[0]
    assert abs(changed - built) > allowed(built)


# =============================================================================
# Input charge
# =============================================================================

def test_input_charge_over_the_swing(signs):
    # Over the swing Vin moves +0.7 V, Vout 0.695 V -> 5 mV (-0.69 V) and Vn
    # half of it (-0.345 V):
    #   Q = 0.5 fF x 0.7 + (-0.15 fF)(-0.69) + (-0.1 fF)(-0.345)
    #     = 0.35 + 0.1035 + 0.0345 = 0.488 fC
    # The window ends once the output is within 1 % of VDD (7 mV) of its level,
    # N within 3.5 mV, worth 0.15 fF x 7 mV + 0.1 fF x 3.5 mV = 1.4 aC.
    outcome = signs["as built"][0]
    assert outcome.charge == pytest.approx(0.488 * FF, rel=0, abs=1.4 * AC)

    # Constant K sums exactly to K_AA dVin + K_AY dVout + K_AN dVn of the run's own ends.
    swing = outcome.states[:, -1] - outcome.states[:, 0]
    exact = 0.5 * FF * (outcome.vin[-1] - outcome.vin[0]) - 0.15 * FF * swing[0] - 0.1 * FF * swing[1]
    assert outcome.charge == pytest.approx(exact, rel=0, abs=1e-6 * AC)


# =============================================================================
# Stiff inner node
# =============================================================================

# K_NN / (g1 + g2) = 0.1 fF / 1 mS = 0.1 ps inside; the output moves with
# (K_YY + CL) / (gy + gs) = 30.5 fF / 255 uS = 119.6 ps, so the window runs
# to 730 ps and the default 1500 steps are 0.49 ps long. An explicit step is
# stable only to 2.8 inner time constants.
STIFF_CELL    = LinearStack(5 * US, 500 * US, 500 * US)
STIFF_LOAD    = 30 * FF
STIFF_CHARGES = {"YY": 0.5 * FF, "YN": -0.05 * FF, "NY": -0.05 * FF, "NN": 0.1 * FF,
                 "YA": -0.05 * FF, "NA": -0.05 * FF}


def test_stiff_inner_node_at_default_steps():
    waves = (ramp(STEP, VDD, True), ramp(STEP, VDD, False))
    model = STIFF_CELL.model(STIFF_CHARGES)
    outcomes = solve(model, [Case(wave, STIFF_LOAD) for wave in waves])

    mass = np.array([[0.5 * FF + STIFF_LOAD, -0.05 * FF], [-0.05 * FF, 0.1 * FF]])
    inner = -1.0 / np.linalg.eigvals(np.linalg.solve(mass, STIFF_CELL.matrices()[0])).min()
    assert inner == pytest.approx(0.1 * PS, rel=0.01, abs=0)

    for outcome, wave, rising in zip(outcomes, waves, (True, False)):
        assert outcome.miss == "" and outcome.doublings == 0
        assert outcome.t[1] - outcome.t[0] > 4 * inner

        state = closed_form(STIFF_CELL, STIFF_CHARGES, STIFF_LOAD, wave)
        assert delay_and_slew(outcome, rising) == pytest.approx(closed_delay_and_slew(state, wave, rising),
                                                                rel=0, abs=CLOSED_ABS)

        # past the edge and ten steps, both states within 2 mV of the closed form
        late = outcome.t > wave.t[-1] + 10 * (outcome.t[1] - outcome.t[0])
        reference = np.array([state(t) for t in outcome.t[late]]).T
        assert np.abs(outcome.states[:, late] - reference).max() < 2e-3


# =============================================================================
# Inner node out of its span
# =============================================================================

# K_NA = -0.3 fF against K_NN = 0.2 fF kicks N about 1.05 V along a 0.125 ps
# edge, past 0.91 V from 0.3475 V when rising and past -0.21 V from 2.5 mV
# when falling. A 50 ps edge keeps N within 16 mV of its DC level.
KICK_CHARGES = {"YY": 0.4 * FF, "YN": -0.05 * FF, "NY": -0.05 * FF, "NN": 0.2 * FF, "NA": -0.3 * FF}
INNER_SPAN   = (stack.INNER_SPAN[0] * VDD, stack.INNER_SPAN[1] * VDD)


def test_inner_node_out_of_span_is_a_miss_of_that_case_only():
    waves = (ramp(STEP, VDD, True), ramp(STEP, VDD, False), ramp(50 * PS, VDD, True))
    model = SIGN_CELL.model(KICK_CHARGES)
    up, down, slow = solve(model, [Case(wave, SIGN_LOAD) for wave in waves])

    # Reported at the first sample past the closed-form crossing, to 0.1 ps.
    for outcome, wave, edge in ((up, waves[0], INNER_SPAN[1]), (down, waves[1], INNER_SPAN[0])):
        match = re.fullmatch(r"state inner node leaves its measured span at ([\d.]+) ps", outcome.miss)
        assert match, outcome.miss
        state = closed_form(SIGN_CELL, KICK_CHARGES, SIGN_LOAD, wave)
        leaves = crossing(state, edge, wave.t[1], wave.t[2], row=1)
        step = outcome.t[1] - outcome.t[0]
        assert leaves - 0.05 * PS <= float(match[1]) * PS <= leaves + step + 0.05 * PS

    assert slow.miss == ""
    state = closed_form(SIGN_CELL, KICK_CHARGES, SIGN_LOAD, waves[2])
    assert delay_and_slew(slow, True) == pytest.approx(closed_delay_and_slew(state, waves[2], True),
                                                       rel=0, abs=CLOSED_ABS)


# =============================================================================
# Worst, least and greatest picks
# =============================================================================

# I_Y falls with g_low below the output axis node nearest 0.34 V and g_high
# above it; K_YY = 0.3 fF + c Vout over Vout from -0.14 V to 0.84 V:
#   c = +0.1 fF/V: least 0.286 fF, greatest 0.384 fF
#   c = -0.1 fF/V: least 0.216 fF, greatest 0.314 fF
KNEE = OUTPUTS[int(np.argmin(np.abs(OUTPUTS - 0.34)))]


def knee_current(low, high):
    return lambda vin, vout, vn: -(low * np.minimum(vout, KNEE) + high * np.maximum(vout - KNEE, 0.0)) + 0.0 * vin


@pytest.mark.parametrize("low, high", [(100 * US, 300 * US), (300 * US, 100 * US)])
@pytest.mark.parametrize("slope, least, greatest", [(0.1 * FF, 0.286 * FF, 0.384 * FF),
                                                    (-0.1 * FF, 0.216 * FF, 0.314 * FF)])
def test_time_constant_and_charge_time(low, high, slope, least, greatest):
    # time constant (least K_YY + 1 fF) / 300 uS; drive at VDD/2 is
    # 100 uS x KNEE + 300 uS x (0.35 V - KNEE), or the same with the conductances swapped
    model = stack_model(knee_current(low, high), divider(50 * US),
                        {"YY": lambda vin, vout, vn: 0.3 * FF + slope * vout})
    drive = low * KNEE + high * (VDD / 2 - KNEE)
    assert model.time_constant(1 * FF) == pytest.approx((least + 1 * FF) / (300 * US), rel=1e-9, abs=0)
    assert model.charge_time(VDD, 1 * FF) == pytest.approx((greatest + 1 * FF) * VDD / drive, rel=1e-9, abs=0)


def test_batch_takes_the_greatest_step_count():
    # At 0.1 fF the output time constant is 0.6 fF / 505 uS = 1.19 ps. A step
    # ends at 2.1 ps and needs 16.4 ps / 1.19 ps = 14 steps; a 100 ps edge
    # ends at 127 ps and needs 119. Either order of a batch runs the larger count.
    model = STIFF_CELL.model(STIFF_CHARGES)
    short = Case(ramp(STEP, VDD, True), 0.1 * FF)
    long = Case(ramp(100 * PS, VDD, True), 0.1 * FF)
    alone = [len(solve(model, [case], steps=10)[0].t) - 1 for case in (short, long)]
    assert alone == [14, 119]

    for batch in ([short, long], [long, short]):
        outcomes = solve(model, batch, steps=10)
        assert [len(o.t) - 1 for o in outcomes] == [119, 119]
        assert all(o.miss == "" and o.doublings == 0 for o in outcomes)


def _up_down_tables(first, second):
    zeros = np.zeros(4)
    tables = {"up": {name: zeros for name in K_NAMES}, "down": {name: zeros for name in K_NAMES}}
    for name, (up, down) in (("AA", first), ("YN", second)):
        tables["up"][name], tables["down"][name] = np.array(up), np.array(down)
    return tables


@pytest.mark.parametrize("order", [1, -1])
def test_up_down_share(order):
    # K_AA: means 0.41, 0.10, 0.10, 0.15; differences 0.02, 0, 0, 0.10: 0.10 / 0.41 = 24.39 %
    # K_YN: means -0.30, 0.05, 0.06, 0; differences 0, 0, 0.08, 0: 0.08 / 0.30 = 26.67 %
    aa = ([0.42, 0.10, 0.10, 0.20][::order], [0.40, 0.10, 0.10, 0.10][::order])
    yn = ([-0.30, 0.05, 0.10, 0.0][::order], [-0.30, 0.05, 0.02, 0.0][::order])
    shares = stack.up_down(_up_down_tables(aa, yn))
    assert shares["AA"] == pytest.approx(100 * 0.10 / 0.41, rel=1e-9, abs=0)
    assert shares["YN"] == pytest.approx(100 * 0.08 / 0.30, rel=1e-9, abs=0)
    assert all(shares[name] == 0.0 for name in K_NAMES if name not in ("AA", "YN"))


@pytest.mark.parametrize("slope, largest", [(0.1 * FF, 0.284 * FF), (-0.1 * FF, 0.214 * FF)])
@pytest.mark.parametrize("bumps", [(0.02 * FF, 0.01 * FF), (0.01 * FF, 0.02 * FF)])
def test_ac_check_worst_and_largest(slope, largest, bumps):
    # K_AA = 0.2 fF + c Vin over Vin from -0.14 V to 0.84 V, largest 0.284 fF or
    # 0.214 fF; AC is off by the bumps at the first and last lattice point.
    model = stack_model(lambda vin, vout, vn: 100 * US * (0.35 - vout), divider(50 * US),
                        {**{name: 0.1 * FF for name in K_NAMES}, "AA": lambda vin, vout, vn: 0.2 * FF + slope * vin})
    points = stack.ac_points(VDD)
    ac = {name: np.full(len(points), 0.1 * FF) for name in K_NAMES}
    ac["AA"] = 0.2 * FF + slope * points[:, 0]
    ac["AA"][0] += bumps[0]
    ac["AA"][-1] -= bumps[1]

    checks = {check.name: check for check in stack.ac_check(model, ac)}
    worst = 0 if bumps[0] > bumps[1] else -1
    assert checks["K_AA"].worst == pytest.approx(0.02 * FF, rel=1e-9, abs=0)
    assert checks["K_AA"].largest == pytest.approx(largest, rel=1e-9, abs=0)
    assert checks["K_AA"].at == pytest.approx(tuple(points[worst]), rel=0, abs=1e-12)
    assert checks["K_YY"] == TableCheck("K_YY", 0.0, 0.1 * FF, tuple(points[0]))


@pytest.mark.parametrize("shares", [{"AA": 7.5, "YN": 12.25, "NN": 1.0},
                                    {"YN": 12.25, "AA": 7.5, "NN": 1.0}])
def test_build_names_the_worst_up_down_share(monkeypatch, shares):
    built = stack_model(lambda vin, vout, vn: 100 * US * (0.35 - vout), divider(50 * US), {"YY": 1 * FF})
    built.up_down = shares

    def no_one_state(cell, arc, results):
        raise ModelError("no one-state runs")

    monkeypatch.setattr(stack, "model", lambda cell, arc, results: (built, []))
    monkeypatch.setattr(onestate, "model", no_one_state)
    cell = SimpleNamespace(checks={}, misses={}, models={})
    lines = []
    stack.build(cell, ARC, {}, lines.append)

    assert cell.models[ARC.label] is built
    assert any("no one-state model to report" in line for line in lines)
    assert cell.checks[ARC.label]["up_down_pct"] == shares
    assert cell.misses[ARC.label] == ("rising and falling K_YN differ by 12.25 % of its largest value, over 5 %, "
                                      "and the stack kind keeps one table")


# =============================================================================
# Kinds
# =============================================================================

SCHEMATIC = """\
.SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS
.SUBCKT NAND2xp33_ASAP7_75t_R A B VDD VSS Y
MM3 net16 A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM2 Y B net16 VSS nmos_rvt w=54.0n l=20n nfin=2
MM1 Y B VDD VDD pmos_rvt w=27.0n l=20n nfin=1
MM0 Y A VDD VDD pmos_rvt w=27.0n l=20n nfin=1
.ENDS
.SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y
MM3 Y AN VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM0 Y AN VDD VDD pmos_rvt w=162.00n l=20n nfin=6
MM1 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
.SUBCKT NAND3xp33_ASAP7_75t_R A B C VDD VSS Y
MM0 Y A net22 VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 net22 B net21 VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 net21 C VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM3 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM4 Y B VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM5 Y C VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
.SUBCKT AND2x2_ASAP7_75t_R A B VDD VSS Y
MM4 Y net10 VDD VDD pmos_rvt w=162.00n l=20n nfin=6
MM1 net10 B VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM0 net10 A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM5 Y net10 VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM3 net20 A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 net10 B net20 VSS nmos_rvt w=81.0n l=20n nfin=3
.ENDS
"""


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "asap7sc7p5t_28_R.cdl"
    path.write_text(SCHEMATIC)
    return str(path)


@pytest.mark.parametrize("cell, inner, kind", [
    ("INVx1_ASAP7_75t_R",     {},                                                  onestate),
    ("NAND2xp33_ASAP7_75t_R", {"net16": (("nmos", "A"), ("nmos", "B"))},           stack),
])
def test_kind_of_cell(schematic, cell, inner, kind):
    found = kinds.structure(schematic, cell)
    assert found.inner == inner and found.others == []
    assert kinds.claim(found) is kind


@pytest.mark.parametrize("cell, described", [
    ("BUFx2_ASAP7_75t_R",     "internal net AN"),
    ("NAND3xp33_ASAP7_75t_R", "inner net net22, inner net net21"),
    ("AND2x2_ASAP7_75t_R",    "inner net net20, internal net net10"),
])
def test_unclaimed_cell_is_refused(schematic, cell, described):
    found = kinds.structure(schematic, cell)
    with pytest.raises(KitError, match=rf"^{cell}: no model kind claims a cell with {described}$"):
        kinds.claim(found)
