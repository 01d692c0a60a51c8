# -----------------------------------------------------------------------------
# conftest.py    Shared fixtures of the tests
# -----------------------------------------------------------------------------

import os

import pytest

from adcurra.kit import Kit
from adcurra.ngspice import Settings

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")


@pytest.fixture(scope="session")
def kit():
    return Kit("asap7", "tt")


@pytest.fixture
def settings(tmp_path):
    """Cache and run folders of one test; netlists go in tmp_path/netlists."""
    return Settings(cache=str(tmp_path / "cache"), runs=str(tmp_path / "runs"))


@pytest.fixture(scope="session")
def inverter_playback(kit, tmp_path_factory):
    """INVx2_R model from its own runs, its playback folder and the settings that reach it."""
    from adcurra import build, csm, logic, ngspice, xspice

    name = "INVx2_ASAP7_75t_R"
    root = tmp_path_factory.mktemp("playback")
    settings = ngspice.Settings(cache=str(root / "cache"), runs=str(root / "runs"))
    cell = build.prepare(kit, "tt", [name], root=str(root))[0]
    arc = logic.arcs(name, logic.FUNCTIONS["INVx2"], cell.view.inputs, cell.view.outputs[0])[0]
    dc, charge_in, charge_out = build.run_all(
        [csm.dc_run(cell.setup, arc), csm.charge_run(cell.setup, arc, "in"), csm.charge_run(cell.setup, arc, "out")],
        settings, lambda text: None, "loky")
    model = csm.build(cell.setup, arc, dc, charge_in, charge_out)
    tables = root / "xspice"
    xspice.write(model, cell.view, str(tables))
    table_dir = os.path.relpath(tables, root / "runs" / "run")
    return cell, arc, model, settings, table_dir, tables


def case(name):
    return os.path.join(CASES, name)


def judge_plateau(cell, arc, model, settings, table_dir, name):
    """Solver, direct and playback figures of the plateau case of tests/cases/name, judged."""
    import tomllib
    from adcurra import ngspice, verify, waveforms

    with open(case(name), "rb") as handle:
        drawn = tomllib.load(handle)
    assert drawn["cell"] == cell.name and drawn.get("pin", arc.pin) == arc.pin
    thresholds, vdd = cell.header.thresholds, cell.setup.vdd
    rising = drawn["edge"] == "rise"
    wave = waveforms.plateau(drawn["slew"], drawn["level"], drawn["hold"], vdd, rising,
                             thresholds[f"slew_lower_threshold_pct_{drawn['edge']}"],
                             thresholds[f"slew_upper_threshold_pct_{drawn['edge']}"])
    unseen = verify.Unseen("plateau", drawn["edge"], drawn.get("seed"), drawn["slew"], drawn["load"], wave,
                           {"level": drawn["level"], "hold": drawn["hold"]})
    result, = verify.solver_cases(model, [unseen], thresholds)
    direct = [verify.DirectCase(wave, drawn["load"], result.window, result.fastest)]
    for kind, run in (("direct", verify.direct_run(cell.setup, arc, direct)),
                      ("playback", verify.playback_run(cell.setup, model, direct, table_dir))):
        trace = ngspice.run(run, settings)[0]["tran0.txt"]
        setattr(result, kind, verify.transient_figures(trace, arc, vdd, thresholds, result))
    verify.judge(result)
    return result
