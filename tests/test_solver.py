# -----------------------------------------------------------------------------
# test_solver.py    Solver against closed-form linear cells
# -----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from adcurra.csm import ArcModel, grid
from adcurra.logic import Arc
from adcurra.solver import DIRECTION_START, DIRECTION_VOLTS, Case, SolverError, directions, equilibrium, solve
from adcurra.tables import Table2D
from adcurra.waveforms import Wave, crossings, measure, ramp
from shared import THRESHOLDS

VDD  = 0.7
AXIS = grid(VDD)
PS   = 1e-12
FF   = 1e-15
US   = 1e-6                # siemens
STEP = 0.1 * PS            # 10-90 slew of a near-step input
ARC  = Arc("INVx2_ASAP7_75t_R", "A", "Y")


# =============================================================================
# Synthetic models
# =============================================================================

def _edge_value(value, k):
    return value[k] if isinstance(value, tuple) else value


def arc_model(current, cout, cm=0.0, cin=0.0, cmi=0.0):
    """Model on the 0.7 V grid; a charge is one constant or a (rise, fall) pair."""
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    charges = {}
    for k, edge in enumerate(("rise", "fall")):
        charges[edge] = {
            name: Table2D(AXIS, AXIS, np.full(vin.shape, _edge_value(value, k)), name=f"{name} {edge}")
            for name, value in (("Cin", cin), ("Cm", cm), ("Cout", cout), ("Cmi", cmi))
        }
    return ArcModel(ARC, VDD, Table2D(AXIS, AXIS, current(vin, vout), name="I"), charges, signal=1e3)


def linear_inverter(conductance):
    """I = G (VDD - Vin - Vout), exact under bilinear reading."""
    return lambda vin, vout: conductance * (VDD - vin - vout)


# Pull-up G_FAST (VHIGH - Vout) at Vin = 0. At Vin = VDD the pull-down has
# G_FAST above KNEE and a weaker slope below it, down to the final level FINAL.
# The knee sits on a grid point, so bilinear reading is exact.
G_FAST = 200 * US
VHIGH  = 0.697
KNEE   = 0.02
FINAL  = 0.0025


def tail_current(slow):
    def current(vin, vout):
        share = np.clip(vin / VDD, 0.0, 1.0)
        up = G_FAST * (VHIGH - vout)
        down = np.where(vout > KNEE, G_FAST * (vout - KNEE) + slow * (KNEE - FINAL), slow * (vout - FINAL))
        return (1.0 - share) * up - share * down
    return current


def delay_and_slew(outcome, rising):
    return measure(outcome.t, outcome.vin, outcome.vout, VDD, THRESHOLDS, rising, not rising)


def at(outcome, time):
    return float(np.interp(time, outcome.t, outcome.vout))


# =============================================================================
# DC level
# =============================================================================

def test_equilibrium_off_the_grid():
    # I = 100 uS f(Vin) - 250 uS Vout with f = 0.7 V - Vin^2 / 0.7 V. The table
    # reads f linearly between the 0.23 V and 0.24 V rows:
    #   f(0.23) = 0.624429, f(0.24) = 0.617714, at 0.2345: 0.621407 V
    # so the level is 0.4 x 0.621407 = 0.248563 V (the curve itself gives 0.248577 V)
    def current(vin, vout):
        return 100 * US * (0.7 - vin ** 2 / 0.7) - 250 * US * vout
    model = arc_model(current, cout=1 * FF)
    assert equilibrium(model, 0.2345) == pytest.approx(0.248563, abs=1e-6)


@pytest.mark.parametrize("sign, stable", [(1.0, 0.4567), (-1.0, 0.1234)])
def test_equilibrium_takes_the_falling_crossing(sign, stable):
    # I = k (Vout - 0.1234)(0.4567 - Vout) is positive between its roots, so
    # the upper root is the stable one, and the lower root once the sign flips.
    # Reading the root linearly between 10 mV grid points costs under 0.1 mV.
    def current(vin, vout):
        return sign * 1e-3 * (vout - 0.1234) * (0.4567 - vout) + 0.0 * vin
    model = arc_model(current, cout=1 * FF)
    assert equilibrium(model, 0.3) == pytest.approx(stable, abs=1e-4)


def test_equilibrium_without_crossing_fails():
    model = arc_model(lambda vin, vout: 100 * US * (1.0 - vout) + 0.0 * vin, cout=1 * FF)
    with pytest.raises(SolverError, match="no DC level"):
        equilibrium(model, 0.0)


def test_equilibrium_with_two_stable_levels_fails():
    # falling crossings at 0.1234 V and 0.5678 V, rising crossing at 0.3456 V
    def current(vin, vout):
        return -1e-3 * (vout - 0.1234) * (vout - 0.3456) * (vout - 0.5678) + 0.0 * vin
    model = arc_model(current, cout=1 * FF)
    with pytest.raises(SolverError, match="2 stable DC levels"):
        equilibrium(model, 0.0)


# =============================================================================
# Linear inverter
# =============================================================================

def test_step_into_linear_inverter():
    conductance, cout, load = 100 * US, 0.5 * FF, 1.5 * FF
    model = arc_model(linear_inverter(conductance), cout)
    outcomes = solve(model, [Case(ramp(STEP, VDD, True), load), Case(ramp(STEP, VDD, True), 2 * load)])

    # tau = (0.5 + 1.5) fF / 100 uS = 20 ps, delay 20 ln 2 = 13.863 ps, slew 20 ln 9 = 43.944 ps
    tau = (cout + load) / conductance
    delay, slew = delay_and_slew(outcomes[0], True)
    assert outcomes[0].miss == "" and outcomes[0].doublings == 0
    assert delay == pytest.approx(tau * math.log(2), rel=0.005, abs=0)
    assert slew == pytest.approx(tau * math.log(9), rel=0.005, abs=0)

    # Twice the load gives tau = 35 ps and a delay of 24.26 ps. The second case
    # must match the same case solved alone, because a batch must not mix its loads.
    tau_double = (cout + 2 * load) / conductance
    delay_double, slew_double = delay_and_slew(outcomes[1], True)
    alone = delay_and_slew(solve(model, [Case(ramp(STEP, VDD, True), 2 * load)])[0], True)
    assert (delay_double, slew_double) == pytest.approx(alone, rel=0, abs=0.001 * PS)
    assert delay_double == pytest.approx(tau_double * math.log(2), rel=0.005, abs=0)
    assert slew_double == pytest.approx(tau_double * math.log(9), rel=0.005, abs=0)


def test_miller_term_during_ramp():
    # C = Cout + CL = 2 fF, tau = C / G = 20 ps, m = Cm / C = 0.5.
    # A 10 ps slew spans 12.5 ps, so s = 0.7 V / 12.5 ps = 56 mV/ps.
    # With x = Vout - VDD from the start of a rising input,
    #   C dx/dt = -G (x + s t) + Cm s
    #   x(t) = a (1 - exp(-t/tau)) - s t,  a = s (C + Cm) / G = 1.68 V
    # The peak lies at exp(-t/tau) = C / (C + Cm), t = 20 ln 1.5 = 8.11 ps,
    # inside the ramp, and is s tau (m - ln(1 + m)) = 1.12 V x 0.094535 = 105.88 mV.
    # At the end of the ramp x = 1.68 (1 - exp(-0.625)) - 0.7 = 80.76 mV, where
    # the same cell without Cm would sit 260.25 mV lower.
    conductance, cout, load, miller = 100 * US, 1 * FF, 1 * FF, 1 * FF
    model = arc_model(linear_inverter(conductance), cout, cm=miller)
    rise, fall = solve(model, [Case(ramp(10 * PS, VDD, True), load), Case(ramp(10 * PS, VDD, False), load)])
    ramp_end = 2 * PS + 12.5 * PS

    assert rise.vout.max() - VDD == pytest.approx(0.10588, rel=0.005, abs=0)
    assert at(rise, ramp_end) - VDD == pytest.approx(0.08076, abs=1e-3)

    # falling input, mirrored below ground
    assert fall.vout.min() == pytest.approx(-0.10588, rel=0.005, abs=0)
    assert at(fall, ramp_end) == pytest.approx(-0.08076, abs=1e-3)


def test_input_charge_of_both_edges():
    # Input current Cin dVin/dt - Cmi dVout/dt. A rising input moves Vin by +VDD
    # and Vout by -VDD: Q = (0.6 + 0.25) fF x 0.7 V = 0.595 fC with the rise tables.
    # The direction state starts at 0.5 and its distance to 1 falls by e for every
    # 50 mV of travel, so the input term lacks (0.6 - 0.5) fF x 0.5 x 50 mV =
    # 2.5 aC. The output moves 300 mV into the edge, when the state is within
    # 1e-3 of 1. A falling input reads the fall tables: -(0.5 + 0.15) fF x 0.7 V
    # = -0.455 fC, and the start adds -2.5 aC of the rise table's larger Cin.
    model = arc_model(linear_inverter(100 * US), cout=1 * FF, cin=(0.6 * FF, 0.5 * FF), cmi=(0.25 * FF, 0.15 * FF))
    rise, fall = solve(model, [Case(ramp(20 * PS, VDD, True), 1 * FF), Case(ramp(20 * PS, VDD, False), 1 * FF)])
    start = 0.1 * FF * 0.5 * 0.05
    assert rise.charge == pytest.approx(0.595 * FF - start, rel=0, abs=0.0005 * FF)
    assert fall.charge == pytest.approx(-0.455 * FF - start, rel=0, abs=0.0005 * FF)


# =============================================================================
# Direction state
# =============================================================================

def test_direction_state_by_hand():
    # up 50 mV: 1 - 0.5/e; flat: held; down 100 mV: times e^-2; up 10 mV: 1 - (1 - w) e^-0.2
    vin = np.array([[0.0, 0.05, 0.05, -0.05, -0.04]])
    weight = directions(vin)[0]
    first = 1.0 - 0.5 * math.exp(-1.0)
    second = first * math.exp(-2.0)
    third = 1.0 - (1.0 - second) * math.exp(-0.2)
    assert DIRECTION_VOLTS == 0.05 and DIRECTION_START == 0.5
    assert weight == pytest.approx([0.5, first, first, second, third], rel=1e-12, abs=0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_direction_state_mirrors_with_the_input(sign):
    vin = sign * np.array([[0.0, 0.02, 0.07, 0.03]])
    weight = directions(vin)[0]
    mirrored = directions(-vin)[0]
    assert weight + mirrored == pytest.approx(np.ones(4), rel=1e-12, abs=0)
    assert (weight[1] > 0.5) == (sign > 0)


def test_direction_state_of_each_case_apart():
    vin = np.array([[0.0, 0.1], [0.0, -0.1], [0.0, 0.0]])
    weight = directions(vin)[:, 1]
    assert weight == pytest.approx([1 - 0.5 * math.exp(-2.0), 0.5 * math.exp(-2.0), 0.5], rel=1e-12, abs=0)


def test_rise_and_fall_tables():
    # tau rise = (1 + 1) fF / 100 uS = 20 ps, tau fall = (3 + 1) fF / 100 uS = 40 ps
    conductance, load = 100 * US, 1 * FF
    tau_rise, tau_fall = 20 * PS, 40 * PS
    model = arc_model(linear_inverter(conductance), cout=(1 * FF, 3 * FF))

    # the pulse holds the input high from 2.125 ps to 150 ps; the flat top keeps the rise table
    pulse = Wave([0.0, 2 * PS, 2 * PS + 0.125 * PS, 150 * PS, 150 * PS + 0.125 * PS], [0.0, 0.0, VDD, VDD, 0.0])
    rise, fall, both = solve(model, [Case(ramp(STEP, VDD, True), load), Case(ramp(STEP, VDD, False), load),
                                     Case(pulse, load)])

    assert delay_and_slew(rise, True)[0] == pytest.approx(tau_rise * math.log(2), rel=0.005, abs=0)
    assert delay_and_slew(fall, False)[0] == pytest.approx(tau_fall * math.log(2), rel=0.005, abs=0)

    # output of the pulse 60 ps after its rising edge: 0.7 exp(-3) = 34.85 mV (rise table)
    assert at(both, 2.0625 * PS + 60 * PS) == pytest.approx(VDD * math.exp(-3), rel=0.01, abs=0)
    down, up = [time for time, _ in crossings(both.t, both.vout, 0.5 * VDD)]
    assert down - 2.0625 * PS == pytest.approx(tau_rise * math.log(2), rel=0.005, abs=0)
    assert up - 150.0625 * PS == pytest.approx(tau_fall * math.log(2), rel=0.005, abs=0)


# =============================================================================
# Misses
# =============================================================================

def test_output_leaving_the_table_is_a_miss():
    # Cm = 3 fF against C = 2 fF. A 1 ps slew moves the input at 0.56 V/ps, and the
    # output starts at s Cm / C = 0.84 V/ps, so it crosses the table top
    # (0.84 V, 0.14 V above VDD) about 0.17 ps into the ramp, at 2.17 ps.
    # A 200 ps slew peaks at s tau (m - ln(1 + m)) = 56 mV x 0.5837 = 32.69 mV.
    conductance, cout, load, miller = 100 * US, 0.5 * FF, 1.5 * FF, 3 * FF
    model = arc_model(linear_inverter(conductance), cout, cm=miller)
    slow = Case(ramp(200 * PS, VDD, True), load)
    kick_up, kick_down, kept = solve(model, [Case(ramp(1 * PS, VDD, True), load),
                                             Case(ramp(1 * PS, VDD, False), load), slow])

    for outcome in (kick_up, kick_down):
        match = re.fullmatch(r"output leaves the table at ([\d.]+) ps", outcome.miss)
        assert match, outcome.miss
        assert 2.1 <= float(match[1]) <= 2.3

    alone = solve(model, [slow])[0]
    assert kept.miss == ""
    assert kept.vout.max() - VDD == pytest.approx(0.03269, rel=0.005, abs=0)
    np.testing.assert_array_equal(kept.vout, alone.vout)
    assert kept.charge == alone.charge


def test_overlong_case_is_a_miss():
    # A 2 us slew needs a window of 2.5 us + 2 ps + 3 x 40 ps, 125007 steps of
    # tau = 20 ps, over the 100000 allowed. The step beside it is unaffected.
    model = arc_model(linear_inverter(100 * US), cout=1 * FF)
    long, short = solve(model, [Case(ramp(2e-6, VDD, True), 1 * FF), Case(ramp(STEP, VDD, True), 1 * FF)])
    match = re.fullmatch(r"needs (\d+) steps, over 100000", long.miss)
    assert match, long.miss
    assert abs(int(match[1]) - 125007) <= 1
    assert short.miss == ""
    assert delay_and_slew(short, True)[0] == pytest.approx(20 * PS * math.log(2), rel=0.005, abs=0)


# A ramp into tau = 20 ps has a window of its end + 3 x 40 ps. Ending 130 ps
# short of 2 us it needs ceil(99999.5) = 100000 steps, the most allowed;
# ending 110 ps short, ceil(100000.5) = 100001. The case at the limit
# integrates every step, some 40 s of run time.
@pytest.mark.parametrize("short, miss", [
    (130 * PS, ""),
    (110 * PS, "needs 100001 steps, over 100000"),
])
def test_single_case_at_the_step_limit(short, miss):
    model = arc_model(linear_inverter(100 * US), cout=1 * FF)
    wave = Wave([0.0, 2 * PS, 2e-6 - short], [0.0, 0.0, VDD])
    outcome = solve(model, [Case(wave, 1 * FF)])[0]
    assert outcome.miss == miss
    if not miss:
        assert len(outcome.t) == 100001
        assert outcome.doublings == 0


def test_non_positive_output_capacitance_fails():
    model = arc_model(linear_inverter(100 * US), cout=-2 * FF)
    with pytest.raises(SolverError, match="not positive"):
        solve(model, [Case(ramp(20 * PS, VDD, True), 1 * FF)])


def test_input_outside_the_table_is_a_miss_of_that_case_only():
    model = arc_model(linear_inverter(100 * US), cout=1 * FF)
    outside = Case(Wave([0.0, 2 * PS, 10 * PS], [0.0, 0.0, 0.9]), 1 * FF)
    inside = Case(Wave([0.0, 2 * PS, 10 * PS], [0.0, 0.0, VDD]), 1 * FF)

    missed, settled = solve(model, [outside, inside])

    assert missed.miss == "input waveform leaves the table span"
    assert settled.miss == ""
    assert settled.vout[-1] == pytest.approx(0.0, abs=0.01 * VDD)


# =============================================================================
# Window doubling
# =============================================================================

# Tail with G_SLOW = 15 uS into C = 1 fF + 1 fF:
#   tau fast = 2 fF / 200 uS = 10 ps, tau slow = 2 fF / 15 uS = 133.3 ps.
# The drive at VDD/2 is 200 uS x 0.33 V + 15 uS x 17.5 mV = 66.26 uA, so the
# first window is 2.125 ps + 3 x 2 fF x 0.7 V / 66.26 uA = 65.5 ps.
# The step lands at 2.06 ps. Above the knee y = Vout - 20 mV + 0.075 x 17.5 mV
# decays with tau fast from 678.3 mV to 1.3125 mV, taking 10 ln 516.8 = 62.5 ps.
# Below the knee Vout - FINAL decays with tau slow from 17.5 mV to the 7 mV
# settling band, taking 133.3 ln 2.5 = 122.2 ps. Settled at 186.8 ps, which is
# past the 131.0 ps window of one doubling and inside the 262.0 ps of two.
G_SLOW = 15 * US


def test_window_doublings_settle():
    model = arc_model(tail_current(G_SLOW), cout=1 * FF)
    outcome = solve(model, [Case(ramp(STEP, VDD, True), 1 * FF)], doublings=2)[0]
    assert outcome.miss == ""
    assert outcome.doublings == 2
    assert outcome.window == pytest.approx(4 * 65.5 * PS, rel=0.002, abs=0)
    assert abs(outcome.vout[-1] - FINAL) <= 0.01 * VDD


def test_window_one_doubling_short_is_a_miss():
    model = arc_model(tail_current(G_SLOW), cout=1 * FF)
    outcome = solve(model, [Case(ramp(STEP, VDD, True), 1 * FF)], doublings=1)[0]
    assert outcome.miss == "not settled within 1 % after 1 doublings"
    assert outcome.doublings == 1
    assert abs(outcome.vout[-1] - FINAL) > 0.01 * VDD


def test_very_weak_tail_misses_after_default_doublings():
    # 2 nS below the knee gives tau slow = 1 us and about 1 us to settle. The
    # drive is 66.0 uA, so the windows run from 65.76 ps to 65.76 ps x 4096 = 269.4 ns.
    model = arc_model(tail_current(2e-9), cout=1 * FF)
    outcome = solve(model, [Case(ramp(STEP, VDD, True), 1 * FF)])[0]
    assert outcome.miss == "not settled within 1 % after 12 doublings"
    assert outcome.doublings == 12
    assert outcome.window == pytest.approx(4096 * 65.76 * PS, rel=0.002, abs=0)


def test_equilibrium_on_every_grid_node():
    # I = 100 uS (V0 - Vout) is exactly zero on the node V0, which ends one
    # interval and starts the next; the level is found once, at the node
    for node in AXIS[1:-1]:
        model = arc_model(lambda vin, vout, node=node: 100 * US * (node - vout), cout=1 * FF)
        assert equilibrium(model, 0.3) == pytest.approx(node, rel=0, abs=1e-12)
