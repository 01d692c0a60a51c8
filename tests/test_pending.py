# -----------------------------------------------------------------------------
# test_pending.py    Pending rows read by the build
# -----------------------------------------------------------------------------

import os

import pytest

from adcurra.build import PendingError, left_out, read_pending

PENDING = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "pending")


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


# -----------------------------------------------------------------------------
# Reading the list
# -----------------------------------------------------------------------------

def test_rows_comments_and_blank_lines(tmp_path):
    path = write(tmp_path, "# heading\n"
                           "\n"
                           "ci:liberty:NAND2xp5_ASAP7_75t_R/tt/present    not built yet: later issue\n"
                           "   \n"
                           "  # indented comment\n"
                           "part:playback  not built yet\n")

    assert read_pending(path) == {
        "ci:liberty:NAND2xp5_ASAP7_75t_R/tt/present": "not built yet: later issue",
        "part:playback": "not built yet",
    }


def test_row_without_reason_fails(tmp_path):
    path = write(tmp_path, "# heading\npart:playback  not built yet\narc:INVx2_ASAP7_75t_R/tt/A->Y\n")

    with pytest.raises(PendingError, match=r"pending:3: row 'arc:INVx2_ASAP7_75t_R/tt/A->Y' has no reason"):
        read_pending(path)


def test_project_list_reads():
    rows = read_pending(PENDING)

    assert rows
    assert all(reason.strip() for reason in rows.values())


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="cannot read"):
        read_pending(str(tmp_path / "pending"))


def test_repeated_row_fails(tmp_path):
    path = write(tmp_path, "part:playback  not built yet\npart:playback  built, remove\n")

    with pytest.raises(PendingError, match="listed twice"):
        read_pending(path)


# -----------------------------------------------------------------------------
# Cells left out of the library
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, signoff", [
    ("adcurra", "adcurra"), ("adcurra_ci", "adcurra_ci"), ("adcurra*", "adcurra_ci"), ("*", "adcurra"),
])
def test_left_out_for_its_own_signoff_name(name, signoff):
    key = f"{name}:liberty:NAND2xp5_ASAP7_75t_L/tt/present"
    pending = {"part:playback": "not built yet", key: "two-input arcs later"}

    assert left_out(pending, signoff, "NAND2xp5_ASAP7_75t_L", "tt") == f"{key}: two-input arcs later"


@pytest.mark.parametrize("name, signoff", [("adcurra", "adcurra_ci"), ("adcurra_ci", "adcurra")])
def test_left_out_not_for_another_signoff_name(name, signoff):
    pending = {f"{name}:liberty:NAND2xp5_ASAP7_75t_L/tt/present": "two-input arcs later"}

    assert left_out(pending, signoff, "NAND2xp5_ASAP7_75t_L", "tt") == ""


def test_left_out_needs_the_whole_cell_name():
    pending = {"adcurra:liberty:INVx20_ASAP7_75t_R/tt/present": "not built yet"}

    assert left_out(pending, "adcurra", "INVx2_ASAP7_75t_R", "tt") == ""
    assert left_out(pending, "adcurra", "INVx20_ASAP7_75t_R", "tt") != ""


@pytest.mark.parametrize("key", [
    "adcurra:liberty:INVx2_ASAP7_75t_RR/tt/present",
    "adcurra:liberty:INVx2_ASAP7_75t_L/tt/present",
    "adcurra:liberty:INVx2_ASAP7_75t_R/ss/present",
    "adcurra:liberty:INVx2_ASAP7_75t_R/tt/present_soon",
    "adcurra:liberty:xINVx2_ASAP7_75t_R/tt/present",
    "adcurra:arcs:INVx2_ASAP7_75t_R/tt/present",
    "arc:INVx2_ASAP7_75t_R/tt/A->Y",
    "a:b:liberty:INVx2_ASAP7_75t_R/tt/present",
])
def test_left_out_ignores_other_rows(key):
    assert left_out({key: "reason"}, "adcurra", "INVx2_ASAP7_75t_R", "tt") == ""


def test_cell_name_is_not_a_pattern():
    # the dot of a name must not match any character
    pending = {"adcurra:liberty:INVx2_ASAP7_75t_R/tt/present": "reason"}

    assert left_out(pending, "adcurra", "INVx2.ASAP7_75t_R", "tt") == ""
