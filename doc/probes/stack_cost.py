# -----------------------------------------------------------------------------
# stack_cost.py    One-core cost of each run kind of one stack arc
# -----------------------------------------------------------------------------
#
# Runs every ngspice session of one stack arc one after another, with no cache,
# and adds up the seconds of each run kind; then times the model build, the
# NLDM fill of its pin, the writing of its playback files and one playback
# session of the arc's unseen cases against the direct session of the same
# cases. Pin it to one core of a quiet machine:
#     PYTHONPATH=. taskset -c 7 .venv/bin/python doc/probes/stack_cost.py NAND2xp5_ASAP7_75t_L A

import os
import sys
import tempfile
import time

from adcurra import build, logic, ngspice, nldm, verify, xspice
from adcurra.kinds import stack
from adcurra.kit import Kit


def main(name="NAND2xp5_ASAP7_75t_L", pin="A"):
    kit = Kit("asap7", "tt")
    root = tempfile.mkdtemp(prefix="stack-cost-")
    settings = ngspice.Settings(cache=os.path.join(root, "cache"), runs=os.path.join(root, "runs"))
    cell = build.prepare(kit, "tt", [name], root=root)[0]
    cell.arcs = logic.arcs(name, logic.FUNCTIONS[cell.view.kind], cell.view.inputs, cell.view.outputs[0])
    arc = next(a for a in cell.arcs if a.pin == pin)

    # ngspice sessions, one at a time
    jobs = stack.runs(cell, arc)
    seconds, results = {}, {}
    for key, job in jobs.items():
        flat, _, spent = ngspice.execute(job, settings, "cost")
        results[key] = ngspice._unpack_dict(flat)
        kind = key.split("-")[0] if not key.startswith("one-state") else "one-state"
        seconds[kind] = seconds.get(kind, 0.0) + spent
        seconds.setdefault(f"{kind} sessions", 0)
        seconds[f"{kind} sessions"] += 1

    start = time.perf_counter()
    model, _ = stack.model(cell, arc, results)
    seconds["model build"] = time.perf_counter() - start

    start = time.perf_counter()
    nldm.refine([model], list(cell.view.slews), list(cell.view.loads), cell.header.thresholds)
    seconds["NLDM fill of the arc"] = time.perf_counter() - start

    start = time.perf_counter()
    folder = os.path.join(root, "xspice")
    xspice.write(model, cell.view, folder)
    seconds["playback files"] = time.perf_counter() - start
    seconds["playback files MB"] = sum(os.path.getsize(os.path.join(folder, f)) for f in os.listdir(folder)) / 1e6

    # unseen cases of one seed, direct and played back
    thresholds = cell.header.thresholds
    start = time.perf_counter()
    cases, _ = verify.draw(model, list(cell.view.slews), list(cell.view.loads), thresholds, [1])
    solved = verify.solver_cases(model, cases, thresholds)
    seconds["verify draw and solver"] = time.perf_counter() - start
    runnable = [r for r in solved if not r.miss]
    direct = [verify.DirectCase(r.case.wave, r.case.load, r.window, r.fastest) for r in runnable]
    table_dir = os.path.relpath(folder, os.path.join(settings.runs, "run"))
    for kind, job in (("direct", verify.direct_run(cell.setup, arc, direct)),
                      ("playback", verify.playback_run(cell.setup, model, direct, table_dir))):
        _, _, spent = ngspice.execute(job, settings, "cost")
        seconds[f"{kind} session of {len(direct)} cases"] = spent

    for key, value in seconds.items():
        print(f"{key:40s} {value:10.1f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
