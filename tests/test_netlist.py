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


def check_nodes(text):
    rows = netlist.parse_numbered(text)["A"]
    netlist.check_nodes("A", rows, "text")


def check_values(text):
    rows = netlist.parse_numbered(text)["A"]
    netlist.check_values(rows, "text")


def replace_word(text, cell, element, index, word):
    """Kit text with one word of a cell's element line replaced, the old word and the line number."""
    start = text.index(f"\n.subckt {cell} ")
    at = text.index(f"\n{element} ", start) + 1
    assert at < text.index("\n.ends", start)
    end = text.index("\n", at)
    words = text[at:end].split(" ")
    old, words[index] = words[index], word
    return text[:at] + " ".join(words) + text[end:], old, text.count("\n", 0, at) + 1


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


def test_one_connection_node_fails():
    message = "subcircuit PM_DEMOx1_ASAP7_75t_R%Y has nodes with one connection: 14"
    with pytest.raises(KitError, match=re.escape(message)):
        netlist.adapt(case("netlist_one_connection.sp"), DEMO, "R")


def test_garbled_value_fails():
    path = case("netlist_garbled_value.sp")
    with open(path) as handle:
        number = [n for n, line in enumerate(handle, 1) if "0.05463l7f" in line][0]

    message = f"value '0.05463l7f' is not a number at line {number}: cc_1 N_M0_d N_M0_g 0.05463l7f"
    with pytest.raises(KitError, match=re.escape(message)):
        netlist.adapt(path, DEMO, "R")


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


def test_kit_inverter_with_renamed_coupling_node_fails(kit, tmp_path):
    # cc_7 N_Y_7 N_A_4 -> N_A_4x left the build passing with Cin 9 % low
    with open(kit.netlist("R")) as handle:
        text, old, _ = replace_word(handle.read(), "INVx2_ASAP7_75t_R", "cc_7", 2, "N_A_4x")
    path = tmp_path / "asap7sc7p5t_28_R.sp"
    path.write_text(text)

    assert old == "N_A_4"
    message = "subcircuit INVx2_ASAP7_75t_R has nodes with one connection: N_A_4x"
    with pytest.raises(KitError, match=re.escape(message)):
        netlist.adapt(str(path), "INVx2_ASAP7_75t_R", "R")


def test_kit_inverter_with_garbled_value_fails(kit, tmp_path):
    # 0.0546317f -> 0.05463l7f ended in a late "timestep too small"
    with open(kit.netlist("R")) as handle:
        text, old, number = replace_word(handle.read(), "INVx2_ASAP7_75t_R", "cc_6", 3, "0.05463l7f")
    path = tmp_path / "asap7sc7p5t_28_R.sp"
    path.write_text(text)

    assert old == "0.0546317f"
    message = f"at line {number}: cc_6 N_Y_7 N_A_3 0.05463l7f $X="
    with pytest.raises(KitError, match=re.escape(message)):
        netlist.adapt(str(path), "INVx2_ASAP7_75t_R", "R")


def test_every_kit_cell_adapts(kit):
    for flavour in adcurra.kit.FLAVOURS:
        path = kit.netlist(flavour)
        cells = [name for name in netlist.read_subckts(path) if not name.startswith("PM_")]
        assert cells
        for cell in cells:
            assert device_lines(netlist.adapt(path, cell, flavour))


# -----------------------------------------------------------------------------
# Node connections
# -----------------------------------------------------------------------------

def test_inner_node_with_two_connections_passes():
    check_nodes(".subckt A p q\nr1 p n 1\nr2 n q 1\n.ends\n")


def test_inner_node_with_one_connection_fails():
    with pytest.raises(KitError, match="subcircuit A has nodes with one connection: n$"):
        check_nodes(".subckt A p q\nr1 p n 1\nc1 p q 1f\n.ends\n")


def test_every_lonely_node_is_named():
    with pytest.raises(KitError, match="one connection: n, m$"):
        check_nodes(".subckt A p q\nr1 p n 1\nc1 q m 1f\n.ends\n")


def test_port_with_one_connection_passes():
    check_nodes(".subckt A p q\nr1 p q 1\n.ends\n")


def test_ground_with_one_connection_passes():
    check_nodes(".subckt A p\nc1 p 0 1f\n.ends\n")


def test_nodes_match_without_case():
    check_nodes(".subckt A VSS p\nr1 vss p 1\nr2 p Nx 1\nr3 nX VSS 1\n.ends\n")


def test_device_counts_four_nodes():
    check_nodes(".subckt A d g s\nM0 d g s b nmos_rvt L=2e-08 nfin=3\nr1 b s 1\n.ends\n")

    with pytest.raises(KitError, match="one connection: b$"):
        check_nodes(".subckt A d g s\nM0 d g s b nmos_rvt L=2e-08 nfin=3\n.ends\n")


def test_call_counts_its_nodes_once_each():
    # the instance and subcircuit names are no nodes
    check_nodes(".subckt A p q\nx1 p n q PM_B\nr1 n p 1\n.ends\n")

    with pytest.raises(KitError, match="one connection: n$"):
        check_nodes(".subckt A p q\nx1 p n q PM_B\nr1 p q 1\n.ends\n")


def test_annotations_are_no_nodes():
    check_nodes(".subckt A p q\nr1 p q 1 $X=0.1\n+ $Y=0.2\n.ends\n")


# -----------------------------------------------------------------------------
# Element values
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["1e-3", "2.5meg", "3MIL", ".5p", "0.00174596f", "2e-08", "10.36",
                                  "3", "1.", "4E+2k", "7G", "1t", "2u", "5n", "6m"])
def test_number_accepted(text):
    assert netlist.is_number(text)


@pytest.mark.parametrize("text", ["1.2.3", "5x", "1e", "0.05463l7f", "", ".", "e3", "1pF", "2megs",
                                  "1e-", "1 f", "-", "-1e-3"])
def test_number_refused(text):
    assert not netlist.is_number(text)


def test_clean_values_pass():
    check_values(".subckt A d g s b\nM0 d g s b nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071\n"
                 "c1 d g 0.0054f $X=0.0935\nr1 d s 2.5 $w=8.1e-08\n.ends\n")


@pytest.mark.parametrize("line, value", [
    ("c1 d g 1.2.3",                          "1.2.3"),
    ("r1 d g 5x",                             "5x"),
    ("M0 d g s b nmos_rvt L=2e-08 nfin=3x",   "3x"),
    ("M0 d g s b nmos_rvt L=2e-8e W=8.1e-08", "2e-8e"),
    ("M0 d g s b nmos_rvt L=2e-08 W=",        ""),
])
def test_garbled_value_names_its_line(line, value):
    message = f"value {value!r} is not a number at line 2: {line}"
    with pytest.raises(KitError, match=re.escape(message)):
        check_values(f".subckt A d g s b\n{line}\n.ends\n")


def test_missing_value_fails():
    with pytest.raises(KitError, match=re.escape("element without a value at line 2: c1 d g")):
        check_values(".subckt A d g\nc1 d g\n.ends\n")


def test_continued_value_names_the_first_line():
    with pytest.raises(KitError, match=re.escape("at line 2: r1 d g 1.2.3")):
        check_values(".subckt A d g\nr1 d g\n+ 1.2.3\n.ends\n")


def test_annotations_are_no_values():
    check_values(".subckt A d g\nr1 d g 1 $X=0.0l5 $layer=M1\n.ends\n")


# =============================================================================
# Series stacks
# =============================================================================

def _sides(cell):
    with open(case("schematic_stacks.cdl")) as handle:
        return netlist.stack_sides(handle.read(), cell, ["VDD", "VSS"], ["Y"])


@pytest.mark.parametrize("cell, sides", [
    ("INV_T", {"a": ("none",)}),
    # the nMOS of A sits between VSS and net16, that of B between net16 and Y
    ("NAND2_T", {"a": ("none", "rail"), "b": ("none", "output")}),
    ("NAND3_T", {"a": ("none", "rail"), "b": ("inner", "none"), "c": ("none", "output")}),
])
def test_stack_sides(cell, sides):
    assert _sides(cell) == sides


def test_stack_sides_of_the_kit_nand2_and_nor2(kit):
    with open(kit.schematic("R")) as handle:
        text = handle.read()
    for cell in ("NAND2xp5_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R"):
        sides = netlist.stack_sides(text, cell, ["VDD", "VSS"], ["Y"])
        assert sides == {"a": ("none", "rail"), "b": ("none", "output")}, cell


@pytest.mark.parametrize("cell, message", [
    ("SHORT_T", "device MM0 joins vdd and vss, which this reading cannot place"),
    ("CUT_T", "device line with fewer than four nodes"),
    ("NAND9_T", "cell NAND9_T not found"),
])
def test_stack_sides_of_unreadable_cells_fail(cell, message):
    with pytest.raises(KitError, match=message):
        _sides(cell)
