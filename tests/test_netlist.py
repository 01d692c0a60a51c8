# -----------------------------------------------------------------------------
# test_netlist.py    Kit netlist adapter and flavour check
# -----------------------------------------------------------------------------

import re

import pytest

import adcurra.kit
from adcurra import netlist
from adcurra.kit import Flavour, KitError
from conftest import case

DEMO = "DEMOx1_ASAP7_75t_R"


def subckt_names(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.M)


def device_lines(text):
    return [line for line in text.splitlines() if line[:1] in "MmNn"]


# -----------------------------------------------------------------------------
# Hand-written kit-style netlist
# -----------------------------------------------------------------------------

def test_adapt_keeps_called_subckts_and_cell():
    text = netlist.adapt(case("netlist_cell.sp"), DEMO, "R")

    assert subckt_names(text) == ["PM_DEMOx1_ASAP7_75t_R%A", "PM_DEMOx1_ASAP7_75t_R%Y", DEMO]
    assert text.count(".ends") == 3
    assert "PM_OTHERx1" not in text


def test_adapt_rewrites_devices():
    text = netlist.adapt(case("netlist_cell.sp"), DEMO, "R")

    # M1 spans two lines in the source, its nfin comes from the continuation
    assert device_lines(text) == [
        "N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3",
        "N1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3",
    ]


def test_adapt_drops_annotations_and_widths():
    text = netlist.adapt(case("netlist_cell.sp"), DEMO, "R")

    assert "$" not in text
    assert not re.search(r"\bW=", text, re.I)
    assert not re.search(r"^\+", text, re.M)
    assert "r1 7 1 2.5\n" in text
    assert "cc_1 N_M0_d N_M0_g 0.0054f\n" in text
    assert ("x_PM_DEMOx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_DEMOx1_ASAP7_75t_R%A\n") in text


def test_adapt_writes_flavour_table_devices(monkeypatch):
    # the writer takes its names from the table, whatever the source file holds
    monkeypatch.setitem(adcurra.kit.FLAVOURS, "R",
                        Flavour("R", "asap7sc7p5t_28_R.sp", "nmos_test", "pmos_test", "RVT"))
    text = netlist.adapt(case("netlist_cell.sp"), DEMO, "R")

    assert [line.split()[5] for line in device_lines(text)] == ["nmos_test", "pmos_test"]


def test_subckt_ports():
    assert netlist.subckt_ports(case("netlist_cell.sp"), DEMO) == ["VSS", "VDD", "A", "Y"]


def test_adapt_of_absent_cell_fails():
    with pytest.raises(KitError, match="cell NAND2xp5_ASAP7_75t_R not found"):
        netlist.adapt(case("netlist_cell.sp"), "NAND2xp5_ASAP7_75t_R", "R")


# -----------------------------------------------------------------------------
# Garbled netlists
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("netlist_no_ends.sp",      f"{DEMO} has no .ends"),
    ("netlist_stray_ends.sp",   ".ends without .subckt"),
    ("netlist_missing_call.sp", "calls missing subcircuit PM_DEMOx1_ASAP7_75t_R%Y"),
    ("netlist_leading_plus.sp", "continuation line with nothing to continue"),
    ("netlist_no_model.sp",     "device line without an nmos_ or pmos_ model"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(KitError, match=re.escape(message)):
        netlist.adapt(case(name), DEMO, "R")


def test_nested_subckt_fails():
    with pytest.raises(KitError, match="opens inside A"):
        netlist.parse_subckts(".subckt A x\n.subckt B y\n.ends\n")


def test_nameless_nested_subckt_fails():
    with pytest.raises(KitError):
        netlist.parse_subckts(".subckt A x\n.subckt\n.ends\n")


def test_error_line_is_the_file_line():
    text = ".subckt A x\nr1 x 0\n+ 1.0\n.ends\n.ends\n"

    with pytest.raises(KitError, match="at line 5"):
        netlist.parse_subckts(text)


# -----------------------------------------------------------------------------
# Flavour check
# -----------------------------------------------------------------------------

def test_mixed_flavour_netlist_fails():
    # DEMOx1 alone is clean; the other cell of the file has an SL device
    with pytest.raises(KitError, match="flavour R netlist holds other devices: pmos_slvt"):
        netlist.check_flavour(case("netlist_mixed.sp"), "R")


def test_flavour_check_of_clean_netlist():
    assert netlist.check_flavour(case("netlist_cell.sp"), "R") == {"nmos_rvt", "pmos_rvt"}


def test_flavour_check_of_wrong_flavour_fails():
    with pytest.raises(KitError, match="flavour L netlist holds other devices: nmos_rvt, pmos_rvt"):
        netlist.check_flavour(case("netlist_cell.sp"), "L")


@pytest.mark.parametrize("flavour, suffix", [("R", "rvt"), ("L", "lvt"), ("SL", "slvt")])
def test_kit_netlist_flavour(kit, flavour, suffix):
    assert netlist.check_flavour(kit.netlist(flavour), flavour) == {f"nmos_{suffix}", f"pmos_{suffix}"}


def test_kit_netlist_under_other_flavour_fails(kit):
    with pytest.raises(KitError, match="flavour SL netlist holds other devices"):
        netlist.check_flavour(kit.netlist("L"), "SL")


# -----------------------------------------------------------------------------
# Real kit cells
# -----------------------------------------------------------------------------

def test_kit_inverter_adapted(kit):
    text = netlist.adapt(kit.netlist("R"), "INVx2_ASAP7_75t_R", "R")

    assert subckt_names(text) == ["PM_INVx2_ASAP7_75t_R%A", "PM_INVx2_ASAP7_75t_R%Y",
                                  "INVx2_ASAP7_75t_R"]
    assert [line.split()[0] for line in device_lines(text)] == ["N0", "N1", "N2", "N3"]
    assert [line.split()[5] for line in device_lines(text)] == ["nmos_rvt", "nmos_rvt",
                                                               "pmos_rvt", "pmos_rvt"]
    assert "$" not in text
    assert not re.search(r"\bW=", text, re.I)


def test_source_check_and_writer_are_separate(kit, monkeypatch):
    # The wrong-flavour fault changes only the table, so the source check must
    # still pass and the L devices must reach the written SL netlist.
    monkeypatch.setitem(adcurra.kit.FLAVOURS, "SL",
                        Flavour("SL", "asap7sc7p5t_28_SL.sp", "nmos_lvt", "pmos_lvt", "SLVT"))
    path = kit.netlist("SL")

    assert netlist.check_flavour(path, "SL") == {"nmos_slvt", "pmos_slvt"}
    text = netlist.adapt(path, "INVx2_ASAP7_75t_SL", "SL")
    models = {line.split()[5] for line in device_lines(text)}
    assert models == {"nmos_lvt", "pmos_lvt"}
    assert "slvt" not in text


def test_kit_sl_inverter_unpatched(kit):
    text = netlist.adapt(kit.netlist("SL"), "INVx2_ASAP7_75t_SL", "SL")

    assert {line.split()[5] for line in device_lines(text)} == {"nmos_slvt", "pmos_slvt"}
