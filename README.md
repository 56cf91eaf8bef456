# Asaki

Asaki is a near-threshold SRAM cell library for the always-on memory of an implantable sensor hub, on SKY130 low-threshold 1.8 V devices at a 0.6 V supply. It holds the 6T bitcell `asaki_sram6t`, drawn by a Magic Tcl script from one file of device sizes, and the ngspice benches that judge its hold, read and write margins and its leakage on the extracted layout at every process corner. The 8x8 tile, the word-line pulse oscillator and the Tcl sizing tool follow in later releases.

## Set-up

The machine needs Magic, netgen, KLayout, ngspice 45, Tcl 8.6 with Debian's `tcllib`, GNU make, `patch`, `rsync` and `/usr/bin/time`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, on PATH. `signoff` is a tool the project needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

    make        # builds the schematic, layout and LEF from source and runs signoff run signoff/sram6t.toml
    make test   # builds the views and runs the tcltest suites

`make` and `make sweep` use every core: signoff spreads its simulations over the cores, and the sweep starts as many ngspice processes as `JOBS` (default `nproc`), each with one thread. The specification's figures land in `build/signoff/sram6t/spec/table.md`, the whole report in `build/signoff/sram6t/report.json`, and the sweep's tables in `build/sweep/*.txt`.

Wall-clock times on an 8-core machine (2026-12-25, commit e72b971), and of `.ci/run` held to two cores by `make bench`:

| command | time | cores used |
|---|---|---|
| `make` from a clean tree | 12 s | all |
| `make test` | 3 min | one |
| `make sweep` | 3 min | all |
| `.ci/run` | 3.2 min | all |
| `make bench` | 3.7 min | two |

CI runs `.ci/run`, which installs the missing Debian packages (`tcl`, `tcllib`, `make`, `patch`, `rsync`, `time`), runs `make test`, runs `signoff run signoff/sram6t.toml` whole and prints `signoff/pending`.

## Layout of the repository

| folder | holds |
|---|---|
| `layout/` | `sizes.tcl`, the schematic writer, the Magic layout script and its geometry |
| `cells/` | the schematic, written from `layout/sizes.tcl` by `layout/schematic.tcl` |
| `lef/` | the LEF abstract written by Magic |
| `benches/` | ngspice decks judged by signoff, the butterfly post script and the sizing sweep |
| `tcl/` | Tcl procedures shared by the sweep and the tests |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tcltest suites, their inputs in `cases/`, and planted faults in `faults/` |
| `doc/` | the bitcell's design notes and the design review table |

## Make targets

| target | does |
|---|---|
| `schematic` | writes `build/cells/asaki_sram6t.spice` from the sizes |
| `layout`, `lef` | draws the cell in Magic and writes `build/layout/asaki_sram6t.gds` and `build/lef/asaki_sram6t.lef` |
| `views` | copies the generated schematic and LEF over the committed ones |
| `benches` | runs signoff's specification rows only |
| `sweep` | reruns the schematic sizing sweep of `doc/bitcell.md` |
| `test` | the tcltest suites |
| `signoff` | the whole sign-off run |
| `bench` | times a whole `.ci/run` on two cores, into `build/bench/ci.time` |
| `clean` | removes `build/` |
