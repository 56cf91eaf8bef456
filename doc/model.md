# Cell model

`asaki cell eval` gives the hold, read and write margins of a 6T cell over process corners and mismatch without simulating the cell. Each of its six devices is the fitted EKV model of `doc/library.md` at the device's own size and corner, shifted by a mismatch draw, and the cell's transfer curves are solved in C. This is the model-based method of *Comparison of 4T and 6T FinFET SRAM Cells for Subthreshold Operation Considering Variability: A Model-Based Approach*, Section II, with the margins of Section III-B.

    asaki cell eval -vdd 0.6 -pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -corners {tt ss ff sf fs} -mc 1000

| option | default | meaning |
|---|---|---|
| `-pd`, `-pg`, `-pu` | none | W/L of the pull-down, pass gate and pull-up in um |
| `-n`, `-p` | nfet_01v8_lvt, pfet_01v8_lvt | the kit's n-channel and p-channel devices |
| `-vdd` | 0.6 | supply in V, a whole number of 5 mV steps |
| `-temp` | 27 | temperature in C |
| `-corners` | tt ss ff sf fs | process corners of the kit |
| `-mc` | 1000 | cells drawn, at least 2 |
| `-seed` | 1 | seed of the draw |
| `-dir`, `-jobs` | build/asaki, the core count | work folder and worker processes |

The command returns a dict (`record`, `corners`, `spreads`, `bitline`, `record_file`), prints one table and writes the current cell record `DIR/cell.txt` (device types, sizes, supply, temperature, corners, seed and cell count), which `check`, `size` and `osc size` read. Bad input gives one error line and leaves the work folder as it was: a size the kit has no model for, a size that is no W/L, a corner the kit lacks, `-mc` below 2, a supply that is no plain number, an unknown device, and a garbled or truncated library. All are checked before anything is written.

## Devices

A cell needs three devices at each corner. For each device, size, corner, temperature and supply that a call needs and the work folder lacks, two ngspice runs are made, each in its own folder under `DIR/runs/devices/` with one thread:

- The spread run loads the corner's `_mm` section with `.option seed=7` and holds 1000 instances of the size in one operating point. The spread of the device is the standard deviation (n-1) of their `delvto`. It is measured at each size because the kit's mismatch does not follow 1/sqrt(WL) for every device (design review R8).
- The fit run loads the corner's plain section and sweeps one device on the library's grid (Vgs from 0 to vdd in 5 mV steps, Vsb of 0, 0.15, 0.3 and 0.45 V) at Vds of 0.01, 0.02, 0.05, 0.1, 0.3 V and vdd, at nine `delvto` shifts, -4 to +4 times the spread, each added to the corner's own `delvto`. The device at shift 0 gets the library's full fit, least squares or minimax as `doc/library.md` (Fit) sets out. Each other shift is refitted from its neighbour nearer 0 with only vto, is, theta, theta2 and kappa free, starting from the neighbour's vto moved by the step, and by the same method as the nominal, least squares or minimax, without the guard of the nominal fit. The nominal keeps least squares where that meets the limits and takes the minimax fit otherwise (`doc/library.md`, Fit). Both runs go through the job slots, where each run's process fits its own sweep, and the command prints a line as each run ends.

A device file (`DIR/devices/NAME.txt`, format `asaki-device 2`) records the checksum of the kit's model files, the version of the fit (the library's, with the procedures and numbers of the spread and the shifted fits), the spread run's instances and seed, and a checksum of its own lines. A file whose record differs from the running tool's is fitted again with a note, and one whose lines do not match their checksum fails.

The kit carries a corner's threshold skew in the instance's own `delvto` (-49 mV for the n-channel devices at sf), so an explicit `delvto` replaces it unless the shift is added to it. The drain voltages of 0.01 and 0.02 V are not on the library's grid. Without them the pull-up's model at Vds under 50 mV was up to 40 % high at 85 C, and the hold SNM at tt, 85 C 6 mV high, because the square touches the curve where the pull-up holds the output just under vdd.

The fitted models at the nine shifts are kept, and a device drawn with a shift between them takes the fitted vector (with is, phi, vdibl and sharp in logarithm) interpolated on a straight line, and beyond the ends extended along the last segment. This carries the kit's response to `delvto` as it is, which is not a plain threshold shift: the cell's pull-up, 0.42/6.0, moves by 0.914 of `delvto` near threshold but by 0.77 of it at Vgs 0.6 V (design review R17). With vto, is and theta alone free the refits of the pull-down reached 15 % at -4 sigma; with five terms free, 9 %. A refit that starts from its neighbour as it is stalls in deep subthreshold, where the curves of two neighbouring shifts are a factor of two apart: the usage cell's n-channel devices at fs, -40 C, 0.57 V reached 171 % at +85 mV, and from the moved start every shift lies within 6.1 %. Minimax fits of every device, with each shift choosing its method on its own, made the fitted vector jump along the shifts, and the paired read SNM of `check-shipped` went from a difference sigma of 3.2 % of the ngspice sigma to 7.5 %.

The result is written to `DIR/devices/NAME.txt`, to a temporary name first, where NAME is the device, size, corner, temperature and supply as in a library's name. Later calls read it back, and the command says when it fits new ones. A file that lacks a key, whose models and shifts do not match, whose drain voltages are not the command's, or whose device, size, corner, temperature or supply is not the one its name promises fails when read.

| key | meaning |
|---|---|
| `drains` | the drain voltages of the sweep below vdd, V |
| `base` | the corner's own `delvto` of the nominal device, V |
| `spread`, `spread_mean` | standard deviation and mean of `delvto` over the 1000 instances, V |
| `max_error`, `ioff_error`, `residual` | the nominal fit against its sweep, as in a library |
| `shift_errors` | the largest error of the fit at each shift |
| `delvto`, `models` | the nine shifts from `base` and their fitted models |

Every device of a call is judged by the library's limits: the nominal fit and each shift within 10 % where the current exceeds 1 % of the on current, and the nominal off current within 20 %. A device outside them is named in a note under the table and in the result's `warnings`, and the call goes on, because the cell's figures are held against the benches instead (below). The nominal fit is also named once, not again as the shift of 0 mV. Each note is printed under the corner whose figures it affects, and the row table names the corners of each row that carry one. Under least squares the shipped cell's pull-up at tt had an off current 55 % high, below the fit's 10 pA floor, and every call at tt said so (41 % at f3c8afa). Its off point now enters the minimax passes, which bring it within the limit. `cell eval -pd 0.84/0.35 -pg 1.68/0.8 -pu 0.42/6 -mc 1000` at all five corners (run on 2026-12-26 at 8d605de with the committed libraries) prints no note at tt, ss or ff. At sf the pull-up's off current is 59 % low, and at sf and fs its fit at a shift of +26.8 mV is 10.3 % and 10.1 % off.

## Draws

The libraries of `asaki lib build` give the draws: for each device type the library at its smallest size, tt, 27 C and 0.6 V in `DIR/lib/`. A missing library is built with 200 samples and the seed 10 x S + 1 (n-channel) or 10 x S + 2 (p-channel), where S is the command's seed, and the command says so. Each library sample's `delvto`, less the library's mean and over its standard deviation, is its normalised shift. This uses the kit's draw of each sample and not the fit, so a library whose fit rejects samples still gives all of them. The committed p-channel library rejects 42 of its 200 samples (design review R18), and a call says so and goes on.

Each cell draws six library samples, with replacement, after `srand(S)`. A device's shift is the sample's normalised shift times the device's spread at the corner. The same six samples serve every corner of one call, so a figure at two corners differs by the process and not by the draw (test `cell-eval-corners-same-draws`).

The spread run of every size uses the same seed, so the instances draw the same normal numbers at every size and corner, scaled, and their sampling error is shared by every device of a cell. With 100 instances, as first planned, every spread came out 8.7 % above the kit's own A/sqrt(WL) for the LVT devices, and 10 to 13 % above 150 instances of another seed, which set every sigma of a cell that much high. With 1000 instances the spreads lie within 1.7 % of 150 instances of seed 8 (table below). A spread run costs 5.0 s against 3.2 s with 100.

Drawing from a library of 200 samples bounds the tails: the committed n-channel library's normalised shifts run from -2.55 to +2.11, so the least value over 1000 cells is set by the library's extremes, not by a thousand independent draws.

## Solver

The solver is `csrc/cell.c`, in the extension that holds the device model. Side 0 drives Q from BL (PD0, PG0, PU0, with QB on their gates), side 1 drives QB from BLB. The pull-up is mirrored about its bulk at vdd, and every device takes its voltages from its bulk.

A transfer curve has 201 points from 0 to vdd. At each input the output node is found on the current into it, which falls as the node rises, to a bracket of 50 uV, and the middle of the bracket is taken, so that a node lies within 25 uV of the exact one (`cell-curve-fine`). The upper bound of one point holds for the next, because the output falls with the input, and 0 V is a lower bound of every point. Each point first tests the ends of a 45 uV span around the line through the two points before it. A span that misses the node is moved by a Newton step on the slope of the current between the two latest tests, a slope kept from the point before, and after six tries bisection closes the bracket. On the shipped cell at tt a read curve takes 2.6 evaluations of the current a point, where searching each point down from the last upper bound and bisecting from 4 mV took 8.3. On the nominal cell and 40 cells drawn with a sigma of 30 mV on each delvto, at each of the eight conditions of `tests/cell.test`, the two searches give hold and read SNM within 30 uV of each other. The write SNM moved by up to 0.72 mV, because a closest approach is more sensitive to node error than a square. With either search it lies up to 0.97 mV from the figure on curves solved to 1 nV. On the shipped cell 201 points give the read SNM within 0.03 mV of 1201 points.

- Hold SNM: the butterfly of both halves with the word line at 0 V and both bit lines at vdd. Read SNM: the same with the word line at vdd. The squares are found as in `benches/snm.tcl`, in coordinates turned by 45 degrees: the margin of each stored state is the largest gap in the lobe next to that state over the square root of 2, and the smaller is reported. The states are the first and the last stable crossing along the diagonal, each held while it stays on its own side of Q = QB, so a state whose level sags keeps its lobe. A butterfly with more than three crossings is counted; at sf and ss the read butterfly of the shipped cell has a stable middle point (`doc/bitcell.md`). The C routine gives the same lobes as the Tcl routine to 1e-12 V on the straight-line pairs of `tests/snm.test` and on the five-crossing ngspice read butterfly at sf (`cell-square-routine`, `cell-square-bench-curves`).
- Write trip: for each side storing 1, the node is walked down from vdd in steps of one grid point. At each step the other half is solved with its bit line at vdd to 1 uV, and the bit line that holds the node there is found by bisection to 1 uV. A bit line swept down slowly carries the node past every fold above the lowest holding level, so the trip voltage is the least holding bit line between the held node and the point where the node meets the other node, where the bench's measure takes it. A least value inside the walk is a fold and is refined by a parabola through its neighbours. At sf a cell can fall from the first fold onto the read butterfly's middle state with Q still above QB, and taking the first fold put such a side up to 39 mV high. The cell's figure is the lower side. A side that a bit line at 0 V cannot flip has no trip and is counted. A side for which the walk finds no bit line that holds the node at all, as where its stored state is lost in a read, is a failure to compute: its `written_q` or `written_qb` is -1 and its trip of 0 is no figure (`cell-trip-not-computed`).
- Write SNM: the write margin of *Threshold Voltage Design and Performance Assessment of Hetero-Channel SRAM Cells*, Fig. 3. The written half with its bit line at 0 V against the other half as in a read; the margin is the closest approach of the curves in the lobe of the lost state, as a square, and the lower side is reported. Any stable point with the old state's node above the other keeps the old state, so such a cell gets the square of that lobe as a negative margin. It is printed beside the write trip and gates nothing.
- Leakage: both stored states with the word line at 0 V and the bit lines at vdd, settled by turns on each half to 10 pV, and the current from the supply and both bit lines, the larger state reported, as `benches/leak.sp` takes it. An on device turns each microvolt of node error into picoamperes, so the settling is tight.
- Read current: each state settled with the word line and both bit lines at vdd, and the pass-gate current on the side that stores 0; the weaker state is reported. A state is lost in the read where the settled point lies across Q = QB, the butterfly's rule; it gives 0, and such a cell has no read time and is counted.
- Read time: C_bl x 0.1 vdd / I_read, where C_bl is 64 times one cell's bit-line capacitance plus 20 fF, after *Threshold Voltage Design and Performance Assessment of Hetero-Channel SRAM Cells*, Fig. 9. Each candidate's capacitance is the floorplan's estimate of one cell in a column, `asaki::bitline::estimate` at tt (`doc/bitcell.md`, Bit-line capacitance and read current), 1.715 fF for the shipped cell, held within 10 % of extractions of seven drawn size sets.

With more than one job the cells are split into as many slices as jobs, and each slice is solved at every corner by `tcl/worker.tcl` in its own process and folder under `DIR/runs/cells/`. The draws are made before the split, so the figures do not depend on the job count (`cell-eval-same-seed`).

## Results

For each corner the table gives, for each figure, the number of cells that have it, the mean, the sigma (n-1), mean over sigma, the least and greatest values, mean minus three sigma (plus, for leakage and read time), the row of the specification that applies at that corner, temperature and supply, and the fraction of cells that meets it. A cell that loses its state in a read has no read time, and a cell that a bit line at 0 V cannot write on either side has no write trip. Such cells are left out of the figure's statistics, counted under the corner, and fail every row on that figure. A side whose walk found no holding bit line is counted apart in the same way. The device-fit notes of a corner are printed under its lines.

Below the corners one line a row gives its limit, how it is judged, its worst value with the corner where it lies, the margin of that value in the row's unit (positive where the value meets the limit), the cells that fail it, met or missed, and the corners of that row whose device fits carry a note. A row on each cell is judged on every cell: its worst is the least or greatest cell over the corners, and it is met only when no cell fails it. The rows are hold_snm (at least 100 mV), read_snm_tt (60 mV, tt) and read_snm (20 mV, every corner), write_trip (100 mV), leakage_tt (200 pA, tt) and read_time_tt (50 ns, tt), all at 27 C and 0.6 V, write_trip_range (100 mV) at -40 C or 85 C with 0.57 V or 0.63 V, and the stretch rows read_snm_0v4, leakage_85c and read_time_ss where they apply. Two rows are judged on a statistic over the cells that have the figure: read_snm_mu_over_sigma (sigma over mean at most 0.3333, tt) and write_trip_range_mc (mean minus three sigma at least 100 mV, fs, -40 C, 0.57 V). Either is missed when any cell lacks the figure, so write_trip_range_mc is missed when one cell is unwritable, even where its margin over the written cells is positive. The specification judges its plain rows at nominal devices, so every cell of a Monte Carlo draw is a stricter test than signoff's. Rows that apply at no corner, temperature and supply of the call are named on one line. Test `cell-rows-spec` holds every row against `signoff/sram6t.limits.toml`. The table also counts cells whose read butterfly crosses more than three times.

## Against the benches

The nominal shipped cell (PD 0.84/0.35, PG 1.68/0.80, PU 0.42/6.0), solver against the project's ngspice benches on the schematic cell (`benches/hold.sp`, `read.sp`, `write.sp`, `leak.sp` and `iread.sp`, with `benches/snm.tcl`). The tests allow 3 mV on the SNM, 5 mV on the write trip and 15 % on leakage and read current. Each entry is solver / bench.

| corner | hold SNM (mV) | read SNM (mV) | write trip (mV) | leakage (pA) | read current (uA) |
|---|---|---|---|---|---|
| tt | 256.1 / 255.6 | 108.5 / 107.4 | 224.3 / 224.8 | 1.500 / 1.560 (-3.9 %) | 1.220 / 1.252 (-2.5 %) |
| ss | 241.0 / 241.6 | 91.9 / 91.5 | 247.4 / 247.6 | 0.527 / 0.588 (-10.4 %) | 0.700 / 0.713 (-1.8 %) |
| ff | 257.8 / 257.6 | 119.8 / 119.1 | 215.1 / 214.9 | 7.98 / 7.77 (+2.7 %) | 2.066 / 2.031 (+1.7 %) |
| sf | 177.9 / 178.0 | 61.4 / 61.8 | 314.9 / 315.6 | 3.714 / 3.756 (-1.1 %) | 2.347 / 2.311 (+1.6 %) |
| fs | 223.4 / 223.1 | 150.5 / 149.9 | 158.4 / 158.4 | 26.02 / 24.97 (+4.2 %) | 0.554 / 0.563 (-1.5 %) |
| fs, -40 C, 0.57 V | 208.2 / 207.9 | 152.8 / 152.8 | 111.5 / 111.5 | 0.432 / 0.192 (+125 %) | 0.0787 / 0.0772 (+2.0 %) |
| ss, -40 C, 0.57 V | 227.1 / 226.5 | 87.1 / 86.0 | | 0.0015 / 0.0545 (-97 %) | |
| tt, 85 C, 0.6 V | 246.7 / 246.1 | 102.1 / 100.6 | | 40.0 / 40.6 (-1.4 %) | |

Every figure lies within its tolerance except the leakage at -40 C, where the tests `cell-bench-fs--40-leakage` and `cell-bench-ss--40-leakage` are listed misses. There the n-channel devices' off currents are a gate-independent leakage of about 10 fA that the channel model cannot carry (`doc/library.md`, Conditions of the screen). At fs the pull-up's least-squares fit also puts its off current 190 % high, and its minimax fit, which would bring it to +28 %, puts the judged points further off and the hold SNM 3.3 mV from the bench, so the least-squares fit is kept. No leakage row is set at -40 C. Against the least-squares fits of the previous table, the minimax fits bring the pull-up's off current at tt from 55 % high to within 20 %, and the leakage at tt from +5.6 % to -3.9 %. They move the read SNM at tt from 0.3 mV to 1.1 mV above the bench, and the leakage at ss from -8.5 % to -10.4 %, because a minimax fit spreads its error evenly over the judged points.

The hold and read benches set `gmin` to 1e-15 S. With ngspice's default of 1e-12 S they read 10 mV of hold SNM and 8 mV of read SNM low at ss, -40 C, 0.57 V, where the cell's own currents are a few femtoamperes, and at most 0.15 mV low at 27 C.

One mismatch sample of the read bench under `tt_mm` with `.option seed=5` drew delvto of +11.2, -15.9, -0.3, -4.3, -4.2 and -18.6 mV for PD0, PD1, PG0, PG1, PU0 and PU1. The bench gives a read SNM of 93.43 mV and the solver, with those six shifts from the corner's own `delvto`, 93.56 mV, against 107.70 mV for the nominal cell (`cell-mismatch-sample`).

At sf with shifts of 1.5 sigma, the write trip of each side of eight cells lies within 0.9 mV of a slow bit-line sweep on the solver's own curves, and 3 of the 16 sides fall onto the middle state first (`cell-trip-swept`). Over pass gates weakened in steps of 50 mV the write SNM is positive exactly where the write trip finds the cell written (`cell-write-margin-sense`).

A slow transient confirms that such a side is written where Q meets QB and not at the first fold. The case is a cell at sf, 27 C, 0.6 V with the instance `delvto` of `tests/cases/write_middle_state.sp` (PD0 -59.2, PD1 -63.7, PG0 -45.9, PG1 -26.7, PU0 -168.6 and PU1 -181.6 mV, the corner's own included), whose read butterfly crosses five times. A transient ramp of BL from vdd to 0, from Q at vdd, with time steps of at most 0.05 us (ramp of 1 ms), 0.2 us (10 ms) and 1 us (100 ms), takes the BL side off the first fold at 315.3, 317.9 and 318.1 mV onto a stable state with Q at 288 mV and QB at 264 mV. Q then falls smoothly and meets QB at 296.9, 297.0 and 297.0 mV. Ramps of 1 s and 10 s with gear integration give 297.0 mV as well. The static locus, with Q forced by a source and the bit line found at which the source carries no current, has its first fold at 318.2 mV and meets Q = QB at 297.0 mV. The solver gives 296.5 mV. Its own locus lies 1.0 mV under the kit's at the fold and 0.2 mV under it near Q = QB, which is the device fits' error, so the solver needed no change.

The write bench's DC sweep gave 318.0 mV for this side, because at the fold ngspice's Newton iteration jumped past the middle state to the written state. The bench now ramps each bit line over 1 s in a transient with gear integration and time steps of at most 100 us, and gives 297.0 mV (`bench-write-middle-state`, within 1 mV of the static locus, and `cell-trip-middle-state`, within 2 mV of the solver, both of which fail with the DC sweep). A ramp of 100 ms was tried first. On the nominal cell at tt, sf and fs, -40 C, 0.57 V it lay within 0.15 mV of a ramp of 1 s, but at ss, -40 C, 0.57 V, where the cell follows its bit line slowest, it lagged by 0.6 mV (226.24 against 226.85 mV, and 0.9 mV on one mismatch sample). The ramp of 1 s costs the same number of time steps and lies within 0.13 mV of a ramp of 10 s there (`bench-write-ramp-slow-enough`). Gear integration is needed, because the trapezoidal rule with steps of 100 us rang across Q = QB as the cell fell off the fold and gave 318.3 mV. Of the other sf samples that differed from the solver in the same way, none was run again.

The ramps, the static locus in 1 mV steps of Q and the solver's locus of this case are ngspice 45 and `asaki::model` runs of 2026-12-26 on the tree of commit 5249110 with the changed bench. The write trip column of the table above was taken on the same day and tree from `tclsh tests/all.tcl 'cell-*' 'bench-*'`: the solver of `tests::cell::solved` against the bench logs of that run. The other columns are from the run of issue 14 below.

Spread of `delvto` and of the on current at Vgs = Vds = 0.6 V, tt, 27 C, the device fit's 1000 instances (seed 7) against 150 instances of seed 8. The solver's on current is the device at each instance's own `delvto` (`cell-spread-*`, `cell-on-spread-*`):

| device | delvto spread, 1000 / 150 instances (mV) | on-current spread, ngspice / solver | worst instance |
|---|---|---|---|
| nfet_01v8_lvt 0.84/0.35 | 9.83 / 9.72 | 16.6 % / 16.9 % | 2.9 % |
| nfet_01v8 0.42/0.15 | 55.62 / 54.71 | 149 % / 148 % | 7.4 % |
| pfet_01v8_lvt 0.42/6.0 | 6.70 / 6.63 | 5.30 % / 5.97 % | 6.6 % |

The nfet_01v8 device at 0.42/0.15 has a spread of 55 mV against about 13 mV that 1/sqrt(WL) scaling from the LVT device would give, which is R8. The pull-up's on-current spread is 13 % high in the solver, the largest of the three.

These figures are from `tests/cell.test`, run on 2026-12-25 with ngspice 45 on the uncommitted tree that became the commit adding this file. The table of solver and bench figures above was taken again on 2026-12-25 with the repaired fit (issue 14): the solver of `tests::cell::solved` on the tree that became the commit of that repair, against the bench logs that `tests/cell.test` wrote on the same tree.

## Check against ngspice

`asaki check` holds the model against direct ngspice Monte Carlo of the current cell, the cell that `cell eval` wrote last to `DIR/cell.txt`.

    asaki check -against ngspice -mc 40 -seed 5

| option | default | meaning |
|---|---|---|
| `-against` | ngspice | the second method; ngspice is the only one |
| `-mc` | 40 | ngspice samples, at least 2 |
| `-seed` | 1 | seed of the ngspice samples |
| `-corner` | tt | process corner of the read and hold samples |
| `-netlist` | none | a netlist of the cell to simulate, such as the extracted one |
| `-cells` | 1000 | model cells of the unpaired comparison |
| `-write` | 1 | 0 leaves out the write trip samples |
| `-dir`, `-jobs` | build/asaki, the core count | work folder and ngspice processes at once |

Each sample is one ngspice process with one thread in its own folder under `DIR/runs/check/`. A read sample loads the corner's `_mm` section at the record's temperature and supply with `.option seed` set from the seed and the sample index (the rule of `lib build`), prints the `delvto` of the six devices, sweeps the hold butterfly, and then runs `benches/read.sp` itself. A write sample does the same at fs, -40 C, 0.57 V with `benches/write.sp`. Both butterflies go through `benches/snm.tcl`, so only the device model differs between the two sides. Without `-netlist` the samples simulate the record's sizes as written by `layout/schematic.tcl`. With `-netlist` they simulate that netlist, whose six transistors are found by their places in the cell (the ports by position, the storage nodes by their names q and qb, in either case). A netlist whose devices or sizes differ from the record, or that holds anything but six single kit transistors and capacitors in `asaki_sram6t`, is refused before anything is written.

The paired comparison gives the solver each sample's six `delvto`, less each device's own `delvto` at that size and corner (the `base` of its device file). The mean error is the mean of the model's value less the ngspice value of each sample. The sigma error is the model's sigma over these samples less the ngspice sigma, over the ngspice sigma. The rows `model_rsnm_mean_error` (at most 5 mV) and `model_rsnm_sigma_error` (at most 20 %) take the size of each. Both are figures of the set of model values, whatever their order, so a fault that pairs a sample with another sample's shifts leaves them unchanged, and dropping or swapping one device pair's shifts met both in six of seven cases tried (design review R35). The project's own row `model_rsnm_pairing` therefore holds the sigma of the paired differences to at most 25 % of the ngspice sigma. The command lists the misses against all three rows and prints the correlation of the two sides beside them. The unpaired comparison sets the ngspice samples against `-cells` model cells drawn as `cell eval` draws them, with the record's seed, so at the record's count they are the cells of the `cell eval` table. The paired hold SNM and the paired write trip at fs, -40 C, 0.57 V are printed beside them. Where the write condition cannot be fitted or ngspice gives no write trip, a note says so and the read comparison goes on.

The time per cell-sample is taken in the same run: each ngspice process's CPU time (the shell's `times` after it ends), load of the kit included, and the CPU time of the command's own process (`/proc/self/stat`) while the solver takes the paired cells.

Signoff's `model` bench runs `benches/model.tcl` once at tt. It makes a fresh work folder under the run's folder, copies the committed libraries into it, reads the sizes from the extracted netlist that signoff hands over, runs `cell eval` at tt with 1000 cells to write the record, and runs `check -mc 40 -seed 5 -write 0` on that netlist. The write trip would double its ngspice runs, and no row takes it (design review R38). It prints `rsnm_mean_error_mv`, `rsnm_sigma_error_pct` and `rsnm_difference_sigma_pct`. The header that signoff gives a row without samples carries no mismatch, so the command loads the `_mm` section itself.

The shipped cell, extracted, from the `model` bench of `signoff run signoff/sram6t.toml` on 2026-12-25 on the uncommitted tree that became commit e0c9bce. `.ci/run` on a clean clone of e0c9bce, and `make` there, gave the same three row figures. Errors are model less ngspice:

| figure | pairs | ngspice mean / sigma (mV) | model mean / sigma (mV) | mean error | sigma error |
|---|---|---|---|---|---|
| read SNM, paired | 40 | 102.56 / 4.558 | 102.95 / 4.554 | +0.387 mV | -0.1 % |
| read SNM, unpaired | 40 against 1000 | 102.56 / 4.558 | 103.42 / 3.944 | +0.866 mV | -13.5 % |
| hold SNM, paired | 40 | 251.80 / 3.583 | 251.86 / 3.531 | +0.058 mV | -1.4 % |

The three rows are met: 0.387 mV against 5 mV, 0.087 % against 20 %, and paired differences with a sigma of 0.105 mV, 2.3 % of the ngspice sigma, against 25 %. The two sides have a correlation of 0.9997. The unpaired sigma error of -13.5 % is mostly the sampling error of 40 ngspice samples (about 11 % for a sigma), which is why the rows take the paired figures.

With the repaired fit (issue 14), the same bench in `.ci/run` on a clean clone of d9d1a92 printed `rsnm_mean_error_mv` 1.067, `rsnm_sigma_error_pct` 0.773 and `rsnm_difference_sigma_pct` 2.310. The mean error grew from 0.387 mV because the pull-up now takes its minimax fit at tt, which spreads its error evenly over the judged points (under Against the benches). The three rows are still met. With the curve search of item 5 of issue 15 and the write ramp, `.ci/run` on a clean clone of d2b8701 (2026-12-26) printed 1.072, 0.784 and 2.289.

`benches/speed/check.tcl` (below) runs the command's default, write trip included, on the schematic cell. Its samples drew other `delvto` for each role, because the extracted netlist lists its devices in another order. It gave +0.374 mV and +0.5 % for read SNM paired, +0.620 mV and -0.2 % unpaired, +0.087 mV and -1.6 % for hold SNM, and -0.071 mV and +0.9 % for the write trip at fs, -40 C, 0.57 V (ngspice 108.68 / 4.021 mV, model 108.61 / 4.057 mV, 40 pairs).

Time per cell-sample in the signoff run, with eight ngspice processes at once beside signoff's other benches: 5.35 s of CPU for a hold and read sample in ngspice, nearly all of it the load of the kit, against 4.25 ms of CPU for the model's cell with every figure, about 1260 times less. In `make` on the clean clone of e0c9bce, with the same eight at once, the two were 4.06 s and 3.50 ms.

## Speed

`make bench` runs `benches/speed/cell_eval.tcl`: 1000 cells at five corners with hold, read, write trip, write SNM, leakage and read current, on the shipped cell with its devices already fitted, and in the same run the direct ngspice Monte Carlo of the same cell in one process that redraws the mismatch in a loop (`benches/speed/ngspice_loop.tcl`, 40 samples at tt). From `make bench` on 2026-12-25 on the 8-core machine, on the tree of commit f073157 (`build/bench/cell_eval.txt`):

| | time |
|---|---|
| fitting the 15 devices of five corners, 8 jobs | 28.5 s |
| `cell eval -mc 1000`, five corners, `-jobs 1` | 16.3 s (budget 60 s) |
| `cell eval -mc 1000`, five corners, `-jobs 8` | 3.2 s (budget 10 s) |

The CPU figures below come from the same script on the tree of commit c2f8145, run on 2026-12-26 on the 8-core machine, which other work shared, as `tclsh benches/speed/cell_eval.tcl`. In that run `cell eval -mc 1000` took 14.9 s on one job and 3.5 s on eight. The loop's write trips were transient ramps of 100 ms in that run. They are ramps of 1 s, as in `benches/write.sp`, from the next commit, with the same number of time steps.

| CPU per | solver | ngspice loop | ratio |
|---|---|---|---|
| cell-sample: hold, read and write at one corner | 3.0 ms | 0.717 s | 241 |
| read butterfly at tt | 0.355 ms | 0.069 s | 194 |

The budget of at least 100 times per butterfly is met. The script prints the ratio in a row of its own and fails below 100. The solver's read butterfly took 0.35 to 0.49 ms at the five corners. On two shared cores at c598987, before the loop's write ramps, the same script gave 0.36 ms against 0.057 s, 159 times.

The solver's read butterfly is timed through the Tcl commands `asaki::model::curve` and `asaki::model::butterfly`, list handling included, inside a procedure and on the thread's CPU time from `/proc/self/schedstat`, the source the ngspice loop reads. Before commit c598987 the timing loop ran at the script's top level, where every variable is looked up by name, and on wall time. In this run that gave 1.53 ms for the curve search of 5249110, which takes 0.89 to 0.95 ms at the five corners in the procedure. The search of 5249110 took 3,330 evaluations of the current for a read butterfly at tt, and the present one (under Solver) takes 1,040.

The ngspice loop gives the hold and read curves and both write trips of each sample but not their squares, and the solver also gives the write SNM, leakage and read current. The loop's figures are its own CPU time, taken from /proc inside the process, without the load of the deck (3.7 to 4.0 s once). It runs ngspice in its Spectre compatibility mode (`ngbehavior=spe`) with reltol 1e-5 for the butterflies and the default 1e-3 for the write ramps, whose time steps follow reltol, where the other benches use the HSPICE mode (`ngbehavior=hsa`). Its write trips lie within 7 uV of the bench's, a ramp moving 60 uV a time step (`ngspice-loop-benches`, within 10 uV). In the HSPICE mode ngspice solves every point of a dc sweep as a new operating point from the junction start, 5.2 Newton iterations a point of this deck (10.4 for each input step of a butterfly's two sweeps). Without that mode each point starts from the one before and takes 1.1 iterations, or 1.5 with reltol 1e-5. In the HSPICE mode the loop of 5249110 took 0.154 to 0.173 s per read butterfly with its draw, and the loop of c598987 took 0.055 to 0.058 s.

| ngspice setting | effect on this deck |
|---|---|
| HSPICE mode | a new operating point at every dc point, three times the CPU of the loop |
| Spectre mode | the kit's unused bins dropped as in the HSPICE mode, so a seed draws the benches' delvto |
| no mode | other delvto than the benches' from the second device on, and about twice the CPU for a draw |
| default reltol, continued points | curves up to 90 uV from the benches' |
| reltol 1e-5, continued points | curves within 4 uV of the benches' (`ngspice-loop-benches`) |
| gmin 1e-15 against 1e-12 | no change in the iterations |
| the nodes that start the write sweeps | 0.5 more iterations a point, in the HSPICE mode only |

`make bench` also runs `benches/speed/check.tcl`: `cell eval` of the shipped cell at tt, a first `check` of 2 samples that fits the devices at fs, -40 C, 0.57 V, then `check -mc 40 -seed 5` on 8 jobs with every device fitted. Run alone twice on 2026-12-25 on the 8-core machine, on uncommitted trees that became commit e0c9bce (`build/bench/check.txt`):

| | first run | second run |
|---|---|---|
| `cell eval -mc 1000` at tt with its three device fits, 8 jobs | 21.6 s | 21.1 s |
| `check -mc 2` with the three device fits at fs, -40 C, 0.57 V, 8 jobs | 26.0 s | 27.5 s |
| `check -mc 40`, 8 jobs (budget 60 s) | 68.7 s, 496 s of CPU | 60.0 s, 459 s of CPU |

The check sits at its budget or over it. Its 80 ngspice runs, 40 for read and hold and 40 for the write trip at fs, -40 C, 0.57 V, cost 5.6 to 6.1 s of CPU each with eight at once, nearly all of it the load of the kit, so they take ten rounds of about 6 s. The read and hold samples alone would take about half of that (`-write 0`).
