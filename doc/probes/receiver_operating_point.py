# -----------------------------------------------------------------------------
# receiver_operating_point.py    Playback receivers behind kit drivers and wires
# -----------------------------------------------------------------------------
#
# Places the INVx2 playback of each flavour, and the INVx2 kit netlist for
# comparison, behind the kit's BUFx2 of each flavour through 20, 40 and
# 150 um of the platform's signal wire in 10 sections, and runs a user's deck
# with ngspice's default options (tests/cases/user_receiver.sp) for a rising
# and a falling receiver input.
# The playback is written twice, by the writer as it is and with the frame of
# 10 points and the direction leak of 1e-21 S at DC that the writer had at
# 73fed65; both sets carry today's guards. For each it counts the decks whose
# operating point was not found (ngspice fell back to its transient search, or
# the run ended without the delay), the decks that ran with table2D's "exceeds
# table limits" messages, and the decks that ran clean, and it prints the worst
# delay difference against the kit netlist where both ran. A deck that runs
# longer than TIMEOUT seconds is counted as timed out. The models come from the
# release's cached runs. Run from the top of a clean clone:
#     PYTHONPATH=. .venv/bin/python doc/probes/receiver_operating_point.py

import itertools
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from string import Template

from adcurra import build, csm, logic, netlist, xspice
from adcurra.kit import Kit
from adcurra.ngspice import run_environment, simulator_install

FLAVOURS = ("R", "L", "SL")
LENGTHS  = (20.0, 40.0, 150.0)     # um
SECTIONS = 10
LOAD     = 2e-15
TIMEOUT  = 120                      # s, a deck that has not ended by then has no operating point
WORKERS  = 4
FOLDER   = os.path.join("build", "probes", "receiver")
DECK     = os.path.join("tests", "cases", "user_receiver.sp")


def write_models(kit, folder):
    """Playback folders of INVx2 in every flavour, as written now and as written before."""
    settings = build.default_settings()
    written = {}
    for flavour in FLAVOURS:
        name = f"INVx2_ASAP7_75t_{flavour}"
        cell = build.prepare(kit, "tt", [name])[0]
        arc = logic.arcs(name, logic.FUNCTIONS["INVx2"], cell.view.inputs, cell.view.outputs[0])[0]
        dc, charge_in, charge_out = build.run_all(
            [csm.dc_run(cell.setup, arc), csm.charge_run(cell.setup, arc, "in"),
             csm.charge_run(cell.setup, arc, "out")], settings, print, "loky")
        model = csm.build(cell.setup, arc, dc, charge_in, charge_out)
        xspice.write(model, cell.view, os.path.join(folder, "now"))

        # the frame and DC leak as they were
        frame, leak = xspice.frame_axis.__defaults__, xspice.DIRECTION_DC
        xspice.frame_axis.__defaults__, xspice.DIRECTION_DC = (10,), 1e-21
        try:
            xspice.write(model, cell.view, os.path.join(folder, "before"))
        finally:
            xspice.frame_axis.__defaults__, xspice.DIRECTION_DC = frame, leak
        written[flavour] = (cell, arc)
    return written


def run_deck(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    found = simulator_install()
    try:
        done = subprocess.run([found.binary, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              errors="replace", env=run_environment(folder, found.spinit), timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        return "timeout", None
    log = done.stdout + done.stderr
    delay = re.search(r"^delay\s+=\s+(\S+)", log, re.M)
    if "Transient op started" in log or not delay:
        return "no operating point", None
    if "exceeds table limits" in log:
        return "exceeds", float(delay[1])
    return "clean", float(delay[1])


def main():
    kit = Kit("asap7", "tt")
    shutil.rmtree(FOLDER, ignore_errors=True)
    models = write_models(kit, FOLDER)
    for flavour in FLAVOURS:
        driver = f"BUFx2_ASAP7_75t_{flavour}"
        with open(os.path.join(FOLDER, f"{driver}.sp"), "w") as handle:
            handle.write(netlist.adapt(kit.netlist(flavour), driver, flavour))

    jobs = []
    for driver, receiver, length, rising in itertools.product(FLAVOURS, FLAVOURS, LENGTHS, (True, False)):
        cell, arc = models[receiver]
        wire = kit.wire_rc(driver)
        resistance, capacitance = wire.resistance * length / SECTIONS, wire.capacitance * length / SECTIONS
        nodes = [f"w{k}" for k in range(SECTIONS)] + ["a"]
        lines = [line for k in range(SECTIONS) for line in
                 (f"Rw{k} {nodes[k]} {nodes[k + 1]} {resistance:.6g}", f"Cw{k} {nodes[k + 1]} 0 {capacitance:.6g}")]
        vdd = cell.setup.vdd
        pins = {cell.view.ground: "0", cell.view.supply: "vdd", arc.pin: "a", arc.out: "y"}
        for kind in ("now", "before", "kit"):
            folder = os.path.abspath(os.path.join(FOLDER, f"{kind}-{driver}-{receiver}-{length:g}-{rising}"))
            if kind == "kit":
                include = os.path.abspath(os.path.join("build", "netlists", f"{cell.name}.sp"))
                subckt = cell.name
            else:
                shutil.copytree(os.path.join(FOLDER, kind), folder)
                include, subckt = f"{xspice.subckt_name(arc)}.sub", xspice.subckt_name(arc)
            with open(DECK) as handle:
                text = Template(handle.read()).substitute(
                    receiver=subckt, driver=f"BUFx2_ASAP7_75t_{driver}", length=f"{length:g}", models=kit.models,
                    driver_file=os.path.abspath(os.path.join(FOLDER, f"BUFx2_ASAP7_75t_{driver}.sp")),
                    receiver_file=include, vdd=vdd, start=0.0 if rising else vdd, end=vdd if rising else 0.0,
                    wire="\n".join(lines), ports=" ".join(pins[p] for p in cell.view.ports) + f" {subckt}",
                    load=f"{LOAD:g}", osdi=kit.osdi, half=vdd / 2)
            jobs.append(((kind, driver, receiver, length, rising), folder, text))

    with ThreadPoolExecutor(WORKERS) as pool:
        outcomes = dict(zip([key for key, _, _ in jobs], pool.map(lambda job: run_deck(job[1], job[2]), jobs)))

    for kind in ("before", "now", "kit"):
        states = [state for key, (state, _) in outcomes.items() if key[0] == kind]
        print(f"{kind:7s} {len(states)} decks: " + ", ".join(f"{states.count(s)} {s}"
                                                             for s in ("clean", "exceeds", "no operating point",
                                                                       "timeout")))
        for key, (state, _) in sorted(outcomes.items()):
            if key[0] == kind and state in ("no operating point", "timeout"):
                print(f"        {state}: driver {key[1]}, receiver {key[2]}, {key[3]:g} um, "
                      f"{'rising' if key[4] else 'falling'}")
    apart = [(abs(outcomes[("now",) + key[1:]][1] - delay), key[1:]) for key, (state, delay) in outcomes.items()
             if key[0] == "kit" and delay is not None and outcomes[("now",) + key[1:]][1] is not None]
    worst = max(apart)
    print(f"delay of the playback now against the kit netlist, {len(apart)} decks: worst {worst[0] * 1e12:.3f} ps "
          f"(driver {worst[1][0]}, receiver {worst[1][1]}, {worst[1][2]:g} um, "
          f"{'rising' if worst[1][3] else 'falling'})")


if __name__ == "__main__":
    main()
