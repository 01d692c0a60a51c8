# -----------------------------------------------------------------------------
# test_kit.py    Kit lookup, Liberty header, indices and LEF macros
# -----------------------------------------------------------------------------

import os
import shutil

import pytest

from adcurra.kit import (Kit, KitError, parse_cell_indices, parse_header, parse_lef_macro, parse_wire_rc,
                         split_cell_name)
from conftest import case


def read(name):
    with open(case(name)) as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Kit and corner names
# -----------------------------------------------------------------------------

def test_unknown_kit_is_named():
    with pytest.raises(KitError, match=r"unknown kit 'nokit'.*asap7"):
        Kit("nokit", "tt")


def test_unknown_corner_is_named():
    with pytest.raises(KitError, match=r"unknown corner 'ss'.*tt"):
        Kit("asap7", "ss")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        Kit("asap7", "tt", pdk_root=str(tmp_path), flow_home=str(tmp_path))


def test_unknown_flavour_fails(kit):
    with pytest.raises(KitError, match="unknown flavour 'XL'"):
        kit.netlist("XL")


# -----------------------------------------------------------------------------
# Cell names
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, kind, flavour", [
    ("INVx2_ASAP7_75t_R",     "INVx2",    "R"),
    ("NAND2xp5_ASAP7_75t_L",  "NAND2xp5", "L"),
    ("OAI22xp5_ASAP7_75t_SL", "OAI22xp5", "SL"),
])
def test_cell_name_splits(name, kind, flavour):
    assert split_cell_name(name) == (kind, flavour)


@pytest.mark.parametrize("name", [
    "INVx2",
    "INVx2_ASAP7_75t_X",
    "INVx2_ASAP7_75t_SLVT",
    "INVx2_ASAP7_75t_r",
    "_ASAP7_75t_R",
    "INVx2_asap7_75t_R",
])
def test_malformed_cell_name_fails(kit, name):
    with pytest.raises(KitError, match="is not of the form"):
        kit.cell(name)


def test_unknown_cell_fails(kit):
    with pytest.raises(KitError, match="INVx99_ASAP7_75t_R"):
        kit.cell("INVx99_ASAP7_75t_R")


# -----------------------------------------------------------------------------
# INVx2 view from the kit files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_inverter_view(kit, flavour):
    view = kit.cell(f"INVx2_ASAP7_75t_{flavour}")

    # LEF SIZE 0.216 BY 0.27 um, so 0.216 * 0.27 = 0.05832 um2, as in the kit Liberty
    assert view.area == pytest.approx(0.216 * 0.27, rel=1e-12, abs=0)
    assert view.area == pytest.approx(0.05832, rel=1e-9, abs=0)

    assert view.kind == "INVx2"
    assert view.flavour == flavour
    assert view.ports == ["VSS", "VDD", "A", "Y"]
    assert view.inputs == ["A"]
    assert view.outputs == ["Y"]
    assert view.supply == "VDD"
    assert view.ground == "VSS"


def test_inverter_indices_in_seconds_and_farads(kit):
    view = kit.cell("INVx2_ASAP7_75t_R")

    # kit index vectors: slews 5 ps doubling to 320 ps, loads 1.44 fF doubling to 92.16 fF
    slews = [5e-12 * 2 ** k for k in range(7)]
    loads = [1.44e-15 * 2 ** k for k in range(7)]
    assert view.slews == pytest.approx(slews, rel=1e-9, abs=0)
    assert view.loads == pytest.approx(loads, rel=1e-9, abs=0)
    assert view.slews[-1] == pytest.approx(320e-12, rel=1e-9, abs=0)
    assert view.loads[-1] == pytest.approx(92.16e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_kit_header(kit, flavour):
    header = kit.header(flavour)

    assert header.vdd == pytest.approx(0.7, rel=1e-9, abs=0)
    assert header.temp == pytest.approx(25.0, rel=1e-9, abs=0)
    assert header.time_unit == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert header.cap_unit == pytest.approx(1e-15, rel=1e-9, abs=0)
    for edge in ("rise", "fall"):
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == pytest.approx(0.10, rel=1e-9, abs=0)
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == pytest.approx(0.90, rel=1e-9, abs=0)
        assert header.thresholds[f"input_threshold_pct_{edge}"] == pytest.approx(0.50, rel=1e-9, abs=0)
        assert header.thresholds[f"output_threshold_pct_{edge}"] == pytest.approx(0.50, rel=1e-9, abs=0)


# -----------------------------------------------------------------------------
# Liberty header
# -----------------------------------------------------------------------------

def test_header_sample():
    header = parse_header(read("kit_header.lib"), source="kit_header.lib")

    assert header.vdd == pytest.approx(0.75, rel=1e-9, abs=0)
    assert header.temp == pytest.approx(40.0, rel=1e-9, abs=0)
    assert header.time_unit == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert header.cap_unit == pytest.approx(1e-12, rel=1e-9, abs=0)

    # rise and fall differ in the sample, so a swap shows
    assert header.thresholds == pytest.approx({
        "input_threshold_pct_rise":      0.55,
        "input_threshold_pct_fall":      0.45,
        "output_threshold_pct_rise":     0.52,
        "output_threshold_pct_fall":     0.48,
        "slew_lower_threshold_pct_rise": 0.10,
        "slew_lower_threshold_pct_fall": 0.20,
        "slew_upper_threshold_pct_rise": 0.90,
        "slew_upper_threshold_pct_fall": 0.80,
    }, rel=1e-6, abs=0)

    assert header.attribute("default_operating_conditions") == "PVT_0P75V_40C"
    assert [group.group_name for group in header.groups] == ["operating_conditions", "input_voltage"]
    with pytest.raises(KitError, match="no default_max_transition"):
        header.attribute("default_max_transition")


def test_header_without_nom_voltage_fails():
    with pytest.raises(KitError, match="lacks nom_voltage"):
        parse_header(read("kit_header_no_voltage.lib"), source="kit_header_no_voltage.lib")


def test_unparseable_header_fails():
    with pytest.raises(KitError, match="does not parse"):
        parse_header(read("kit_header_garbled.lib"), source="kit_header_garbled.lib")


def test_header_with_garbled_voltage_fails():
    with pytest.raises(KitError):
        parse_header(read("kit_header_bad_voltage.lib"), source="kit_header_bad_voltage.lib")


# -----------------------------------------------------------------------------
# Index vectors of a cell
# -----------------------------------------------------------------------------

def test_cell_indices():
    slews, loads = parse_cell_indices(read("kit_cells.lib"), "INVx2_ASAP7_75t_R")

    assert slews == [5.0, 10.0, 20.0]
    assert loads == [1.44, 2.88]


def test_cell_indices_not_taken_from_longer_name():
    # INVx20 comes first in the file and has its own vectors
    text = read("kit_cells.lib")

    assert parse_cell_indices(text, "INVx2_ASAP7_75t_R")[0] == [5.0, 10.0, 20.0]
    assert parse_cell_indices(text, "INVx20_ASAP7_75t_R")[0] == [7.0, 14.0, 28.0]


@pytest.mark.parametrize("cell, message", [
    ("BARE_ASAP7_75t_R",     "table without index vectors"),
    ("TIELO_ASAP7_75t_R",    "no timing tables"),
    ("TWOSETS_ASAP7_75t_R",  "2 different index sets"),
    ("FALLING_ASAP7_75t_R",  "table without index vectors"),
    ("NAND2xp5_ASAP7_75t_R", "no cell NAND2xp5_ASAP7_75t_R"),
])
def test_bad_cell_indices_fail(cell, message):
    with pytest.raises(KitError, match=message):
        parse_cell_indices(read("kit_cells.lib"), cell, source="kit_cells.lib")


def test_cell_indices_follow_template_variables():
    text = read("kit_cells.lib")
    slews, loads = parse_cell_indices(text, "LOADFIRST_ASAP7_75t_R")
    assert slews == [5.0, 10.0, 20.0]
    assert loads == [1.44, 2.88]


# -----------------------------------------------------------------------------
# LEF macros
# -----------------------------------------------------------------------------

def test_lef_macro():
    area, pins = parse_lef_macro(read("kit_macros.lef"), "NAND2xp5_ASAP7_75t_R")

    # SIZE 0.324 BY 0.27, so 0.324 * 0.27 = 0.08748 um2
    assert area == pytest.approx(0.08748, rel=1e-9, abs=0)
    assert pins == {
        "A":   ("INPUT",  "SIGNAL"),
        "B":   ("INPUT",  "SIGNAL"),
        "VDD": ("INOUT",  "POWER"),
        "VSS": ("INOUT",  "GROUND"),
        "Y":   ("OUTPUT", "SIGNAL"),
    }


@pytest.mark.parametrize("cell, message", [
    ("NOSIZE_ASAP7_75t_R",   "has no SIZE"),
    ("UNENDED_ASAP7_75t_R",  "has no END"),
    ("INVx2_ASAP7_75t_R",    "no MACRO INVx2_ASAP7_75t_R"),
])
def test_bad_lef_macro_fails(cell, message):
    with pytest.raises(KitError, match=message):
        parse_lef_macro(read("kit_macros.lef"), cell, source="kit_macros.lef")


# -----------------------------------------------------------------------------
# Signal wire of the platform
# -----------------------------------------------------------------------------

WIRE_TEXT = """set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01
set_wire_rc -signal -resistance 3.23151E-02 -capacitance 1.73323E-01
set_wire_rc -clock -resistance 5.13971E-02 -capacitance 1.44549E-01
"""


def test_wire_rc_in_liberty_units():
    # kOhm and fF per um, as the kit Liberty's pulling_resistance_unit and capacitive_load_unit
    wire = parse_wire_rc(WIRE_TEXT, 1e3, 1e-15)
    assert wire.resistance == pytest.approx(32.3151, rel=1e-12, abs=0)
    assert wire.capacitance == pytest.approx(0.173323e-15, rel=1e-12, abs=0)


def test_wire_rc_of_the_platform(kit):
    wire = kit.wire_rc("R")
    assert wire.resistance == pytest.approx(32.3151, rel=1e-12, abs=0)
    assert wire.capacitance == pytest.approx(0.173323e-15, rel=1e-12, abs=0)
    assert wire.source.endswith("platforms/asap7/setRC.tcl")


@pytest.mark.parametrize("text, message", [
    ("set_wire_rc -clock -resistance 1 -capacitance 1\n", "0 set_wire_rc -signal lines"),
    (WIRE_TEXT + WIRE_TEXT, "2 set_wire_rc -signal lines"),
    ("set_wire_rc -signal -capacitance 1 -resistance 1\n", "does not read"),
    ("set_wire_rc -signal -resistance 1\n", "does not read"),
    ("set_wire_rc -signal -resistance x -capacitance 1\n", "not numbers"),
    ("set_wire_rc -signal -resistance 0 -capacitance 1\n", "must be positive"),
    ("set_wire_rc -signal -resistance 1 -capacitance -1\n", "must be positive"),
])
def test_garbled_wire_rc_fails(text, message):
    with pytest.raises(KitError, match=message):
        parse_wire_rc(text, 1e3, 1e-15)


# the platform's Liberty files are linked in, and setRC.tcl is the case file or absent
@pytest.mark.parametrize("wire, message", [
    (None,                 "kit file missing: {path}"),
    ("wire_rc_latin1.tcl", "kit file {path}: byte 18 is not UTF-8"),
])
def test_unreadable_wire_file_fails_in_one_line(kit, tmp_path, wire, message):
    platform = tmp_path / "platforms" / "asap7"
    platform.mkdir(parents=True)
    (platform / "lib").symlink_to(os.path.join(kit.platform, "lib"))
    if wire:
        shutil.copyfile(case(wire), platform / "setRC.tcl")
    local = Kit("asap7", "tt", flow_home=str(tmp_path))

    with pytest.raises(KitError) as failure:
        local.wire_rc("R")

    assert str(failure.value) == message.format(path=platform / "setRC.tcl")
    assert failure.value.__context__ is None or failure.value.__suppress_context__
