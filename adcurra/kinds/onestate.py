# -----------------------------------------------------------------------------
# kinds/onestate.py    One-state arc model, the output as its state
# -----------------------------------------------------------------------------

from .. import csm

NAME = "one-state"
RUNS = ("dc", "in", "out", "ac")


def claims(structure):
    return not structure.inner and not structure.others


def runs(cell, arc):
    setup = cell.setup
    return {"dc": csm.dc_run(setup, arc), "in": csm.charge_run(setup, arc, "in"),
            "out": csm.charge_run(setup, arc, "out"), "ac": csm.ac_run(setup, arc)}


def model(cell, arc, results):
    """Model and AC checks from named results; raises csm.ModelError."""
    built = csm.build(cell.setup, arc, results["dc"], results["in"], results["out"])
    return built, csm.ac_check(built, csm.ac_tables(cell.setup, results["ac"]))


def build(cell, arc, results, log):
    try:
        built, checks = model(cell, arc, results)
    except csm.ModelError as error:
        cell.misses[arc.label] = str(error)
        return
    record(cell, built, checks, log)


def ac_record(model, checks):
    return {"signal_ratio": model.signal,
            "ac": {c.name: {"worst_fF": c.worst * 1e15, "largest_fF": c.largest * 1e15,
                            "share_pct": c.share, "at_V": list(map(float, c.at))} for c in checks}}


def record(cell, model, checks, log):
    """AC figures into the cell's checks; a miss keeps the model and leaves the cell out."""
    label = model.arc.label
    cell.checks[label] = ac_record(model, checks)
    bad = [c for c in checks if not c.passed]
    if bad:
        cell.misses[label] = "AC: " + ", ".join(f"{c.name} {c.share:.2f} % of its largest value" for c in bad)
    cell.models[label] = model
    log(f"{label}: AC worst " + ", ".join(f"{c.name} {c.share:.2f} %" for c in checks))
