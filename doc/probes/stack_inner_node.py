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
# ramp. It then runs, at the worst point of each arc of the input next to the
# rail, one short two-rate ramp started from the DC operating point a lead
# before the point, at three leads, and prints its quotient beside AC. Run from
# the top of a clean clone:
#     PYTHONPATH=. .venv/bin/python doc/probes/stack_inner_node.py

import os

import numpy as np

from adcurra import build, csm, logic
from adcurra.kit import Kit
from adcurra.ngspice import Run, Settings, render

# worst points of the whole-span tables at 1 and 0.25 ns: table, terminal
# ramped, direction, ramped and held volts
POINTS = {"NAND2xp5_ASAP7_75t_R/A->Y/B1": ("Cm", "in", "up", 0.350, 0.840),
          "NOR2x1_ASAP7_75t_R/A->Y/B0": ("Cmi", "out", "up", 0.350, 0.816)}
LEADS  = (0.05, 0.10, 0.15)     # V before the point where the ramp starts from DC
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
    csm.SLOW_RAMP, csm.FAST_RAMP = RATES[0]
    short_ramps(cells, fixed, settings, log)


def short_ramp(cell, arc, terminal, edge, point, held, lead):
    """One two-rate ramp from the DC point lead before point, past it; the quotients there."""
    low, high, tstep, _ = csm._ramp_shape(cell.setup)
    rate_slow, rate_fast = (high - low) / csm.SLOW_RAMP, (high - low) / csm.FAST_RAMP
    sign = 1.0 if edge == "up" else -1.0
    start, end = point - sign * lead, point + sign * 0.05
    tstop = abs(end - start) / rate_slow
    slow = f"0 {start:.6f} {tstop:.6e} {end:.6f}"
    fast = f"0 {start:.6f} {abs(end - start) / rate_fast:.6e} {end:.6f} {tstop:.6e} {end:.6f}"
    ramped, kept = (arc.pin, arc.out) if terminal == "in" else (arc.out, arc.pin)
    names = ["time", "i(vramp1)", "i(vramp2)", "i(vhold1)", "i(vhold2)"]
    rows = int(round(tstop / tstep)) + 1
    body = [f"alter Vhold1 dc={held}", f"alter Vhold2 dc={held}", f"tran {tstep:.6e} {tstop:.6e} 0 {tstep:.6e}",
            "linearize", "wrdata short.txt " + " ".join(names[1:])]
    deck = render("charge.sp", **csm._common(cell.setup), ramped=ramped, held=kept, slow=slow, fast=fast,
                  ports1=csm.ports(cell.setup, arc, {ramped: "r1", kept: "h1"}),
                  ports2=csm.ports(cell.setup, arc, {ramped: "r2", kept: "h2"}), body="\n".join(body))
    return Run("short", deck, {"short.txt": (names, rows)}), lead / rate_slow, lead / rate_fast, \
        sign * (rate_fast - rate_slow)


def short_ramps(cells, fixed, settings, log):
    print()
    print("| arc | table | point, V | ramp starts from DC | quotient fF | AC fF |")
    print("|---|---|---|---|---|---|")
    for cell in cells:
        for arc in cell.arcs:
            if arc.label not in POINTS:
                continue
            name, terminal, edge, point, held = POINTS[arc.label]
            runs = [short_ramp(cell, arc, terminal, edge, point, held, lead) for lead in LEADS]
            results = build.run_all([run for run, _, _, _ in runs], settings, log, "loky")
            hold = list(csm.holds(cell.setup.vdd))
            vin, vout = (point, held) if terminal == "in" else (held, point)
            ac = csm.ac_tables(cell.setup, fixed[(arc, "ac")])[name][hold.index(min(hold, key=lambda v: abs(v - vin))),
                                                                     hold.index(min(hold, key=lambda v: abs(v - vout)))]
            # Cm and Cmi are read from the held terminal's current, as in csm.charge_tables
            column = "i(vhold{})"
            for lead, (_, t_slow, t_fast, delta), result in zip(LEADS, runs, results):
                data = result["short.txt"]
                pick = lambda k, at: np.interp(at, data["time"], data[column.format(k)])
                quotient = (pick(2, t_fast) - pick(1, t_slow)) / delta
                print(f"| {arc.label} | {name} | {vin:.3f}, {vout:.3f} | {lead * 1e3:.0f} mV before | "
                      f"{quotient * 1e15:.4f} | {ac * 1e15:.4f} |")


if __name__ == "__main__":
    main()
