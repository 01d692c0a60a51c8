# -----------------------------------------------------------------------------
# stack_inner_node.py    Probe of the AC misses of the stack cells' arcs
# -----------------------------------------------------------------------------
#
# Builds the charge tables of both arcs of NAND2xp5_R and NOR2x1_R with the
# two ramps of the charge runs at three pairs of durations, and prints, for
# each, the worst difference of every table from AC over the hold grid, where
# it lies, and the rise and fall tables there. A capacitance does not move
# with the ramp rate; an inner node that lags its DC value by a time constant
# of its own moves the worst point to where that time constant matches the
# ramp. Run from the top of a clean clone:
#     PYTHONPATH=. .venv/bin/python doc/probes/stack_inner_node.py

import os

from adcurra import build, csm, logic
from adcurra.kit import Kit
from adcurra.ngspice import Settings

CELLS = ("NAND2xp5_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R")
RATES = ((1e-9, 0.25e-9), (4e-9, 1e-9), (10e-9, 2.5e-9))     # slow and fast ramp, seconds


def jobs_at(cells, slow, fast):
    csm.SLOW_RAMP, csm.FAST_RAMP = slow, fast
    jobs = {}
    for cell in cells:
        for arc in cell.arcs:
            jobs[(arc, "in")] = csm.charge_run(cell.setup, arc, "in")
            jobs[(arc, "out")] = csm.charge_run(cell.setup, arc, "out")
    return jobs


def main():
    kit = Kit("asap7", "tt")
    settings = Settings(cache=os.environ.get("ADCURRA_CACHE", os.path.join("build", "cache")),
                        runs=os.path.join("build", "runs"))
    log = lambda text: None
    cells = build.prepare(kit, "tt", list(CELLS))
    results = build.run_all([csm.logic_run(c.setup) for c in cells], settings, log, "loky")
    build.truth_tables(cells, dict(zip(CELLS, results)), log)
    fixed = {}
    for cell in cells:
        for arc in cell.arcs:
            fixed[(arc, "dc")] = csm.dc_run(cell.setup, arc)
            fixed[(arc, "ac")] = csm.ac_run(cell.setup, arc)
    fixed = dict(zip(fixed, build.run_all(list(fixed.values()), settings, log, "loky")))
    print("| arc | slow, fast ramp ns | table | worst share of largest % | Vin V | Vout V | rise fF | fall fF | AC fF |")
    print("|---|---|---|---|---|---|---|---|---|")
    for slow, fast in RATES:
        jobs = jobs_at(cells, slow, fast)
        runs = dict(zip(jobs, build.run_all(list(jobs.values()), settings, log, "loky")))
        for cell in cells:
            for arc in cell.arcs:
                model = csm.build(cell.setup, arc, fixed[(arc, "dc")], runs[(arc, "in")], runs[(arc, "out")])
                ac = csm.ac_tables(cell.setup, fixed[(arc, "ac")])
                hold = list(csm.holds(cell.setup.vdd))
                for check in csm.ac_check(model, ac):
                    vin, vout = check.at
                    i, j = hold.index(vin), hold.index(vout)
                    rise = model.table("rise", check.name).lookup(vin, vout)
                    fall = model.table("fall", check.name).lookup(vin, vout)
                    print(f"| {arc.label} | {slow * 1e9:g}, {fast * 1e9:g} | {check.name} | {check.share:.2f} | "
                          f"{vin:.3f} | {vout:.3f} | {rise * 1e15:.4f} | {fall * 1e15:.4f} | "
                          f"{ac[check.name][i, j] * 1e15:.4f} |")


if __name__ == "__main__":
    main()
