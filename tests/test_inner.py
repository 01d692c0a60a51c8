# -----------------------------------------------------------------------------
# test_inner.py    Inner nets of series stacks brought out as ports
# -----------------------------------------------------------------------------

import re

import pytest

from adcurra import netlist
from adcurra.kit import KitError
from conftest import case

FLAVOURS  = ("R", "L", "SL")
STACKS    = case("inner_stacks.sp")
SCHEMATIC = case("inner_stacks.cdl")

NMOS_AB = (("nmos", "A"), ("nmos", "B"))

# schematic net, sub-node and devices, the same in every flavour
KIT_INNER = {
    "NAND2xp5": [("net16", "N_M0_d",    NMOS_AB)],
    "NOR2x1":   [("net16", "N_M2_s",    (("pmos", "A"), ("pmos", "B")))],
    "AOI21xp5": [("net29", "noxref_8",  (("nmos", "A1"), ("nmos", "A2"))),
                 ("net18", "noxref_6",  (("pmos", "A1"), ("pmos", "A2"), ("pmos", "B")))],
    "OAI22xp5": [("net3",  "noxref_8",  (("nmos", "A1"), ("nmos", "A2"), ("nmos", "B1"), ("nmos", "B2"))),
                 ("net13", "noxref_9",  (("pmos", "A1"), ("pmos", "A2"))),
                 ("net14", "noxref_10", (("pmos", "B1"), ("pmos", "B2")))],
    "INVx2":    [],
    "BUFx4":    [],
}


def cell_name(kind, flavour):
    return f"{kind}_ASAP7_75t_{flavour}"


def kit_inner(kit, kind, flavour):
    return netlist.inner_ports(kit.netlist(flavour), kit.schematic(flavour), cell_name(kind, flavour))


def as_tuples(records):
    return [(record.name, record.node, record.devices) for record in records]


def cell_lines(text, cell):
    return text[text.index(f"\n.subckt {cell} ") + 1: text.index("\n.ends", text.index(f"\n.subckt {cell} "))]


def kit_cell_file(kit, flavour, cell, tmp_path):
    """One kit cell and its PM_ subcircuits in a small file of their own."""
    with open(kit.netlist(flavour)) as handle:
        text = handle.read()
    blocks = re.findall(rf"^\.subckt (?:PM_)?{re.escape(cell)}[ %].*?^\.ends\n", text, re.M | re.S)
    path = tmp_path / f"asap7sc7p5t_28_{flavour}.sp"
    path.write_text("".join(blocks))
    return path


# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("kind", list(KIT_INNER))
def test_kit_inner_nets(kit, kind, flavour):
    assert as_tuples(kit_inner(kit, kind, flavour)) == KIT_INNER[kind]


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_kit_schematic_inner_net_counts(kit, flavour):
    subckts = netlist.read_subckts(kit.schematic(flavour))
    counts = {kind: len(netlist.inner_nets(subckts, cell_name(kind, flavour))) for kind in KIT_INNER}

    assert counts == {"NAND2xp5": 1, "NOR2x1": 1, "AOI21xp5": 2, "OAI22xp5": 3, "INVx2": 0, "BUFx4": 0}


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_kit_stack_node_from_pm_call(kit, flavour):
    # NAND2xp5 %6 and NOR2x1 %5 are PM_ nets, the sub-node comes first in their call
    for kind, pm_net in (("NAND2xp5", "6"), ("NOR2x1", "5")):
        cell = cell_name(kind, flavour)
        rows = netlist.read_numbered(kit.netlist(flavour))[cell]
        call = [line.split() for _, line in rows if line.startswith(f"x_PM_{cell}%{pm_net} ")]
        node = kit_inner(kit, kind, flavour)[0].node

        assert len(call) == 1
        assert call[0][2] == node


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_kit_stack_node_bare(kit, flavour):
    # AOI21xp5 and OAI22xp5 stack nodes are in no PM_ call, only on device lines
    for kind in ("AOI21xp5", "OAI22xp5"):
        cell = cell_name(kind, flavour)
        rows = netlist.read_numbered(kit.netlist(flavour))[cell]
        for record in kit_inner(kit, kind, flavour):
            users = [line.split()[0] for _, line in rows if record.node in line.split()]

            assert users and all(user[0] == "M" for user in users), record


@pytest.mark.parametrize("flavour", FLAVOURS)
@pytest.mark.parametrize("kind", list(KIT_INNER))
def test_kit_adapted_with_inner_ports(kit, kind, flavour):
    cell = cell_name(kind, flavour)
    path = kit.netlist(flavour)
    records = kit_inner(kit, kind, flavour)
    plain = netlist.adapt(path, cell, flavour).splitlines()
    ported = netlist.adapt(path, cell, flavour, inner=records).splitlines()
    at = [n for n, line in enumerate(plain) if line.startswith(f".subckt {cell} ")]

    assert len(at) == 1
    assert ported[at[0]] == " ".join([plain[at[0]]] + [node for _, node, _ in KIT_INNER[kind]])
    assert ported[:at[0]] + ported[at[0] + 1:] == plain[:at[0]] + plain[at[0] + 1:]


def test_kit_adapted_ports_in_schematic_order(kit):
    cell = cell_name("OAI22xp5", "R")
    records = kit_inner(kit, "OAI22xp5", "R")
    text = netlist.adapt(kit.netlist("R"), cell, "R", inner=records)

    assert f"\n.subckt {cell} VSS VDD A1 A2 B2 B1 Y noxref_8 noxref_9 noxref_10\n" in text


def test_kit_node_names_stand_for_records(kit):
    path = kit.netlist("R")
    cell = cell_name("NAND2xp5", "R")

    assert (netlist.adapt(path, cell, "R", inner=("N_M0_d",))
            == netlist.adapt(path, cell, "R", inner=kit_inner(kit, "NAND2xp5", "R")))


def test_kit_lonely_stack_node_fails(kit, tmp_path):
    # The stack node must fail the check although it becomes a port, so the
    # check has to see the kit text before the port is added.
    cell = cell_name("AOI21xp5", "R")
    path = kit_cell_file(kit, "R", cell, tmp_path)
    records = kit_inner(kit, "AOI21xp5", "R")
    text = path.read_text()
    line = re.search(r"^M1 N_M1_d N_M1_g noxref_8 .*$", text, re.M)[0]
    path.write_text(text.replace(line, line.replace("noxref_8", "noxref_8x")))

    message = f"subcircuit {cell} has nodes with one connection: noxref_8, noxref_8x"
    with pytest.raises(KitError, match=re.escape(message)):
        netlist.adapt(str(path), cell, "R", inner=records)
    with pytest.raises(KitError, match="schematic net net29 matches no extracted net"):
        netlist.inner_ports(str(path), kit.schematic("R"), cell)


def test_kit_cell_file_adapts_as_the_kit(kit, tmp_path):
    cell = cell_name("AOI21xp5", "R")
    path = kit_cell_file(kit, "R", cell, tmp_path)
    records = kit_inner(kit, "AOI21xp5", "R")

    assert (cell_lines(netlist.adapt(str(path), cell, "R", inner=records), cell)
            == cell_lines(netlist.adapt(kit.netlist("R"), cell, "R", inner=records), cell))


# -----------------------------------------------------------------------------
# Hand-written cells
# -----------------------------------------------------------------------------

def test_stack_node_is_first_device_end_of_the_call():
    records = netlist.inner_ports(STACKS, SCHEMATIC, "NAND2_T")

    assert records == [netlist.InnerNet("net16", "N_M1_s", NMOS_AB)]


def test_hand_cell_adapted():
    records = netlist.inner_ports(STACKS, SCHEMATIC, "NAND2_T")
    text = netlist.adapt(STACKS, "NAND2_T", "R", inner=records)

    assert "\n.subckt NAND2_T VSS VDD A B Y N_M1_s\n" in text
    assert text.replace(" N_M1_s\n", "\n", 1) == netlist.adapt(STACKS, "NAND2_T", "R")


def test_gate_on_inner_net_has_no_pin():
    records = netlist.inner_ports(STACKS, SCHEMATIC, "GATED_T")

    assert records == [netlist.InnerNet("net16", "noxref_1", (("nmos", None), ("nmos", "B")))]


def test_schematic_inner_nets():
    with open(SCHEMATIC) as handle:
        subckts = netlist.parse_subckts(handle.read())

    assert netlist.inner_nets(subckts, "NAND2_T") == {"net16": NMOS_AB}
    assert netlist.inner_nets(subckts, "TWIN_T") == {"net16": NMOS_AB, "net17": NMOS_AB}
    assert netlist.inner_nets(subckts, "BUF_T") == {}


@pytest.mark.parametrize("cell, message", [
    ("CROSSED_T", "CROSSED_T: schematic net net16 matches no extracted net"),
    ("SPLIT_T",   "SPLIT_T: schematic net net16 matches 2 extracted nets: noxref_1, noxref_2"),
    ("TWIN_T",    "TWIN_T: extracted net noxref_1 matches schematic nets net16 and net17"),
    ("SHORT_T",   "SHORT_T: device line with fewer than four nodes"),
    ("ORPHAN_T",  "cell ORPHAN_T not found in " + STACKS),
    ("NAND3_T",   "cell NAND3_T not found in " + SCHEMATIC),
])
def test_unmatched_cells_fail(cell, message):
    with pytest.raises(KitError, match=re.escape(message)):
        netlist.inner_ports(STACKS, SCHEMATIC, cell)


def test_missing_schematic_fails(tmp_path):
    path = str(tmp_path / "asap7sc7p5t_28_R.cdl")

    with pytest.raises(KitError, match=re.escape(f"kit netlist {path}: No such file")):
        netlist.inner_ports(STACKS, path, "NAND2_T")


@pytest.mark.parametrize("inner, message", [
    (("N_M9_d",),          "NAND2_T has no node N_M9_d to bring out as a port"),
    (("Y",),               "NAND2_T: node Y is already a port"),
    (("N_M1_s", "n_m1_s"), "NAND2_T: node n_m1_s is already a port"),
])
def test_wrong_port_node_fails(inner, message):
    with pytest.raises(KitError, match=re.escape(message)):
        netlist.adapt(STACKS, "NAND2_T", "R", inner=inner)
