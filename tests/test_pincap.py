# -----------------------------------------------------------------------------
# test_pincap.py    INVx2 pin capacitance and delay against direct runs
# -----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from adcurra import build, csm, logic, ngspice, nldm, solver, verify, xspice
from adcurra.kinds import stack
from adcurra.tables import Table2D, Table3D
from adcurra.waveforms import measure, ramp
from shared import within

CELL   = "INVx2_ASAP7_75t_R"
SLEW   = 40e-12
LOAD   = 11.52e-15
WINDOW = 400e-12           # about ten output time constants at this load
EDGES  = (("rise", True), ("fall", False))


@pytest.mark.ngspice
def test_model_against_direct_run(kit, settings, tmp_path):
    cell = build.prepare(kit, "tt", [CELL], root=str(tmp_path))[0]
    setup, thresholds, vdd = cell.setup, cell.header.thresholds, cell.setup.vdd
    arc = logic.arcs(CELL, logic.FUNCTIONS["INVx2"], cell.view.inputs, cell.view.outputs[0])[0]

    # model from its own runs
    dc = ngspice.run(csm.dc_run(setup, arc), settings)[0]
    charge_in = ngspice.run(csm.charge_run(setup, arc, "in"), settings)[0]
    charge_out = ngspice.run(csm.charge_run(setup, arc, "out"), settings)[0]
    model = csm.build(setup, arc, dc, charge_in, charge_out)
    caps = nldm.pin_capacitance(model, SLEW, LOAD, thresholds)
    figures = nldm.simulate(model, [(edge, SLEW, LOAD) for edge, _ in EDGES], thresholds)

    # transistor-level runs of the same ramps
    waves = [ramp(SLEW, vdd, rising, thresholds[f"slew_lower_threshold_pct_{edge}"],
                  thresholds[f"slew_upper_threshold_pct_{edge}"]) for edge, rising in EDGES]
    direct = ngspice.run(verify.direct_run(setup, arc, [verify.DirectCase(w, LOAD, WINDOW) for w in waves]),
                         settings)[0]

    for k, ((edge, rising), figure) in enumerate(zip(EDGES, figures)):
        result = direct[f"tran{k}.txt"]
        vin, vout = result[f"v({csm.node(arc.pin)})"], result[f"v({csm.node(arc.out)})"]
        # the direct output must have settled, or its charge would lack part of Cmi dVout
        assert abs(vout[-1] - (0.0 if rising else vdd)) < 0.01 * vdd, edge

        swing = vdd if rising else -vdd
        reference = verify.input_charge(result, arc) / swing
        assert reference > 0.0, edge
        assert caps[edge] == pytest.approx(reference, rel=0.05, abs=0), edge

        delay, _ = measure(result["time"], vin, vout, vdd, thresholds, rising, not rising)
        assert figure.miss == "", edge
        assert within(figure.delay, delay, 3.5, 1.5e-12), f"{edge}: model {figure.delay:.4e} s, direct {delay:.4e} s"


STACKED = "NAND2xp5_ASAP7_75t_L"


@pytest.fixture(scope="module")
def stacked(kit, tmp_path_factory):
    """NAND2xp5_R arc A to Y (A next to the rail, B at 1), two-state model: pin capacitance, direct input
    charges, the pin capacitance of a copy of the model with K_AA doubled and the model itself.

    The direct runs drive pin A with B at 1, pin A with B at 0 (the output
    stays high) and pin B with A at 1, each at the rise and the fall ramp.
    Runs are cached in the build's own cache, which holds the same decks.
    """
    root = tmp_path_factory.mktemp("stacked")
    settings = ngspice.Settings(cache=build.default_settings().cache, runs=str(root / "runs"))
    cell = build.prepare(kit, "tt", [STACKED], root=str(root))[0]
    assert cell.kind is stack
    setup, thresholds, vdd = cell.setup, cell.header.thresholds, cell.setup.vdd
    arcs = {a.pin: a for a in logic.arcs(STACKED, logic.FUNCTIONS["NAND2xp5"], cell.view.inputs,
                                         cell.view.outputs[0])}
    arc = arcs["A"]
    assert dict(arc.side) == {"B": 1}
    jobs = stack.runs(cell, arc)
    results = dict(zip(jobs, build.run_all(list(jobs.values()), settings, lambda text: None, "loky")))
    model, _ = stack.model(cell, arc, results)
    caps = nldm.pin_capacitance(model, SLEW, LOAD, thresholds)
    twice = dict(model.charges)
    twice["AA"] = Table3D(twice["AA"].x, twice["AA"].y, twice["AA"].z, 2 * twice["AA"].values, name="K_AA")
    doubled = stack.StackModel(model.arc, model.vdd, model.current_y, model.current_n, twice, model.signal)
    doubled_caps = nldm.pin_capacitance(doubled, SLEW, LOAD, thresholds)

    waves = [ramp(SLEW, vdd, rising, thresholds[f"slew_lower_threshold_pct_{edge}"],
                  thresholds[f"slew_upper_threshold_pct_{edge}"]) for edge, rising in EDGES]
    cases = [verify.DirectCase(w, LOAD, WINDOW) for w in waves]
    driven = {"A": arc, "A, B at 0": logic.Arc(STACKED, "A", "Y", (("B", 0),), arc.sense), "B": arcs["B"]}
    runs = dict(zip(driven, build.run_all([verify.direct_run(setup, a, cases) for a in driven.values()],
                                          settings, lambda text: None, "loky")))
    charges = {}
    for k, (edge, rising) in enumerate(EDGES):
        swing = vdd if rising else -vdd
        for name, run in runs.items():
            result = run[f"tran{k}.txt"]
            vout = result[f"v({csm.node(arc.out)})"]
            settled = 0.0 if rising else vdd
            if name != "A, B at 0":
                # the output must have settled, or the charge would lack part of K_AY dVout
                assert abs(vout[-1] - settled) < 0.01 * vdd, (name, edge)
            charges[(name, edge)] = verify.input_charge(result, driven[name]) / swing
    return caps, charges, doubled_caps, (cell, model, settings, root)


# At slew 40 ps and 11.52 fF, as measured by a run of this fixture on 0fa37ce
# with the two-state model: model 0.5093 and 0.5043 fF, direct A 0.5090 and
# 0.5035 fF, A with B at 0 0.4108 and 0.4045 fF, B driven 0.5345 and 0.5346 fF,
# rise and fall, and the copy with K_AA doubled 0.9025 and 0.8986 fF.
@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stacked_input_charge_against_direct_run(stacked, edge):
    """Pin capacitance of NAND2xp5_R pin A against the input charge of a direct run over its swing.

    The direct run with the side input B at the other rail, and the pin
    capacitance of the model with its own Cin doubled, must both lie outside
    the bound, so that a swapped side input or a factor of 2 in Cin cannot pass.
    """
    caps, charges, doubled, _ = stacked
    assert caps[edge] == pytest.approx(charges[("A", edge)], rel=0.05, abs=0)
    assert caps[edge] != pytest.approx(charges[("A, B at 0", edge)], rel=0.05, abs=0)
    assert doubled[edge] != pytest.approx(charges[("A", edge)], rel=0.05, abs=0)


# A listed miss (doc/design_review.rst, DR9-6): driving pin B instead of pin A
# moves the input charge by 4.7 % on the rise (0.5345 against 0.5093 fF),
# inside the 5 % bound, so this comparison does not catch a swapped pin on
# that edge.
@pytest.mark.ngspice
@pytest.mark.parametrize("edge", [
    pytest.param("rise", marks=pytest.mark.xfail(reason="listed miss DR9-6: a swapped pin is 4.7 % away on the "
                                                        "rise, inside the 5 % bound", strict=True)),
    "fall",
])
def test_stacked_input_charge_tells_a_swapped_pin(stacked, edge):
    caps, charges, _, _ = stacked
    assert caps[edge] != pytest.approx(charges[("B", edge)], rel=0.05, abs=0)


# One ramp case of each edge, the stack model's solver against its own playback.
@pytest.mark.ngspice
@pytest.mark.parametrize("edge, rising", EDGES)
def test_stacked_solver_against_playback(stacked, edge, rising):
    _, _, _, (cell, model, settings, root) = stacked
    vdd, thresholds = cell.setup.vdd, cell.header.thresholds
    folder = root / "xspice"
    xspice.write(model, cell.view, str(folder))
    table_dir = os.path.relpath(folder, os.path.join(settings.runs, "run"))
    wave = ramp(SLEW, vdd, rising, thresholds[f"slew_lower_threshold_pct_{edge}"],
                thresholds[f"slew_upper_threshold_pct_{edge}"])
    outcome = solver.solve(model, [solver.Case(wave, LOAD)])[0]
    assert outcome.miss == ""
    case = verify.DirectCase(wave, LOAD, 2 * outcome.window)
    trace = ngspice.run(verify.playback_run(cell.setup, model, [case], table_dir), settings)[0]["tran0.txt"]
    assert verify.outside_span(model, trace, ("v(n_a)", "v(n_y)")) == ""
    solved = measure(outcome.t, outcome.vin, outcome.vout, vdd, thresholds, rising, not rising)
    played = measure(trace["time"], trace["v(n_a)"], trace["v(n_y)"], vdd, thresholds, rising, not rising)
    assert solved[0] == pytest.approx(played[0], rel=0.005, abs=0)
    assert solved[1] == pytest.approx(played[1], rel=0.005, abs=0)
    # the inner node of the playback follows the solver's
    inner = np.interp(outcome.t, trace["time"], trace["v(xcsm.inner)"])
    assert np.abs(inner - outcome.states[1]).max() < 0.02 * vdd
