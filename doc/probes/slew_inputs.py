# -----------------------------------------------------------------------------
# slew_inputs.py    Input levels where each stack cell's DC output meets a slew threshold
# -----------------------------------------------------------------------------
#
# Runs the kit netlist of every stack arc of the release with its output free
# (stack.rest_run) at 701 input levels from 0 to VDD and prints, as shares of
# VDD, the levels at which the output crosses 0.1 and 0.9 VDD. Runs go to the
# build's cache. From the top of the checkout:
#     PYTHONPATH=. .venv/bin/python doc/probes/slew_inputs.py

import tempfile

import numpy as np

from adcurra import build, logic, ngspice
from adcurra.kinds import stack
from adcurra.kit import Kit

CELLS  = ("NAND2xp5", "NOR2x1")
LEVELS = 701


def main():
    kit = Kit("asap7", "tt")
    root = tempfile.mkdtemp(prefix="slew-inputs-")
    settings = ngspice.Settings(cache=build.default_settings().cache, runs=f"{root}/runs")
    for kind in CELLS:
        for flavour in ("R", "L", "SL"):
            name = f"{kind}_ASAP7_75t_{flavour}"
            cell = build.prepare(kit, "tt", [name], root=root)[0]
            vdd = cell.setup.vdd
            levels = np.round(np.linspace(0.0, vdd, LEVELS), 6)
            for arc in logic.arcs(name, logic.FUNCTIONS[kind], cell.view.inputs, cell.view.outputs[0]):
                data = ngspice.run(stack.rest_run(cell.setup, arc, levels), settings)[0]["rest.txt"]
                vout = data[f"v(n_{arc.out.lower()})"]
                found = []
                for share in (0.1, 0.9):
                    above = vout >= share * vdd
                    index = np.nonzero(above[1:] != above[:-1])[0]
                    found.append(", ".join(f"{levels[k] / vdd:.3f}" for k in index))
                print(f"{arc.label:32s} 0.1 VDD at {found[0]:24s} 0.9 VDD at {found[1]}")


if __name__ == "__main__":
    main()
