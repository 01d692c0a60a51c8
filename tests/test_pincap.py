# -----------------------------------------------------------------------------
# test_pincap.py    INVx2 pin capacitance and delay against direct runs
# -----------------------------------------------------------------------------

import pytest

from adcurra import build, csm, logic, ngspice, nldm, verify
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
