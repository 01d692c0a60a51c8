# -----------------------------------------------------------------------------
# test_device_runs.py    Device sweeps against second simulations
# -----------------------------------------------------------------------------

from string import Template

import numpy as np
import pytest

from adcurra import devices
from adcurra.ngspice import Run, run

from conftest import case

FLAVOUR = "R"


def _setups(kit):
    return {setup.polarity: setup for setup in devices.device_setups(kit, FLAVOUR, kit.header(FLAVOUR))}


def _operating_point(setup, vgs, vds, settings):
    with open(case("device_op.sp")) as handle:
        deck = Template(handle.read()).substitute(
            device=setup.device, models=setup.models, osdi=setup.osdi, temp=f"{setup.temp:.6g}",
            length=f"{devices.LENGTH:.6g}", fins=devices.FINS,
            vgs=f"{setup.sign * vgs:.9g}", vds=f"{setup.sign * vds:.9g}")
    result = run(Run("op", deck, {"op.txt": (["g", "i(vdrain)"], 1)}), settings)[0]
    return -setup.sign * float(result["op.txt"]["i(vdrain)"][0])


# =============================================================================
# Id sweep against an operating point
# =============================================================================

@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_sweep_point_matches_an_operating_point(kit, settings, polarity):
    setup = _setups(kit)[polarity]
    sweep = devices.sweep(setup, run(devices.iv_run(setup), settings)[0])
    i, j = 37, 52                        # Vgs 0.37 V, Vds 0.52 V

    reference = _operating_point(setup, sweep.vgs[i], sweep.vds[j], settings)

    assert sweep.current.shape == (71, 71)
    assert reference > 1e-6
    assert sweep.current[i, j] == pytest.approx(reference, rel=1e-3, abs=0)
    # the grid is [Vgs, Vds]; its transpose reads another bias
    assert abs(sweep.current[j, i] - reference) > 0.05 * reference


# =============================================================================
# Square-law fit against operating points
# =============================================================================

@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_fit_matches_lines_through_operating_points(kit, settings, polarity):
    # A secant through the window ends stands in for the least-squares line, so Vt
    # and beta agree only roughly. R measured 9 mV and 4 to 7 % apart.
    setup = _setups(kit)[polarity]
    vdd = setup.vdd
    fitted = devices.fit(devices.sweep(setup, run(devices.iv_run(setup), settings)[0]), vdd)

    # Vt and slope from sqrt(Id) at the ends of the beta window, Vds = VDD
    low, high = fitted.beta_window
    root_low, root_high = (np.sqrt(_operating_point(setup, vgs, vdd, settings)) for vgs in (low, high))
    slope = (root_high - root_low) / (high - low)
    vt = low - root_low / slope

    # lambda from Id at the ends of the lambda window, Vgs = VDD
    start, stop = fitted.lambda_window
    first, last = (_operating_point(setup, vdd, vds, settings) for vds in (start, stop))
    gain = (last - first) / (stop - start)
    lam = gain / (first - gain * start)
    beta = 2.0 * slope ** 2 / (1.0 + lam * vdd)

    top = _operating_point(setup, vdd, vdd, settings)

    assert 0.1 < vt < 0.4
    assert fitted.vt == pytest.approx(vt, rel=0, abs=0.015)
    assert fitted.beta == pytest.approx(beta, rel=0.1, abs=0)
    assert fitted.lam == pytest.approx(lam, rel=0.01, abs=0)
    assert fitted.top_ratio == pytest.approx(float(fitted.current(vdd, vdd)) / top, rel=1e-3, abs=0)


# =============================================================================
# Gate capacitance, charge runs against AC
# =============================================================================

def _gate(kit, settings, polarity):
    setup = _setups(kit)[polarity]
    cv = run(devices.cv_run(setup), settings)[0]
    ac = run(devices.ac_run(setup), settings)[0]
    return devices.gate_capacitance(setup, cv, ac)


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_charge_run_matches_ac_at_one_bias(kit, settings, polarity):
    gate = _gate(kit, settings, polarity)
    k = int(np.argmin(np.abs(gate.vgs - 0.35)))

    assert gate.vgs[k] == pytest.approx(0.35, rel=1e-6, abs=0)
    assert 10e-18 < gate.ac[k] < 200e-18
    assert gate.charge[k] == pytest.approx(gate.ac[k], rel=0.05, abs=0)
    assert gate.rise[k] == pytest.approx(gate.ac[k], rel=0.05, abs=0)
    assert gate.fall[k] == pytest.approx(gate.ac[k], rel=0.05, abs=0)
    # the capacitance rises from off to on
    assert gate.ac[-1] > 1.5 * gate.ac[0]


@pytest.mark.ngspice
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_charge_runs_give_positive_cgg_along_the_axis(kit, settings, polarity):
    gate = _gate(kit, settings, polarity)

    assert np.all(gate.ac > 10e-18)
    for edge in (gate.rise, gate.fall):
        assert np.all(edge > 0)
        assert edge == pytest.approx(gate.ac, rel=0.01, abs=0)


# =============================================================================
# Kit inverter
# =============================================================================

def test_fins_of_the_kit_inverter(kit):
    view = kit.cell("INVx2_ASAP7_75t_R")

    fins = devices.cell_fins(kit.netlist("R"), view.name, view.supply, view.ground)

    assert fins == {"n": 6, "p": 6}


def test_stacked_kit_cell_is_refused(kit):
    view = kit.cell("NAND2xp5_ASAP7_75t_R")

    with pytest.raises(devices.DeviceError, match="not one stage of parallel devices"):
        devices.cell_fins(kit.netlist("R"), view.name, view.supply, view.ground)
