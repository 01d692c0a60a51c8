# -----------------------------------------------------------------------------
# test_devices.py    Square-law fits, closed-form times and fin counts
# -----------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

import adcurra.kit
from adcurra import devices
from adcurra.devices import MIN_POINTS, DeviceError, Sweep, fit, sweep_from_points
from adcurra.kit import Kit, KitError
from adcurra.report import FAR, ReportError, far_from_one, ratio_sentence
from conftest import case

VDD      = 0.7
STEP     = 0.01
FINE     = 0.001
LOAD     = 10e-15
LEAKAGE  = 1e-9

N_DEVICE = dict(beta=300e-6, vt=0.20, lam=0.30)
P_DEVICE = dict(beta=180e-6, vt=0.25, lam=0.12)


def square_law(beta, vt, lam, step=STEP, leakage=0.0):
    """Flat Vgs, Vds and Id columns of a square-law device on a 0 to VDD grid."""
    axis = np.arange(round(VDD / step) + 1) * step
    vgs, vds = (a.ravel() for a in np.meshgrid(axis, axis, indexing="ij"))
    overdrive = np.maximum(vgs - vt, 0.0)
    linear = beta * (overdrive * vds - vds ** 2 / 2)
    saturated = beta / 2 * overdrive ** 2
    current = np.where(vds < overdrive, linear, saturated) * (1 + lam * vds)
    return vgs, vds, current + leakage


def at(vgs, vds, gate, drain):
    return np.flatnonzero(np.isclose(vgs, gate, atol=1e-9) & np.isclose(vds, drain, atol=1e-9))[0]


# -----------------------------------------------------------------------------
# Sweep grid
# -----------------------------------------------------------------------------

def test_grid_does_not_depend_on_point_order():
    vgs, vds, current = square_law(**N_DEVICE)
    order = np.random.default_rng(7).permutation(len(vgs))

    grid = sweep_from_points(vgs, vds, current)
    shuffled = sweep_from_points(vgs[order], vds[order], current[order])

    assert grid.current.shape == (71, 71)
    assert grid.vgs[-1] == pytest.approx(VDD, rel=1e-6, abs=0)
    assert grid.current[50, 70] == pytest.approx(current[at(vgs, vds, 0.5, 0.7)], rel=1e-6, abs=0)
    np.testing.assert_array_equal(shuffled.current, grid.current)


def missing(columns):
    return np.delete(columns, 100, axis=1)


def repeated(columns):
    columns[:, 100] = columns[:, 101]
    return columns


def extra(columns):
    return np.append(columns, columns[:, :1], axis=1)


def nan_current(columns):
    columns[2, 17] = np.nan
    return columns


def nan_gate(columns):
    columns[0, 17] = np.nan
    return columns


def infinite_current(columns):
    columns[2, 17] = np.inf
    return columns


@pytest.mark.parametrize("damage, message", [
    (missing,          "sweep holds 5040 points, its axes span 71 by 71"),
    (extra,            "sweep holds 5042 points, its axes span 71 by 71"),
    (repeated,         "sweep repeats a point and misses another"),
    (nan_current,      "sweep holds NaN or infinity at point 17"),
    (nan_gate,         "sweep holds NaN or infinity at point 17"),
    (infinite_current, "sweep holds NaN or infinity at point 17"),
])
def test_damaged_sweep_fails(damage, message):
    columns = damage(np.array(square_law(**N_DEVICE)))

    with pytest.raises(DeviceError, match=message):
        sweep_from_points(*columns)


def test_columns_of_unequal_length_fail():
    vgs, vds, current = square_law(**N_DEVICE)

    with pytest.raises(DeviceError, match="sweep columns differ in length"):
        sweep_from_points(vgs, vds, current[:-1])


# -----------------------------------------------------------------------------
# Square-law fit
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("device", [N_DEVICE, P_DEVICE], ids=["n", "p"])
def test_fit_returns_the_square_law(device):
    fitted = fit(sweep_from_points(*square_law(**device)), VDD)

    assert fitted.beta == pytest.approx(device["beta"], rel=0.01, abs=0)
    assert fitted.vt == pytest.approx(device["vt"], rel=0.01, abs=0)
    assert fitted.lam == pytest.approx(device["lam"], rel=0.01, abs=0)
    assert fitted.beta_window == pytest.approx((0.28, 0.49), rel=1e-6, abs=0)
    assert fitted.lambda_window == pytest.approx((0.63, 0.70), rel=1e-6, abs=0)
    assert (fitted.beta_points, fitted.lambda_points) == (22, 8)
    assert fitted.beta_residual < 1e-9
    assert fitted.lambda_residual < 1e-9
    assert fitted.top_ratio == pytest.approx(1.0, rel=1e-6, abs=0)


def test_fitted_current_rebuilds_the_sweep():
    vgs, vds, current = square_law(**P_DEVICE)
    fitted = fit(sweep_from_points(vgs, vds, current), VDD)

    # idsat = 180e-6 / 2 * (0.7 - 0.25) ** 2 = 18.225 uA
    assert fitted.idsat == pytest.approx(18.225e-6, rel=1e-6, abs=0)
    np.testing.assert_allclose(fitted.current(vgs, vds), current, rtol=1e-6, atol=1e-12)


# -----------------------------------------------------------------------------
# Fit windows and limits
# -----------------------------------------------------------------------------

def sweep_named(name):
    """The n sweep, leaky or cut short at one end."""
    leakage = LEAKAGE if name == "leaky" else 0.0
    whole = sweep_from_points(*square_law(**N_DEVICE, leakage=leakage))
    if name == "cropped":
        return Sweep(whole.vgs[30:], whole.vds[60:], whole.current[30:, 60:])
    if name == "no top gate":
        return Sweep(whole.vgs[:-1], whole.vds, whole.current[:-1])
    if name == "no top drain":
        return Sweep(whole.vgs, whole.vds[:-1], whole.current[:, :-1])
    return whole


FEWEST  = 0.28 + (MIN_POINTS - 1) * STEP
TOO_FEW = 0.28 + (MIN_POINTS - 2) * STEP


def _share_on(volts):
    """Share of VDD whose product with VDD is exactly volts."""
    share = volts / VDD
    for _ in range(8):
        if share * VDD == volts:
            return share
        share = np.nextafter(share, np.inf if share * VDD < volts else -np.inf)
    raise AssertionError(f"no share of VDD lands on {volts!r} V")


def test_beta_window_starting_exactly_at_vt_fails():
    # Vt lies between two samples, so the window's first point still carries current
    sweep = sweep_from_points(*square_law(beta=300e-6, vt=0.275, lam=0.30))
    vt = devices.threshold_line(sweep, VDD, (0.276 / VDD, 0.49 / VDD)).vt
    on = _share_on(vt)
    above = np.nextafter(on, np.inf)
    assert on * VDD == vt < above * VDD

    line = devices.threshold_line(sweep, VDD, (above, 0.49 / VDD))
    assert line.vt == vt
    with pytest.raises(DeviceError, match="beta window starts at 0.275 V, at or below the fitted Vt"):
        devices.threshold_line(sweep, VDD, (on, 0.49 / VDD))


@pytest.mark.parametrize("name, beta_window, lambda_window, failure", [
    # ends of the sweep
    ("whole",        (0.28, 0.70),    (0.63, 0.70), None),
    ("whole",        (0.28, 0.71),    (0.63, 0.70), "beta window 0.280 to 0.710 V reaches past"),
    ("whole",        (0.28, 0.49),    (0.63, 0.71), "lambda window 0.630 to 0.710 V reaches past"),
    ("cropped",      (0.30, 0.49),    (0.60, 0.70), None),
    ("cropped",      (0.29, 0.49),    (0.60, 0.70), "beta window 0.290 to 0.490 V reaches past"),
    ("cropped",      (0.30, 0.49),    (0.59, 0.70), "lambda window 0.590 to 0.700 V reaches past"),

    # points in a window
    ("whole",        (0.28, FEWEST),  (0.66, 0.70), None),
    ("whole",        (0.28, TOO_FEW), (0.63, 0.70), f"beta window 0.280 to 0.310 V holds {MIN_POINTS - 1} points"),
    ("whole",        (0.28, 0.49),    (0.67, 0.70), f"lambda window 0.670 to 0.700 V holds {MIN_POINTS - 1} points"),

    # empty windows
    ("whole",        (0.35, 0.3501),  (0.63, 0.70), "beta window 0.350 to 0.350 V holds 1 points"),
    ("whole",        (0.35, 0.35),    (0.63, 0.70), "beta window 0.350 to 0.350 V is empty"),
    ("whole",        (0.49, 0.28),    (0.63, 0.70), "beta window 0.490 to 0.280 V is empty"),
    ("whole",        (0.28, 0.49),    (0.70, 0.70), "lambda window 0.700 to 0.700 V is empty"),

    # beta window against Vt
    # A leaky sweep keeps the current positive below Vt, so only the Vt check can refuse its window.
    ("whole",        (0.21, 0.49),    (0.63, 0.70), None),
    ("whole",        (0.20, 0.49),    (0.63, 0.70), "drain current is not positive across the beta window"),
    ("leaky",        (0.21, 0.49),    (0.63, 0.70), None),
    ("leaky",        (0.19, 0.49),    (0.63, 0.70), "beta window starts at 0.190 V, at or below the fitted Vt"),

    # lambda window against the saturation edge
    ("whole",        (0.28, 0.49),    (0.51, 0.70), None),
    ("whole",        (0.28, 0.49),    (0.49, 0.70), "starts at 0.490 V, below .* saturation edge VDD - Vt = 0.500"),

    # sweep points at VDD
    ("no top gate",  (0.28, 0.49),    (0.63, 0.70), "sweep has no point at Vgs = 0.700 V"),
    ("no top drain", (0.28, 0.49),    (0.63, 0.70), "sweep has no point at Vds = 0.700 V"),
])
def test_fit_window_limits(name, beta_window, lambda_window, failure):
    sweep = sweep_named(name)
    shares = dict(beta_window=(beta_window[0] / VDD, beta_window[1] / VDD),
                  lambda_window=(lambda_window[0] / VDD, lambda_window[1] / VDD))

    if failure:
        with pytest.raises(DeviceError, match=failure):
            fit(sweep, VDD, **shares)
    else:
        fitted = fit(sweep, VDD, **shares)
        assert fitted.beta_window == pytest.approx(beta_window, rel=1e-6, abs=0)
        assert fitted.lambda_window == pytest.approx(lambda_window, rel=1e-6, abs=0)
        assert fitted.vt == pytest.approx(N_DEVICE["vt"], rel=0.01, abs=0)


# -----------------------------------------------------------------------------
# Residuals
# -----------------------------------------------------------------------------

# A 1 mV grid keeps the refit from soaking up much of a single raised point,
# so the residual lands within 10 % of the raise.
@pytest.mark.parametrize("residual, low_point, high_point", [
    ("beta_residual",   (0.28, VDD), (0.49, VDD)),
    ("lambda_residual", (VDD, 0.63), (VDD, VDD)),
])
@pytest.mark.parametrize("low_raise, high_raise", [
    (0.02, 0.00),
    (0.00, 0.03),
    (0.02, 0.03),
    (0.03, 0.02),
])
def test_residual_follows_the_worst_point(residual, low_point, high_point, low_raise, high_raise):
    vgs, vds, current = square_law(**N_DEVICE, step=FINE)
    low, high = at(vgs, vds, *low_point), at(vgs, vds, *high_point)

    # raises are shares of the window's largest current
    top = current[high]
    current[low] += low_raise * top
    current[high] += high_raise * top
    fitted = fit(sweep_from_points(vgs, vds, current), VDD)

    assert getattr(fitted, residual) == pytest.approx(max(low_raise, high_raise), rel=0.1, abs=0)


# -----------------------------------------------------------------------------
# Closed-form times
# -----------------------------------------------------------------------------

# n device 600e-6 A/V^2 and 0.25 V, p device 400e-6 A/V^2 and 0.30 V, 10 fF load

def test_transition_time_worked_from_the_formula():
    # tau_n  = 10e-15 / (600e-6 * (0.7 - 0.25)) = 37.037037 ps
    # t_FALL = tau_n * (2 * (0.25 - 0.07) / 0.45 + ln((13.3 - 5.0) / 0.7))
    #        = 37.037037 ps * (0.8 + 2.4729305) = 121.21965 ps
    # tau_p  = 10e-15 / (400e-6 * (0.7 - 0.30)) = 62.5 ps
    # t_RISE = tau_p * (2 * (0.30 - 0.07) / 0.40 + ln((13.3 - 6.0) / 0.7))
    #        = 62.5 ps * (1.15 + 2.3445493) = 218.40933 ps
    fall = devices.transition_time(600e-6, 0.25, VDD, LOAD)
    rise = devices.transition_time(400e-6, 0.30, VDD, LOAD)

    assert fall == pytest.approx(121.21965e-12, rel=1e-6, abs=0)
    assert rise == pytest.approx(218.40933e-12, rel=1e-6, abs=0)
    assert rise > 1.1 * fall


def test_propagation_delay_worked_from_the_formula():
    # t_PHL = tau_n * (2 * 0.25 / 0.45 + ln((2.1 - 1.0) / 0.7))
    #       = 37.037037 ps * (1.1111111 + 0.4519851) = 57.892453 ps
    # t_PLH = tau_p * (2 * 0.30 / 0.40 + ln((2.1 - 1.2) / 0.7))
    #       = 62.5 ps * (1.5 + 0.2513144) = 109.45715 ps
    fall = devices.propagation_delay(600e-6, 0.25, VDD, LOAD)
    rise = devices.propagation_delay(400e-6, 0.30, VDD, LOAD)

    assert fall == pytest.approx(57.892453e-12, rel=1e-6, abs=0)
    assert rise == pytest.approx(109.45715e-12, rel=1e-6, abs=0)
    assert rise > 1.1 * fall


def test_req_simple_worked_from_the_formula():
    # R_n = 1 / (600e-6 * 0.45) = 3703.7037 ohm
    # R_p = 1 / (400e-6 * 0.40) = 6250 ohm
    assert devices.req_simple(600e-6, 0.25, VDD) == pytest.approx(3703.7037, rel=1e-6, abs=0)
    assert devices.req_simple(400e-6, 0.30, VDD) == pytest.approx(6250.0, rel=1e-6, abs=0)


def test_req_averaged_worked_from_the_formula():
    # Idsat_n = 600e-6 / 2 * 0.45 ** 2 = 60.75 uA, with lambda 0.3
    # R_n     = (0.7 / (60.75e-6 * 1.21) + 0.35 / (60.75e-6 * 1.105)) / 2
    #         = (9522.8378 + 5213.8614) / 2 = 7368.3496 ohm
    # Idsat_p = 400e-6 / 2 * 0.40 ** 2 = 32 uA, with lambda 0.15
    # R_p     = (0.7 / (32e-6 * 1.105) + 0.35 / (32e-6 * 1.0525)) / 2
    #         = (19796.380 + 10391.924) / 2 = 15094.152 ohm
    simple = devices.req_simple(600e-6, 0.25, VDD)
    n = devices.req_averaged(600e-6, 0.25, 0.30, VDD)
    p = devices.req_averaged(400e-6, 0.30, 0.15, VDD)

    assert n == pytest.approx(7368.3496, rel=1e-6, abs=0)
    assert p == pytest.approx(15094.152, rel=1e-6, abs=0)
    assert n > 1.1 * simple


def test_rc_delay_worked_from_the_formula():
    # 0.69 * 2000 * 10e-15 = 13.8 ps and 0.69 * 3000 * 10e-15 = 20.7 ps
    assert devices.rc_delay(2000.0, LOAD) == pytest.approx(13.8e-12, rel=1e-6, abs=0)
    assert devices.rc_delay(3000.0, LOAD) == pytest.approx(20.7e-12, rel=1e-6, abs=0)


def test_rc_delay_of_req_simple_worked_exactly():
    # 0.69 * 10e-15 / (600e-6 * 0.45) = 0.69 / 27 ns = 23/900 ns = 25.5556 ps
    delay = devices.rc_delay(devices.req_simple(600e-6, 0.25, VDD), LOAD)

    assert delay == pytest.approx(23 / 900 * 1e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("formula, inside, past", [
    (devices.transition_time,   0.07,        0.07 - 1e-4),
    (devices.transition_time,   0.63 - 1e-4, 0.63),
    (devices.propagation_delay, 0.0,         -1e-4),
    (devices.propagation_delay, 0.35 - 1e-4, 0.35),
])
def test_closed_form_vt_limits(formula, inside, past):
    assert formula(600e-6, inside, VDD, LOAD) > 0

    with pytest.raises(DeviceError, match=r"assumes .* VDD <= Vt < .* VDD"):
        formula(600e-6, past, VDD, LOAD)


# -----------------------------------------------------------------------------
# Fins of a cell
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, fins", [
    ("INVx2_ASAP7_75t_R", {"n": 6, "p": 6}),
    ("SKEWx1_ASAP7_75t_R", {"n": 2, "p": 4}),
])
def test_fins_of_one_stage(cell, fins):
    assert devices.cell_fins(case("device_cells.sp"), cell, "VDD", "VSS") == fins


@pytest.mark.parametrize("cell, message", [
    ("NAND2x1_ASAP7_75t_R",    "NAND2x1_ASAP7_75t_R: device M0 does not touch VSS"),
    ("NOR2x1_ASAP7_75t_R",     "NOR2x1_ASAP7_75t_R: device M3 does not touch VDD"),
    ("LONGx1_ASAP7_75t_R",     "LONGx1_ASAP7_75t_R: device M0 has L = 3e-08"),
    ("NOFINx1_ASAP7_75t_R",    "NOFINx1_ASAP7_75t_R: device M1 has no readable nfin and L"),
    ("PULLDOWNx1_ASAP7_75t_R", "PULLDOWNx1_ASAP7_75t_R: needs n and p devices"),
])
def test_cell_outside_the_fin_count_fails(cell, message):
    with pytest.raises(DeviceError, match=message):
        devices.cell_fins(case("device_cells.sp"), cell, "VDD", "VSS")


def test_missing_cell_fails():
    with pytest.raises(KitError, match="cell BUFx2_ASAP7_75t_R not found"):
        devices.cell_fins(case("device_cells.sp"), "BUFx2_ASAP7_75t_R", "VDD", "VSS")


# -----------------------------------------------------------------------------
# Report ratios
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, far", [
    (1.26, True),
    (0.79, True),
    (FAR,  False),
    (0.8,  False),
    (1.24, False),
    (0.81, False),
    (1.0,  False),
])
def test_far_from_one(ratio, far):
    assert far_from_one(ratio) is far


@pytest.mark.parametrize("ratios, sentence", [
    ([0.81, 1.24],       "t_PHL is 0.81 to 1.24 times the direct run, within a factor of 1.25 of it."),
    ([1.24, 0.81],       "t_PHL is 0.81 to 1.24 times the direct run, within a factor of 1.25 of it."),
    ([1.0, 1.26],        "t_PHL is 1.00 to 1.26 times the direct run, far from 1 at 1 of 2 loads."),
    ([1.26, 1.0],        "t_PHL is 1.00 to 1.26 times the direct run, far from 1 at 1 of 2 loads."),
    ([0.79, 1.1, 1.3],   "t_PHL is 0.79 to 1.30 times the direct run, far from 1 at 2 of 3 loads."),
    ([1.3, 1.1, 0.79],   "t_PHL is 0.79 to 1.30 times the direct run, far from 1 at 2 of 3 loads."),
    ([0.5, 0.79],        "t_PHL is 0.50 to 0.79 times the direct run, far from 1 at every load."),
    ([1.0, 1.001],       "t_PHL is 1.00 times the direct run, within a factor of 1.25 of it."),
])
def test_ratio_sentence(ratios, sentence):
    assert ratio_sentence("t_PHL", ratios) == sentence


@pytest.mark.parametrize("ratios", [[], [1.0, np.nan], [1.0, np.inf], [1.0, 0.0], [-1.1]])
def test_ratio_sentence_of_bad_ratios_fails(ratios):
    with pytest.raises(ReportError, match="t_PHL: ratios to the direct run are missing or not positive"):
        ratio_sentence("t_PHL", ratios)


# -----------------------------------------------------------------------------
# Kit flavours and model card
# -----------------------------------------------------------------------------

HEADER = SimpleNamespace(vdd=VDD, temp=25.0)


def card_kit(card):
    return SimpleNamespace(models=case(card), osdi="bsimcmg.osdi",
                           flavour=lambda name: adcurra.kit.FLAVOURS[name])


def test_unknown_flavour_fails(kit):
    with pytest.raises(KitError, match="unknown flavour 'XL'"):
        kit.flavour("XL")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit", "tt")


def test_setups_take_the_flavour_devices():
    setups = devices.device_setups(card_kit("device_card_no_slvt.pm"), "R", HEADER)

    assert [(s.polarity, s.device, s.sign) for s in setups] == [("n", "nmos_rvt", 1.0),
                                                                ("p", "pmos_rvt", -1.0)]
    assert [(s.vdd, s.temp) for s in setups] == [(VDD, 25.0), (VDD, 25.0)]


@pytest.mark.parametrize("flavour, device", [("SL", "nmos_slvt"), ("L", "pmos_lvt")])
def test_card_without_the_flavour_device_fails(flavour, device):
    with pytest.raises(KitError, match=f"defines no model {device} for flavour {flavour}"):
        devices.device_setups(card_kit("device_card_no_slvt.pm"), flavour, HEADER)


def test_kit_card_holds_every_flavour(kit):
    for flavour, table in adcurra.kit.FLAVOURS.items():
        setups = devices.device_setups(kit, flavour, HEADER)
        assert [s.device for s in setups] == [table.nmos, table.pmos]
