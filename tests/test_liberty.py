# -----------------------------------------------------------------------------
# test_liberty.py    Liberty text parsed back against its inputs
# -----------------------------------------------------------------------------

import gzip

import numpy as np
import pytest
from liberty.parser import parse_liberty

from adcurra.kit import HEADER_GROUPS
from adcurra.liberty import (TABLES, CellEntry, LibertyError, OutputPin, TimingGroup, library_text, read_tables,
                             slowest)

PS = 1e-12
FF = 1e-15

CELL   = "AOI21xp5_ASAP7_75t_R"
SLEWS  = [5 * PS, 17.5 * PS, 320 * PS]
LOADS  = [0.72 * FF, 2.88 * FF, 11.52 * FF, 92.16 * FF]
STATES = ("!A1 & !A2", "!A1 & A2")

# [slew, load] in ps; each state is the slower one at some points
DELAY = {
    "cell_rise": ([[10.5, 12.25, 20.0, 61.125],
                   [14.0, 15.5, 24.75, 66.0],
                   [70.0, 80.5, 99.0, 190.25]],
                  [[11.0, 12.0, 21.5, 60.0],
                   [13.5, 16.0, 24.0, 67.5],
                   [72.25, 79.0, 99.5, 188.0]]),
    "cell_fall": ([[8.0, 9.75, 16.5, 50.0],
                   [11.25, 12.5, 20.0, 55.5],
                   [60.0, 66.75, 80.0, 151.0]],
                  [[7.5, 10.25, 16.0, 52.5],
                   [11.75, 12.0, 21.25, 54.0],
                   [58.5, 67.0, 81.5, 150.25]]),
}
TRANSITION = {"cell_rise": "rise_transition", "cell_fall": "fall_transition"}


def transition(delay, state):
    """Transitions told apart by state, the first ending in .1 ps and the second in .2 ps."""
    return np.floor(np.asarray(delay) * 1.5) + (0.1 if state == 0 else 0.2)


def group(state):
    tables = {}
    for delay, values in DELAY.items():
        tables[delay] = np.array(values[state]) * PS
        tables[TRANSITION[delay]] = transition(values[state], state) * PS
    return TimingGroup("B", "negative_unate", SLEWS, LOADS, tables, when=STATES[state])


@pytest.fixture(scope="module")
def header(kit):
    return kit.header("R")


@pytest.fixture(scope="module")
def library(header):
    groups = [group(0), group(1)]
    pin = OutputPin("Y", "!((A1 & A2) | B)", 92.16 * FF, groups + [slowest(groups)])
    # A1 is larger rising, B larger falling
    inputs = {"A1": {"rise": 0.6375 * FF, "fall": 0.5125 * FF},
              "B":  {"rise": 0.7125 * FF, "fall": 0.8375 * FF}}
    cell = CellEntry(CELL, 0.08748, "VDD", "VSS", inputs, [pin])
    text = library_text("adcurra_asap7_R_tt", header, [cell], "test library")
    return text, parse_liberty(text)


def numbers(table, name):
    return np.array(table.get_array(name), dtype=float)


def timing_groups(parsed):
    cell = parsed.get_groups("cell")[0]
    return cell.get_groups("pin", "Y")[0].get_groups("timing")


# =============================================================================
# Header
# =============================================================================

def test_header_attributes_by_name(library, header):
    _, parsed = library
    written = [(a.name, str(a.value)) for a in parsed.attributes]
    names = {name for name, _ in header.attributes}
    assert [item for item in written if item[0] in names] == [(n, str(v)) for n, v in header.attributes]
    assert ("time_unit", '"1ps"') in written
    assert ("capacitive_load_unit", str([1, "ff"])) in written
    assert [g.group_name for g in parsed.groups if g.group_name in HEADER_GROUPS] == list(HEADER_GROUPS)


def test_driver_waveform_left_out(library, kit):
    text, parsed = library
    with gzip.open(kit.liberty_files("R")[0], "rt") as handle:
        assert "normalized_driver_waveform" in handle.read()
    assert "normalized_driver_waveform" not in text
    assert not parsed.get_groups("normalized_driver_waveform")


# =============================================================================
# Cell
# =============================================================================

@pytest.mark.parametrize("pin, rise, fall, larger", [
    ("A1", 0.6375, 0.5125, 0.6375),
    ("B",  0.7125, 0.8375, 0.8375),
])
def test_input_capacitance(library, pin, rise, fall, larger):
    _, parsed = library
    group = parsed.get_groups("cell")[0].get_groups("pin", pin)[0]
    assert float(group["rise_capacitance"]) == pytest.approx(rise, rel=1e-9, abs=0)
    assert float(group["fall_capacitance"]) == pytest.approx(fall, rel=1e-9, abs=0)
    assert float(group["capacitance"]) == pytest.approx(larger, rel=1e-9, abs=0)


def test_tables_in_ps_and_ff(library):
    _, parsed = library
    timings = timing_groups(parsed)
    assert [str(t["when"]).strip('"') if t["when"] else "" for t in timings] == list(STATES) + [""]
    assert float(parsed.get_groups("cell")[0].get_groups("pin", "Y")[0]["max_capacitance"]) == 92.16
    for state in (0, 1):
        for name in TABLES:
            table = timings[state].get_group(name)
            assert numbers(table, "index_1")[0] == pytest.approx([5.0, 17.5, 320.0], rel=1e-9, abs=0)
            assert numbers(table, "index_2")[0] == pytest.approx([0.72, 2.88, 11.52, 92.16], rel=1e-9, abs=0)
            expected = group(state).tables[name] / PS
            assert numbers(table, "values").shape == (3, 4)
            np.testing.assert_allclose(numbers(table, "values"), expected, rtol=1e-9, err_msg=name)


def test_default_group_holds_the_slowest_state(library):
    _, parsed = library
    default = timing_groups(parsed)[2]
    for delay, transition_name in TRANSITION.items():
        first, second = (np.array(v) for v in DELAY[delay])
        # each state is slower somewhere, so a pick of either whole table would fail
        assert (first > second).any() and (second > first).any()
        np.testing.assert_allclose(numbers(default.get_group(delay), "values"), np.maximum(first, second),
                                   rtol=1e-9)
        carried = np.where(first >= second, transition(first, 0), transition(second, 1))
        np.testing.assert_allclose(numbers(default.get_group(transition_name), "values"), carried, rtol=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_in_both_orders(order):
    groups = [group(state) for state in order]
    merged = slowest(groups)
    assert merged.when == ""
    assert merged.related_pin == "B" and merged.sense == "negative_unate"
    # point [0, 0] of cell_rise: 10.5 ps against 11.0 ps, the second state is slower
    assert merged.tables["cell_rise"][0, 0] == pytest.approx(11.0 * PS, rel=1e-12, abs=0)
    assert merged.tables["rise_transition"][0, 0] == pytest.approx(16.2 * PS, rel=1e-12, abs=0)
    # point [0, 1]: 12.25 ps against 12.0 ps, the first state is slower
    assert merged.tables["cell_rise"][0, 1] == pytest.approx(12.25 * PS, rel=1e-12, abs=0)
    assert merged.tables["rise_transition"][0, 1] == pytest.approx(18.1 * PS, rel=1e-12, abs=0)
    # point [2, 3] of cell_fall: 151.0 ps against 150.25 ps
    assert merged.tables["cell_fall"][2, 3] == pytest.approx(151.0 * PS, rel=1e-12, abs=0)
    assert merged.tables["fall_transition"][2, 3] == pytest.approx(226.1 * PS, rel=1e-12, abs=0)


# =============================================================================
# Reading a written library back
# =============================================================================

@pytest.fixture(scope="module")
def written(library, tmp_path_factory):
    path = tmp_path_factory.mktemp("read") / "written.lib"
    path.write_text(library[0])
    return read_tables(str(path))


def test_read_back_groups(written):
    groups = written[CELL]
    assert [(g.related_pin, g.when) for g in groups] == [("B", STATES[0]), ("B", STATES[1]), ("B", "")]


@pytest.mark.parametrize("slew, load", [
    (11 * PS, 1.5 * FF),          # off the grid in both axes
    (200 * PS, 50 * FF),          # inside the last interval of both
])
def test_read_table_off_the_grid(written, slew, load):
    table = written[CELL][1].tables["cell_fall"]
    values = np.array(DELAY["cell_fall"][1])
    i = np.searchsorted(SLEWS, slew) - 1
    j = np.searchsorted(LOADS, load) - 1
    tx = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    ty = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    by_hand = ((1 - tx) * (1 - ty) * values[i, j] + tx * (1 - ty) * values[i + 1, j]
               + (1 - tx) * ty * values[i, j + 1] + tx * ty * values[i + 1, j + 1]) * PS
    assert float(table(slew, load)) == pytest.approx(by_hand, rel=1e-6, abs=0)
    # the rise table and the transposed reading differ here
    assert abs(float(written[CELL][1].tables["cell_rise"](slew, load)) - by_hand) > 0.1 * PS


def test_read_units_scale_to_seconds_and_farads(written):
    table = written[CELL][0].tables["rise_transition"]
    assert np.allclose(table.x, SLEWS, rtol=1e-6, atol=0) and np.allclose(table.y, LOADS, rtol=1e-6, atol=0)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("library (x) { cell (", "does not parse"),
])
def test_bad_library_fails(tmp_path, text, message):
    path = tmp_path / "bad.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        read_tables(str(path))


def test_library_without_a_table_fails(library, tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(library[0].replace("fall_transition (", "fall_transitionx (", 1))
    with pytest.raises(LibertyError, match="fall_transition"):
        read_tables(str(path))
