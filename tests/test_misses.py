# -----------------------------------------------------------------------------
# test_misses.py    Pending rows from a signoff report
# -----------------------------------------------------------------------------

import pytest

from adcurra import misses
from adcurra.misses import ReportError, read_report, rows
from conftest import case


# -----------------------------------------------------------------------------
# Reading the report
# -----------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        read_report(str(tmp_path / "report.json"))


def test_non_json_report_fails():
    with pytest.raises(ReportError, match="is not JSON"):
        read_report(case("misses_garbled.json"))


def test_report_without_checks_fails():
    with pytest.raises(ReportError, match="has no 'checks'"):
        read_report(case("misses_no_checks.json"))


def test_check_without_items_fails():
    with pytest.raises(ReportError, match="check arcs has no items"):
        rows(read_report(case("misses_no_items.json")))


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def test_rows_of_report():
    # failing arcs item, open liberty item, passing present item, failing reference item;
    # the kit median is an accuracy gate, so its miss is never a pending row
    found, unlisted = rows(read_report(case("misses_report.json")))

    assert unlisted == ["reference tt/median: median error 12.4 % against the kit tables"]
    assert found == {
        "adcurra_ci:liberty:INVx2_ASAP7_75t_R/tt/present":
            "arcs INVx2_ASAP7_75t_R/tt/A->Y/cell_rise: 2.61 ps over at 320 ps, 92.16 fF",
        "adcurra_ci:liberty:INVx2_ASAP7_75t_SL/tt/present":
            "liberty INVx2_ASAP7_75t_SL/tt/warnings: OpenSTA warning on max_capacitance",
    }


def test_items_of_one_cell_share_a_row():
    report = {"name": "ci", "verdict": "fail", "checks": {
        "logic": {"items": [{"name": "NOR2x1_ASAP7_75t_SL/tt/truth", "status": "fail", "text": "B=1 gives 1"}]},
        "arcs":  {"items": [{"name": "NOR2x1_ASAP7_75t_SL/tt/B->Y/cell_fall", "status": "open", "text": "late"},
                            {"name": "NOR2x1_ASAP7_75t_SL/tt/A->Y/cell_rise", "status": "pass", "text": ""}]},
    }}

    assert rows(report) == ({
        "ci:liberty:NOR2x1_ASAP7_75t_SL/tt/present":
            "arcs NOR2x1_ASAP7_75t_SL/tt/B->Y/cell_fall: late; "
            "logic NOR2x1_ASAP7_75t_SL/tt/truth: B=1 gives 1",
    }, [])


def test_passing_report_has_no_rows():
    report = {"name": "ci", "verdict": "pass", "checks": {
        "arcs": {"items": [{"name": "INVx2_ASAP7_75t_R/tt/A->Y/cell_rise", "status": "pass"}]}}}

    assert rows(report) == ({}, [])


def test_failing_item_without_cell_is_not_lost():
    report = read_report(case("misses_unnamed_item.json"))
    with pytest.raises(ReportError, match="cannot place the failed item"):
        rows(report)


def test_failing_present_item_asks_for_its_own_row():
    report = {"name": "adcurra", "verdict": "fail", "checks": {
        "liberty": {"items": [{"name": "NAND2xp5_ASAP7_75t_R/tt/present", "status": "fail",
                               "text": "not in the lib"}]}}}

    assert rows(report) == ({"adcurra:liberty:NAND2xp5_ASAP7_75t_R/tt/present":
                             "liberty NAND2xp5_ASAP7_75t_R/tt/present: not in the lib"}, [])


def test_failure_outside_cell_checks_is_not_listable(capsys):
    report = {"name": "ci", "verdict": "fail", "checks": {
        "rebuilt": {"items": [{"name": "lib/tt/adcurra_asap7_R_tt.lib", "status": "fail",
                               "text": "cell_rise differs by 3 %"}]}}}

    found, unlisted = rows(report)
    assert found == {}
    assert unlisted == ["rebuilt lib/tt/adcurra_asap7_R_tt.lib: cell_rise differs by 3 %"]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_main_prints_rows(capsys):
    # the reference miss cannot be listed, so the command ends non-zero
    assert misses.main(case("misses_report.json")) == 1

    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# not listable, must be mended: reference tt/median")
    assert lines[1].startswith("# adcurra_ci: leave these out")
    assert [line.split()[0] for line in lines[2:]] == [
        "adcurra_ci:liberty:INVx2_ASAP7_75t_R/tt/present",
        "adcurra_ci:liberty:INVx2_ASAP7_75t_SL/tt/present",
    ]


@pytest.mark.parametrize("name", ["misses_garbled.json", "misses_no_checks.json",
                                  "misses_no_items.json", "absent.json"])
def test_main_on_garbled_report(name, capsys):
    assert misses.main(case(name)) == 2
    assert capsys.readouterr().err.startswith("adcurra misses: ")


def test_main_on_report_that_is_not_an_object():
    assert misses.main(case("misses_number.json")) == 2


def test_main_on_item_without_name():
    assert misses.main(case("misses_nameless_item.json")) == 2
