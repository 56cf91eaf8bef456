# Asaki

Asaki is a near-threshold SRAM cell library for the always-on memory of an implantable sensor hub, on SKY130 low-threshold 1.8 V devices at a 0.6 V supply. It holds the 6T bitcell `asaki_sram6t`, drawn by a Magic Tcl script from one file of device sizes, and the ngspice benches that judge its hold, read and write margins and its leakage on the extracted layout at every process corner. It also holds the first three commands of the Tcl sizing tool: `asaki lib build`, which fits ngspice Monte Carlo samples of one device to a compact model written in C, `asaki cell eval`, which draws cells from those samples and solves their margins over corners and mismatch in C, and `asaki check`, which holds that model against direct ngspice Monte Carlo of the same cell. The rest of the sizing tool, the 8x8 tile and the word-line pulse oscillator follow in later releases.

## Set-up

The machine needs Magic, netgen, KLayout, ngspice 45, Tcl 8.6 with Debian's `tcllib` and `tcl-dev`, gcc, GNU make, `patch`, `rsync` and `/usr/bin/time`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, on PATH. `signoff` is a tool the project needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

    make        # builds the model extension, the schematic, layout, LEF and size sets, and runs signoff run signoff/sram6t.toml
    make test   # builds the model extension and the views and runs the tcltest suites

`make` and `make sweep` use every core: signoff spreads its simulations over the cores, and the sweep starts as many ngspice processes as `JOBS` (default `nproc`), each with one thread. The specification's figures land in `build/signoff/sram6t/spec/table.md`, the whole report in `build/signoff/sram6t/report.json`, and the sweep's tables in `build/sweep/*.txt`.

Wall-clock times on an 8-core machine on 2026-12-25, and of `.ci/run` held to two cores:

| command | time | cores used | run on |
|---|---|---|---|
| `make` from a clean tree | 52 s (4.6 CPU minutes) | all | e0c9bce |
| `make test` | 13.3 min (24.9 CPU minutes) | one, and all for the library builds of `tests/lib.test`, the device fits and benches of `tests/cell.test` and the ngspice samples of `tests/check.test` | e0c9bce |
| `make sweep` | 3 min | all | e72b971 |
| `make libs` | 1.9 min; both libraries meet their limits (`doc/library.md`) | all | an uncommitted tree before cff2885 whose library fit is that of d9d1a92 |
| `.ci/run` on a clean clone with an empty HOME, under `taskset -c 0,1` | 19.4 min (27.9 CPU minutes) | two | e0c9bce |
| `.ci/run` on a clean clone with an empty HOME | 14.9 min (34.7 CPU minutes) | all | d9d1a92 |
| `.ci/run` on a clean clone with an empty HOME, 2026-12-26 | 13.9 min | all | 55f34c3 |
| `.ci/run` on a clean clone with an empty HOME, under `taskset -c 0,1`, 2026-12-26 | 25.8 min; `make test` failed there on three geometry tests and a stale bit-line file, fixed in the next commits, and the run of the final tree on two cores was not made | two | 0c4b5ad |
| `make bench` | 2.9 min for the library builds, 1.3 min for `cell eval` and the ngspice loop, then 10.3 min (13.9 CPU minutes) for `.ci/run` | all, then two | the tree of f073157 |
| `tclsh benches/speed/check.tcl`, the `check` part of `make bench` | 1.8 min, of which 60.0 s for `check -mc 40` (`doc/model.md`) | all | the tree just before e0c9bce |

CI runs `.ci/run`, which installs the missing Debian packages (`tcl`, `tcllib`, `tcl-dev`, `gcc`, `make`, `patch`, `rsync`, `time`), runs `make test`, builds the views and the size sets, runs `signoff run` whole on every configuration in `signoff/` (today `signoff/sram6t.toml` alone) and prints `signoff/pending`.

## Sizing tool

The tool is the Tcl package `asaki` under `tcl/`. From the project root, after `make model`:

    $ tclsh
    % lappend auto_path tcl
    % package require asaki
    % asaki lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 -samples 200 -seed 11
    % asaki lib build -dev pfet_01v8_lvt -w 0.42 -l 0.35 -samples 200 -seed 12

    % asaki cell eval -vdd 0.6 -pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -corners {tt ss ff sf fs} -mc 1000
    % asaki check -against ngspice -mc 40 -seed 5

or from the shell, `bin/asaki lib build ...`. A command returns a dict, prints a short table and reports its progress on stderr. From the shell a failure prints one line and exits 1. Every command that runs simulations takes `-dir` (work folder, default `build/asaki`) and `-jobs` (ngspice or solver processes at once, default the core count). A command refuses a `-jobs` of more than twice the core count. `asaki lib show FILE` reads a library back. The library, its model and fit, and the figures of the committed libraries are in `doc/library.md`. `cell eval` takes its libraries from `DIR/lib/` and builds one that is missing; copy `tests/fixtures/lib/*.csv` there to use the committed ones. Its table gives each figure's statistics at each corner, then a line for each row of the specification with its limit, how it is judged, its worst value and margin, and met or missed (`doc/model.md`, Results). The table and the cell record name the libraries taken with their seed and sample count, and a note says where a library is not the one that the command would build. A library or device fit made with other kit model files or another version of the fit is refused or fitted again, and one whose lines were changed fails (`doc/library.md`, Library file). The first `cell eval` of a size fits each of its devices at each corner in ngspice, two runs a device, so the usage line's first run makes 30 runs (about a minute on three cores) and prints a line as each spread run and each fit ends. Its method, the solver against the benches and its speed are in `doc/model.md`. `check` acts on the current cell, the one that `cell eval` wrote last to `DIR/cell.txt`: it runs ngspice Monte Carlo samples of that cell at tt, solves the model at each sample's own threshold shifts, and prints the paired and unpaired mean and sigma errors of read SNM against the specification's rows, with hold SNM and the write trip at fs, -40 C, 0.57 V beside them (`doc/model.md`, Check against ngspice). `-netlist FILE` simulates a netlist of the cell, the extracted one for example, after checking its sizes against the record. Signoff's `model` bench runs it on the extracted cell with the committed libraries.

A command holds a lock on its work folder (`DIR/lock`, which names its process) from the end of its input checks until it returns, so a second command on the same folder fails at once and names the process that holds it. A lock left by a process that has ended is taken over with a note on stderr. While it holds the lock, a command traps SIGINT and SIGTERM: it ends its ngspice and worker processes, each of which runs in its own process group, starts no further run, removes its lock and exits with 130 or 143 after one line on stderr. `asaki::spice::run`, the blocking run used by the benches and tests, is not covered. Its ngspice shares the caller's process group, so it ends on a terminal's Ctrl-C but runs on after a signal sent to the caller alone.

## Layout of the repository

| folder | holds |
|---|---|
| `layout/` | `sizes.tcl`, the schematic writer, the Magic layout script, the 2x2 array script, the floorplan's geometry, and the size sets in `sets/` that signoff judges beside the shipped cell |
| `cells/` | the schematic, written from `layout/sizes.tcl` by `layout/schematic.tcl`, and the bit-line capacitance of the lone extracted cell, written by `make bitline` |
| `lef/` | the LEF abstract written by Magic, whose SIZE is the cell's pitch in the array; the contacts that the cell shares across its edges are drawn whole and reach past it, which signoff's lef check takes (`doc/bitcell.md`, Layout) |
| `benches/` | ngspice decks judged by signoff, the `model` bench's script, the bit-line and read-current benches, the butterfly post script, the sizing sweep and the speed benches in `speed/` |
| `tcl/` | the Tcl package `asaki`: one file per command group, and the ngspice procedures shared with the sweep and the tests |
| `csrc/` | the compact device model, its fit and the cell solver, a Tcl extension built against the stubs library |
| `bin/` | `asaki`, the command from the shell |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tcltest suites, their inputs in `cases/`, device libraries and sweeps from runs in `fixtures/`, and planted faults in `faults/` |
| `doc/` | the bitcell's design notes, the device library's notes, the cell model's notes and the design review table |

## Make targets

| target | does |
|---|---|
| `model` | builds the model extension `build/lib/asakimodel.so` |
| `schematic` | writes `build/cells/asaki_sram6t.spice` from the sizes |
| `layout`, `lef` | draws the cell in Magic and writes `build/layout/asaki_sram6t.gds` and `build/lef/asaki_sram6t.lef`, then its 2x2 array `build/layout/asaki_sram6t_2x2.gds` with the array's schematic |
| `sets` | draws each size set of `layout/sets/` and its 2x2 array into `build/sets/NAME/` |
| `views` | copies the generated schematic and LEF over the committed ones |
| `bitline` | extracts the lone cell and writes `cells/asaki_sram6t.bitline` from `benches/bitline.sp` at tt, 27 C, 0.6 V |
| `bitline-sets` | measures one cell in a column of each drawn size set, from flattened 2x2 arrays, into `tests/cases/bitline/`, which the bit-line estimate's tests read |
| `benches` | runs signoff's specification rows only |
| `sweep` | reruns the schematic sizing sweep of `doc/bitcell.md` |
| `libs` | builds the two device libraries of `doc/library.md` with every core and copies them to `tests/fixtures/lib/`; outside CI |
| `test` | the tcltest suites |
| `signoff` | the whole sign-off run |
| `bench` | times `asaki lib build` of 200 samples against its parse bound, into `build/bench/lib_build.txt`, `asaki cell eval` of 1000 cells at five corners on one and eight jobs beside the ngspice loop, with the solver's read butterfly against at least 100 times the loop's speed, into `build/bench/cell_eval.txt`, `asaki check` of 40 samples, into `build/bench/check.txt`, and a whole `.ci/run` on two cores, into `build/bench/ci.time`; it fails when one of them fails or is over its budget, after running the rest |
| `clean` | removes `build/` |
