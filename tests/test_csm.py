# -----------------------------------------------------------------------------
# test_csm.py    Model decks and table extraction from run results
# -----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from adcurra import csm
from adcurra.csm import ModelError, Setup, grid, holds
from adcurra.kit import CellView
from adcurra.logic import FUNCTIONS, Arc, arcs

VDD  = 0.7
AXIS = grid(VDD)
FF   = 1e-15
US   = 1e-6

INVERTER  = CellView(name="INVx2_ASAP7_75t_R", kind="INVx2", flavour="R", area=0.0,
                     ports=["VSS", "VDD", "A", "Y"], inputs=["A"], outputs=["Y"], supply="VDD", ground="VSS")
SETUP     = Setup(cell=INVERTER, models="7nm_TT.pm", osdi="bsimcmg.osdi",
                  netlist="../../netlists/INVx2_ASAP7_75t_R.sp", vdd=VDD, temp=25.0)
INVERTING = Arc("INVx2_ASAP7_75t_R", "A", "Y", (), "negative_unate")
FOLLOWING = Arc("INVx2_ASAP7_75t_R", "A", "Y", (), "positive_unate")


# =============================================================================
# Decks
# =============================================================================

@pytest.fixture(scope="module")
def aoi(kit):
    """AOI21xp5_R with its A1 arc, whose side inputs sit at both rails (A2 = 1, B = 0)."""
    name = "AOI21xp5_ASAP7_75t_R"
    view = kit.cell(name)
    header = kit.header("R")
    setup = Setup(cell=view, models=kit.models, osdi=kit.osdi,
                  netlist=f"../../netlists/{name}.sp", vdd=header.vdd, temp=header.temp)
    arc = next(a for a in arcs(name, FUNCTIONS["AOI21xp5"], view.inputs, "Y") if a.pin == "A1")
    assert dict(arc.side) == {"A2": 1, "B": 0}
    return setup, arc


def instance(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    return line.split()[1:]


def common_lines(deck, kit, options=".options reltol=1e-6 abstol=1e-10 vntol=1e-5 itl1=300 itl2=300 rshunt=1e12"):
    lines = deck.splitlines()
    assert f".include {kit.models}" in lines
    assert f"pre_osdi {kit.osdi}" in lines
    assert "set num_threads=1" in lines
    assert "optran 1 1 1 1p 10p 0" in lines
    assert options in lines
    assert deck.count("quit") == 1 and deck.count(".control") == 1


def test_dc_deck(aoi, kit):
    setup, arc = aoi
    run = csm.dc_run(setup, arc)
    common_lines(run.deck, kit)
    assert setup.cell.ports == ["VSS", "VDD", "A2", "A1", "B", "Y"]
    assert instance(run.deck, "Xdut") == ["0", "vdd", "vdd", "n_a1", "0", "n_y", setup.cell.name]

    # two sweeps over both axes, -0.14 V to 0.84 V in 10 mV steps, Vin fastest first
    sweeps = [line.split() for line in run.deck.splitlines() if line.startswith("dc ")]
    assert [(words[1], words[5]) for words in sweeps] == [("Vin", "Vout"), ("Vout", "Vin")]
    for words in sweeps:
        for lo, hi, step in (words[2:5], words[6:9]):
            assert float(lo) == pytest.approx(-0.14, abs=1e-12)
            assert float(step) == pytest.approx(0.01, rel=1e-9, abs=0)
            assert int((float(hi) - float(lo)) / float(step)) + 1 == 99
    assert run.outputs["dc.txt"] == (["v-sweep", "v(n_y)", "i(vout)", "i(vin)"], 99 * 99)
    assert run.outputs["dc2.txt"] == (["v-sweep", "v(n_a1)", "i(vout)", "i(vin)"], 99 * 99)


@pytest.mark.parametrize("terminal, ramped, held", [("in", "A1", "Y"), ("out", "Y", "A1")])
def test_charge_deck(aoi, kit, terminal, ramped, held):
    setup, arc = aoi
    run = csm.charge_run(setup, arc, terminal)
    common_lines(run.deck, kit)
    order = {"A1": 3, "Y": 5}
    for name, suffix in (("Xslow", "1"), ("Xfast", "2")):
        words = instance(run.deck, name)
        assert words[:3] == ["0", "vdd", "vdd"] and words[4] == "0"
        assert words[order[ramped]] == "r" + suffix
        assert words[order[held]] == "h" + suffix

    # one session, one transient for each of the 41 held voltages
    assert run.deck.count("\ntran ") == 41
    assert len(run.outputs) == 41
    values = [float(v) for v in re.findall(r"^alter Vhold1 dc=(\S+)$", run.deck, re.M)]
    assert values == pytest.approx(list(holds(VDD)), abs=1e-9)
    assert values[0] == pytest.approx(-0.14, rel=1e-6, abs=0) and values[-1] == pytest.approx(0.84, rel=1e-6, abs=0)


def test_charge_deck_needs_a_terminal(aoi):
    setup, arc = aoi
    with pytest.raises(ModelError, match="sideways"):
        csm.charge_run(setup, arc, "sideways")


def test_ac_deck(aoi, kit):
    setup, arc = aoi
    run = csm.ac_run(setup, arc)
    common_lines(run.deck, kit)
    assert instance(run.deck, "Xin") == ["0", "vdd", "vdd", "i1", "0", "o1", setup.cell.name]
    assert instance(run.deck, "Xout") == ["0", "vdd", "vdd", "i2", "0", "o2", setup.cell.name]

    # 41 x 41 points in one session, input held on the outer loop
    assert run.deck.count("\nac lin 1 ") == 41 * 41
    points = re.findall(r"^alter Vin1 dc=(\S+)\nalter Vout1 dc=(\S+)$", run.deck, re.M)
    assert len(points) == 41 * 41
    hold = holds(VDD)
    assert [float(v) for v in points[42]] == pytest.approx([hold[1], hold[1]], abs=1e-9)
    assert [float(v) for v in points[40]] == pytest.approx([hold[0], hold[40]], abs=1e-9)
    assert run.outputs["ac.txt"][1] == 41 * 41


def test_unconnected_side_input_fails(aoi):
    setup, _ = aoi
    partial = Arc(setup.cell.name, "A1", "Y", (("A2", 1),), "negative_unate")
    with pytest.raises(ModelError, match="port B has no connection"):
        csm.dc_run(setup, partial)


# =============================================================================
# Synthetic charge runs
# =============================================================================

def pwl_source(deck, name):
    """Times and volts of a pwl() source line of the deck."""
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    numbers = [float(v) for v in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def drive(source, t):
    """Voltage and right-hand slope of a pwl source at the sample times."""
    times, volts = source
    segment = np.clip(np.searchsorted(times, t, side="right") - 1, 0, len(times) - 2)
    slope = np.diff(volts) / np.diff(times)
    return np.interp(t, times, volts), slope[segment]


def charge_results(run, into_input, into_output):
    """wrdata columns of a charge run on a cell given by its two pin currents.

    into_input(vin, vout, dvin, dvout) is the current into the input pin and
    into_output(...) the current that the cell drives into its output node.
    A source reads the current entering its + terminal from the circuit.
    """
    tstep, tstop = [float(v) for v in re.search(r"^tran (\S+) (\S+)", run.deck, re.M).groups()]
    rows = next(iter(run.outputs.values()))[1]
    t = np.linspace(0.0, tstop, rows)
    assert t[1] == pytest.approx(tstep, rel=1e-5, abs=0)
    slow = drive(pwl_source(run.deck, "Vramp1"), t)
    fast = drive(pwl_source(run.deck, "Vramp2"), t)
    zero = np.zeros_like(t)
    values = [float(v) for v in re.findall(r"^alter Vhold1 dc=(\S+)$", run.deck, re.M)]

    results = {}
    for k, hold in enumerate(values):
        data = {"time": t}
        for index, (volts, slope) in (("1", slow), ("2", fast)):
            held = np.full_like(t, hold)
            if run.kind == "charge-in":
                data["i(vramp" + index + ")"] = -into_input(volts, held, slope, zero)
                data["i(vhold" + index + ")"] = into_output(volts, held, slope, zero)
            else:
                data["i(vramp" + index + ")"] = into_output(held, volts, zero, slope)
                data["i(vhold" + index + ")"] = -into_input(held, volts, zero, slope)
        results[f"q{k}.txt"] = data
    return results


def dc_current(vin, vout):
    """Common DC current of both instances; it must cancel."""
    return 100 * US * (VDD - vin - vout) + 20 * US * vin * vout


def gate_leakage(vin, vout):
    return 1e-9 * (vin - vout)


def capacitor_cell(gate_source, gate_drain, drain_bulk, output_current=dc_current):
    """Linear capacitors Cgs (input to ground), Cgd (input to output) and Cdb (output to ground)."""
    def into_input(vin, vout, dvin, dvout):
        return gate_leakage(vin, vout) + gate_source * dvin + gate_drain * (dvin - dvout)

    def into_output(vin, vout, dvin, dvout):
        return output_current(vin, vout) + gate_drain * (dvin - dvout) - drain_bulk * dvout
    return into_input, into_output


def charge_pair(arc, cell):
    return (charge_results(csm.charge_run(SETUP, arc, "in"), *cell),
            charge_results(csm.charge_run(SETUP, arc, "out"), *cell))


def table_values(tables, edge):
    return {name: tables[edge][name].values for name in csm.CHARGES}


def test_capacitors_give_constant_tables():
    # Cgs 0.4 fF, Cgd 0.2 fF, Cdb 0.9 fF:
    #   Cin  = Cgs + Cgd = 0.6 fF  (input ramped, output held)
    #   Cm   = Cgd       = 0.2 fF  (current into the output per dVin/dt)
    #   Cout = Cgd + Cdb = 1.1 fF  (output ramped, input held)
    #   Cmi  = Cgd       = 0.2 fF  (current out of the input per dVout/dt)
    expected = {"Cin": 0.6 * FF, "Cm": 0.2 * FF, "Cout": 1.1 * FF, "Cmi": 0.2 * FF}
    results_in, results_out = charge_pair(INVERTING, capacitor_cell(0.4 * FF, 0.2 * FF, 0.9 * FF))
    tables, _ = csm.charge_tables(SETUP, INVERTING, results_in, results_out)
    for edge in ("rise", "fall"):
        for name, values in table_values(tables, edge).items():
            assert values.shape == (99, 99)
            np.testing.assert_allclose(values, expected[name], rtol=1e-4, err_msg=f"{name} {edge}")


def directed_cell(values):
    """Charges that depend on the direction of each ramp, by ArcModel's equations.

    values maps a name to (ramp up, ramp down) of the terminal it is taken
    against: Cin and Cm by the input, Cout and Cmi by the output.
    """
    def pick(name, slope):
        up, down = values[name]
        return np.where(slope > 0, up, down)

    def into_input(vin, vout, dvin, dvout):
        return gate_leakage(vin, vout) + pick("Cin", dvin) * dvin - pick("Cmi", dvout) * dvout

    def into_output(vin, vout, dvin, dvout):
        return dc_current(vin, vout) + pick("Cm", dvin) * dvin - pick("Cout", dvout) * dvout
    return into_input, into_output


DIRECTED = {"Cin": (0.61 * FF, 0.53 * FF), "Cm": (0.21 * FF, 0.17 * FF),
            "Cout": (0.93 * FF, 1.12 * FF), "Cmi": (0.29 * FF, 0.24 * FF)}


@pytest.mark.parametrize("arc, rise, fall", [
    # an inverting arc takes rise Cout and Cmi from the falling output
    (INVERTING, {"Cin": 0.61, "Cm": 0.21, "Cout": 1.12, "Cmi": 0.24},
                {"Cin": 0.53, "Cm": 0.17, "Cout": 0.93, "Cmi": 0.29}),
    (FOLLOWING, {"Cin": 0.61, "Cm": 0.21, "Cout": 0.93, "Cmi": 0.29},
                {"Cin": 0.53, "Cm": 0.17, "Cout": 1.12, "Cmi": 0.24}),
])
def test_tables_follow_the_edge(arc, rise, fall):
    results_in, results_out = charge_pair(arc, directed_cell(DIRECTED))
    tables, _ = csm.charge_tables(SETUP, arc, results_in, results_out)
    for edge, expected in (("rise", rise), ("fall", fall)):
        for name, values in table_values(tables, edge).items():
            np.testing.assert_allclose(values, expected[name] * FF, rtol=1e-4, err_msg=f"{name} {edge}")


def test_tables_keep_their_axes():
    # Cin = 0.5 fF + 0.2 fF/V Vin - 0.1 fF/V Vout and
    # Cout = 1.0 fF - 0.3 fF/V Vin + 0.4 fF/V Vout, read off the grid in both
    # axes and in the last interval
    def into_input(vin, vout, dvin, dvout):
        return (0.5 + 0.2 * vin - 0.1 * vout) * FF * dvin

    def into_output(vin, vout, dvin, dvout):
        return dc_current(vin, vout) - (1.0 - 0.3 * vin + 0.4 * vout) * FF * dvout

    results_in, results_out = charge_pair(INVERTING, (into_input, into_output))
    tables, _ = csm.charge_tables(SETUP, INVERTING, results_in, results_out)
    for vin, vout in ((0.8345, 0.0123), (0.0123, 0.8345), (0.3456, 0.5678)):
        cin = (0.5 + 0.2 * vin - 0.1 * vout) * FF
        cout = (1.0 - 0.3 * vin + 0.4 * vout) * FF
        assert tables["rise"]["Cin"].lookup(vin, vout) == pytest.approx(cin, rel=1e-4, abs=0)
        assert tables["fall"]["Cout"].lookup(vin, vout) == pytest.approx(cout, rel=1e-4, abs=0)
    # (0.8345, 0.0123) reads 0.6657 fF and (0.0123, 0.8345) 0.4190 fF
    assert tables["rise"]["Cin"].lookup(0.8345, 0.0123) == pytest.approx(0.66567 * FF, rel=1e-4, abs=0)


# =============================================================================
# Signal ratio and DC table
# =============================================================================

def dc_results(current, shift_in=0.0, shift_out=0.0, rows=99 * 99, again=None):
    """dc.txt (Vin fastest) and dc2.txt (Vout fastest) columns; again is the second sweep's current."""
    again = again or current
    vin = np.tile(AXIS, 99)[:rows] + shift_in
    vout = np.repeat(AXIS, 99)[:rows] + shift_out
    vout2 = np.tile(AXIS, 99)[:rows] + shift_out
    vin2 = np.repeat(AXIS, 99)[:rows] + shift_in
    return {"dc.txt": {"v-sweep": vin, "v(n_y)": vout, "i(vout)": current(vin, vout),
                       "i(vin)": np.zeros(rows)},
            "dc2.txt": {"v-sweep": vout2, "v(n_a)": vin2, "i(vout)": again(vin2, vout2),
                        "i(vin)": np.zeros(rows)}}


# The ramps run from -0.17 V to 0.87 V, so the rates are 1.04 V/ns and
# 4.16 V/ns, 3.12 V/ns apart. The smallest table is Cgd = 0.2 fF, so the signal
# is 3.12 V/ns x 0.2 fF = 624 nA. The largest current is in the output-ramped
# run, I0 + (Cgd + Cdb) x 4.16 V/ns = I0 + 4.576 uA, and the ratio is
#   624 nA / (1e-6 x (I0 + 4.576 uA) + 0.1 nA)
def offset_for(ratio):
    return (624e-9 / ratio - 1e-10) / 1e-6 - 4.576e-6


@pytest.mark.parametrize("ratio", [99.0, 101.0])
def test_signal_ratio_limit(ratio):
    offset = offset_for(ratio)
    cell = capacitor_cell(0.4 * FF, 0.2 * FF, 0.9 * FF, output_current=lambda vin, vout: offset + 0.0 * vin)
    results_in, results_out = charge_pair(INVERTING, cell)
    dc = dc_results(dc_current)
    if ratio < 100.0:
        with pytest.raises(ModelError, match="under 100"):
            csm.build(SETUP, INVERTING, dc, results_in, results_out)
    else:
        model = csm.build(SETUP, INVERTING, dc, results_in, results_out)
        assert model.signal == pytest.approx(ratio, rel=1e-4, abs=0)
        np.testing.assert_allclose(model.table("rise", "Cm").values, 0.2 * FF, rtol=1e-3)


def test_current_table_keeps_its_axes():
    # I = 100 uS (VDD - Vin) - 250 uS Vout + 20 uS/V Vin Vout, bilinear, so
    # every lookup is exact; at (0.8345, 0.8321) it is
    #   100u x -0.1345 - 250u x 0.8321 + 20u x 0.694387 = -207.587 uA
    def current(vin, vout):
        return 100 * US * (VDD - vin) - 250 * US * vout + 20 * US * vin * vout
    table = csm.current_table(SETUP, dc_results(current))
    assert table.lookup(0.8345, 0.8321) == pytest.approx(-207.587e-6, rel=1e-5, abs=0)
    for vin, vout in ((0.8345, 0.0123), (0.0123, 0.8345), (-0.1345, 0.4321)):
        assert table.lookup(vin, vout) == pytest.approx(current(vin, vout), rel=1e-9, abs=0)


@pytest.mark.parametrize("shift_in, shift_out, good", [
    (0.5e-6 * VDD, 0.0, True), (1.5e-6 * VDD, 0.0, False),
    (0.0, -0.5e-6 * VDD, True), (0.0, -1.5e-6 * VDD, False),
])
def test_current_table_off_grid(shift_in, shift_out, good):
    dc = dc_results(lambda vin, vout: 100 * US * (VDD - vin - vout), shift_in, shift_out)
    if good:
        assert csm.current_table(SETUP, dc).values.shape == (99, 99)
    else:
        with pytest.raises(ModelError, match="off the table grid"):
            csm.current_table(SETUP, dc)


def _one_point_apart(difference, vin0, vout0):
    """The second sweep's current, off the first by difference at one grid point."""
    def current(vin, vout):
        return 100 * US * (VDD - vin) - 250 * US * vout
    def again(vin, vout):
        hit = (np.abs(vin - vin0) < 1e-9) & (np.abs(vout - vout0) < 1e-9)
        return current(vin, vout) + difference * hit
    return current, again


# At Vin = AXIS[20] = 0.06 V, Vout = AXIS[70] = 0.56 V the current is
#   100u x (0.7 - 0.06) - 250u x 0.56 = -76 uA,
# so the pair may differ by 1 nA + 1e-5 x 76 uA = 1.76 nA.
@pytest.mark.parametrize("difference, good", [(1.70e-9, True), (1.82e-9, False),
                                               (-1.70e-9, True), (-1.82e-9, False)])
def test_current_sweeps_of_both_orders_must_agree(difference, good):
    vin0, vout0 = AXIS[20], AXIS[70]
    current, again = _one_point_apart(difference, vin0, vout0)
    assert current(vin0, vout0) == pytest.approx(-76e-6, rel=0, abs=1e-12)
    dc = dc_results(current, again=again)
    if good:
        assert csm.current_table(SETUP, dc).values[20, 70] == pytest.approx(current(vin0, vout0), rel=0, abs=1e-15)
    else:
        with pytest.raises(ModelError, match=f"differ by 1.82 nA at Vin {vin0:.3f} V, Vout {vout0:.3f} V"):
            csm.current_table(SETUP, dc)


def test_current_sweeps_name_the_worst_point_in_either_order():
    # two points apart, by 5 nA and by 3 nA, given in both orders
    for first, second in (((10, 80), (60, 30)), ((60, 30), (10, 80))):
        def current(vin, vout):
            return 0.0 * vin
        def again(vin, vout, first=first, second=second):
            values = 0.0 * vin
            for (i, j), amount in ((first, 5e-9), (second, 3e-9)):
                values = values + amount * ((np.abs(vin - AXIS[i]) < 1e-9) & (np.abs(vout - AXIS[j]) < 1e-9))
            return values
        with pytest.raises(ModelError, match=f"differ by 5 nA at Vin {AXIS[first[0]]:.3f} V"):
            csm.current_table(SETUP, dc_results(current, again=again))


def test_dc_results_without_the_second_order_fail():
    dc = dc_results(lambda vin, vout: 0.0 * vin)
    del dc["dc2.txt"]
    with pytest.raises(ModelError, match="no sweep with Vout fastest"):
        csm.current_table(SETUP, dc)


def test_short_dc_sweep_fails():
    with pytest.raises(ModelError, match="DC sweep holds 9800 points"):
        csm.current_table(SETUP, dc_results(lambda vin, vout: 0.0 * vin, rows=99 * 99 - 1))


# =============================================================================
# Convergence on the stack cells
# =============================================================================

# With both inputs high, the inner node of NOR2x1_R's pMOS stack touches only
# devices that are off; without rshunt its truth-table run needed the
# transient search, which fails a run (doc/method.rst section 15).
@pytest.mark.ngspice
@pytest.mark.parametrize("kind", ["NOR2x1", "NAND2xp5"])
def test_truth_table_of_stack_cells_converges(kit, settings, tmp_path, kind):
    from adcurra import build, logic, ngspice
    name = f"{kind}_ASAP7_75t_R"
    cell = build.prepare(kit, "tt", [name], root=str(tmp_path))[0]
    levels = ngspice.run(csm.logic_run(cell.setup), settings)[0]["logic.txt"]["v(n_y)"]
    logic.check_truth(levels, logic.FUNCTIONS[kind], cell.view.inputs, cell.setup.vdd, name)
    assert len(levels) == 4
