# Adcurra

Adcurra characterises ASAP7 standard cells as current-source models. For each
timing arc it measures DC currents and quasi-static charge tables in ngspice on
the kit's own extracted netlist, integrates them for any input waveform, and
fills NLDM Liberty tables from the same model for OpenSTA and Yosys. A cell
without an inner node (INVx2) has the output as its one state, with tables
over (Vin, Vout). A cell with one series stack (NAND2xp5, NOR2x1) also holds
the stack's inner node as a state, with tables over (Vin, Vout, Vn). The
method, its checks and the measured errors are given in doc/method.rst.

## Set-up

Two commands, each of which makes its own virtual environment in .venv:

    make lib      # builds every cell of the embedded release configuration, checks it and runs signoff on it
    make check    # runs the tests, builds and checks the CI sample and runs signoff on it

`make lib` writes build/lib/tt/adcurra_asap7_{R,L,SL}_tt.lib, the playback
subcircuits under build/xspice/tt, the unseen-point checks under
build/release/verify and the report build/release/report/report.md, and the libraries
are judged by signoff/adcurra.toml. `make check` is what .ci/run calls. While
the tests run, it builds the CI sample of config/ci.toml afresh, with the INVx2
cells of config/faults.toml on which signoff's one-state fault copies run, and
runs the sample's unseen-point checks. Then it judges the sample by
signoff/adcurra_ci.toml, writes the report for the R devices and prints
signoff/pending, the list of every cell, corner, part and fault of this
release and the next that is not built yet or not met.

## Tools

The project needs the machine's ngspice (45, with the OSDI loader), the ASAP7
kit under $PDK_ROOT/asap7 and the ASAP7 platform under $FLOW_HOME/platforms/asap7,
and the sign-off command `signoff`, which runs OpenSTA, Yosys and its own ngspice
runs. Only SIGNOFF PASS on the last line of `signoff run` is signed off; SIGNOFF
OPEN means that every failing item stands in signoff/pending. `make lib` ends in
SIGNOFF OPEN until every cell of the release is built and passes the project's
own checks, because signoff's liberty check fails on each cell that is missing
from the libraries, not built yet or left out on a measured miss, and finds it
open in signoff/pending (doc/method.rst sections 9 and 16). Every cell of
the CI sample is built, so `make check` ends in SIGNOFF PASS on the sample's
own signoff configuration.

The kit's Liberty headers and index vectors are read with liberty-parser.

## Commands

    python -m adcurra lib [--config FILE] [--backend loky|dask]
    python -m adcurra verify [--config FILE] [--backend loky|dask]
    python -m adcurra report [--config FILE] [--backend loky|dask]
    python -m adcurra bench [--config FILE]
    python -m adcurra misses build/signoff/NAME/report.json

`adcurra verify` holds the playback subcircuits and the solver to direct
transistor runs on unseen ramp, RC, slow-tail, plateau and pulse inputs drawn
with the configuration's `seeds`, and the playback subcircuits to direct runs
under the same source resistance or signal wire. It reads the current table
against direct DC points off its grid and the written Liberty tables against
direct runs at unseen ramp points. Any miss of an arc in the written library
fails it. doc/method.rst sections 12 to 14 give the method and the figures of
a named run.

Each command names its run by the commit, a digest of every file of the
package and of signoff/pending (the code digest), and a digest of the
configuration. Runs are matched on the two digests, so a checkout, an
unpacked archive and signoff's fault copies of the same files agree, and the
commit is only a label. Verify starts only after a passing `adcurra lib` of
the same code and configuration, as build/NAME/checks.json records them, and
only while every library and playback file that the build published still has
the SHA-256 recorded there. It plays back the subcircuits that the build
published and writes the tables of cells left out of the library under
build/NAME/verify/xspice. It writes build/NAME/verify/verify.json as not
passed before its first run and records the verdict at the end.

A playback subcircuit is used by including its `.sub` file and instancing it
with the cell's ports. ngspice opens its table files from the working folder
or from NGSPICE_INPUT_DIR. It needs no `reset` and no `.nodeset` with
ngspice's default matrix solver. Under `.options klu`, a deck that holds kit
netlists beside playback subcircuits was seen to fail its operating point
inside a playback. `.options xtrtol=7` gives a deck with a playback
ngspice's default truncation-error test, which ngspice otherwise tightens for
any deck that holds an XSPICE device.
The tables of a one-state arc are table2D files (`.tbl`) and those of a
stack arc table3D files (`.t3d`), whose inner node is a node of the
subcircuit, not a port. ngspice's table3D stops a run with "Not enough data"
on a file cut short, and its AC gains are wrong in ngspice 45, so an `.ac`
through a stack subcircuit is not its small-signal response.
ngspice's table2D reads a table file cut at the end of a row without a
message, so each `.sub` file of a one-state arc carries one guard a table at
its top level. The
guard stops an operating point, a DC sweep or a transient, also under
ngspice's gmin and source stepping, with an ngspice error in the line
`Bguard_` of the table whose file is cut short. A table edited within its
range after it was written is read by ngspice as written, and a guard sees
the edit only where it changes the guard's own point. The `.sub` header lists each file's row count and SHA-256, and in a
user's folder only `xspice.check_header` finds such an edit. `adcurra verify`
and `adcurra report` refuse it too, because they check every published file
against the SHA-256 that the build recorded.

`adcurra bench` times a chain of eight INVx2_R playback subcircuits against
the same chain of kit netlists in one ngspice and writes
build/NAME/bench/bench.md; its figures are in doc/method.rst section 14.

`adcurra report` sweeps the n and p finFETs of each flavour that the
configuration's `devices` key names (default: the flavours of its cells), fits
the square law and writes build/NAME/report/report.md with its PNG figures. The
report sets the closed-form switching times beside the INVx2 model and direct
transistor runs, and draws error histograms and the worst case of each input
family from the results of `adcurra verify` and signoff's comparison with the
kit's tables, so it runs after both. It removes the files of an earlier
report in its folder first. It fails in one line when verify.json does not
record a pass of the same code and configuration, when a file that verify
checked has changed since, when signoff's last run did not judge exactly the
libraries that verify checked as they are now (signoff records the SHA-256 of
each library it reads), when signoff's reference check did not pass, or when a
cell in the library has no row in signoff's reference table. Its figures are shown and not gated. doc/devices.rst gives
the method and the figures of a named run.

`adcurra lib` checks the whole configuration and every output folder before
its first run. It writes the libraries and playback subcircuits into a staging
folder and moves them into place only when the build passes. A build that
fails removes the libraries of its configuration, and build/NAME/checks.json
says whether the last build passed. A failure that a user can act on ends in
one line, `adcurra: error: ...`, with exit status 1.

ADCURRA_JOBS sets the number of parallel ngspice runs (default: the cores this process may use)
and ADCURRA_CACHE the result cache (default: build/cache). `--backend dask`
needs the `dask` extra, which `make` installs, and runs on the dask.distributed
scheduler that ADCURRA_DASK names (default: a cluster of local processes). `adcurra misses`
prints the pending rows that a signoff report asks for, for the developer to
commit.
