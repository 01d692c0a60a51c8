=======================================
Adcurra current-source models: method
=======================================

1 Design
========

Each timing arc of an ASAP7 cell is modelled by a DC output current table and
four quasi-static charge tables, all measured in ngspice on the kit's extracted
``.sp`` netlist. With a load CL the output obeys

.. code-block:: text

   (Cout + CL) dVout/dt = I(Vin, Vout) + Cm dVin/dt
   i_in                 = Cin dVin/dt - Cmi dVout/dt

The tables are kept apart for a rising and a falling input, and the model reads
the rise tables while the input rises and the fall tables while it falls,
blended over the first tens of millivolts of each edge (section 5). The
NLDM Liberty tables are filled by integrating the same equations under the
kit's straight ramp. Only INVx2 in the R, L and SL flavours is built so far.
The other cells, parts and faults of the first release, and the FF and SS
corners, simultaneous inputs and wire-fed receivers of the next, stand in
``signoff/pending``.

The tables and their signs are listed below. Every table is held on one grid of
99 by 99 points from -0.2 VDD to 1.2 VDD on both axes (10 mV at 0.7 V).

============ =====================================================================
table        meaning
============ =====================================================================
I            current driven into the output, input and output held by DC sources
Cin          current into the input per dVin/dt, output held
Cm           current driven into the output per dVin/dt, output held
Cout         charge taken by the output per output volt, input held (Cm included)
Cmi          current out of the input per dVout/dt, input held
============ =====================================================================

Cm and Cmi are both positive for a plain gate-drain capacitance, because Cmi
is defined as the current out of the input. The input current therefore takes
``- Cmi dVout/dt``, and the internal node X of BUFx4, fed by stage 1 and loaded
by the input of stage 2, takes ``+ Cmi2 dVout/dt``. The two couplings are kept
apart because BSIM-CMG does not make them reciprocal.

2 Kit adapter
=============

The adapter copies the cell subcircuit and every ``PM_`` subcircuit that it
calls from the flavour's netlist, turns M lines into N lines for the OSDI
BSIM-CMG model, drops W (the devices are sized by nfin) and removes the ``$X``
and ``$Y`` annotations. Device names are written from the flavour table of
``kit.py``. Before that, every device of the kit file is checked against the
flavour's own suffix, which is held apart from the flavour table, so a wrong
table entry passes the kit check and shows in the delays (the planted fault of
section 8).

The adapter refuses a subcircuit that it cannot copy faithfully, naming the
subcircuit and node or the file line. A node that is not a port and has one
connection (counted over M, C, R and X lines, case-insensitively) is refused,
because a renamed coupling-capacitor node otherwise passes with no simulator
error. With that check taken out and ``cc_7`` of INVx2_R moved from N_A_4 to a
node of its own, the pin capacitance came out 9.2 % low, 1.0655 fF against
1.1740 fF (``doc/probes/method_figures.py`` modes ``renamed`` and ``base``,
commit 8f5370c46433, 2026-12-20). Every R and C value and every M parameter must be a SPICE
number with at most a scale factor. All 208 cells of each flavour file pass
both checks.

Supply, temperature, units and thresholds come from the header of the kit's
TT NLDM Liberty of the flavour, read with liberty-parser, and the index vectors
of each cell from its own timing tables there. The table values of the kit
Liberty are never read by the build. Area and pin directions come from the
kit LEF.

3 Runs
======

Each run kind has a SPICE deck template in ``adcurra/decks`` (``logic.sp``,
``dc.sp``, ``charge.sp``, ``ac.sp`` and ``tran.sp``, and for the inner node of a
stack ``dc3.sp``, ``charge3.sp``, ``ac3.sp`` and ``rest.sp``). A sweep loops inside one
ngspice session with ``alter``, so the models load once, and each run has its
own folder, ``set num_threads=1`` and ``OMP_NUM_THREADS=1``. A run fails on a
non-zero exit, a log line holding ``Error``, ``aborted``, ``timestep too
small``, ``not a valid ... line``, ``ignored!`` (ngspice's warning for a
netlist line that it skipped) or ``Transient op started``, a missing output
file, wrong vector names, a row count other than the deck's fixed count, or a
NaN. A failed run raises and is never cached.

Every run of a kit netlist in ``adcurra lib`` and ``adcurra verify`` adds
``abstol=1e-10 vntol=1e-5 itl1=300 itl2=300 rshunt=1e12`` to its ``reltol``
(1e-6 for the model's runs, 1e-5 for the direct transients of ``adcurra
verify``). The chain of ``adcurra bench`` runs INVx2 netlists with the
playback's options and does not. Every deck bounds ngspice's transient
operating-point search to 10 ps (``optran 1 1 1 1p 10p 0``, which ngspice
takes in 50 steps of 0.2 ps), so that no run can hang in it. ngspice tries
that search only after Newton's iteration, gmin stepping and source stepping
have failed, and its answer need not be a DC solution, so a run that needed
it fails with its folder named. A run that cannot converge therefore ends by
ngspice's own iteration and stepping counts. Section 15 gives the runs that
chose these settings. The DC current deck sweeps the table twice in one
session, Vin fastest and then Vout fastest, and the two tables must agree
within 1 nA plus 1e-5 of the current at every point, or the arc has no
model.

Each run gets a new folder of its own under ``build/runs`` and removes only
that folder, so two builds can share a checkout and a cache. ngspice runs with
every SPICE_* and NGSPICE_* variable removed, SPICE_SCRIPTS set to the folder
of the ``spinit`` that the cache key hashed, and HOME set to the run folder,
so no user init file changes a figure under a known key. ngspice is started
with a parent-death signal, and SIGTERM to the command stops the loky workers,
so no run outlives the build. A cache entry that does not open, or does not
hold exactly the vectors and rows of its run, is removed, named in the build
log and run again.

The cache key is the SHA-256 of the deck text, the bytes of every file that a
deck line names (model card, OSDI file, adapted netlist, table files), the
ngspice binary, the whole output of ``ngspice --version``, its ``spinit`` and
every code model and OSDI file that ``spinit`` names. Decks name the adapted
netlist relative to their run folder, so a copy of the project (signoff's fault
copies) reuses every cached run that its patch does not touch.

4 Arc model
===========

The model kind of a cell follows from its schematic netlist: a cell whose
nets are all ports takes the one-state model of this section, with the output
as its state, and a cell with exactly one inner net of a series stack, and no
other internal net, takes the stack model of section 16, with the inner node
as a second state. Each kind is one module of ``adcurra/kinds``, which names
its runs for an arc and builds the model from their named results. A cell
that no kind claims (BUFx4 with its stage output, AOI21xp5 and OAI22xp5 with
two and three inner nets) is refused by the build with its nets named.

4.1 Truth table and arcs
------------------------

The DC output level of every input vector is measured and compared with the
cell's function, and an arc is taken for every input and every side state under
which the output follows that input.

4.2 DC current
--------------

One nested ``dc`` sweep gives I on the 99 by 99 grid, with side inputs tied to
their rails. The sweep points are checked against the grid.

4.3 Charges
-----------

The input is ramped over the whole span and back at two rates (1 ns and 0.25 ns
for the ramp, two instances in one deck) with the output held at each of 41
levels, and the output is ramped likewise with the input held. The two currents
are subtracted at equal voltages, so the DC current cancels, and divided by the
difference of the rates. The ramps run three grid steps past each end of the
span and pause for eight output steps at the top, because samples taken a step
or two after the turn read the current while it settles to the new slope. With
one step of margin and no pause, the averaged tables of INVx2_R lay up to 3.7 %
of their largest value from AC at the top of the span (Cmi), against at most
0.50 % as built (``doc/probes/method_figures.py`` modes ``margin`` and ``base``,
commit 8f5370c46433, 2026-12-20). The output step is one grid step of the fast
ramp (2.40 ps at 0.7 V), so every sample lies on a grid voltage of both rates. The runs use ``reltol=1e-6``, and a model
is refused unless the difference of the capacitive currents at the table's
largest value is at least 100 times the current tolerance (reltol times the
largest current, plus 1 pA). On INVx2 this ratio is about 4000.

The input tables come from the input ramp in the direction of the input edge.
The output tables come from the output ramp in the direction that the output
takes for that edge, so the rise tables of an inverting arc hold Cout and Cmi
of a falling output. The 41-level hold axis is then read linearly onto the DC
grid, so that the solver reads all tables of an edge with one index computation.
These resampled tables are the model, for the solver and the later playback
alike.

4.4 AC comparison
-----------------

As a second simulation, a small-signal run at 100 MHz gives Im(Y)/omega for all
four capacitances at every point of the 41 by 41 hold grid, in one session. The
average of the rise and fall tables is compared with it, and the worst
difference of each table must stay within 5 % of that table's largest value.
An arc that misses is left out of the library.

The average is compared because the rise and fall tables also hold a part that
is odd in the ramp rate, which a small-signal run cannot see. On INVx2_R the Cm
and Cout tables of each edge lie up to 3.4 % of their largest value from AC
inside the rails, on opposite sides, while their average lies within 0.50 %
(``doc/probes/method_figures.py`` mode ``base``, commit 8f5370c46433,
2026-12-20). The comparison is made at the hold levels only. Between them the tables are read
linearly along the hold axis, and that reading is not compared with AC.

5 Solver
========

The solver integrates many cases at once as one vector with a two-stage
Rosenbrock step (ROS2, gamma = 1 + 1/sqrt(2)), which is second order for any
estimate of the Jacobian and L-stable with the true one. One implementation
serves every model kind through the same small interface (its states, their
measured spans, the DC solution at an input, the rates of the states and the
input charge). The one-state model estimates its Jacobian by a forward
difference, and the stack model of section 16 takes M^-1 dI/dx from the slopes
of its current tables, because the inner node's time constant falls to about
0.1 ps where its devices conduct and an explicit step would have to follow it.
The input enters each step by its mean slope over the step, so that a corner
of the input inside a step moves no charge. Tables are read bilinearly (one
state) or trilinearly (two states). Each case starts at its DC solution and
gets 1500 steps, or more where a step would exceed the shortest output time
constant of the model at that load (the smallest output capacitance plus the
load, over the largest output conductance of the DC table). An input that goes
below or above the table's input span is a named miss before any step is
taken. A case that would need more than 100 000 steps is a named miss, and a
batch that would hold more than 4 million samples is split by step count. The
first window is the input's duration plus three charge times (largest output
capacitance plus load, times VDD, over the drive current at mid-rail). A case
that has not settled within 1 % of VDD of its final DC level gets its window
doubled, up to 12 times, and is then a named miss of the arc. A case whose
output or inner node leaves its measured span is also a named miss. The rise
and fall charge tables of the one-state model are blended by a direction state
of the input, which moves toward 1 while the input rises and toward 0 while it
falls, by a factor e for every 50 mV of input travel, holds while the input is
flat and starts at 0.5. The solver integrates it exactly along its straight
input pieces, and the playback subcircuits of section 12 carry the same state.

The Rosenbrock step replaced the classical fourth-order Runge-Kutta rule of
earlier builds. On the one-state models of INVx2_R, NAND2xp5_L and NOR2x1_SL
(five arcs), at 24 ramps an arc (5, 20, 80 and 300 ps, the lightest, fourth
and heaviest load of the grid, both edges), the delays of the two steps differ
by at most 0.11 ps, the slews by 0.012 ps and the input charges by 0.001 %.
On NOR2x1_SL's arc A, twelve such cases at 12 000 steps a window moved the
Rosenbrock delays by at most 0.03 ps from those at the default steps, and the
Runge-Kutta delays by up to 0.08 ps. Both comparisons were made while this
section was written, at commit 6fec313e26e5 against a copy of the earlier
solver, and are not kept as probes.

Delay and slew are measured between the library's thresholds with linear
interpolation between samples. The input must cross its delay threshold once
for each edge, and the output must cross each of its three levels (delay,
lower and upper slew threshold) once in each edge or an odd number of times,
ending on the far side. An output that turns back across a level, as a plateau
input can make it do near a slew threshold, is measured at its last crossing
of each level in the edge, after which it stays past the level. The delay is
then the time from the input's crossing to the output's last crossing of its
delay level, and the slew the time between the last crossings of the two slew
levels. Where the input has more than one edge (a pulse), the crossings of one
level are split into one odd run for each edge, and each run ends on the
latest crossing in its edge's sense that comes before the input's next
crossing.

Where two runs are compared, edge counts must be equal. In an edge where
either run crosses a level more than once, the crossings of that level are
paired in order, their counts must be equal, and every pair is judged as a
delay to that level (time from the run's own input crossing) within 5 % or
2 ps, beside the delay and slew of the edge. A case whose counts differ cannot
be judged and misses. The NLDM fill measures the kit's ramps in the same way.

6 Liberty
=========

One library is written for each flavour and corner, with the kit header's
attributes repeated by name (not its normalized_driver_waveform). The tables
start on the kit's index vectors of the cell. At the quarters and the middle of
every interval in both axes, along the grid lines of the other axis, and at the
centre of every cell, the model is compared with the bilinear value of the
table. Where they differ by more than 1.5 % or 0.5 ps, the middle of that
interval is inserted (a centre counts for both of its intervals), the largest
excess first, until none does or the axis has 12 points. The quarter points
stand in for bends inside an interval, where straight-line reading errs by up
to twice its error at the middle. An arc that still misses is left out of the
library with its cell.

Pin capacitance is the input charge over the swing, integrated from i_in with a
ramp at the middle slew of the grid into the middle load, and both edges are
written. For a quasi-static model the charge over a whole swing does not depend
on the path, and on INVx2_R the two differ by 0.003 % (1.173972 fF rising
against 1.174006 fF falling at 40 ps into 11.52 fF, ``doc/probes/method_figures.py``
mode ``base``, commit 8f5370c46433, 2026-12-20).

7 Checks
========

The checks, their bounds and what happens on a miss are listed below. Every
bound is the specification's, and no check of the project has a wider bound
for any class of arcs.

======================================= ======================== =================================
check                                   bound                    on a miss
======================================= ======================== =================================
truth table against the function        outputs within 10 % of a build fails
                                        rail
charge signal over current tolerance    at least 100             cell left out, present row needed
charge tables against AC, hold grid     5 % of the table's       cell left out, present row needed
(one state), 512-point lattice (stack)  largest value
rising and falling K of a stack arc     5 % of the table's       cell left out, present row needed
apart                                   largest value
table against model between grid lines  1.5 % or 0.5 ps          point inserted, up to 12 an axis,
                                                                 then cell left out
signoff liberty, logic, arcs            5 % or 2 ps (arcs)       cell left out, present row needed
signoff reference (kit median)          10 %                     fails CI, never listed
signoff rebuilt                         1 % or 0.5 ps            fails CI
playback and solver against direct      worst 5 % or 2 ps        fails CI; the cell is then left
runs, unseen cases of five families                              out and listed with its error
written tables at unseen ramp points    worst 5 % or 2 ps        as above
playback against direct runs under the  worst 5 % or 2 ps        as above
same source resistance or wire
DC current off the grid, I_Y and I_N    2 % of the arc's peak    as above
of a stack arc off the grid in every    output current
axis
output and inner node inside their      none outside             as above
measured spans, played back and solved
======================================= ======================== =================================

A cell is written whole or not at all. A cell whose arc misses a check of the
project is left out of the library, and the build fails unless
``signoff/pending`` holds its ``NAME:liberty:CELL/CORNER/present`` row, where
NAME matches the signoff configuration that judges the build (``signoff`` in
the build configuration). Signoff then sees the cell missing and reports the
row open. A cell with such a row is still modelled and checked by the build but
is not written. ``adcurra misses`` prints the rows that a signoff report asks
for, and the developer commits them. A miss of the kit median is an accuracy
gate and is printed as one that must be mended.

The whole configuration is checked before the first run: every corner and
cell, each adapted netlist and every output folder. Libraries and playback
subcircuits are written to a staging folder beside ``lib_dir`` and moved into
place only when the build passes. A build that fails removes the libraries
and playback folders of its configuration, and ``build/NAME/checks.json``
records ``passed`` with the failures, so no library that looks fresh is left
by a failed build.

The last five rows are made by ``adcurra verify`` (sections 13 and 14) after
the build. A run is named by its commit, a code digest (every file of the
package and ``signoff/pending``) and a configuration digest, and runs are
matched on the two digests. Verify starts only when ``checks.json`` records a
passing build of the same code and configuration and every file that the build
published still has the SHA-256 recorded there. It plays back the published
subcircuits and writes the tables of a left-out cell into its own folder, so it
publishes nothing. Its ``verify.json`` is written as not passed before the
first run and records the verdict and the files it checked at the end.
``adcurra report`` reads only a passing ``verify.json`` of its own code and
configuration whose files are unchanged, and signoff's reference table only
when its reference check passed and its last run recorded the SHA-256 of
exactly those libraries.
A cell left out by a present row is not judged by signoff again until the row
is removed (``part:left-out-recheck``).

8 Planted faults
================

Each fault below is applied by signoff to a copy of the project. The copy holds
the build folder, so its build reruns only the decks that the patch changes and
takes the rest from the cache. The first two patches change the model arrays
that ``ArcModel.terms`` hands to the solver, the NLDM fill and the playback
writer, and leave the measured tables and their AC check alone.

================================= ============================================== ================================
fault                             patch                                          caught by
================================= ============================================== ================================
L devices written for an SL cell  ``tests/faults/wrong_flavour.patch``           signoff arcs
Miller table Cm set to zero       ``tests/faults/drop_miller.patch``             ``make fault-verify``, which
                                                                                 prints ``unseen slew``
Vin and Vout axes of the model    ``tests/faults/transpose_axes.patch``          ``make fault-lib``, which prints
arrays swapped                                                                   ``no DC level``
Cmi term of the playback's input  ``tests/faults/cmi_sign.patch``                ``make fault-verify``, which
current of the wrong sign                                                        prints ``delay playback driven``
================================= ============================================== ================================

The Miller, transposition and Cmi patches change the one-state model only, so
their copies build and verify the three INVx2 cells of the CI sample
(``config/faults.toml``) with the CI seed, the same cases that ``make
ci-verify`` draws for them. Signoff runs each command on a clean copy of the
built project first, so ``make check`` builds ``config/faults.toml`` beside
the CI sample. The wrong-flavour copy rebuilds the whole CI sample, because
signoff's arcs check reads its libraries.

The Miller and transposition faults are not caught on a delay item, so both
keep their rows in ``signoff/pending`` with the reason. Dropping the Miller
term moves the model's delays of INVx2_R on the kit grid by at most 0.67 of the
bound, at a 5 ps falling input into 11.52 fF, 25.70 ps against 27.03 ps
(``doc/probes/method_figures.py`` modes ``miller`` and ``base``, commit
8f5370c46433, 2026-12-20), and signoff's arcs check passes on the patched
library. In the fault copy of ``signoff run signoff/adcurra_ci.toml --only
faults`` at commit c8dfb8ac318e on 2026-12-20, the unseen checks of the CI seed
caught it on the output slew of two plateau inputs of INVx2_R, +2.75 ps
(11.2 %) and +4.79 ps (9.8 %), in the playback and the solver alike
(section 13). The transposed current of an
inverter is positive over the whole output axis at an input of 0 V, so the
model has no DC level to start from. The NLDM fill names that miss at every
point, every cell is left out, and the build fails with no simulator error and
no crash.

The Cmi sign patch changes only the playback writer, so the solver, the
Liberty tables and signoff's own runs do not see it. In the fault copy of
``signoff run signoff/adcurra_ci.toml --only faults`` at commit c8dfb8ac318e on
2026-12-20, ``make ci-verify`` failed 16 driven delays over the three INVx2
flavours, 14 of them fixed cases. The largest on INVx2_R was the 290 ps rise
behind 5 kOhm into 1.63 fF, -10.46 ps (24.3 %) against 43.03 ps, and the one
drawn case of INVx2_R that failed was a 113 ps rise behind 5 kOhm into
2.93 fF, -5.21 ps (14.5 %). Behind 150 um of wire only two fixed cases failed,
at 5.3 % and 6.6 %, because the wire's 26 fF outweighs the pin.

With NAND2xp5_L and NOR2x1_SL written into the CI sample's libraries as
two-state models, the same four faults are caught by the same items in the
clean-clone run of ``.ci/run`` at commit 503b82f0dfa8: the wrong-flavour copy
by ``arcs:INVx2_ASAP7_75t_SL/tt/delay/A-Y/fall`` (16.34 ps against 14.28 ps in
ngspice, +14.4 %), the Miller copy by ``make ci-verify`` printing ``unseen
slew``, the transposition copy by ``make ci-lib`` printing ``no DC level`` and
the Cmi sign copy by ``make ci-verify`` printing ``delay playback driven``.
The Miller, transposition and Cmi patches change the one-state model only, so
they do not reach the stack cells. No fault is planted in the stack kind's own
module: a sign flip of its K_YN, the term that couples the inner node into
the output, moved the solver's delays of NAND2xp5_R and NOR2x1_R on 32 kit-like
ramps by at most 0.37 of the bound (a probe made while this section was
written, not kept), so signoff's arcs check would not catch it, and no item
that would is known.

9 Results
=========

The figures below come from ``adcurra lib`` and ``adcurra verify`` of the
embedded release (INVx2, NAND2xp5 and NOR2x1 in three flavours) at commit
5f0e4d520d28 on 2026-12-21 (code 29f854b0624a, configuration 11034f43604f),
and from ``signoff run signoff/adcurra.toml`` with signoff 1.6c judging
``build/lib/tt`` at the same commit. The build and verify passed. The INVx2
arcs take the one-state model of section 4 and the NAND2xp5 and NOR2x1 arcs
the two-state model of section 16.

``make lib`` ends in SIGNOFF OPEN, not SIGNOFF PASS, and so does not sign the
release off. Signoff's liberty check lists 9 cells that are missing from the
libraries, and each of them stands open on its present row in
``signoff/pending``: AOI21xp5, OAI22xp5 and BUFx4 in three flavours, which are
not built yet. The lock, logic, arcs and
reference checks passed on the eight cells in the libraries, and signoff ran
no fault on the release configuration, which lists none.

The project's own checks of each arc are listed first
(``doc/probes/stack_figures.py release results``). The pin capacitance is
written, and so given, only for a cell in the library, at the middle slew and
load of the kit's grid.

========================= ============== ============== ============ ==================
arc                       charge signal  AC worst       NLDM axes    pin capacitance,
                          over tolerance                             rise / fall, fF
========================= ============== ============== ============ ==================
INVx2_R A to Y            3192           Cm 0.50 %      12 by 12     1.1740 / 1.1740
INVx2_L A to Y            2982           Cout 0.43 %    10 by 12     1.2200 / 1.2200
INVx2_SL A to Y           2855           Cout 0.43 %    11 by 12     1.2661 / 1.2661
NAND2xp5_R A to Y, B 1    2143           K_NY 2.01 %    12 by 10     0.4892 / 0.4782
NAND2xp5_R B to Y, A 1    2163           K_YN 1.83 %    12 by 11     0.5153 / 0.5154
NAND2xp5_L A to Y, B 1    2087           K_AN 1.79 %    10 by 11     0.5093 / 0.5020
NAND2xp5_L B to Y, A 1    2100           K_YN 2.00 %    12 by 11     0.5347 / 0.5348
NAND2xp5_SL A to Y, B 1   2066           K_NY 1.63 %    9 by 10      0.5283 / 0.5251
NAND2xp5_SL B to Y, A 1   2070           K_NA 1.85 %    11 by 11     0.5539 / 0.5538
NOR2x1_R A to Y, B 0      2802           K_AN 1.55 %    11 by 9      0.9513 / 0.9877
NOR2x1_R B to Y, A 0      3053           K_YN 2.86 %    12 by 11     0.9980 / 0.9981
NOR2x1_L A to Y, B 0      2580           K_AN 1.59 %    11 by 11     0.9960 / 1.0191
NOR2x1_L B to Y, A 0      2793           K_YN 2.65 %    12 by 12     1.0321 / 1.0320
NOR2x1_SL A to Y, B 0     2462           K_YN 1.61 %    9 by 9       1.0419 / 1.0535
NOR2x1_SL B to Y, A 0     2642           K_YN 2.44 %    12 by 10     1.0664 / 1.0663
========================= ============== ============== ============ ==================

The AC column gives the worst table: over the hold grid for the one-state
model, and over the lattice of 512 points of section 16.3 for the two-state
model, as a share of that table's largest value (bound 5 %). The one-state
figures of the NAND2xp5 and NOR2x1 arcs are in section 16.5.

Signoff's own figures are given in the next table.

========================================= ==================================================================
signoff item                              figure
========================================= ==================================================================
reference, kit median                     2.35 % of 7192 entries (bound 10 %); NAND2xp5_R furthest at 3.14 %
arcs, 120 timing items                    all pass; worst share NAND2xp5_R slew B-Y rise between grid points,
                                          53.10 ps against 53.91 ps in ngspice (-0.81 ps, 0.30 of the bound)
arcs, 15 capacitance items                all pass; the pin capacitance lies at or above the top of signoff's
                                          range of charge over swing (NAND2xp5_R A 0.4892 fF against 0.3789
                                          to 0.4878 fF), which signoff compares only roughly
liberty                                   OpenSTA reads the three libraries with no complaint; Yosys reads them
========================================= ==================================================================

The wrong-flavour fault of the CI sample is caught as given in section 8.

The pin capacitance of INVx2_R was also compared with a direct transistor run
that integrates the input source current (``tests/test_pincap.py``, slew 40 ps,
load 11.52 fF): 1.17398 fF rising and 1.17401 fF falling from the model against
1.17400 fF from the direct run. The same test finds the model's delay within
0.03 % of the direct run at one point.

10 Device study
===============

``adcurra report`` sweeps one n and one p finFET of each flavour that the
configuration's ``devices`` key names, fits the square law, and sets the
closed-form switching times of CMOS Inverter Switching Characteristic
(sections "Fall time", "Rise time" and "t_PHL and t_PLH") beside the INVx2 model and
direct transistor runs. It writes ``build/NAME/report/report.md`` with its PNG
figures. Its figures are shown and not gated, and a run that fails stops the
report with one error line. The method and the figures of a named run are
given in ``doc/devices.rst``.

11 Budget
==========

The cold build of one flavour of INVx2 on one core (``ADCURRA_JOBS=1``, an
empty cache, one pinned core, commit d70742ee727c) took 58 s. Its parts are
given below.

====================================== ========
step                                   time
====================================== ========
truth table                            0.1 s
DC table, 99 by 99                     1.6 s
charge runs, input ramped              10.4 s
charge runs, output ramped             11.2 s
AC comparison runs, 41 by 41           14.4 s
NLDM fill and pin capacitance          about 18 s
====================================== ========

A second ``make lib`` with nothing changed starts no ngspice: the build of the
nine-cell release at commit 280cf797fed7, over a cache that held its runs,
logged ``ngspice: 9 runs, 0 started, 9 from cache`` and ``ngspice: 60 runs, 0
started, 60 from cache``.

The cost of each run kind of one stack arc was measured on NAND2xp5_L's arc A
(``doc/probes/stack_cost.py``, pinned to one core, no cache, commit
d9ca4a0, with the DC tables of section 16.1, on 2026-12-21). The other
seven cores were running a CI check and a verify at the time, so the times
are high; the charge runs, which did not change, took 236 s against 167 s at
commit 3ffd0d315fb9 on a machine with two cores busy. The whole arc, with
its one-state model and one seed of ``adcurra verify``, came to about 14
CPU-minutes in that run.

====================================================== ============ ==========
step                                                   sessions     time
====================================================== ============ ==========
DC tables I_Y and I_N, 103 by 72 by 57, both orders    20           160.3 s
charge runs, three terminals, 21 by 21 by 23           63           235.9 s
AC check, 512 points                                   8            3.4 s
one-state model of the same arc, runs of section 4     4            42.6 s
model build from the results                                        0.5 s
NLDM fill of the arc                                                34.6 s
playback files (11 table3D files, 46.9 MB)                          8.6 s
verify: cases drawn and solved                                      12.6 s
verify: direct runs of 56 unseen cases                 1            56.5 s
verify: playback of the same 56 cases                  1            309.7 s
====================================================== ============ ==========

The playback's time is mostly table3D reading its 11 files again at each
analysis. One operating point of a deck that holds only the 27.8 MB I_Y file
of the finer grid at 155 by 92 points took 1.91 s on a quiet machine, and
three in one session 6.01 s. Verify therefore runs a stack arc's cases
eight a session, so that the sessions of one arc share the cores.

``.ci/run`` on a clean clone with an empty HOME on the 8-core machine that
runs CI took 30 min 20 s at commit df6112a on 2026-12-21, alone on the
machine, and ended in SIGNOFF PASS on the CI sample with 4 of 4 faults
caught. It used 10774 CPU-seconds. pytest took 13 min 10 s while the CI
sample's build and verify ran beside it (until 20 min 10 s from the start),
and signoff took 11 min, of which its four fault copies took 572 s. The
wrong-flavour copy, which rebuilds NOR2x1_SL's stack arcs, was the longest.
CI must end within 60 minutes on the machine that runs it with half of that
in hand, so within 30 minutes, because a shared machine under load was seen
to take twice its quiet time. The run misses that by 20 s, and the miss
stands in ``signoff/pending`` as ``part:ci-time``. The same run pinned to two
cores was not made. From its CPU time it would take at least 90 minutes; the
last measured two-core run, at commit 3ffd0d315fb9 with the 20 mV tables,
took 58 min 28 s. A CI sample of one of each cell kind (23 arc models) is not
built yet.

12 Playback subcircuits
=======================

Each arc model is written as one ngspice subcircuit with the cell's own ports,
named after the cell and arc (``INVx2_ASAP7_75t_R_csm_A_Y``). ``adcurra lib``
writes it with its table files into ``xspice/CORNER/CELL`` beside the library
folder (``build/xspice/tt`` for the release). The table files use the table2D
format of the ngspice manual, with Vin on the x axis and Vout on the y axis,
and the model lines name them as bare file names, which ngspice opens from its
working folder or from ``NGSPICE_INPUT_DIR``. The subcircuit needs no
``reset`` and no ``.nodeset`` in the user's deck with ngspice's default
matrix solver. Under ``.options klu``, a deck that holds kit netlists beside
playback subcircuits was seen to fail its operating point inside a playback.
Its elements are listed below.

==================== =====================================================================
element              content
==================== =====================================================================
``Acurrent``         table2D of I(Vin, Vout), a current driven into the output
``ACin_rise`` ...    table2D of each of Cin, Cm, Cout and Cmi, rise and fall apart, whose
                     output is a node voltage in fF (gain 1e15)
``Eslope_in``,       a unit copy of the input (output) voltage into a 1 fF capacitor; the
``Eslope_out``       branch current of the copy is -1 fF times the node's slope
``Bdirection``       direction state on a 1 fF node, the solver's rule of section 5
``Boutput``          Cout x i(Eslope_out) - Cm x i(Eslope_in), which is
                     Cm dVin/dt - Cout dVout/dt into the output
``Binput``           Cmi x i(Eslope_out) - Cin x i(Eslope_in), which is
                     Cin dVin/dt - Cmi dVout/dt drawn from the input
``Aguard_``,         at the top level of the file, outside the subcircuit: one guard a
``Bguard_``          table file (section 12.3)
==================== =====================================================================

12.1 Charge currents
--------------------

Every charge current is a product of a capacitance node and a slope current.
ngspice takes the derivative of a B source's ``ddt()`` with respect to its
controlling voltages as zero when it builds the Newton matrix, so a pin whose
capacitance came only from ``ddt()`` terms had no capacitance there. Written
that way, INVx2_R aborted with "Timestep too small" within 20 fs behind any
source resistance from 100 Ohm to 10 kOhm and in a chain of two, and ngspice
exited 0. The slope copies move that derivative into real capacitors: the
Newton matrix then holds Cin and Cout on the diagonals of the input and output
and -Cmi and -Cm between them, the same pattern as a gate-drain capacitor, and
the partial derivatives of each product with respect to its table inputs come
from table2D. The equations are those of section 1 without change, so the
solver and the playback remain one model. The 1 fF copies are far below
ngspice's charge tolerance (``chgtol`` 1e-14 C), so they do not add steps of
their own. Because no element keeps a state between analyses, three
transients of one case in one session agree to 1e-4 ps
(``tests/test_driven.py``), where the ``ddt()`` form gave the second 15 % early
(the cases of ``doc/design_review.rst`` section 6).

12.2 Direction state
--------------------

The rise and fall charge tables are blended by a direction state w, as
``w x rise + (1 - w) x fall``. It moves toward 1 while the input rises and
toward 0 while it falls, by a factor e for every 50 mV of input travel, and
holds while the input is flat. It starts at 0.5. The solver integrates the same
state exactly along its straight input pieces (``solver.directions``). Counting
in volts keeps the state as smooth as the input. The earlier state, which
relaxed in 0.05 ps whenever the input slope passed 1e6 V/s, mixed the tables
for about 0.2 ps after each turn while the solver switched at once. The blend
moves the charge of a full swing by (Cin_rise - Cin_fall) x 0.5 x 50 mV, 2.5 aC
for 0.1 fF between the edges (``tests/test_solver.py``). The committed CI
libraries, rebuilt with it at commit 155ca15, moved by at most 1e-4 ps.

The direction node holds 2w - 1, so that its operating point, its leak and
any ``rshunt`` of the user's deck all pull it to w = 0.5. Its capacitor is
1e-18 F, so that ngspice's truncation-error test, which weighs charge, leaves
the step to the slope copies and the user's own nodes. At 1 fF, in a trial
outside the project's runs, the state's fast change at the start of each edge
made ngspice reject and shorten steps. In a transient its leak is 1e-21 S, a
time constant of 1000 s, so it holds its direction while the input is flat, as
the solver's state does. At DC (time 0, the operating point and DC sweeps) the
leak is 1e-12 S, because at 1e-21 S the node was a singular row of ngspice's
matrix and source stepping failed on it (section 12.5). A leak of 1e-12 S in
the transient too, tried first, let the state leave -1 while the input was
flat, and a kit BUFx2_R driving 10 um of wire into the INVx2_R playback, input
falling, then took 13315 time points against 4676 for the transistor cell
(``test_receiver_behind_a_kit_driver_and_short_wire_takes_about_the_transistor_steps``
bounds the ratio at 1.5). Under ``rshunt=1e12`` the state drains with a 1 us
time constant (``tests/test_driven.py``). The 1 fF of the slope copies is about
a pin's own capacitance, so ngspice weighs the model's nodes about as it weighs
the transistor cell's.

12.3 Tables and their frame
---------------------------

Newton's iterates of an operating point leave the measured span by volts,
where table2D gives no value: it prints "exceeds table limits" and leaves its
output as it was. Without ``.nodeset`` a chain of eight stages failed its
operating point that way. Each table file therefore carries a frame of 22
points beyond both ends of both axes, at steps doubling from two grid steps
(to about 84 kV at the 10 mV grid). A frame of 10 points (about 20 V) was too
short for the iterates of a driver in front of the playback (section 12.5). The
longer frame has its costs: the table files of the three INVx2 arcs take 9.1 MB
against 6.3 MB, written by ``adcurra.xspice`` at commit 1f24c55, and in the
review of ``doc/design_review.rst`` section 13 an operating point of one
playback took 62 Newton iterations against 25, because the guards' inputs
travel further. In
the frame the current goes on straight
along Vout with the slope of the last measured interval and is held along
Vin, and the charges are held. The writer refuses a current that does not pull
an output at either end of the span, or beyond it, back into the span. No
check of the project lets a state into the frame: a playback trace of the
input or output outside the measured span is a miss of its case, which names
the node, its value and the time. Every model line sets verbose=1, and a
playback run fails on ``exceeds table limits``, ``cannot open file``, ``Not
enough`` and ``Too many``, and, like every run, on ``Error``, ``aborted`` and
``timestep too small``, because ngspice exits 0 after each of them.

table2D reads a file that is cut at the end of a row without a message and
fills the missing rows with zeros. Each ``.sub`` file therefore carries, at its
top level and outside the subcircuit, one guard a table: a second table2D of
the same file at one point, scaled so that it reads the difference from the
written value over the table's largest magnitude, and a B source that takes
``ln(1 - 1e6 |out|)`` once the guard's inputs have reached the point. The point lies on the
last row that holds 1e-3 of the table's largest magnitude or more, in that
row's largest column, a quarter interval inward where that is the table's
edge, so a file cut anywhere before it reads another value and rows cut after
it held less than 1e-3 of the largest. A table of zeros, such as Cm under the
planted fault of section 8, gets no guard, because no cut can change it. A
file cut short reads zero at the point, and the transient
stops with ``Error: -999999 out of range for ln`` in the line ``Bguard_`` of
that table and "simulation(s) aborted". A file cut inside a row stops ngspice
at once with table2D's "Not enough numbers". The guards are read once a deck,
not once an instance, so they add 9 table reads to a deck of any size.

The guard also stops an operating point and a DC sweep, under ngspice's gmin
and source stepping as well. In an operating point every XSPICE input starts
at 0 V and each Newton step of it is limited to a quarter of its value or
0.1 V, so a guard's inputs take many iterates to reach its point and the
guard reads other points of its table on the way. Two ``mult`` devices see
the same inputs under the same limit and hold 1e6 times the squared distance
still to go, and the check opens once both are below 1e-4 V. Because the
distance enters squared with that gain, Newton cannot converge on the iterate
where the inputs arrive, so the check is evaluated at the point at least
once. The point's voltages come from constant B sources, because source
stepping scales a V source. A table that is edited within its range after it
is written is read by ngspice as written, and a guard sees the edit only where
it changes the guard's own point. Every playback run of the project also reads each table file
that its deck names before the run, and a file whose row or column count does
not match its header, or that is cut, fails the run in one line with the file
named. The header lists each table with its row count and SHA-256, and
``xspice.check_header`` checks a folder against it.

12.4 Options
------------

ngspice lowers trtol to 1 for the whole deck when any A device is present. The
project's playback decks set ``xtrtol=7``, which gives them ngspice's default
trtol, the value that the transistor decks run with. A user's deck without it
runs as well, and ngspice then holds the playback to a tighter truncation-error
test than the transistors.

12.5 Operating point behind a driver and wire
---------------------------------------------

A playback receiver must find its operating point in a user's deck wherever
the transistor cell finds its own. ``doc/probes/receiver_operating_point.py``
places the INVx2 playback of each flavour, and the INVx2 kit netlist, behind the
kit's BUFx2 of each flavour through 20, 40 and 150 um of the platform's signal
wire in 10 sections, with a rising and a falling receiver input and ngspice's
default options, 54 decks for each receiver. It writes the playback once as it
is and once with the frame of 10 points and the direction leak of 1e-21 S at
DC that it had at commit 73fed65, both with today's guards. A deck counts as
without an operating point when ngspice falls back to its transient search or
ends without the delay, and as timed out when it has not ended within 120 s.
The run at commit 1f24c55 on 2026-12-20 gave the counts below.

=================== ======= ======================= ================== =========
receiver            clean   "exceeds table limits"  no operating point timed out
=================== ======= ======================= ================== =========
playback, before    20      31                      3                  0
playback, now       54      0                       0                  0
INVx2 kit netlist   53      0                       0                  1
=================== ======= ======================= ================== =========

The decks without an operating point were BUFx2_R into the R and L receivers
through 40 um and BUFx2_L into the R receiver through 20 um, all rising, where
source stepping stopped on a singular matrix at the direction node, whose only
conductance at DC was the 1e-21 S leak. The decks with table2D's messages had
Newton's iterates of the driver's output beyond the 20 V frame on the
receiver's input; up to 38 kV was seen in a trial with the leak at 1e-12 S. The
kit netlist timed out behind BUFx2_L through 40 um, rising, the deck in which
a user's playback had found no operating point before this change. Where both
ran, the playback's delay from the driver's input to the receiver's output was
within 0.087 ps of the kit netlist's. Every deck that ran needed ngspice's gmin
stepping, which the driver brings. The playback needs no option of its own,
and ``tests/test_playback.py`` holds the BUFx2_L and BUFx2_R decks through
40 um, both edges, and the transistor cell where it solves.

The playback still costs more than the transistor cell behind a long wire:
in the deck of ``tests/cases/user_receiver.sp`` with the writer at commit
1f24c55, BUFx2_R through 2000 um into a rising R receiver took 847 120
iterations against 11 369 for the kit netlist, with steps of about 0.002 fs in the first 10 ps while nothing
moves. Without the guards it took 11 328, so the guards, whose points lie near
73 kV in the frame, cause it (``doc/design_review.rst`` section 13, R25-2).

13 Unseen-point checks
======================

``adcurra verify`` holds the playback and the solver to direct transistor runs
of the kit netlist at points that no fit and no table saw. For every seed of the
configuration, every arc and every input edge, the cases below are drawn from a
random stream keyed by the seed and the arc's name. The slew is log-uniform
over 5 to 320 ps and the load log-uniform over the cell's grid, each drawn
again while it lies within 1 % of a kit index value or of an index of the
written table.

=========== ====== ===========================================================================
family      cases  shape and drawn parameters
=========== ====== ===========================================================================
ramp        6      straight edge of the drawn 10-90 % slew
rc          6      VDD (1 - exp(-t/tau)) or its mirror, tau set so that the 10-90 % time is
                   the slew, sampled in 128 pieces over 9.2 tau
tail        6      straight edge at the slew's rate to 70 %, then an exponential tail to the
                   rail with tau 1 to 4 times the slew
plateau     6      straight edge to a level of 40 to 60 % of VDD, held 10 to 200 ps, then
                   the rest of the swing; the level is kept 15 mV or more from the switching
                   threshold
pulse       2      straight edge to the far rail and straight back; the return starts a drawn
                   share (0 to 1) of the model's output slew after the model's output has
                   passed its last slew threshold, or at the end of the ramp if that is later
band        1      a plateau held within 15 mV of the switching threshold, reported and not
                   gated
=========== ====== ===========================================================================

The switching threshold is the input level at which the DC transfer curve of
the cell's own current table crosses the output delay threshold. The solver
runs every case first, and the direct run and the playback get twice its
settled window, 2000 output steps and reltol 1e-5, eight cases a session. All
three are measured by the same code (section 5): the edges of a pulse are
paired in order with equal counts, and the crossings of a level that the
output crosses more than once are paired in order and judged one by one. The
direct output must end within 1 % of VDD of the solver's final level. A case
that cannot be measured, or that gives a different count of edges or of
crossings, misses.

The gate is the worst error of every gated case, edge, figure and source
(playback and solver), which must be within 5 % or 2 ps, whichever is larger.
Two more checks run with it. The current table is read at 62 points of each
arc, off every grid line in both axes, 4 of them inside the last interval of the
input axis, 4 in that of the output axis and 4 in both, against direct DC
points; the bound is 2 % of the arc's peak current. The written Liberty tables
are read at the ramp cases by bilinear reading and compared with their direct
runs, to 5 % or 2 ps. A failure of an arc in the written library fails the
command and CI. The results go to ``build/NAME/verify`` (``verify.md``,
``verify.json`` and the worst case of each family), and ``adcurra report`` draws
the error histograms and worst-case waveforms from them.

The worst error of each family and flavour is given below, as the error in ps
and its share of the direct run's figure, with the source and figure where it
occurs. It comes from ``python -m adcurra verify`` on the embedded release
(seeds 1 and 2, 24 ramp, RC, tail and plateau cases, 8 pulses and 4 band cases
an arc) at commit c0052b4063a1 on 2026-12-20 (configuration 74558579fee4). The
solver and the playback agree with the direct runs to within a tenth of the
bound on every gated case. The band row is the plateau held within 15 mV of
the switching threshold, where the output is ill-conditioned, and is not gated.

=========== ============================= ============================= =============================
family      INVx2_R                       INVx2_L                       INVx2_SL
=========== ============================= ============================= =============================
ramp        +0.07 ps (0.18 %) pb. slew    +0.07 ps (0.12 %) pb. slew    +0.08 ps (0.19 %) pb. slew
rc          +0.05 ps (0.14 %) pb. slew    +0.09 ps (0.26 %) pb. slew    +0.08 ps (0.29 %) pb. slew
tail        +0.14 ps (0.41 %) sol. slew   +0.12 ps (0.29 %) pb. slew    +0.11 ps (0.35 %) sol. slew
plateau     +0.10 ps (0.40 %) pb. slew    +0.50 ps (0.39 %) sol. slew   +0.14 ps (0.29 %) sol. slew
pulse       +0.06 ps (0.21 %) pb. slew    +0.13 ps (0.28 %) pb. slew    +0.12 ps (0.17 %) pb. slew
band        +4.74 ps (4.51 %) sol. slew   +0.37 ps (0.24 %) sol. slew   +0.09 ps (0.15 %) pb. slew
=========== ============================= ============================= =============================

In the table, pb. is the playback and sol. the solver. The same run gives the
two other checks below.

=========== ================================ ==============================================
arc         DC current, worst of 62 points   written tables at 24 ramp points, worst
=========== ================================ ==============================================
INVx2_R     0.016 % of 299.5 uA              delay -0.32 ps (0.50 %), slew +1.54 ps (0.64 %)
INVx2_L     0.022 % of 337.0 uA              delay -0.88 ps (0.74 %), slew +0.23 ps (0.68 %)
INVx2_SL    0.024 % of 363.1 uA              delay -0.18 ps (0.58 %), slew +0.37 ps (0.55 %)
=========== ================================ ==============================================

13.1 Seeds that CI does not use
-------------------------------

``config/ci_seeds.toml`` is the CI sample drawn with seeds 27183 and 61803,
which no configuration of the project uses otherwise (110 unseen and 28 driven
cases an arc). Its run at commit aac3344c3e26 (code c74d4df3faf7, the tree
differing from the commit only in ``tests/``, configuration 6e0c6bbc00bf, on
2026-12-20), with NAND2xp5_L and NOR2x1_SL as two-state models, passed with
every arc gated. That run predates the finer current tables of section 16.1,
and the configuration has not been run again since. The table gives, for each arc, the cases whose output
crosses a level more than once in the direct run, the worst error of their
paired crossings, and the worst error of any gated family as a share of the
bound.

====================== ======== =============== ================== ===================
arc                    gated    repeated        worst crossing     worst share, family
====================== ======== =============== ================== ===================
INVx2_R A to Y         yes      0               none               0.14, tail slew
INVx2_L A to Y         yes      0               none               0.09, plateau slew
INVx2_SL A to Y        yes      1               +0.145 ps (0.46 %) 0.12, tail delay
NAND2xp5_L A to Y, B 1 yes      0               none               0.20, plateau slew
NAND2xp5_L B to Y, A 1 yes      0               none               0.61, plateau slew
NOR2x1_SL A to Y, B 0  yes      0               none               0.67, plateau slew
NOR2x1_SL B to Y, A 0  yes      2               +1.126 ps (0.81 %) 0.47, plateau slew
====================== ======== =============== ================== ===================

The INVx2_SL case is the plateau rise of ``tests/cases/plateau_three_crossings.toml``,
whose output falls through 0.07 V, parks 4.4 mV under it, is kicked over it
when the input resumes and falls again. Runs of the same configuration at
commits 414fcc972c62 and 1f24c558155e, with the one-state models and the
earlier solver, crossed it at 31.77, 40.08 and 41.10 ps after the input's
50 % crossing in the direct run and at 31.91, 39.99 and 41.24 ps in the
playback. In those runs one plateau rise of NOR2x1_SL's arc B (20.58 ps into
1 fF, held 83.94 ps at 0.2947 V, where the DC output lies within a few
millivolts of the upper slew threshold) could not be judged, because the
one-state model crossed 0.63 V three times and the direct run once. The same
case is drawn again in the run above, and the two-state model crosses 0.63 V
once, as the direct run does, so it is judged and passes. That arc's two
cases with repeated crossings are plateau falls, judged crossing by crossing.
The same ill-conditioning at a slew threshold left one case of NOR2x1_SL's
arc A at the release's seed 2 unjudged until the current tables were made
finer near the slew thresholds (section 16.5).

The simulator step is bounded by the shortest edge of a case because long
windows at window / 2000 integrate a slow tail too coarsely. Without the bound,
the direct runs of the 24 slow-tail cases of each INVx2 arc at seeds 1 and 2,
drawn on the kit grid, came out up to 1.92 ps long on slew against the bounded
runs (INVx2_SL, 54.84 ps against 52.92 ps in a 16.60 ns window, 2000 steps
against 6273), and up to 0.72 ps on INVx2_L and 0.22 ps on INVx2_R
(``doc/probes/method_figures.py`` mode ``steps``, commit 467bf6fb4fc0, 2026-12-20).
For INVx2, at these seeds, the device-level tables therefore predict the
response to RC, slow-tail, plateau and turning inputs as closely as to ramps.

14 Driven inputs and chains
===========================

A playback subcircuit sits behind real drivers and wires, so ``adcurra
verify`` also drives the input pin of every arc through a network and holds
the playback to the transistor netlist under the same network. For every seed
and input edge, each network below gets one straight ramp whose slew and load
are drawn as for the unseen points of section 13, from a stream of their own.

=================== =======================================================================
network             content
=================== =======================================================================
source resistance   100 Ohm, 1 kOhm and 5 kOhm between the ramp source and the pin
signal wire         20 um and 150 um of the platform's signal wire in 10 segments of R
                    then C to ground, from ``set_wire_rc -signal`` in the platform's
                    ``setRC.tcl`` (32.3 Ohm and 0.173 fF per um, in the kit Liberty's
                    kOhm and fF)
=================== =======================================================================

Drawn loads fall on light loads too rarely for a sign error of the input's
Miller term to show on delay, so each arc also gets 8 fixed cases: ramps of
27 ps and 290 ps into 1.13 times the lightest load of its grid, behind 5 kOhm
and behind 150 um of wire, on both edges. An arc therefore has 10 drawn cases
a seed and the 8 fixed ones, 18 in the CI sample (one seed) and 28 in the
release (two seeds). The gated figures are the delay from the source's 50 %
crossing to the output's and the output slew, within 5 % or 2 ps on the worst
case, as every unseen check. The pin's delay from the source and its slew are reported beside
them for both runs. Each run gets twice the solver's settled window for the
source's own ramp plus eight time constants of the network's resistance into
its capacitance and the largest Cin of the tables, and the outputs must end
settled. A miss fails ``adcurra verify`` and CI, and the cell is then left out
and listed with its error.

``adcurra bench`` runs a chain of eight INVx2_R stages, a 20 ps ramp at its
input and 5 fF at its end, as playback subcircuits and as kit netlists in the
same ngspice, three times each and each run a session of its own, and writes
the median time points, ngspice's transient analysis time and the wall time of
each to ``build/NAME/bench``. ngspice's largest step is set three ways: to the
print step of 0.2 ps, to 2 ps, and to the whole window, which leaves the step
to ngspice's own control. The kit netlists at 0.2 ps are the reference. The
goal of fewer time points is judged on every setting where both chains keep
the delay and slew of every stage within 5 % or 2 ps of the reference, and a
miss stands in ``signoff/pending`` as ``part:playback-time-points`` with its
ratios. Tests run chains of 2 and 8 playback stages, and 8 stages with 5 fF on
every inner node, against the kit netlists (5 % or 2 ps at every stage).

The driven figures below come from the same run of ``python -m adcurra verify``
at commit c0052b4063a1 (28 driven cases an arc, none missed). Each cell gives
the worst error over the drawn or the fixed cases, with its driver, edge, slew
and load.

=========== ======== =========================================== ===========================================
arc         cases    delay, worst                                slew, worst
=========== ======== =========================================== ===========================================
INVx2_R     drawn    -0.021 ps (0.06 %), 5 kOhm, rise, 113 ps,   +0.075 ps (0.23 %), 5 kOhm, rise, 113 ps,
                     2.93 fF                                     2.93 fF
INVx2_R     fixed    -0.042 ps (0.10 %), 5 kOhm, rise, 290 ps    +0.124 ps (0.26 %), 150 um, rise, 290 ps
INVx2_L     drawn    -0.012 ps (0.10 %), 5 kOhm, fall, 6.6 ps,   +0.081 ps (0.34 %), 150 um, rise, 38.7 ps,
                     1.60 fF                                     1.56 fF
INVx2_L     fixed    -0.017 ps (0.07 %), 5 kOhm, rise, 290 ps    +0.150 ps (0.30 %), 150 um, fall, 290 ps
INVx2_SL    drawn    -0.009 ps (0.02 %), 1 kOhm, rise, 165 ps,   +0.062 ps (0.14 %), 150 um, rise, 7.2 ps,
                     11.4 fF                                     6.46 fF
INVx2_SL    fixed    -0.010 ps (0.06 %), 5 kOhm, rise, 290 ps    +0.151 ps (0.24 %), 150 um, rise, 290 ps
=========== ======== =========================================== ===========================================

The fixed cases run into 1.63 fF. The pin's delay from the source and its slew
agree between the playback and the transistor runs to within 0.019 ps and
0.079 ps over all 84 cases, so the model's input charge loads a driver as the
transistor cell does.

The chain benchmark below comes from ``python -m adcurra bench`` on the
embedded release at commit c0052b4063a1 on 2026-12-20, on an otherwise idle
machine of 8 cores. The worst share is that of the 5 % or 2 ps bound over every
stage's delay and slew against the kit netlists at 0.2 ps.

==================== ======== ====== =========== ======== =========== ===========
chain                largest  time   transient   wall     last delay  worst share
                     step     points analysis s  s        ps
==================== ======== ====== =========== ======== =========== ===========
kit netlists         0.2 ps   2020   2.004       2.165    56.016      0.000
playback             0.2 ps   2014   0.467       1.249    56.045      0.025
kit netlists         2 ps     222    0.143       0.275    56.281      0.183
playback             2 ps     239    0.067       0.858    56.141      0.105
kit netlists         window   64     0.056       0.143    56.367      1.169
playback             window   91     0.037       0.816    56.086      0.159
==================== ======== ====== =========== ======== =========== ===========

Both chains meet the bound at 0.2 ps and at 2 ps, and at 2 ps the playback
takes 1.077 times the kit netlists' time points, so the goal of fewer time
points is missed and stands in ``signoff/pending``. When ngspice sets the step
itself, the kit netlists take 64 points and leave the bound at 1.17 of it,
while the playback takes 91 and stays at 0.16, because the 1 fF slope copies
hold the model's own truncation error. The playback spends half the
transistors' transient analysis time or less at every setting. Outside the
analysis it spends about 0.65 s more than the kit netlists (wall less analysis
time at 2 ps), in which it reads and sets up its 81 tables, 72 for the
instances and 9 for the guards. Its wall time is therefore the larger for a
chain that runs for less than about a second.

15 Convergence
==============

The stack cells did not converge with the tolerances that suit INVx2. The
nested DC sweep of NOR2x1_R did not finish in 30 minutes on one core (a run
made before this work): from about Vin 0.35 V gmin and source stepping failed
at most points and ngspice fell into its transient operating-point search,
whose default of 100 ns steps up to 10 us ran on at each point. Bounding that
search (``optran 1 1 1 1p 10p 0``) ends every run, but its answers are not DC
solutions. ``doc/probes/convergence.py`` at commit 280cf797fed7 runs the DC
deck of NOR2x1_R, arc A to Y, both sweep orders in one session:

=========================== ================= ==================== ==================== ====================
options                     points reached by orders apart, most   points apart by      Vin 0.30 V,
                            the search                             more than 1 nA       Vout 0.69 V
=========================== ================= ==================== ==================== ====================
``reltol=1e-6`` alone       83                12.2 uA (8.15 % of   47                   0.8216 uA, after the
                                              the peak 149.8 uA)                        search
the project's options       0                 0.112 nA             0                    0.08552 uA, by
                                                                                        Newton's iteration
=========================== ================= ==================== ==================== ====================

The project's options add ``abstol=1e-10 vntol=1e-5 itl1=300 itl2=300
rshunt=1e12`` to the ``reltol`` of every run of a kit netlist (section 3):
currents to 0.1 nA (1e-6 of the smallest peak current of a built arc), node
voltages to 10 uV, up to 300 Newton iterations a point, and 1 TOhm from every
node to ground, at most 0.85 pA a node. ``abstol`` also enters the bound on a
capacitor current in ngspice's truncation-error step control, which the runs'
fixed largest step of one output step keeps from lengthening the steps much. Each was added for a run that needed
the search without it, seen while the release was first built and not kept as
a probe: the truth-table run of NOR2x1_R with both inputs high, where the
inner node of the pMOS stack touches only devices that are off, needed
``rshunt``; the input-ramped charge run of NAND2xp5_R, arc A to Y, needed the
search at its holds from 0.644 to 0.816 V, where two instances at one bias
did not converge although one did, until ``vntol`` was added; and the AC run
of NOR2x1_R needed it at 6 of its 1681 points until ``abstol`` was raised for
it too. With these options no run of the nine cells of the release needs the
search, and a run that does fails with its folder named.

The options do not move the INVx2 tables: the libraries written at commit
280cf797fed7 differ from those committed under ``lib/`` (written at commit
155ca15 with ``reltol=1e-6`` alone) by at most 0.001 ps, the last digit
written, and 0.001 %, and the AC figures of the INVx2 arcs in section 9 are
those of the earlier run to the last digit given.

Three tests hold the strategy: a deck with no DC solution ends by ngspice's own
counts with a named failure, a run whose operating point came from the search
fails, and every deck template bounds the search before its first analysis
(``tests/test_ngspice.py``). The two sweep orders of each current table must
agree within 1 nA plus 1e-5 of the current (``tests/test_csm.py``).

16 Series stacks and the inner node
===================================

NAND2xp5 and NOR2x1 have a series stack: two nMOS devices between Y and VSS
in NAND2xp5, two pMOS devices between VDD and Y in NOR2x1. The node between
them (the inner node, N) is a state of both arcs of each cell, beside the
output. The kit's schematic netlist places the device of A next to the rail
and that of B next to the output in both cells, and ``adcurra verify`` names
the place of each arc's input in ``verify.md``.

16.1 Model
----------

With K_ij the charge current into the cell at terminal i per dV_j/dt
(terminals A, Y and N), the load CL and the DC currents I_Y and I_N from the
cell into the output and the inner node, the states obey

   (K_YY + CL) dVout/dt + K_YN dVn/dt = I_Y - K_YA dVin/dt

   K_NY dVout/dt + K_NN dVn/dt = I_N - K_NA dVin/dt

and the input draws K_AA dVin/dt + K_AY dVout/dt + K_AN dVn/dt. In the
one-state names Cout = K_YY, Cm = -K_YA, Cin = K_AA and Cmi = -K_AY. The
initial state is the DC solution I_Y = I_N = 0 at the first input value,
found as the output level where I_Y, with N at the level where I_N is zero
for that output, falls through zero. The tables are listed below; every
voltage axis is in shares of VDD.

============ ============================= =================== =================================
table        Vin and Vout                  Vn                  from
============ ============================= =================== =================================
I_Y, I_N     -0.2 to 1.2; Vin 103 points,  57 points, -0.3 to  one DC session a block of 6 Vn
             Vout 72 points                1.3                 levels, both sweep orders
K_ij         21 points, -0.2 to 1.2        23 points, -0.3 to  two-rate ramps of each terminal
                                           1.3                 with the other two held
============ ============================= =================== =================================

The current tables are finer where the DC output meets a slew threshold. Vin
is 5 mV apart (at 0.7 V) from 0.25 to 0.75 VDD, and Vout within 0.05 VDD of
0.1 and 0.9 VDD; elsewhere both are about 20 mV apart, and Vn is 20 mV
apart. The DC transfer of every stack arc's kit cell, output free, meets the
slew thresholds at inputs from 0.367 to 0.594 VDD (``doc/probes/slew_inputs.py``
at commit e977750, 701 input levels). Three single levels of NAND2xp5_L and
NAND2xp5_SL, where ngspice's operating point of the kit netlist came out at
up to 1.2e17 V and is no solution, are not counted. Because ngspice steps a swept source evenly, each pair of an
input and an output segment is a nested ``dc`` sweep of its own, and the
sweeps are read back by grid index, every point exactly once.

An output that creeps toward a DC level close to a slew threshold crosses
the threshold at a time set by that level. With 20 mV on every axis, the DC
output of NOR2x1_L's arc A at an input of 0.385 V was 73.61 mV against the
kit cell's 72.36 mV, and on a plateau at that input the output crossed
0.07 V about 9 ps early (``tests/test_plateau_level.py``). On the grid above
it is 72.43 mV.

The inner node's span is wider than the output's because it overshoots
further: a 5 ps RC edge took NAND2xp5_R's inner node to 1.186 VDD in the
plan's direct runs. A solved or played-back case whose inner node leaves the
span is a named miss.

16.2 Adapter
------------

The inner net is found by connectivity. In the schematic netlist it is the
net that is no port, touches no gate and joins the channels of two or more
devices. In the extracted netlist it is matched to the net, a PM_ subcircuit
or a bare node, whose devices have the same types and gate pins, and one
sub-node of it, the first drain or source of its first PM_ call, is added to
the cell's ``.subckt`` line as a port. The runs of the stack model include
this netlist (``build/netlists/CELL.inner.sp``) and drive the port by a
source, so no node of the model's runs floats. The direct runs of ``adcurra
verify`` include the kit netlist as it is.

========= =========== =========================== ==============================
cell      inner net   sub-node brought out        devices on it
========= =========== =========================== ==============================
NAND2xp5  net16       N_M0_d (PM_ net of 0.2 Ohm) nMOS of A and B
NOR2x1    net16       N_M2_s (PM_ net, 65 Ohm     pMOS of A and B, four fingers
                      strap)
========= =========== =========================== ==============================

The same holds in all three flavours (``tests/test_inner.py``, which also
finds AOI21xp5's two and OAI22xp5's three inner nets as bare nodes).

16.3 Charge runs and their checks
---------------------------------

Each terminal is ramped over its span and back at 1 ns and 0.25 ns, with the
other two held, in one session for each level of the first held terminal (21
sessions of 21 or 23 transients a terminal). The ramps have a corner at every
sample time, so that ngspice solves at each of them. Read between its own
time points instead, the DC current of a held terminal, which bends within
one 49 mV step of the fast ramp, swamped the charge current: with linear
reading between time points, the rising and falling K_NY of NAND2xp5_R's arc
A differed by 236 % of its largest value and K_NY missed AC by 13.9 %; with
the corners, by 1.1 % and 0.7 % (runs made while the deck was written, at a
29-point grid). The rising and falling tables are one table, their average,
where they differ by no more than the AC bound of 5 % of the table's largest
value; they differ by at most 1.8 % in every stack arc of the release, and an
arc over the bound would be a named miss, because the stack kind keeps one
set of tables.

Every K is compared with a small-signal AC run with all three nodes driven
(three instances, each with the AC source on one terminal) at a lattice of
512 points in the middle of charge-table cells, the last interval of every
axis among them. Both kinds of run are also held to a linear network of known
K with a one-way coupling (``tests/test_stack_reference.py``), where every K
of both ramp directions and of AC lies within 0.01 fF of the hand values.

16.4 Playback
-------------

Each stack arc is one subcircuit with the cell's ports and N as an inner
node. I_Y, I_N and the nine K are table3D sources read at (Vin, Vout, Vn),
and the charge currents go through slope copies of A, Y and N as in section
12.1. The files carry a frame of 12 points beyond each end of each axis, at
steps growing fourfold from two grid steps, to about 220 kV. In the frame the
K are held, and I_Y along Vout and I_N along Vn go on straight from their
faces with the slope of the last interval, made at least 1 nS restoring and
steep enough that the first frame point already pulls back in. table3D stops
a run with "Not enough data" on a file cut short
(``test_file_cut_at_a_row_end_stops_the_run``), so the files carry no guard.
table3D reads its files again at every analysis, so a session of many cases
saves no reading. The playback cases of a stack arc run eight a session, as
those of a one-state arc do, and most of a case's time is the reading of its
files (section 11).

16.5 Results
------------

``adcurra verify`` of the release (seeds 1 and 2, run at commit 5f0e4d520d28,
code 29f854b0624a, ``build/release/verify/verify.json``) holds every stack
arc to the bound on 27 unseen cases an input edge and seed, one 5 ps ramp
into the lightest load an input edge, and 18 driven cases a seed, each
played back and solved. On the same cases and direct runs it also runs the
one-state model of the same arc, built from today's runs and checked against
AC as in section 4, but not written. The table gives, for every stack arc,
the worst AC share of its tables (two-state and one-state), and the worst
error of the gated and 5 ps cases and of the driven cases as its share of the
bound, with the error; the last column counts the cases that the one-state
model could not time (``doc/probes/stack_figures.py release table``).

====================== =============== =================== =================== =================== =================== ========
arc                    AC worst, %     unseen, two-state   unseen, one-state   driven, two-state   driven, one-state   one-state
                       two / one                                                                                       not timed
====================== =============== =================== =================== =================== =================== ========
NAND2xp5_R/A to Y/B1   2.01 / 66.74    0.06 (+0.11 ps)     1.03 (-2.05 ps)     0.05 (+0.14 ps)     2.12 (-4.56 ps)     0
NAND2xp5_R/B to Y/A1   1.83 / 0.30     0.15 (+1.00 ps)     0.13 (+0.27 ps)     0.08 (+0.19 ps)     0.06 (+0.13 ps)     0
NAND2xp5_L/A to Y/B1   1.79 / 63.54    0.09 (+0.48 ps)     0.20 (-0.50 ps)     0.06 (+0.15 ps)     0.36 (-0.87 ps)     0
NAND2xp5_L/B to Y/A1   2.00 / 0.25     0.14 (-0.33 ps)     0.10 (+0.19 ps)     0.05 (+0.12 ps)     0.06 (+0.15 ps)     0
NAND2xp5_SL/A to Y/B1  1.63 / 63.53    0.16 (+1.35 ps)     0.17 (+0.33 ps)     0.06 (+0.20 ps)     0.07 (+0.15 ps)     0
NAND2xp5_SL/B to Y/A1  1.85 / 0.24     0.07 (+0.73 ps)     0.11 (+0.22 ps)     0.05 (+0.17 ps)     0.04 (+0.14 ps)     0
NOR2x1_R/A to Y/B0     1.55 / 57.71    0.06 (+0.13 ps)     1.85 (+3.71 ps)     0.06 (+0.11 ps)     0.88 (+1.75 ps)     1
NOR2x1_R/B to Y/A0     2.86 / 0.21     0.12 (+0.37 ps)     0.09 (+0.23 ps)     0.07 (-0.14 ps)     0.06 (+0.15 ps)     0
NOR2x1_L/A to Y/B0     1.59 / 59.16    0.06 (+0.18 ps)     1.02 (-2.59 ps)     0.04 (+0.13 ps)     0.49 (-1.30 ps)     0
NOR2x1_L/B to Y/A0     2.65 / 0.21     0.27 (+1.42 ps)     0.14 (+0.77 ps)     0.06 (+0.16 ps)     0.06 (+0.16 ps)     0
NOR2x1_SL/A to Y/B0    1.61 / 52.34    0.48 (+1.50 ps)     0.39 (-0.78 ps)     0.03 (+0.10 ps)     0.17 (-0.34 ps)     0
NOR2x1_SL/B to Y/A0    2.44 / 0.22     0.17 (+0.35 ps)     0.18 (+0.37 ps)     0.02 (-0.05 ps)     0.05 (+0.09 ps)     0
====================== =============== =================== =================== =================== =================== ========

Every table of every stack arc meets the AC check, at 2.86 % of its largest
value at worst, and every gated, fast and driven case of the twelve arcs is
within the bound, at 0.48 of it at worst. The one-state model misses
where the inner node lags: in the arcs of the input next to the rail its
tables miss AC by 52 to 67 %, and NAND2xp5_R, NOR2x1_R and NOR2x1_L miss the
timing bound on plateau inputs and behind 5 kOhm, by up to 2.12 times the
bound; NOR2x1_R's one-state model cannot time the 5 ps falling input. Where
the input's device is next to the output, the one-state model is within the
bound too, at 0.18 of the bound at worst against the two-state model's 0.27,
because its 2-D tables are finer than the 3-D ones. That is the figure that the users asked for: how much of the
response is lost when a node is not a state.

The seed-2 plateau fall of NOR2x1_SL's arc A (6.804 ps into 9.005 fF, held
at 0.4159 V for 194.5 ps), whose direct output crosses 0.07 V three times in
its edge, could not be judged with 20 mV current tables, because the model
crossed once; the grazing plateau of ``doc/design_review.rst`` (R25-3) left
NOR2x1_SL out of the release. With the tables of section 16.1 the model
crosses three times too, each crossing within the bound, and NOR2x1_SL is in
the release library. The two NOR2x1_L plateau cases of
``tests/test_plateau_level.py`` take 0.25 and 0.19 of the bound on slew.

Over every played-back and solved case, the inner node stays between -0.108 V
and 0.829 V (-0.15 and 1.18 VDD, NOR2x1_R and NAND2xp5_R), inside its span of
-0.21 to 0.91 V. At both input rails the rest state of the model lies within
4.5 mV of the kit cell's own operating point (output free, the sub-node read
inside the cell) on both nodes, except NOR2x1_R's arc A at an input of 0.7 V,
where the weakly held inner node sits at 17.7 mV in the model and 29.1 mV in
the kit cell. The rest state is reported, not gated. The DC check of I_Y and
I_N at 132 points off the grid in every axis stays within 0.11 % of the
peak output current.

Before this model, the one-state model's charge runs read the inner node's
lag as charge: each charge run ramps its terminal over the whole span, and
where the inner node follows that terminal through a device that barely
conducts it falls behind, by a time constant longer than any segment of the
ramp (``doc/probes/stack_inner_node.py`` at commit 280cf797fed7). One-state
tables taken from AC instead passed NAND2xp5_R's arc A but not NOR2x1_R's,
so the inner node is a state rather than a better table.

The pin capacitance of NAND2xp5_L's pin A (B at 1) from the two-state model,
at 40 ps and 11.52 fF, is 0.5093 fF rising and 0.5043 fF falling, against
0.5090 and 0.5035 fF from the input charge of a direct run over its swing
(``tests/test_pincap.py``). Driving A with B at 0 gives 0.4108 and 0.4045 fF
and a copy of the model with K_AA doubled 0.9025 and 0.8986 fF, both outside
the 5 % bound. Driving pin B instead gives 0.5345 fF rising, 4.7 % from the
model and inside the bound, so a swapped pin is not caught on the rise edge,
a listed miss (``doc/design_review.rst``, DR9-6).

``signoff run signoff/adcurra.toml`` on the same libraries (commit
5f0e4d520d28) ends in SIGNOFF OPEN with only the cells not built yet open,
its arcs check passes 135 of 135 items, and its reference check gives a kit
median of 2.35 % over 7192 entries (bound 10 %), NAND2xp5_R furthest at
3.14 %. The median of each cell, taken from signoff's
``models/reference.tt.csv`` of that run, is given below.

============= ======== ======= =======
cell          R        L       SL
============= ======== ======= =======
INVx2         2.97 %   2.05 %  2.14 %
NAND2xp5      3.14 %   2.50 %  2.40 %
NOR2x1        2.66 %   1.81 %  1.92 %
============= ======== ======= =======

