# -----------------------------------------------------------------------------
# test_stack_reference.py    Stack runs on a linear network of known K
# -----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from adcurra import build, csm, ngspice
from adcurra.kinds import stack
from adcurra.kit import CellView
from adcurra.logic import Arc

FF = 1e-15

# A linear stand-in for a cell, with the inner node brought out as port N.
# Capacitors between every pair of A, Y and N and to ground, resistors that
# carry DC current in every run, and a copy of V(A) driving 0.15 fF into Y,
# which gives K_YA without K_AY, so a transposed K shows.
NETWORK = """* linear network of known charge matrix
.subckt LINEAR VSS VDD A B Y N
Cay A Y 0.3f
Can A N 0.2f
Cyn Y N 0.4f
Ca  A VSS 0.5f
Cy  Y VSS 0.6f
Cn  N VSS 0.7f
Ry  Y VDD 20k
Rn  N VSS 10k
Rb  B VSS 1meg
Ecopy copy VSS A VSS 1
Ccopy Y copy 0.15f
.ends
"""

# current into terminal i per dV_j/dt: the sum of i's capacitors on the
# diagonal, minus the capacitor between i and j off it
KNOWN = {
    "AA": 1.0, "AY": -0.3, "AN": -0.2,
    "YA": -0.3 - 0.15, "YY": 1.3 + 0.15, "YN": -0.4,
    "NA": -0.2, "NY": -0.4, "NN": 1.3,
}

# The two-rate quotients and AC both come within 0.2 % of these values; a sign
# slip, a factor of 2 or a swapped pair is 0.15 fF or more away.
TOLERANCE = 0.01 * FF


@pytest.fixture(scope="module")
def reference(kit, tmp_path_factory):
    root = tmp_path_factory.mktemp("linear")
    os.makedirs(root / "netlists")
    (root / "netlists" / "LINEAR.sp").write_text(NETWORK)
    view = CellView("LINEAR", "LINEAR", "R", 0.1, ["VSS", "VDD", "A", "B", "Y"], ["A", "B"], ["Y"], "VDD", "VSS")
    setup = csm.Setup(cell=view, models=kit.models, osdi=kit.osdi, netlist="", vdd=0.7, temp=25.0,
                      inner_netlist=os.path.join("..", "..", "netlists", "LINEAR.sp"), inner=("N",))
    cell = build.CellState("LINEAR", view, setup, None, stack)
    arc = Arc("LINEAR", "A", "Y", (("B", 1),))
    settings = ngspice.Settings(cache=str(root / "cache"), runs=str(root / "runs"))
    jobs = {**stack.charge_runs(setup, arc), **stack.ac_runs(setup, arc)}
    results = dict(zip(jobs, build.run_all(list(jobs.values()), settings, lambda text: None, "loky")))
    tables, _ = stack.charge_tables(setup, results)
    return tables, stack.ac_values(setup, results)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", stack.K_NAMES)
@pytest.mark.parametrize("edge", ["up", "down"])
def test_charge_runs_give_the_known_matrix(reference, name, edge):
    tables, _ = reference
    values = tables[edge][name]
    assert np.abs(values - KNOWN[name] * FF).max() < TOLERANCE, name


@pytest.mark.ngspice
@pytest.mark.parametrize("name", stack.K_NAMES)
def test_ac_gives_the_known_matrix(reference, name):
    _, ac = reference
    assert np.abs(ac[name] - KNOWN[name] * FF).max() < TOLERANCE, name
