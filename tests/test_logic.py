# -----------------------------------------------------------------------------
# test_logic.py    Cell functions, truth tables and timing arcs
# -----------------------------------------------------------------------------

import pytest

from adcurra.logic import FUNCTIONS, LogicError, arcs, check_truth, evaluate, truth_table, vectors

INPUTS = {
    "INVx2":    ["A"],
    "NAND2xp5": ["A", "B"],
    "NOR2x1":   ["A", "B"],
    "AOI21xp5": ["A1", "A2", "B"],
    "OAI22xp5": ["A1", "A2", "B1", "B2"],
    "BUFx4":    ["A"],
}

# Output for each input vector, counted up with the first pin as the high bit
TRUTH = {
    "INVx2":    "10",
    "NAND2xp5": "1110",
    "NOR2x1":   "1000",
    "AOI21xp5": "10101000",
    "OAI22xp5": "1111100010001000",
    "BUFx4":    "01",
}

VDD = 0.7


# -----------------------------------------------------------------------------
# Functions
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", sorted(FUNCTIONS))
def test_function_truth_table(kind):
    inputs = INPUTS[kind]
    got = "".join(str(int(evaluate(FUNCTIONS[kind], vector))) for vector in vectors(inputs))

    assert got == TRUTH[kind]


def test_aoi21_hand_rows():
    function = FUNCTIONS["AOI21xp5"]

    assert evaluate(function, {"A1": 1, "A2": 1, "B": 0}) is False
    assert evaluate(function, {"A1": 1, "A2": 0, "B": 0}) is True
    assert evaluate(function, {"A1": 0, "A2": 0, "B": 1}) is False


def test_vector_order():
    assert list(vectors(["A", "B"])) == [{"A": 0, "B": 0}, {"A": 0, "B": 1},
                                         {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert truth_table("!(A & B)", ["A", "B"]) == [({"A": 0, "B": 0}, 1), ({"A": 0, "B": 1}, 1),
                                                    ({"A": 1, "B": 0}, 1), ({"A": 1, "B": 1}, 0)]


@pytest.mark.parametrize("function, truth", [
    ("A * B",       "0001"),
    ("A B",         "0001"),
    ("A(B)",        "0001"),
    ("A + B",       "0111"),
    ("A'",          "1100"),
    ("(A + B)'",    "1000"),
    ("A' B'",       "1000"),
    ("A B'",        "0010"),
    ("!A B",        "0100"),
    ("A' + B",      "1101"),
    ("!A'",         "0011"),
    ("!(A * B)",    "1110"),
])
def test_alternate_forms(function, truth):
    got = "".join(str(int(evaluate(function, vector))) for vector in vectors(["A", "B"]))

    assert got == truth


def test_and_binds_before_or():
    # A + B C is A + (B C); read left to right it would give 0 at A=1, B=0, C=0
    assert evaluate("A + B C", {"A": 1, "B": 0, "C": 0}) is True
    assert evaluate("A B + C", {"A": 0, "B": 1, "C": 1}) is True
    assert evaluate("A B + C", {"A": 0, "B": 1, "C": 0}) is False


@pytest.mark.parametrize("function", [
    "",
    "A &",
    "(A",
    "A)",
    "()",
    "!",
    "A & & B",
    "A ^ B",
    "A $ B",
    "'A",
    "C",
])
def test_garbled_function_fails(function):
    with pytest.raises(LogicError):
        evaluate(function, {"A": 1, "B": 0})


# -----------------------------------------------------------------------------
# Arcs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, count", [
    ("INVx2",    1),
    ("NAND2xp5", 2),
    ("NOR2x1",   2),
    ("AOI21xp5", 5),
    ("OAI22xp5", 12),
    ("BUFx4",    1),
])
def test_arc_count(kind, count):
    found = arcs(f"{kind}_ASAP7_75t_R", FUNCTIONS[kind], INPUTS[kind], "Y")

    assert len(found) == count
    assert len(set(found)) == count
    sense = "positive_unate" if kind == "BUFx4" else "negative_unate"
    assert {arc.sense for arc in found} == {sense}


def test_inverter_and_buffer_arcs():
    inverter, = arcs("INVx2_ASAP7_75t_R", FUNCTIONS["INVx2"], ["A"], "Y")
    buffer, = arcs("BUFx4_ASAP7_75t_L", FUNCTIONS["BUFx4"], ["A"], "Y")

    assert (inverter.pin, inverter.side, inverter.inverting) == ("A", (), True)
    assert inverter.label == "INVx2_ASAP7_75t_R/A->Y"
    assert inverter.when == ""
    assert (buffer.sense, buffer.inverting) == ("positive_unate", False)


def test_nand_side_states():
    # each input of a NAND switches the output only with the other input high
    found = arcs("NAND2xp5_ASAP7_75t_R", FUNCTIONS["NAND2xp5"], ["A", "B"], "Y")

    assert [(arc.pin, arc.side) for arc in found] == [("A", (("B", 1),)), ("B", (("A", 1),))]
    assert [arc.when for arc in found] == ["B", "A"]


def test_nor_side_states():
    found = arcs("NOR2x1_ASAP7_75t_R", FUNCTIONS["NOR2x1"], ["A", "B"], "Y")

    assert [(arc.pin, arc.side) for arc in found] == [("A", (("B", 0),)), ("B", (("A", 0),))]
    assert [arc.when for arc in found] == ["!B", "!A"]


def test_aoi21_side_states():
    # A1 and A2 need the other A high and B low; B needs A1 A2 not both high
    found = arcs("AOI21xp5_ASAP7_75t_R", FUNCTIONS["AOI21xp5"], ["A1", "A2", "B"], "Y")

    assert [(arc.pin, arc.side) for arc in found] == [
        ("A1", (("A2", 1), ("B", 0))),
        ("A2", (("A1", 1), ("B", 0))),
        ("B",  (("A1", 0), ("A2", 0))),
        ("B",  (("A1", 0), ("A2", 1))),
        ("B",  (("A1", 1), ("A2", 0))),
    ]
    assert found[3].when == "!A1 & A2"
    assert found[3].label == "AOI21xp5_ASAP7_75t_R/B->Y/A10,A21"


def test_oai22_side_states():
    # B1 switches when A1 | A2 is high and B2 is low: three states
    found = arcs("OAI22xp5_ASAP7_75t_SL", FUNCTIONS["OAI22xp5"], ["A1", "A2", "B1", "B2"], "Y")
    b1 = [arc.side for arc in found if arc.pin == "B1"]

    assert b1 == [(("A1", 0), ("A2", 1), ("B2", 0)),
                  (("A1", 1), ("A2", 0), ("B2", 0)),
                  (("A1", 1), ("A2", 1), ("B2", 0))]
    assert [arc.pin for arc in found].count("A1") == 3


# -----------------------------------------------------------------------------
# Truth check on measured levels
# -----------------------------------------------------------------------------

def test_truth_check_passes():
    check_truth([VDD, VDD, VDD, 0.0], FUNCTIONS["NAND2xp5"], ["A", "B"], VDD, "NAND2xp5_ASAP7_75t_R")


def test_truth_check_at_inner_edge_of_each_band():
    # 0.1 VDD - 1 mV = 0.069 V reads as 0, 0.9 VDD + 1 mV = 0.631 V reads as 1
    check_truth([0.1 * VDD - 1e-3, 0.9 * VDD + 1e-3], FUNCTIONS["BUFx4"], ["A"], VDD)
    check_truth([0.9 * VDD + 1e-3, 0.1 * VDD - 1e-3], FUNCTIONS["INVx2"], ["A"], VDD)


def test_wrong_level_fails():
    with pytest.raises(LogicError, match="A=1 B=1 gives 1"):
        check_truth([VDD, VDD, VDD, VDD], FUNCTIONS["NAND2xp5"], ["A", "B"], VDD, "NAND2xp5")


def test_swapped_sense_fails():
    with pytest.raises(LogicError, match="A=0 gives 0"):
        check_truth([0.0, VDD], FUNCTIONS["INVx2"], ["A"], VDD)


@pytest.mark.parametrize("voltage", [
    0.1 * VDD + 1e-3,    # 0.071 V, just above the low band
    0.5 * VDD,
    0.9 * VDD - 1e-3,    # 0.629 V, just below the high band
])
@pytest.mark.parametrize("place", [0, 1])
def test_level_between_bands_fails(voltage, place):
    measured = [VDD, 0.0]
    measured[place] = voltage

    with pytest.raises(LogicError, match="within 10 % of neither rail"):
        check_truth(measured, FUNCTIONS["INVx2"], ["A"], VDD)


@pytest.mark.parametrize("measured", [[VDD], [VDD, 0.0, 0.0]])
def test_count_mismatch_fails(measured):
    with pytest.raises(LogicError, match="measured vectors, 2 expected"):
        check_truth(measured, FUNCTIONS["INVx2"], ["A"], VDD)
