# -----------------------------------------------------------------------------
# convergence.py    Probe of the DC sweep of NOR2x1_R at two option sets
# -----------------------------------------------------------------------------
#
# Runs the current-table deck of NOR2x1_R, arc A to Y, both sweep orders in
# one session with the transient operating-point search bounded as in every
# deck, once with reltol 1e-6 alone and once with the project's options, and
# one operating point at Vin 0.30 V, Vout 0.69 V with each. It prints the
# points that needed the transient search, the time, and how far apart the
# two sweep orders are. ngspice is started here directly, because the
# project's runs fail on the transient search that this probe counts. Run
# from the top of a clean clone:
#     PYTHONPATH=. .venv/bin/python doc/probes/convergence.py

import os
import subprocess
import time

import numpy as np

from adcurra import build, csm, logic
from adcurra.kit import Kit
from adcurra.ngspice import read_table, run_environment, simulator_install

CELL    = "NOR2x1_ASAP7_75t_R"
OPTIONS = {"reltol 1e-6 alone": "reltol=1e-6", "project": csm.MODEL_OPTIONS}
POINT   = (0.30, 0.69)


def execute(deck, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    found = simulator_install()
    start = time.perf_counter()
    done = subprocess.run([found.binary, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=run_environment(folder, found.spinit))
    return done.stdout + done.stderr, time.perf_counter() - start


def main():
    kit = Kit("asap7", "tt")
    cell = build.prepare(kit, "tt", [CELL])[0]
    arc = next(a for a in logic.arcs(CELL, logic.FUNCTIONS["NOR2x1"], cell.view.inputs, "Y") if a.pin == "A")
    n = csm.GRID_POINTS
    for label, options in OPTIONS.items():
        job = csm.dc_run(cell.setup, arc)
        deck = job.deck.replace(f".options {csm.MODEL_OPTIONS}", f".options {options}")
        folder = os.path.join("build", "runs", f"probe-dc-{label.split()[0]}")
        log, seconds = execute(deck, folder)
        first = read_table(os.path.join(folder, "dc.txt"), *job.outputs["dc.txt"])["i(vout)"].reshape(n, n).T
        second = read_table(os.path.join(folder, "dc2.txt"), *job.outputs["dc2.txt"])["i(vout)"].reshape(n, n)
        apart = np.abs(first - second)
        print(f"{label}: {seconds:.1f} s, {log.count('Transient op started')} points by the transient search, "
              f"orders apart by {apart.max() * 1e9:.3g} nA at most ({apart.max() / np.abs(first).max() * 100:.3g} % "
              f"of the peak {np.abs(first).max() * 1e6:.1f} uA), {int((apart > 1e-9).sum())} points over 1 nA")

        point = deck.split(".control")[0] + (
            f".control\npre_osdi {kit.osdi}\nset num_threads=1\noptran 1 1 1 1p 10p 0\n"
            f"alter Vin dc={POINT[0]}\nalter Vout dc={POINT[1]}\nop\nprint i(Vout)\nquit\n.endc\n.end\n")
        log, _ = execute(point, folder + "-op")
        current = float(next(line for line in log.splitlines() if "i(vout) =" in line).split("=")[1])
        searched = "after the transient search" if "Transient op started" in log else "by Newton's iteration"
        print(f"{label}: operating point at Vin {POINT[0]} V, Vout {POINT[1]} V: {current * 1e6:.4g} uA, {searched}")


if __name__ == "__main__":
    main()
