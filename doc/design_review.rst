==============================
Adcurra design review findings
==============================

1 First review of the plan
==========================

The plan was reviewed before any design work, and the findings DR-1 to DR-10
below were taken into it. The table gives, for each finding, what the project
does about it now and the test or run that covers it. Where the part is not
built yet, the row names the pending row that holds it.

======= ======== ===================================== ======================================= ==============================================
no.     severity finding                               fix in the project                      covered by
======= ======== ===================================== ======================================= ==============================================
DR-1    high     charge tables stopped at the rails    every table spans -0.2 to 1.2 VDD on    solver: an output that leaves the table is a
                 while the output overshoots; table2D  both axes (``csm.SPAN``); the solver    named miss (``tests/test_solver.py``);
                 reads zero out of range               treats leaving a table as a miss        playback with verbose=1 and its failure
                                                                                               words (``tests/test_playback.py``: 5 ps
                                                                                               edges past both rails, an input past the
                                                                                               table, garbled table files)
DR-2    high     BUFx4's X equation lacked stage 2's   not built yet; the BUFx4 rows carry     ``adcurra:liberty:BUFx4_*/tt/present`` rows
                 input and Miller charge               the stage split and the sign of case    (not built yet)
                                                       6.2 below
DR-3    high     cache key missed the version text,    key of deck text, named files, binary,  ``tests/test_ngspice.py`` (each input changed
                 table files, code models, spinit      whole version text, spinit and what it  alone); the wrong-flavour fault copy reran its
                                                       loads                                   4 SL runs and took 8 from the cache
DR-4    high     planted faults could stop the build   solver doubles its window up to 12      ``tests/test_solver.py`` (doubling limit, named
                 instead of failing on delay           times and reports a named miss; the     miss); wrong_flavour caught by signoff arcs on
                                                       kit check keeps its own suffixes apart  a delay item; transpose_axes:
                                                       from the flavour table                  caught by the build's named fill miss, not on
                                                                                               a delay item (``fault:transpose_axes``)
DR-5    high     CI on 2 cores was undercounted        CI builds a fixed sample                measured CI time on 2 cores in
                                                       (``config/ci.toml``); the whole         ``doc/method.rst`` section 11
                                                       library is ``make lib``
DR-6    medium   charge runs subtract nearly equal     reltol 1e-6; a model is refused under   ``tests/test_csm.py`` (ratio just under 100);
                 currents; AC at one point saw         a signal ratio of 100; AC over the      AC worst per table in the build log and
                 nothing                               whole 41 by 41 hold grid                ``build/NAME/checks.json``
DR-7    medium   kit median gated at 25 %              locked limit of 10 %                    signoff reference (2.40 %, section 9 of
                                                                                               ``doc/method.rst``)
DR-8    medium   model and interpolation errors add    interpolation share of 1.5 % or 0.5 ps  ``tests/test_nldm.py``; the model's share
                 past the 5 % bound                    in the refinement                       against direct runs and the written tables at
                                                                                               unseen points by ``adcurra verify``
                                                                                               (``doc/method.rst`` section 13)
DR-9    medium   a plateau near the switching          crossings paired in order with equal    ``tests/test_waveforms.py``,
                 threshold is ill-conditioned; the     counts; gated plateaus kept 15 mV from  ``tests/test_unseen.py``; the band cases in
                 last-crossing rule hid crossings      the switching threshold                 ``doc/method.rst`` section 13
DR-10   medium   a missing interval stayed in the      arcs that miss are left out and need    ``tests/test_pending.py``,
                 library; nothing turned a signoff     an ``arc:`` row; ``adcurra misses``     ``tests/test_misses.py``
                 miss into an exclusion                prints rows from report.json
======= ======== ===================================== ======================================= ==============================================

2 Second review of the plan
===========================

Three cases were found later by reading the plan. Each held for the plan.

======= ====================================== ============================================== ==========================
case    finding                                what the project does                          state
======= ====================================== ============================================== ==========================
6.1     a class of arcs could be given up to   no check of the project has a wider bound, and fixed
        twice the bound and stay in the        no signoff configuration uses ``wider``
        library                                (``tests/test_bounds.py``)
6.2     BUFx4's X equation took the Miller     Cmi is the current out of the input per        not built yet
        term from the output with the wrong    dVout/dt, positive for a plain Miller
        sign                                   capacitance; the X equation takes
                                               ``+ Cmi2 dVout/dt`` (BUFx4 pending rows)
6.3     a playback subcircuit per edge keeps   one subcircuit per arc picks the rise or fall  fixed
        one edge's tables when the input turns tables by a direction node that follows the
        back, unlike the solver                input and holds while it is flat; turning
                                               pulses are gated unseen cases, and
                                               ``tests/test_playback.py`` holds the playback
                                               of a pulse to the solver within 0.5 %
======= ====================================== ============================================== ==========================

3 Review of the plan as built
=============================

After the first pipeline was built, one reviewer who had no part in it was
given the requirements (issue 2, the cases of issue 6 and the rules) and the
plan (the architecture and ``doc/method.rst``), and nothing else. The findings
and what was done with each are listed below. Figures come from runs on
INVx2_ASAP7_75t_R at the TT corner.

======= ======== ========================================= ================================================ ==================
no.     severity finding                                   what was done                                    state
======= ======== ========================================= ================================================ ==================
R-1     high     a miss of the kit median could become a   ``adcurra misses`` prints a reference miss as    fixed
                 pending row, although it is an accuracy   one to be mended and gives no row for it
                 gate                                      (``tests/test_misses.py``)
R-2     medium   a cell whose only arc is left out stays   a cell is written whole or not at all, and its   fixed
                 in the library with no timing, so         own miss needs the cell's present row, so
                 signoff could pass                        signoff reports it missing
                                                           (``adcurra/build.py``)
R-3     medium   the planted fault could fail on the       signoff arcs reads the copy's freshly built      already handled
                 wrong item (committed library, own        library and simulates the kit's SL netlist; the
                 netlist, own build rules)                 copy's build passed and the fault was caught by
                                                           ``arcs:INVx2_ASAP7_75t_SL/tt/delay/A-Y/fall``
                                                           (+14.4 %)
R-4     medium   a cell left out by a present row is       not built yet                                    open,
                 never judged by signoff again, so its                                                      ``part:left-out-
                 row can go stale                                                                           recheck``
R-5     medium   the unseen-point gates of the plan are    they belong to issue 4, which adds the playback  not built yet,
                 not built                                 and the direct-run checks                        ``part:unseen``
R-6     medium   reading only interval middles misses      the refinement also reads the quarters of every  fixed
                 bends, where straight-line reading errs   interval; insertion goes by largest excess, and
                 up to twice as much                       a centre counts for both axes
                                                           (``tests/test_nldm.py``)
R-7     medium   window doubling with the step rule has    a case needing more than 100 000 steps is a      partly fixed
                 no overall cap and keeps whole            named miss and a batch over 4 million samples
                 trajectories                              is split; trajectories are still kept, because
                                                           the measurement needs them, and no early stop
                                                           was added; BUFx4's row asks for the X node's
                                                           time constant
R-8     low      the AC check compares only the average    each edge's table was compared with AC too: Cm   partly fixed
                 of rise and fall, only at hold levels;    and Cout lie up to 3.5 % off inside the rails,
                 the sample step looked misaligned         on opposite sides for rise and fall, and their
                                                           average within 0.5 %, so the gate stays on the
                                                           average; this comparison also found samples
                                                           near the turn at the top of the span 6 to 8 %
                                                           off, mended by three steps of margin and a pause
                                                           (0.9 %); the sample step was already one grid
                                                           step of the fast ramp; AC between hold levels is
                                                           not compared
R-9     low      a point inserted on a hair-thin margin    the Python packages are pinned in                partly fixed
                 can differ between machines and fail the  ``constraints.txt`` and the cache key holds the
                 rebuilt check                             ngspice binary; a flip between machines was not
                                                           tried
R-10    low      a ``.spiceinit`` and nested includes lie  ngspice runs with HOME and its working folder    already handled
                 outside the cache key; the fault copy's   set to the fresh run folder, so no
                 cache was unstated                        ``.spiceinit`` is read; the kit model card
                                                           includes no other file; the fault copy holds
                                                           ``build/cache`` and reran 4 of 12 decks
======= ======== ========================================= ================================================ ==================

The reviewer found the equations and the sign of Cmi sound, and judged the CI
sample far inside its budget. On case 6.3 the reviewer noted that the plan did
not say which tables the solver reads while the input is flat. It keeps the
tables of the last edge, and ``doc/method.rst`` now says so.

4 Repair of the landed build
============================

A mutation pass over the tests and a bad-input pass over ``adcurra lib`` were
made on the INVx2 build of issue 4. Each of the first seven changes below was
applied to a copy of the package, and the whole suite still passed. For every
row that names a change, the tests named were run on a copy with that change
and failed there, and they pass on the product.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - change that no test held
     - severity
     - fix
     - test
   * - an AC miss no longer makes the arc a miss
     - high
     - the build's stages are plain functions (``truth_tables``,
       ``models_from_runs``, ``ac_gate``, ``apply_fills``, ``choose``,
       ``cell_entry``), run results and fills are keyed by cell, arc and kind
     - ``test_build.py``: ``test_ac_gate_miss_leaves_the_arc_out``
   * - lookup axes swapped in the AC comparison, or the smallest value taken
       as the largest
     - high
     - none needed
     - ``test_gates.py``: ``test_ac_check_reads_varying_tables_the_right_way``,
       ``test_ac_check_bound_is_a_share_of_the_largest_magnitude``
   * - NLDM tables transposed when assembled, or ``passed`` forced true
     - high
     - none needed
     - ``test_gates.py``: ``test_refine_tables_follow_slews_down_and_loads_across``
       (3 slews by 4 loads), ``test_refine_with_excess_left_fails``
   * - centre probes removed, or the rule on when a centre miss counts
     - medium
     - none needed
     - ``test_gates.py``: ``test_centre_miss_counts_only_where_no_grid_line_misses``
   * - shortest output time constant taken from the largest Cout
     - medium
     - none needed
     - ``test_gates.py``: ``test_step_count_follows_the_smallest_output_capacitance``
   * - the ``ignored!`` log pattern removed
     - high
     - none needed
     - ``test_gates.py``: ``test_line_ending_in_ignored_fails``
   * - the lower input-span check removed
     - medium
     - none needed
     - ``test_gates.py``: ``test_input_below_the_table_is_a_miss``
   * - rise input written to ``cell_rise`` of an inverting arc
     - high
     - none needed
     - ``test_build.py``: ``test_rise_input_fills_the_output_edge``
   * - a fill miss no longer leaves its cell out, or a miss without a present
       row no longer fails the build
     - high
     - none needed
     - ``test_build.py``: ``test_fill_miss_leaves_only_its_cell_out``,
       ``test_miss_without_a_row_fails_and_leaves_no_library``, ``test_choose``
   * - limits: ngspice missing from PATH, a failing ``ngspice --version``, a
       garbled ADCURRA_JOBS, a case needing exactly 100 000 solver steps
     - low
     - ADCURRA_JOBS is refused with ``PoolError`` and one line
     - ``test_ngspice.py``, ``test_pool.py``: ``test_garbled_job_count_fails``,
       ``test_solver.py``: ``test_single_case_at_the_step_limit``
   * - dead code: ``netlist.adapt(keep_devices=...)``, ``ngspice.control``,
       ``tables.bilinear``, the ``${sides}`` deck slots; dask not declared,
       scipy and pandas declared and not imported
     - low
     - removed; dask is the ``dask`` extra that ``make`` installs, scipy and
       pandas are no longer declared
     - ``test_pool.py``: ``test_dask_backend_keeps_order_as_loky``

The second table holds the bad-input cases. Each now ends in one line
``adcurra: error: ...`` with exit status 1, or in a named miss in the build
log.

.. list-table::
   :header-rows: 1
   :widths: 30 9 31 30

   * - case
     - severity
     - fix
     - test
   * - a cache entry cut to half its size or with garbage inside
     - medium
     - an entry must open and hold exactly the vectors and rows of its run;
       a damaged entry is removed, named in the build log and run again
     - ``test_ngspice.py``: ``test_damaged_entry_is_removed_and_run_again``,
       ``test_entry_for_other_outputs_is_damaged``
   * - SPICE_SCRIPTS pointing at a spinit that sets ``abstol=1e-7``
     - high
     - every SPICE_* and NGSPICE_* variable is dropped and SPICE_SCRIPTS
       names the spinit that the simulator digest hashed
     - ``test_ngspice.py``: ``test_stray_spinit_is_not_read`` (SPICE_SCRIPTS,
       SPICE_LIB_DIR and HOME)
   * - two builds at once in one checkout
     - medium
     - every run has a folder of its own; outputs are staged and moved in
       file by file; the build log is appended to by a second build
     - ``test_ngspice.py``: ``test_two_processes_run_one_job_at_once``,
       ``test_build.py``: ``test_two_builds_at_once_both_pass_and_agree``
   * - SIGTERM during the model runs
     - medium
     - SIGTERM raises ``Terminated`` in the main process, so joblib stops the
       loky workers; ngspice gets SIGKILL when the worker that started it ends
     - ``test_pool.py``: ``test_sigterm_ends_workers_and_their_runs``,
       ``test_ngspice.py``: ``test_ngspice_ends_with_the_process_that_started_it``
   * - corners ``["tt", "xx"]``, or a lib_dir that cannot be written
     - medium
     - every corner, cell, netlist and output folder is checked before the
       first run
     - ``test_build.py``: ``test_unknown_corner_fails_before_the_first_run``,
       ``test_unwritable_lib_dir_fails_before_the_first_run``,
       ``test_command_line_names_the_error_in_one_line``
   * - a failed build, or one that leaves a cell out, kept the last good
       library and a stale ``checks.json``
     - high
     - libraries and playback folders are written to a staging folder and
       moved in only when the build passes; a failed build removes the
       libraries of its configuration, and ``checks.json`` records
       ``passed`` and the failures
     - ``test_build.py``: ``test_cell_left_out_by_its_row_removes_the_older_library``,
       ``test_miss_without_a_row_fails_and_leaves_no_library``,
       ``test_run_failure_leaves_no_library_and_says_so``
   * - an inner node of INVx2 left with one connection by a renamed
       coupling-capacitor node
     - high
     - the adapter refuses a node that is not a port and has one connection,
       naming the subcircuit and node; all 208 cells of each flavour file pass
     - ``test_netlist.py``: ``test_kit_inverter_with_renamed_coupling_node_fails``,
       ``test_one_connection_node_fails``, ``test_every_kit_cell_adapts``
   * - a capacitor value with a garbled unit (``0.05463l7f``)
     - medium
     - every R and C value and every M parameter must be a SPICE number with
       at most a scale factor; the file line is named
     - ``test_netlist.py``: ``test_kit_inverter_with_garbled_value_fails``,
       ``test_garbled_value_names_its_line``

Two limits stay. A build killed with SIGKILL leaves its loky workers to finish
the run they hold, and its staging folder ``.adcurra-build-*`` beside lib_dir.
The value check is stricter than ngspice, which reads ``1pF`` as 1 pF; no kit
value carries a unit after its scale factor.

5 Review of the repair
======================

One reviewer who had no part in the repair was given the requirements (issue
8) and the plan (the architecture and ``doc/method.rst`` as changed by the
repair), and nothing else. The findings and what was done with each are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 9 43 40

   * - no.
     - severity
     - finding
     - what was done
   * - RR-1
     - high
     - the method names no test for the gates of the first table above
     - the first table of section 4 pairs each gate with its test
   * - RR-2
     - high
     - a build killed by SIGKILL leaves the last good library and a
       ``checks.json`` that says it passed
     - ``checks.json`` is written as not passed before the first run, and the
       libraries and playback folders of the configuration are removed then,
       not at the end (``test_older_outputs_are_gone_before_the_first_run``)
   * - RR-3
     - high
     - only run folders are safe for two builds at once; adapted netlists,
       cache entries and ``checks.json`` are shared too
     - every shared file is written to a temporary name and renamed, and the
       staging folder has a name of its own; the libraries hold no date or
       path, and two concurrent builds of the CI sample with one cache gave
       libraries equal byte for byte to the committed ones
   * - RR-4
     - medium
     - garbage inside a cache entry of the right shape would be replayed
     - left as is: a change inside the archive fails its CRC-32 check on
       loading, and an entry is written by temporary name and rename
   * - RR-5
     - medium
     - the environment is filtered by a block list; LD_PRELOAD, the locale and
       the binary's shared libraries are not in the key
     - open; the key holds the binary, its version text and spinit, and
       SPICE_*, NGSPICE_* and HOME are set for every run
   * - RR-6
     - medium
     - teardown after SIGKILL of the build, and on a dask cluster, is not
       stated
     - open; ngspice ends with the worker that started it, but a loky worker
       finishes the run that it holds when the build is killed, and runs on a
       dask cluster are not cancelled
   * - RR-7
     - medium
     - the ``ignored!`` pattern and the lower input-span check are not written
       in the method
     - section 3 of the method now lists ``ignored!``; the input-span miss is
       in section 5
   * - RR-8
     - medium
     - the checks before the first run are vague
     - ngspice and its ``--version``, ADCURRA_JOBS, the cache and run folders,
       the pending list, every corner, cell and netlist and every output
       folder are checked and written to before the first run
   * - RR-9
     - medium
     - what the move into place does to a folder is not said
     - every library and playback folder of the configuration is removed
       before the first run, and a passing build moves its staged files into
       place, so the folder of a cell left out stays removed
   * - RR-10
     - medium
     - the one-connection rule cannot see a node renamed onto an existing net
       or a deleted element
     - open; no such damage is caught by the adapter
   * - RR-11
     - medium
     - the value grammar is not written
     - digits with an optional point and exponent, then at most one scale
       factor (f, p, n, u, m, k, meg, g, t, mil); signs and units after the
       scale factor are refused
   * - RR-12
     - medium
     - the pending list is described as the first release only
     - section 1 of the method and the README name the next release's rows

6 Repair of the playback subcircuit
===================================

The cases below were run on the landed playback subcircuit of INVx2_R, as a
user who includes it in a deck would. Each now runs to its end or fails with
one clear line. The fixes are those of ``doc/method.rst`` section 12, and the
tests are in ``tests/test_driven.py`` unless another file is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - case
     - fix
     - test
   * - input through 3 kOhm from a 20 ps ramp, 5 fF load: "Timestep too
       small" at 14 fs, ngspice exits 0
     - every charge current is a table capacitance times the branch current of
       a unit copy of its node into 1 fF, so Newton sees Cin, Cout, Cm and Cmi
     - ``test_driven_playback_against_the_transistor_cell`` (3 kOhm rising and
       falling, 300 Ohm, 10 kOhm), within 0.5 ps of the transistor cell
   * - input through 300 Ohm, or 3 kOhm with 0.1 fF at the pin: the same abort
     - as above
     - the same test, 300 Ohm, and 3 kOhm with 0.1 fF and with 1 fF at the pin
   * - three ``tran`` in one session without ``reset``: the second 15 % early
     - no element keeps a state between analyses
     - ``test_three_runs_in_one_session_agree`` (to 1e-4 ps);
       ``test_playback_deck_needs_no_reset_or_nodeset``
   * - the current table cut in half: output parked, no message
     - every playback run of the project reads each table file of its deck
       first and fails with the file named; the ``.sub`` header lists each
       file's row count and SHA-256 for a user's own check
     - ``test_damaged_table_fails_the_run_with_the_file_named`` (cut at a row
       end, cut inside a row, a wrong count in the header)
   * - no ``.nodeset``, input falling: 27 "exceeds table limits" lines
     - each table carries a frame beyond the measured span (10 points, 22 since section 12), so
       the operating point has a value wherever Newton goes, and a playback
       state outside the measured span is a miss of its case
     - the falling 3 kOhm case above; ``test_input_leaving_the_span_is_named``;
       the frame tests of ``tests/test_playback.py``
   * - 8 playback stages in a chain (also 2 and 3): "exceeds table limits",
       "singular matrix", transient aborted
     - the frame, the slope copies, and a direction state counted in volts of
       input travel
     - ``test_chain_of_playback_cells_against_kit_netlists`` (2 and 8 stages),
       every stage within 5 % or 2 ps of the kit netlists
   * - the same chain with 5 fF on every inner node: 82 022 time points
     - as above
     - the same test with 5 fF inner loads; ``adcurra bench`` for the time
       points (``doc/method.rst`` section 14)
   * - a sign error of the Cmi term passes every check
     - ``adcurra verify`` drives every arc through 100 Ohm, 1 kOhm, 5 kOhm
       and 20 and 150 um of signal wire
     - ``test_cmi_sign_fault_fails_a_driven_delay`` applies
       ``tests/faults/cmi_sign.patch`` to a copy; the same patch is a
       ``[[fault]]`` of ``signoff/adcurra_ci.toml``
   * - "Timestep too small" and "simulation(s) aborted" leave exit status 0
     - both were failure words of every run already
     - ``test_each_abort_fails_a_playback_log``

7 Review of the playback repair
===============================

One reviewer who had no part in the repair was given the requirements (issue
18), the plan and the proposed sections 5, 12 and 14 of ``doc/method.rst``,
and nothing else. It ran ngspice trials of its own on a stand-in playback of
INVx2_R built from the kit cell's DC table and AC charges. The findings and
what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 9 43 40

   * - no.
     - severity
     - finding
     - what was done
   * - DR18-1
     - high
     - a user's own deck still gets a figure from a table file cut at a row
       end (the stand-in's output sat at 0.83 to 0.88 V, exit 0); a guard in
       every instance costs load time, but one guard a deck does not
     - each ``.sub`` file carries one guard a table at its top level, which
       reads the file at one point of its last two rows and stops the run
       with ``Error: ... out of range for ln`` in the line ``Bguard_`` of that
       table (``test_damaged_table_stops_a_users_deck``,
       ``test_intact_guards_stay_quiet``); it acted in a transient only until
       the repair of section 12 (S1)
   * - DR18-2
     - high
     - whether the Cmi sign fault fails a delay depends on the drawn loads;
       behind 5 kOhm it showed only below 6 fF
     - 8 fixed cases an arc, 27 and 290 ps ramps into 1.13 times the lightest
       grid load behind 5 kOhm and 150 um, both edges; the patched CI sample
       fails 16 delays, -10.5 ps (24 %) at 290 ps behind 5 kOhm on INVx2_R
   * - DR18-3
     - medium
     - a largest step of 0.2 ps pins both chains to about 2000 points, so
       the goal of fewer points says nothing; a bare count rewards a wrong run
     - ``adcurra bench`` runs at 0.2 ps, 2 ps and the whole window, and the
       goal is judged on every setting where both chains keep every stage
       within 5 % or 2 ps of the kit netlists at 0.2 ps; each run is a
       session of its own, so ``rusage`` counts one run
   * - DR18-4
     - low
     - ``rshunt`` overrides the 1e-15 S hold of the direction state at 0.5
     - the node holds 2w - 1, so a shunt, the leak and the operating point
       all pull it to w = 0.5; its leak is 1e-12 S since section 12 (RU-2), and
       under ``rshunt=1e12`` it drains with a time constant of 0.5 us
       (``test_direction_state_starts_at_one_half_under_rshunt``)
   * - DR18-5
     - low
     - ``xtrtol=7`` made no difference in the reviewer's trials, and the
       project tests with an option users will not set
     - kept for the project's decks, because the slope copies' 1 fF charges
       meet ngspice's truncation-error test; a driven case runs without it
       (``test_driven_playback_without_xtrtol``)
   * - DR18-6
     - low
     - only the input and output are held out of the frame; BUFx4's X and
       the direction node are not
     - the direction node is written by every playback run of ``adcurra
       verify`` and must stay within -1 to 1; X is for the BUFx4 work item
   * - DR18-7
     - low
     - section 14 gives no count of driven cases and no CI cost
     - section 14 gives the counts, and section 11 the CI time on two cores

8 Repair of the tests and of verify's gates
===========================================

DR-24 (high) found that ``pytest.approx(x, rel=r)`` keeps its default absolute
tolerance of 1e-12, which is 1 ps or 1 pF in the project's SI values, so a
comparison of a time or a capacitance passed whatever ``rel`` said. Every
``pytest.approx`` in ``tests/`` now states ``abs`` in the quantity's unit
(``abs=0`` where only ``rel`` is meant), every numpy ``allclose`` and
``isclose`` states ``atol``, and ``tests/test_tolerances.py`` fails on a call
that does not, naming file and line. No test failed on the product once the
floors were stated, and no bound was widened. The p-device Cgg of the charge
run now matches AC with ``rel=0.05, abs=0`` and is positive, and the
turning-pulse test of ``tests/test_playback.py`` passes with ``abs=0`` against
its 0.5 % bound.

A mutation pass on main at 13a94e1 had left the edits below passing every
test. Each edit was applied again, one at a time, to a scratch copy of the
current package, and the tests named were run there. Each of them fails on the
copy and passes on the product. The code had moved since the pass, so two rows
name the edit that stands for the original today.

.. list-table::
   :header-rows: 1
   :widths: 7 40 53

   * - id
     - edit
     - test that fails on it
   * - W1
     - ``waveforms.crossings``: ``s >= 0`` to ``s > 0``
     - ``test_waveforms.py``: ``test_crossings_of_a_sample_on_the_level``
   * - W4
     - ``waveforms.measure``: ``len(figures) != 1`` to ``< 1``
     - ``test_waveforms.py``: ``test_measure_of_two_whole_edges_fails``
   * - V1
     - ``verify.passes``: ``share <= 1.0`` to ``< 1.0``
     - ``test_unseen.py``: ``test_error_exactly_at_its_bound_passes``
   * - V3
     - ``verify.off_grid``: ``>`` to ``>=``
     - ``test_unseen.py``: ``test_off_grid_at_exactly_the_clearance_is_on_the_grid``
   * - V5
     - ``verify.dc_check``: point tolerance 1e-6 to 1e-1
     - ``test_unseen.py``: ``test_dc_check_of_results_off_the_drawn_points``
   * - V6
     - ``verify.dc_check``: ``current(vin, vout)`` to ``current(vout, vin)``
     - ``test_unseen.py``: ``test_dc_check_reads_the_table_at_vin_then_vout``
   * - V7
     - ``verify._figures``: ``final is not None`` to ``is None``
     - ``test_unseen.py``: the ``solver_cases`` tests and
       ``test_run_must_end_at_the_solver_final_level``
   * - V7b
     - ``verify._figures``: settled bound ``SETTLED_SHARE * vdd`` to ``vdd``
     - ``test_unseen.py``: ``test_run_must_end_at_the_solver_final_level``
       (1.01 % and 2 % of VDD)
   * - V8
     - ``verify.solver_cases`` and ``driven_cases``: ``fastest = min(...)``
       to ``max(...)``
     - ``test_unseen.py``: ``test_solver_case_fastest_edge_is_the_least``,
       ``test_driven_fastest_edge_is_the_least`` (both orders)
   * - V10
     - ``verify.check``: ``len(groups) != 1`` to ``> 1``
     - ``test_unseen.py``: ``test_check_needs_one_timing_group_of_the_arc``
   * - V11
     - ``verify.check``: written tables read at the rc cases, not the ramps
     - ``test_unseen.py``: ``test_check_reads_the_written_tables_at_ramp_cases_only``
   * - V12
     - ``verify.main``: ``failed = failed or failing`` to ``failed = failing``
     - ``test_verify.py``: ``test_main_fails_on_a_failing_arc_in_either_order``
   * - V13
     - ``verify.draw``: band of +-BAND/2 to +-BAND
     - ``test_unseen.py``: ``test_band_is_half_its_width_either_side_of_the_threshold``
   * - X1
     - ``xspice.blend``: rise and fall tables swapped
     - ``test_playback.py``: ``test_playback_takes_the_rise_tables_for_a_rising_input``,
       ``test_written_subcircuit_blends_rise_tables_on_the_rising_side``
   * - X2
     - ``DIRECTION_TAU`` is gone since the direction state is counted in volts
       of input travel (section 6). The edit that stands for it today is
       ``solver.DIRECTION_VOLTS`` 0.05 V to 5 V, which the playback shares.
     - ``test_solver.py``: ``test_input_charge_of_both_edges``
   * - X3
     - sign of the Cmi term of the playback's input current
       (``tests/faults/cmi_sign.patch``)
     - ``test_driven.py``: ``test_cmi_sign_fault_fails_a_driven_delay``; the
       same patch is a ``[[fault]]`` of ``signoff/adcurra_ci.toml``
   * - D4
     - ``devices.threshold_line``: ``span[0] <= vt`` to ``<``
     - ``test_devices.py``: ``test_beta_window_starting_exactly_at_vt_fails``
   * - D5
     - ``devices.gate_capacitance``: the sign of the p device dropped
     - ``test_device_runs.py``: ``test_charge_run_matches_ac_at_one_bias[p]``,
       ``test_charge_runs_give_positive_cgg_along_the_axis[p]``
   * - D7
     - ``devices.RC_DELAY`` times 1.0001
     - ``test_devices.py``: ``test_rc_delay_of_req_simple_worked_exactly``
   * - R2
     - ``report.case_errors`` or ``kit_errors``: the sign of the delay or
       slew error flipped
     - ``test_report.py``: ``test_case_errors_are_the_model_less_the_direct_run``,
       ``test_kit_errors_are_the_library_less_the_kit``
   * - R3
     - ``report.read_verify``: the configuration check dropped
     - ``test_report.py``: ``test_report_without_a_passing_verify_here_fails_in_one_line``
       (verify.json of another configuration)
   * - R4
     - ``report.model_figures``: the model run at the output's edge instead
       of the input's
     - ``test_report.py``: ``test_model_figures_take_the_input_edge_opposite_the_output``
   * - N2
     - ``ngspice``: the OSDI files that the spinit names left out of the
       simulator digest
     - ``test_ngspice.py``: ``test_identity_follows_osdi_file``
   * - F1
     - ``files``: the ``chmod`` dropped, so outputs are 0600
     - ``test_build.py``: ``test_outputs_take_the_mode_of_the_umask``
   * - C1
     - ``config``: seed 0 refused
     - ``test_config.py``: ``test_seed_zero_is_a_seed``
   * - B1
     - ``build.plan``: the writability check of the cache and runs folders
       dropped
     - ``test_build.py``: ``test_unwritable_cache_or_runs_folder_fails_before_the_first_run``

The bad-input pass found that the report trusted whatever the last verify had
left. The cases and their fixes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - case
     - fix
     - test
   * - a killed or failed verify left an older passing ``verify.json``
     - ``verify.json`` is written as not passed when verify starts and gets
       ``passed`` and the failure lines at the end; the earlier ``verify.md``
       and worst-case traces are removed first
     - ``test_verify.py``
   * - verify wrote playback folders after a failed build
     - verify starts only when ``checks.json`` of its configuration records a
       passing build of the same code and configuration (section 9); otherwise
       it fails in one line, and it never writes into a published folder
     - ``test_verify.py``
   * - the report drew errors from a missing, failed or foreign
       ``verify.json``, or from signoff's table of an older library
     - the report fails in one line unless ``verify.json`` records a pass of
       its code and configuration, and unless signoff's last run recorded the
       SHA-256 of exactly the libraries that verify checked (section 9);
       hashes are compared, not file times, because a passing build writes
       every library anew even when its text is unchanged
     - ``test_report.py``
   * - figures of an earlier report stayed beside a new one
     - the report removes ``report.md``, ``report.json`` and every PNG of its
       folder, ``build/NAME/report``, before it starts
     - ``test_report.py``
   * - a NaN in the voltage columns of the DC point results passed the
       position check, because ``NaN > tolerance`` is false
     - the check asks that the largest offset is at most the tolerance
     - ``test_unseen.py``: ``test_dc_check_of_garbled_point_fails``

One limit stays. Signoff records no hash of ``reference.<corner>.csv``
itself, so the report relies on signoff emptying its folder on every run and
on a passing reference check being listed in that run.

The build no longer imports ``verify``. The AC check of the charge tables
(``ac_check``, ``TableCheck``, ``worst_difference``) moved to ``csm.py``, the
module of the tables it checks, and ``test_build.py``:
``test_imports_run_from_verify_to_build_only`` holds that.

9 Review of the repair of the tests and gates
=============================================

One reviewer who had no part in the repair was given the requirements (issue
19) and the plan (the architecture, section 7 of ``doc/method.rst``, the
README and section 8 above), and nothing else. It reproduced the cases marked
as run in copies of the project and worked out the others by reading the
code. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 8 44 40

   * - no.
     - severity
     - finding
     - what was done
   * - DR19-1
     - high
     - The run identity hung on git (run). An unpacked archive recorded
       "no git commit" before and after an edit of the package, so verify
       took a build of other code. Inside another checkout the identity took
       that checkout's commit. In a checkout that git refuses for its owner,
       the main tree recorded "no git commit" while signoff's copy read the
       commit, so the clean ``make ci-verify`` of the command faults was
       refused.
     - Runs are matched on a code digest of every file of the package and
       ``signoff/pending``, and on the configuration digest. The commit is a
       label, read with ``git -C`` at the folder above the package and only
       when that folder is the top of its checkout.
       ``test_build.py``: ``test_code_digest_follows_every_file_the_runs_read``,
       ``test_code_digest_is_the_same_in_a_copy_without_git``,
       ``test_package_inside_another_checkout_has_no_commit``
   * - DR19-2
     - high
     - Verify's verdict was not tied to the libraries it checked, so a build
       after a change of kit or simulator, or an edited library, passed on to
       the report with the old verdict.
     - ``checks.json`` records the SHA-256 of every library and playback file
       that the build published. Verify refuses unless each is unchanged and
       copies them into ``verify.json``, and the report asks the same of
       ``verify.json`` and that signoff judged exactly those libraries.
       ``test_verify.py``: ``test_library_changed_since_the_build_stops_verify``;
       ``test_report.py``: ``test_library_changed_since_verify_fails_in_one_line``,
       ``test_reference_older_than_the_library_fails_in_one_line``
   * - DR19-3
     - medium
     - A library left in ``lib_dir`` by an older build, or by another
       configuration that shares the folder, was judged by signoff and drawn
       in the report.
     - The report fails when signoff judged a library in the folder that the
       build did not write (``test_reference_of_other_libraries_fails``,
       "older library beside"). Verify refuses a library that another
       configuration wrote over, through its hash. The build still removes
       only its own configuration's libraries.
   * - DR19-4
     - medium
     - Verify wrote the playback folder of every modelled cell into the
       published place, also for a cell left out of the library, and tested
       its own copy.
     - Verify plays back the published subcircuits of a cell in the library
       and writes the tables of any other cell under
       ``build/NAME/verify/xspice`` (``test_unseen.py``:
       ``test_check_plays_back_what_the_build_published``,
       ``test_check_writes_other_tables_in_its_own_folder``).
   * - DR19-5
     - medium
     - ``--config ./config/ci.toml`` after ``--config config/ci.toml`` was
       refused (run), because the configuration's name entered its digest
       as given.
     - A configuration file is named relative to the working folder when it
       lies inside it, and by its whole path otherwise
       (``test_config.py``: ``test_file_has_one_name_however_it_is_given``).
       A change of ``seeds`` or ``devices`` still asks for a new build, which
       takes its runs from the cache.
   * - DR19-6
     - low
     - An unwritable verify or report folder ended in a traceback, a damaged
       ``worst_*.npz`` in ``BadZipFile``; the report drew a reference that had
       not passed and showed a cell missing from it as "none"; every
       configuration shared ``build/report``, so a refused CI report removed
       the release report.
     - Both folders are checked before the first run and end in one line;
       a trace file that does not read is named; the reference check must
       have passed and every cell in the library must have rows; the report
       is written to ``build/NAME/report``.
       ``test_verify.py``: ``test_unwritable_verify_folder_fails_in_one_line``;
       ``test_report.py``: ``test_unwritable_report_folder_fails_in_one_line``,
       ``test_damaged_worst_case_traces_fail_in_one_line``,
       ``test_gated_cell_without_reference_rows_fails``

10 Stacked inputs: NAND2xp5 and NOR2x1
======================================

Building the first stack cells (issue 9) found the cases below, by running
the release and its probes. Each names its failing case, what was done and
the test that holds it. Section 11 gives the review of this work.

.. list-table::
   :header-rows: 1
   :widths: 8 8 44 40

   * - no.
     - severity
     - case
     - what was done
   * - DR9-1
     - high
     - The nested DC sweep of NOR2x1_R hung in ngspice's transient
       operating-point search. With the search bounded it ended, but 83
       points came from the search and were not DC solutions: the two sweep
       orders were 12.2 uA apart (8.15 % of the peak), and at Vin 0.30 V,
       Vout 0.69 V the search gave 0.82 uA against 0.086 uA from Newton's
       iteration (``doc/probes/convergence.py``).
     - Every run of a kit netlist adds ``abstol=1e-10 vntol=1e-5 itl1=300
       itl2=300 rshunt=1e12`` to its ``reltol``; every deck bounds the search
       to 10 ps, and a run that needed it fails
       (``doc/method.rst`` section 15). ``test_ngspice.py``:
       ``test_run_settled_by_the_transient_search_fails``,
       ``test_run_without_dc_solution_ends_with_a_named_failure``,
       ``test_every_deck_bounds_the_transient_search``
   * - DR9-2
     - high
     - A current table built from points that were not DC solutions had no
       check at its own points; verify's DC check reads 62 points off the
       grid, to 2 % of the peak.
     - The DC deck sweeps both orders in one session and the table is
       refused unless they agree within 1 nA plus 1e-5 of the current at
       every point (``test_csm.py``:
       ``test_current_sweeps_of_both_orders_must_agree``,
       ``test_current_sweeps_name_the_worst_point_in_either_order``,
       ``test_dc_results_without_the_second_order_fail``)
   * - DR9-3
     - medium
     - Runs with two instances of NAND2xp5_R at one bias (the charge runs)
       needed the search where one instance converged, and the AC run of
       NOR2x1_R at 6 of 1681 points, although the DC options were set.
     - The same convergence options hold for every run kind, verify's
       direct transients included. ``test_csm.py`` checks the options line
       of every deck kind and ``test_bounds.py`` the tolerances.
       ``test_csm.py``: ``test_truth_table_of_stack_cells_converges`` fails
       without ``rshunt``, and the NAND2xp5_R fixture of ``test_pincap.py``,
       which runs the DC and both charge runs of arc A, fails without
       ``vntol`` (both tried on a copy). No test runs an AC deck of a stack
       cell; that no run of the nine cells needs the search is shown by the
       release build.
   * - DR9-4
     - medium
     - Verify looked for a timing group with ``when "B"`` for NAND2xp5's pin
       A, but the build writes the one group of a pin with one arc without
       ``when``, so every stack cell in a library would have failed verify.
     - A pin with one arc is matched to the group without ``when``
       (``test_unseen.py``:
       ``test_check_finds_the_one_group_of_a_pin_with_one_arc``).
   * - DR9-5
     - high, open
     - The arc of the input next to the rail misses the AC check in all six
       cells (17.7 to 66.7 % of a table's largest value), and in
       NAND2xp5_R, NOR2x1_R and NOR2x1_L also the unseen or driven bound
       (up to 10.59 %). The charge runs ramp over the whole span, and the lag
       of the inner node built up over the ramp is read as charge. A short
       ramp started from DC 50 mV before the worst point comes within
       0.020 fF of AC (``doc/method.rst`` section 16,
       ``doc/probes/stack_inner_node.py``).
     - The six cells are left out with their measured errors in
       ``signoff/pending``; the AC gate is unchanged. Charge runs in segments
       started from DC were tried and not built: operating points at some
       segment starts did not converge, and segments that converged still
       missed AC by up to 40 % (section 16).
   * - DR9-6
     - low, listed miss
     - The one-point check of a stacked arc's input charge catches a factor
       of 2 and the side input at the wrong rail, but not a swapped pin:
       driving B instead of A moves the charge of NAND2xp5_R by 3.7 % on the
       rise, inside the 5 % bound.
     - Kept as a failing case that does not fail CI
       (``test_pincap.py``: ``test_stacked_input_charge_tells_a_swapped_pin``,
       rise edge, marked as a strict expected failure, so that it fails CI
       once it passes; the fall edge passes).

11 Review of the stacked-input work
===================================

One reviewer who had no part in the work was given the requirements (issue
9) and the plan (the architecture, the README, sections 3, 9, 11, 15 and 16 of
``doc/method.rst``, section 10 above and ``signoff/pending``) with the code at
commit e2a39c7, and nothing else. It rebuilt the release in a scratch copy,
which gave every AC figure of sections 9 and 16 and the probe table of section
15 again, ran the other cases marked as run in copies, and worked out the
rest by reading. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 8 44 40

   * - no.
     - severity
     - finding
     - what was done
   * - DR9R-1
     - high
     - The conclusion that the one-state model cannot serve the arcs next to
       the rail did not follow (run). Ramps started from DC shortly before
       the worst point match AC, and with the AC tables in place of the
       charge tables NAND2xp5_R's arc A passed every gated check, while
       NOR2x1_R's still missed.
     - The probe gained the short ramps (0.284 to 0.290 fF against 0.275 fF,
       and 0.283 fF against 0.263 fF). Section 16, DR9-5 and the pending rows
       now put the miss on the whole-span extraction. Segmented charge runs
       were tried: some operating points at segment starts did not
       converge, and segments whose points all converged still missed AC by
       up to 40 %, because where the rail device is off the inner node lags
       even over a segment. They are not built, so the six cells stay out.
   * - DR9R-2
     - medium
     - Section 16 put NOR2x1's miss on the edge where the rail device turns
       on, but its worst table comes from the output-ramped run with the
       rail device off (read and run).
     - Section 16 names the run and edge of each cell's miss.
   * - DR9R-3
     - medium
     - The fast case was said to stay within 4.2 % on every arc, but
       NOR2x1_R's falling fast case cannot be timed, and ``verify.md`` showed
       only the timed case's figure (run).
     - Section 16 and the NOR2x1_R row name that case. ``verify.md`` counts
       the cases of a family that were not timed
       (``test_unseen.py``: ``test_summary_counts_the_cases_that_were_not_timed``).
   * - DR9R-4
     - medium
     - The test of a deck without a DC solution passed with the bound
       removed too (run).
     - It now also asserts ngspice's note that the search ran to 10 ps in
       steps of 0.2 ps, which appears only with the deck's bound. That no
       deck lacks the bound is held by
       ``test_every_deck_bounds_the_transient_search``.
   * - DR9R-5
     - medium
     - The match of a pin with two arcs to its timing group had no test
       (mutation to ``when = ""`` passed).
     - ``test_unseen.py``:
       ``test_check_finds_the_group_of_each_arc_of_a_pin_with_two``, which
       fails on that mutation.
   * - DR9R-6
     - low
     - The search's bound was described as ten 1 ps steps; ngspice takes 50
       steps of 0.2 ps to 10 ps.
     - Corrected in ``ngspice.py``, section 3 and DR9-1.
   * - DR9R-7
     - low
     - The chain of ``adcurra bench`` runs kit netlists without the
       convergence options.
     - Section 3 says so; the chain holds INVx2 only.
   * - DR9R-8
     - low
     - Counts of cases in sections 11 and 16 were wrong (27, not 29, a
       seed; 28 driven cases in the two-seed release).
     - Corrected.
   * - DR9R-9
     - low
     - The pending rows and section 16 quoted the playback and the solver
       figure of one case.
     - Both now quote the worse of the two, as section 16's table does.
   * - DR9R-10
     - low
     - The listed miss DR9-6 passed either way.
     - It is a strict expected failure.
   * - DR9R-11
     - low
     - The fault row of section 9 came from a run before the stack cells.
     - It now names the CI run at e2a39c7; the figure is unchanged.
   * - DR9R-12
     - low
     - The issue asks for figures per family and per arc; section 16 gives
       the worst over families, and no kit median is given for the stack
       cells.
     - ``verify.md`` of the release gives each family of every arc, and
       section 16 says so. Signoff gives no kit median for a cell outside
       the library, so none is given.
   * - DR9R-13
     - low
     - ``abstol`` also enters ngspice's truncation-error control, which the
       docs did not say (read).
     - Section 15 says so. The INVx2 tables moved by at most 0.001 ps.

12 Repair: crossings, operating point, surviving edits and guards
=================================================================

The cases below were run on main at 73fed65 as a new user would. Each is
listed with what the project does now and the test or run that holds it.

12.1 Cases of real use
----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - no.
     - case
     - what was done
   * - RU-1
     - A verify run of the CI sample with seeds 27183 and 61803 failed on
       INVx2_SL, arc A to Y, plateau rise (6.273 ps, 1.505 fF, level
       0.3820 V, hold 39.42 ps): "output crosses 0.07 V 3 times". The direct
       run crosses three times too.
     - An output may cross a level an odd number of times in an edge. Delay
       and slew are taken at the last crossing of each level, and every
       crossing of a level crossed more than once is paired in order with the
       direct run's, with equal counts, and judged as a delay to that level
       (``doc/method.rst`` section 5). The case is in
       ``tests/cases/plateau_three_crossings.toml`` and is judged and holds
       (``test_unseen.py``:
       ``test_plateau_crossing_a_slew_level_three_times_is_judged_and_holds``).
       The seeds' run is ``config/ci_seeds.toml``, with its figures in
       ``doc/method.rst`` section 13.1. Under the same seeds NOR2x1_SL's
       arc B has two plateau cases whose outputs cross 0.63 V three times in
       both runs, which pass on every crossing, and one that cannot be judged
       because the model crosses three times and the direct run once. Its
       pending rows say so.
   * - RU-2
     - A playback receiver behind a kit BUFx2_L through 40 um of signal wire
       found no operating point at ngspice's default options, with Newton's
       iterates beyond the 20 V frame.
     - The frame grows to 22 points (about 84 kV), and the direction node's
       leak to 1e-12 S, a time constant of 1 us, which the solver applies
       too. Source stepping had stopped on a singular matrix at that node.
       With both, 54 of 54 decks of ``doc/probes/receiver_operating_point.py``
       run clean (``doc/method.rst`` section 12.5), each change alone being
       needed by a test: ``test_playback.py``:
       ``test_receiver_behind_a_kit_driver_and_wire_finds_its_operating_point``
       (BUFx2_L and BUFx2_R, both edges) and
       ``test_receiver_behind_a_kit_driver_and_wire_against_the_transistor_cell``.
       The transistor INVx2_R behind BUFx2_L, rising, found no operating point
       within 120 s in that probe.

12.2 Edits that passed every test
---------------------------------

Each edit was applied alone to a scratch copy of the product at 73fed65 with
today's tests, and the test named fails on the copy and passes on the product.
None was found equivalent.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - no.
     - edit
     - test that fails on it
   * - M1
     - ``xspice.subcircuit``: direction rate times 10
     - ``test_playback.py``:
       ``test_direction_node_follows_the_solver_state_on_a_turning_pulse``,
       which holds the playback's direction node to the solver's state on a
       turning pulse with fall tables twice the rise ones, within 0.02. The
       delays moved by 0.12 % at most under the edit, inside their check.
   * - M2
     - ``xspice.check_header``: ``or`` to ``and``
     - ``test_playback.py``: ``test_table_edited_in_value_fails_the_header``
       and ``test_header_row_count_of_an_intact_table_fails``
   * - M3
     - ``GUARD_ROW_SHARE`` 1e-3 to 0.5
     - ``test_playback.py``: ``test_guard_row_at_its_share_of_the_largest``
       (a last row at 1.001e-3 of the largest is guarded, one at 0.999e-3 is
       not)
   * - M4
     - ``xspice.check_header`` accepts a ``.sub`` that lists no tables
     - ``test_playback.py``: ``test_header_that_lists_no_tables_fails``
   * - M5
     - ``verify.pin_capacitance``: ``max`` to ``min``
     - ``test_unseen.py``: ``test_pin_capacitance_is_the_largest_of_both_edges``
       (both orders)
   * - M6
     - ``ArcChecks.left_out`` ignores ``gated``
     - ``test_unseen.py``: ``test_row_leaves_out_only_an_arc_not_gated``
   * - M7
     - ``verify.check``: stack side dropped
     - ``test_unseen.py``: ``test_check_reads_the_written_tables_at_ramp_cases_only``,
       which now asserts each arc's stack text
   * - M8
     - ``verify.stack_sides``: two places to the first
     - ``test_unseen.py``: ``test_stack_sides_join_both_places_of_an_input``
       (``tests/cases/schematic_two_places.cdl``, an AOI21 whose A1 sits next
       to the output in one stack and next to the rail in the other)
   * - M9
     - ``report.judged_libraries``: ``!= "pass"`` to ``== "fail"``
     - ``test_report.py``: ``test_reference_check_left_open_fails``
   * - A1
     - ``test_pincap.py``: ``2 * caps != approx(...)`` could not fail
     - Replaced by the pin capacitance of a copy of the model with its own
       Cin doubled (0.921 and 0.853 fF against 0.489 and 0.479 fF direct),
       which must lie outside the bound. It fails when the pin capacitance
       does not follow the model's Cin table.
   * - A2
     - ``test_solver.py``: ``delay_double != approx(...)`` could not fail
     - Replaced by the batched case against the same case solved alone,
       within 0.001 ps. It fails when a batch gives every case the first
       case's load.

12.3 Silent figures and tracebacks
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - no.
     - case
     - what was done
   * - S1
     - INVx2_R's I table cut at a row end, ``.op`` deck: 0.360 V, exit 0
     - The guard acts in an operating point and a DC sweep too, under gmin
       and source stepping (``doc/method.rst`` section 12.3):
       ``test_playback.py``: ``test_guard_stops_a_cut_table_outside_a_transient``
       and ``test_guard_of_intact_tables_is_quiet_outside_a_transient``
   * - S2
     - the same cut, ``.dc`` deck: two rows printed, then aborted, exit 0
     - as S1
   * - S3
     - I rows scaled by 1.5 after writing, ``.tran``: read as written
     - Stated in the ``.sub`` header and README; ``xspice.check_header``
       finds it, and verify and the report refuse it by the SHA-256 that the
       build recorded (``test_written_header_states_what_the_guards_cover``,
       ``test_library_changed_since_the_build_stops_verify``)
   * - S4
     - ``xspice.check_header`` on a missing ``.sub``: traceback
     - one ``PlaybackError`` line naming the file, also for a folder, a
       ``.sub`` that is not UTF-8 and a missing table
       (``test_header_check_of_an_unreadable_file_fails_in_one_line``,
       ``test_header_check_of_a_folder_fails_in_one_line``)
   * - S5
     - setRC.tcl with a byte that is not UTF-8: traceback from verify
     - every kit file is read as bytes and fails in one ``KitError`` line
       naming the file and the byte (``test_kit.py``:
       ``test_unreadable_wire_file_fails_in_one_line``)
   * - S6
     - setRC.tcl missing: every case ran, then three FAIL lines
     - ``verify.pre_checks`` reads the signal wire of every flavour of the
       configuration before the first run (``test_verify.py``:
       ``test_refused_start_leaves_an_earlier_pass``)
   * - S7
     - ``adcurra verify`` with PDK_ROOT unset removed a passing verify.json
     - every pre-check runs before verify.json is rewritten and before
       anything is removed; an earlier pass and its files are left byte for
       byte (same test, five causes)

Running the guard tests under load showed that batch ngspice prints raw memory
as a table2d's ``locdata`` in an operating-point listing. The project reads
every run log with bytes that are not UTF-8 replaced
(``test_ngspice.py``: ``test_log_with_a_byte_that_is_not_utf8_is_read``), and
the tests that run ngspice directly do the same.

13 Review of the repair
=======================

One fresh reviewer was given the issue, the plan and the change, and worked
each case by runs on a scratch copy, with the 300 user's decks of its own
probe (five kit drivers, 10 to 2000 um of wire, three receivers, both edges,
``.op``, ``.dc`` and transients). Its findings and what was done with each are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 9 43 40

   * - no.
     - severity
     - finding
     - what was done
   * - R25-1
     - high
     - The 1e-12 S leak of the direction node, then acting in a transient
       too, let the state leave -1 while the input was flat. A kit BUFx2_R
       driving 10 um into the INVx2_R playback, input falling, took 304 772
       iterations and 13 315 time points, against 62 643 and 4676 for the
       transistor cell (run).
     - The leak is 1e-12 S at DC and 1e-21 S in a transient, as before the
       repair, and the solver's state holds while the input is flat again.
       The same deck takes 75 312 iterations and 5051 points.
       ``test_receiver_behind_a_kit_driver_and_short_wire_takes_about_the_transistor_steps``
       bounds the points at 1.5 times the transistor cell's, and
       ``test_direction_node_holds_while_the_input_is_flat`` holds the state
       within 1e-5 over 2 ns; both fail with the leak in the transient. The
       BUFx2_R decks that failed their operating point with 1e-21 S at DC
       still fail without the DC leak
       (``test_receiver_behind_a_kit_driver_and_wire_finds_its_operating_point``).
   * - R25-2
     - medium
     - BUFx2_R through 2000 um into a rising R or L receiver: the playback
       finds its operating point by gmin stepping and then takes 847 120
       iterations and 34 175 points, with steps of about 0.002 fs while
       nothing moves in the first 10 ps; the transistor cell takes 11 369.
       73fed65's writer found no operating point there.
     - Open. Without the guards the same deck takes 11 328 iterations, so
       the guard devices, whose points lie near 73 kV in the frame, are the
       cause (run). Guard points inside the measured span were tried and
       left: under gmin stepping a guard of an intact Cmi table read a
       value 1e-6 of its scale off while its inputs were still arriving,
       and stopped the run. The case is named in the closing note.
   * - R25-3
     - medium
     - The equal-count rule fails a good model on a plateau that grazes a
       slew level: the INVx2_SL case held at 0.37895 V gives a direct run
       that dips through 0.07 V for 0.4 ps, while the model crosses once;
       delay and slew agree within 0.05 and 0.14 ps.
     - Kept as the plan states it, and listed: ``tests/cases/plateau_grazing.toml``
       and ``test_plateau_grazing_a_slew_level_is_judged_and_holds``, a
       strict expected failure. The same cause left a NOR2x1_SL case unjudged
       until the finer current tables of R33-1. A band around the input levels at which the DC
       output meets each slew threshold, as section 5 of the plan keeps one
       around the delay threshold, would keep gated plateaus out of it; that
       is a change of the plan and is left to its owner.
   * - R25-4
     - low
     - ``waveforms._split`` groups a pulse's crossings by the input's next
       crossing, so a kick 0.2 ps either side of it moves a crossing between
       edges and the counts of two runs differ (synthetic run).
     - Open. Verify turns its pulses back after the output's last slew
       crossing, so no drawn case reaches it. Named in the closing note.
   * - R25-5
     - low
     - The NLDM fill now takes the last crossing of an output that turns
       back on a ramp instead of refusing the point.
     - Kept: the fill and the checks share one definition (``doc/method.rst``
       section 5), and signoff's arcs check simulates the table points again.
   * - R25-6
     - low
     - The 22-point frame has costs: an operating point of one playback takes
       62 Newton iterations against 25 with 10 points, and three INVx2 folders
       grow from 6.1 to 8.8 MB; 14 points already passed the receiver tests.
     - Kept at 22, because iterates of 38 kV were measured on a receiver's
       input (section 12, RU-2). The costs are stated in ``doc/method.rst``
       section 12.3.
   * - R25-7
     - low
     - "No guard sees" an in-range edit is untrue where the edit falls on a
       guard's point (run).
     - The ``.sub`` header, README and ``doc/method.rst`` say that a guard sees
       such an edit only at its own point.
   * - R25-8
     - low
     - The probe's earlier set carries today's guards, and the probe counted
       "source stepping failed" as a failure although ngspice can go on.
     - The probe names the set exactly and counts a deck as without an
       operating point only when ngspice falls back to its transient search
       or no delay is measured.
   * - R25-9
     - low
     - Without ngspice on PATH, verify rewrote a passing verify.json before
       it stopped.
     - ``verify.pre_checks`` looks for ngspice first
       (``test_refused_start_leaves_an_earlier_pass``, case ``no ngspice``).
   * - R25-10
     - low
     - The NOR2x1_SL rows said that arc B passes and then named a case of
       arc B that cannot be judged.
     - They say that arc B passes every case at the release's seeds, and
       name the case of the seeds 27183 and 61803.

14 Inner nodes of series stacks
===============================

The fifth round of the plan's review (DR-25 to DR-28) was made before the
inner node of a series stack became a state of the model. The table gives
each finding with its failing case, what the project does about it and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 9 35 48

   * - no.
     - severity
     - finding and failing case
     - what was done, and what covers it
   * - DR-25
     - high
     - A node that a side state leaves held only by leakage lags whether or
       not the input's device is in its stack: AOI21xp5_R arc B with A1 = 1
       and A2 = 0 missed AC by 12.2 % of Cout's largest value, and 8 of
       OAI22xp5_R's 12 arc models missed too.
     - Every inner node of a cell is a state of every arc of it. The stack
       kind (``adcurra/kinds/stack.py``) claims a cell with exactly one inner
       net, NAND2xp5 and NOR2x1, and holds that node in both arcs of each. A
       cell with more inner nets, or with a stage output such as BUFx4's, is
       refused by the build with the nets named, until the device-group split
       of the next work item is built
       (``test_kit_cells_no_kind_claims_are_refused``,
       ``test_kit_cells_take_their_kind``). AOI21xp5 and OAI22xp5 stay in
       ``signoff/pending`` as not built yet.
   * - DR-26
     - high
     - Charge runs held one session a point at 29 levels an axis, an AC
       check at every grid point and 74 playback cases an arc, each reading
       11 table3D files, would take about 840 CPU-minutes for the CI sample.
     - The holds of one level of the first held terminal share a session
       (21 or 23 transients), the charge tables have 21 by 21 by 23 points
       (about 50 mV), AC is checked at a lattice of 512 points in the middle
       of charge-table cells, and every playback case of a stack arc runs in
       one session. The one-core cost of each run kind and the CI time are
       in ``doc/method.rst`` sections 11 and 16.
   * - DR-27
     - low
     - The inner nets of AOI21xp5 and OAI22xp5 are bare nodes (noxref_6,
       noxref_8), and the schematic names do not appear in the extracted
       netlist, so a rule that looks for a PM_ subcircuit finds nothing.
     - The adapter finds each inner net by connectivity
       (``netlist.inner_ports``): the schematic net shared by the channels of
       two or more devices and touched by no gate is matched to the extracted
       net whose devices have the same types and gate pins, and either a PM_
       port or a bare node is brought out. ``tests/test_inner.py`` checks the
       four stack cells in every flavour.
   * - DR-28
     - low
     - A 5 ps RC edge took NAND2xp5_R's inner node to 1.186 VDD at TT and
       1.201 VDD at SS, past a span of 1.2 VDD.
     - The inner node's span is -0.3 to 1.3 VDD. A solved case whose inner
       node leaves it is a named miss (``test_stack.py``), and so is a
       played-back one (``verify.outside_span``). ``adcurra verify`` reports
       the lowest and highest inner node over every case of a stack arc
       (``doc/method.rst`` section 16). The SS corner is not built yet, so
       the span is checked at TT only; the corner rows of
       ``signoff/pending`` hold the rest.

15 Review of the inner-node plan
================================

One fresh reviewer was given the work item and the plan (the architecture
and the specification's limits) before the stack kind was built, and ran its
own probes in ngspice on a scratch folder. Its findings, and what was done
with each, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 9 43 40

   * - no.
     - severity
     - finding
     - what was done
   * - R26-1
     - high
     - table3D reads its file again at every analysis of every instance,
       0.22 s for a 70^3 file, so the tables of a session do not load once.
     - Measured and counted in the cost: a stack playback case takes 1.3 s
       on one core against 0.4 s for the direct run of the transistor cell,
       most of it in reading the 11 files (29 MB) again at each analysis
       (``doc/method.rst`` section 11). The charge tables are 21 by 21 by 23
       points, and the frame adds 12 points to an axis instead of the 44 of
       the 2-D files.
   * - R26-2
     - high
     - Charge runs held at 29 levels an axis cost 19 to 22 CPU-minutes an
       arc, and the wrong-flavour fault copy rebuilds the stack cells.
     - The charge grid is 21 by 21 by 23 with a breakpoint at every sample
       time: 167 s of one core for the charge runs of NAND2xp5_L's arc A and
       about 6.5 CPU-minutes for the whole arc with its checks. ``.ci/run``
       with both stack cells and every fault copy took 24 min 42 s on the
       8-core machine (``doc/method.rst`` section 11). Tables of two axes are
       not built.
   * - R26-3
     - high
     - "exceeds table limits" fires on Newton iterates of an operating
       point that converges inside the span.
     - The table3D files carry a frame reaching about 220 kV, as the 2-D
       files do, and the project's own span checks read the output vectors.
       No playback run of ``adcurra verify`` failed on the message.
   * - R26-4
     - medium
     - A plain operating point of NOR2x1_R did not finish in 60 s, and the
       transient search started the output at 0.6745 V.
     - The project's runs use the convergence settings of ``doc/method.rst``
       section 15 and fail on the transient search. The rest state of the
       kit cell is read at both input rails for every stack arc and reported
       beside the model's.
   * - R26-5
     - medium
     - A trapezoidal step makes the inner node ring.
     - The solver takes an L-stable two-stage Rosenbrock step
       (``test_stiff_inner_node_at_default_steps`` in
       ``tests/test_stack.py``).
   * - R26-6
     - medium
     - AC points on grid nodes cannot see interpolation error.
     - The AC lattice lies in the middle of charge-table cells, the last
       interval of every axis among them
       (``test_ac_points_lie_inside_charge_cells_and_reach_the_last``).
   * - R26-7
     - medium
     - The charge runs and AC share one sign convention, so a shared slip
       passes.
     - Both are run on a linear network of known K with a one-way coupling
       (``tests/test_stack_reference.py``); every K of both ramp directions
       and of AC is within 0.01 fF of the hand values.
   * - R26-8
     - medium
     - The fault patches change ``csm.py`` only and never fault the stack
       kind.
     - Open. The specification's faults stay as they are, and which item
       catches each with the stack cells in the CI sample is recorded in
       ``doc/method.rst`` section 8. The stack model's tables are read
       through one ``terms()`` method, as the one-state model's are, so a
       patch there reaches the solver, the fill and the writer. A sign flip
       of K_YN there moved the delays of NAND2xp5_R and NOR2x1_R on 32 kit
       ramps by at most 0.37 of the bound (a probe, not kept), so no item
       that would catch it is known, and none is planted; named in the
       closing note.
   * - R26-9
     - low
     - table3D's AC gains are wrong in ngspice 45, and its slopes are off
       where the grid spacing changes.
     - The subcircuit header says that an ``.ac`` through it is not its
       small-signal response, and no run of the project makes one. The
       3-D interpolation test uses a table whose 27 values all differ.
   * - R26-10
     - low
     - The DC check, at 2 % of the peak current, cannot see the picoamperes
       that set a weakly held inner node at rest; 0.19 V of offset moved a
       delay by 2.1 %.
     - The rest state of the model and of the kit cell are reported for
       every stack arc at both input rails. It is not gated, because the
       specification gives no bound for it; the timing checks start every
       case from it.
   * - R26-11
     - low
     - "A cell with an inner node takes the stack kind" would claim AOI21xp5
       and OAI22xp5.
     - The stack kind claims exactly one inner net, and the rest are refused
       by name (DR-25).
   * - R26-12
     - low
     - NOR2x1's inner net joins four device fingers, and its sub-nodes differ
       by about 0.005 VDD during a 5 ps edge.
     - The sub-node is the first drain or source of the net's first PM_ call
       (N_M2_s in NOR2x1, N_M0_d in NAND2xp5), named in
       ``netlist.match_inner_nets`` and read by the rest-state run.
   * - R26-13
     - low
     - The one-state comparison counts cases it cannot time, and runs on a
       new solver.
     - Cases not timed are counted apart in ``verify.md``. The new solver's
       one-state delays are within 0.12 ps of the old explicit step's on the
       CI cells (``doc/method.rst`` section 5).

16 Repair: DC level of the stack model
======================================

One case of real use was repaired. The table gives it with what was done and
the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 8 9 35 48

   * - no.
     - severity
     - finding and failing case
     - what was done, and what covers it
   * - R33-1
     - high
     - NOR2x1_L arc A parked 1.25 mV high at an input of 0.385 V, so a
       plateau there played back 9.07 ps long on slew.
     - DC axes 5 mV apart where the DC output meets a slew threshold
       (``tests/test_plateau_level.py``). NOR2x1_SL's grazing case of R25-3
       is now judged and passes.
