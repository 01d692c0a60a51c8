# -----------------------------------------------------------------------------
# test_plateau_level.py    Stack model DC level near a slew threshold
# -----------------------------------------------------------------------------

import os

import pytest

from adcurra import build, logic, ngspice, xspice
from adcurra.kinds import stack
from adcurra.verify import passes
from conftest import judge_plateau

CELL = "NOR2x1_ASAP7_75t_L"


@pytest.fixture(scope="module")
def stack_arc(kit, tmp_path_factory):
    """NOR2x1_L arc A to Y (B at 0), two-state model from its own runs, with its playback tables.

    Runs are cached in the build's own cache, which holds the same decks.
    """
    root = tmp_path_factory.mktemp("plateau_level")
    settings = ngspice.Settings(cache=build.default_settings().cache, runs=str(root / "runs"))
    cell = build.prepare(kit, "tt", [CELL], root=str(root))[0]
    assert cell.kind is stack
    arc, = [a for a in logic.arcs(CELL, logic.FUNCTIONS["NOR2x1"], cell.view.inputs, cell.view.outputs[0])
            if a.pin == "A"]
    assert dict(arc.side) == {"B": 0}
    jobs = {**stack.dc_runs(cell.setup, arc), **stack.charge_runs(cell.setup, arc), **stack.ac_runs(cell.setup, arc)}
    results = dict(zip(jobs, build.run_all(list(jobs.values()), settings, lambda text: None, "loky")))
    model, _ = stack.model(cell, arc, results)
    xspice.write(model, cell.view, str(root / "xspice"))
    return cell, arc, model, settings, os.path.relpath(root / "xspice", root / "runs" / "run")


# At an input of 0.385 V the kit cell's output rests 2.36 mV over 0.07 V. A
# model 0.28 mV above it took 0.96 of the bound on the plateau cases below and
# one 1.25 mV above it missed them, so the level must come within 0.2 mV.
@pytest.mark.ngspice
def test_dc_level_near_the_lower_slew_threshold(stack_arc):
    cell, arc, model, settings, _ = stack_arc
    run = stack.rest_run(cell.setup, arc, (0.385,))
    (_, vout, _, kit_vout, _), = stack.rest_states(model, cell.setup, ngspice.run(run, settings)[0])
    assert kit_vout == pytest.approx(72.36e-3, rel=0, abs=0.01e-3)
    assert vout == pytest.approx(kit_vout, rel=0, abs=0.2e-3)


# The input parks at 0.55 VDD, where the kit cell's DC output lies 2.36 mV over
# the lower slew threshold, so the 0.07 V crossing follows the model's DC level.
@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["plateau_level_20ps.toml", "plateau_level_60ps.toml"])
def test_plateau_over_a_slew_level_holds(stack_arc, name):
    cell, arc, model, settings, table_dir = stack_arc
    result = judge_plateau(cell, arc, model, settings, table_dir, name)
    assert result.miss == ""
    for source in ("playback", "solver"):
        assert passes(result.judged(source)), [(e.what, e.error * 1e12) for e in result.judged(source)]
