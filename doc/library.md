# Device library

`asaki lib build` simulates one device size in ngspice Monte Carlo, one mismatch sample a run, and fits each sample to a bulk-referenced EKV model. This is the model-based method of *Comparison of 4T and 6T FinFET SRAM Cells for Subthreshold Operation Considering Variability: A Model-Based Approach*, Section II (B and C): the cell solver of `asaki cell eval` draws its devices from these libraries instead of simulating the cell. The model and its fit are C (`csrc/ekv.c`, `csrc/fit.c`), loaded into Tcl as the extension `build/lib/asakimodel.so`, and the cell solver will call the same `ekv_current`.

    asaki lib build -dev nfet_01v8_lvt -w 0.42 -l 0.15 -samples 200 -seed 11
    asaki lib build -dev pfet_01v8_lvt -w 0.42 -l 0.35 -samples 200 -seed 12

| option | default | meaning |
|---|---|---|
| `-dev` | | kit device, as in `sky130_fd_pr__DEV` |
| `-w`, `-l` | | width and length in um; the kit must have a model bin for them |
| `-corner` | tt | a FET corner of the kit (tt, sf, ff, ss, fs) |
| `-vdd` | 0.6 | supply in V, from 0.35 to 1.95, a whole number of 5 mV steps |
| `-temp` | 27 | temperature in C |
| `-samples` | 200 | mismatch samples, at least 2 |
| `-seed` | 1 | seed of the draw |
| `-dir` | build/asaki | work folder |
| `-jobs` | core count | ngspice processes at once |

The command returns a dict (file, counts, rejected samples, delvto statistics, nominal threshold and fit figures), prints the same as a short table, and reports the runs done on stderr.

## Runs

Each run has its own folder under `DIR/runs/NAME/`, its own deck and one ngspice process with `set num_threads=1`. The first run is the nominal device on the corner's plain section; each sample run loads the corner's `_mm` section and fixes its draw with `.option seed=S`, where S = (seed x 100003 + sample) mod 2147483646 + 1. The device is alone: bulk at 0 V, source at Vsb, gate and drain referred to the source. The sweep is Vgs from 0 to vdd in 5 mV steps at Vds of 0.05, 0.1, 0.3 V and vdd and at Vsb of 0, 0.15, 0.3 and 0.45 V, 1936 points at 0.6 V. A p-channel device is driven with every voltage negated, so its points are taken in the n-channel frame, mirrored about its bulk. The deck sets `gmin` to 1e-15 S, because the default puts 0.6 pA across the drain junction, more than the off current of the n-channel device. Each run prints its instance's `delvto`.

In ngspice 45, `.option seed=N` in the deck fixes the draw and `set rndseed=N` in `.spiceinit` does not: two runs of one `tt_mm` deck with `set rndseed=5` drew delvto of +30.07 mV and -32.66 mV (run on 2026-12-25 while writing this command). The test `lib-same-seed` builds one seed twice, with 2 jobs and 1 job, and compares the files byte for byte, and a second seed must draw another delvto.

## Model

All voltages are taken from the bulk, in the n-channel frame, with the drain above the source (the terminals swap and the current changes sign otherwise). With Vds = Vd - Vs,

    r     = sqrt(phi / (phi + Vs))
    body  = 2 phi (1/r - 1)
    n'    = 1 + (n - 1) r + nb Vs + nd Vds
    dibl  = vdibl (1 - exp(-Vds / vdibl))
    Vp    = (Vg - vto - gamma body + eta dibl) / n'
    F     = ln(1 + exp(sharp (Vp - Vs) / 2Ut)) / sharp
    R     = ln(1 + exp(sharp (Vp - Vd) / 2Ut)) / sharp
    Id    = is (F^2 - R^2) exp(-(theta + theta2 (F+R)/2) (F+R)/2 - kappa (F - R)) (1 + lambda Vds)

| parameter | meaning |
|---|---|
| vto | pinch-off threshold with the source at the bulk, V |
| n | slope factor with the source at the bulk |
| is | specific current, A |
| gamma, phi | body coefficient on top of the slope factor, and its surface potential in V |
| nb, nd | change of the slope factor per volt of source and of drain |
| eta, vdibl | drain-induced barrier lowering and the drain voltage at which it saturates |
| theta, theta2 | moderate-inversion factor on the mean channel charge, first and second order |
| kappa | factor on the charge difference, for saturation |
| lambda | channel-length modulation, 1/V |
| sharp | sharpness of the weak to strong inversion transition (1 in the textbook model) |

The moderate-inversion terms are exponential factors, which cannot change sign. A mobility denominator 1/(1 + theta x) fits a negative theta on these devices and turns singular once the threshold moves. A threshold shift is a shift of `vto` alone, because Vg enters only as Vg - vto.

## Fit

The fit first minimises the sum of ln(I_model / I_ngspice)^2 over the points above a floor by Levenberg-Marquardt with a forward-difference Jacobian. The floor is 10 pA, or a thousandth of the on current where that is lower, which happens where the whole sweep lies in subthreshold (nfet_01v8 at 0.4 V, for example, carries 0.42 nA at its on point). Four descents are run from two starts, and the lowest sum is kept. Each start takes vto and n from a grid and `is` in closed form, on every eighth point. From each start one descent frees every parameter, and the other first frees only vto, n, is, gamma, phi, eta, theta and lambda, with the rest neutral. The fitted vector is held inside fixed bounds (for example `is` between 1e-14 and 1e-2 A, vdibl between 5 mV and 1.1 kV). Without them, one n-channel sample of 200 ran along a flat valley to values of order 1e13 that cancelled inside the swept range, and its current fell to zero at Vg of 1 V. A descent stops when a step gains less than 1e-8 of the sum, or after 400 iterations.

Acceptance judges the largest error, where least squares weighs every point alike, so two minimax passes follow. Each descends on the sum of (w |I_model / I_ngspice - 1| / s)^p, with p of 8 and then 32 and s the largest weighted error at the pass's start, which leans towards the largest weighted error as p grows, and each is kept when it lowers that error. The judged points (above 1 % of the on current) weigh 1, the points between them and the floor 0.5, and the off point (Vgs 0, Vds vdd, Vsb 0) 1, even below the floor, where it is channel current. `tcl/lib.tcl` hands the weights to the fit, so that the fit and acceptance use the same region and bias points, and the fit returns both its least-squares and its minimax vector. The minimax vector is taken when its judged points lie within the 10 % limit or no further off than the least-squares vector's, which is taken otherwise. `cell eval` fits its devices the same way, except that it keeps the least-squares vector where that meets both limits: for the solver, least squares' smaller errors away from the worst point count for more than the worst point itself. With minimax fits of every device the shipped cell's paired read SNM in `check-shipped` had a difference sigma of 7.5 % of the ngspice sigma, against 3.2 % (`doc/model.md`, Devices).

The off point weighs 1 because the leakage figures of the cell rest on it. At one half, as first tried, the minimax fits of the shipped cell's n-channel devices at ss, 27 C, 0.6 V put their off currents 11.7 and 13.6 % low, twice their largest judged error, and the solver's cell leakage there 15.2 % below the bench, against 10.4 % at a weight of 1.

The swept off current of nfet_01v8, and of every n-channel device at -40 C, is mostly a leakage of about 10 fA that does not move with the gate: at Vds = vdd the current at Vgs 50 mV is 1.00 to 1.10 times that at 0 V there, against about 3.4 times for a channel current in subthreshold. No channel model can carry it, and a pass that chases it gives up the other points: with that point in the passes, the judged points of nfet_01v8 at ss, 0.6 V went 32.5 % off to pull it from -98.7 %. The off point therefore enters the passes only where the current at least doubles from Vgs 0 to 50 mV, and its error is reported as it is. Where it does enter and still cannot be reached at the judged points' price, the least-squares vector is kept: the pull-up 0.42/6.0 at fs, -40 C, 0.57 V, whose off current least squares puts 190 % high, came out of the passes with its judged points at 13.5 % against 12.1 %, and its hold SNM 3.3 mV from the bench against 0.3 mV (tests `lib-fit-unreachable-off`, `lib-guard`).

A pass over the judged points alone met the limits on the p-channel samples too, but let the points below 1 % of the on current, where the near-threshold cell works, reach 30 %.

A sample's fit depends on its own points alone, so the rows do not depend on the jobs or on the sample count. Each run's job slot (`tcl/slot.tcl`) runs ngspice and then fits its own sweep in the same process, so that the fits, about 0.5 s of CPU each for the p-channel device, run beside the other runs instead of after them in the command's own process.

A sample is accepted when the fitted current is within 10 % of ngspice at every point whose current exceeds 1 % of the on current (Vgs = Vds = vdd, Vsb = 0), and the fitted off current (Vgs = 0, Vds = vdd, Vsb = 0) is within 20 %. A rejected sample stays in the library with `accepted` 0 and is named on stderr with its errors. The nominal device is judged the same way. The command fails when more than 5 % of the samples are rejected or the nominal device fails, after it has written the library, so that the rows can be read. The library reader refuses such a library, and `asaki lib show` lists it and says that it fails its limits. The build's table gives the residual, the largest errors and the off-current error over every fitted sample, the rejected ones included.

## Library file

The library is `DIR/lib/DEVICE_wW_lL_CORNER_TC_VV.csv`, written to a temporary name in the same folder and renamed, so an interrupted build leaves no library. Its header lines (`# key: value`) give the format (`asaki-library 2`), the kit (sky130A), the checksum of the kit's model files, the version of the fit, the device, its type, W, L, corner, supply, temperature, seed, sample count, the fit's current floor, the threshold's reference current, the command in full, the nominal device's fit and figures, the accepted and rejected counts, and a checksum of every other line of the file. The same command gives the same bytes whatever `-jobs` and `-dir`.

The kit checksum is taken over every file that the sections CORNER and CORNER_mm of `libs.tech/combined/sky130.lib.spice` load, each by its path under the kit and its content. The version of the fit is a checksum of `csrc/ekv.h`, `ekv.c`, `fit.h` and `fit.c`, taken when the extension is built, and of the numbers of the fit and its judgement in `tcl/lib.tcl` (floors, region, weights, limits, sweep grid and reference current). A library whose kit checksum or version differs from the running tool's is refused with an error that says to build it again, and `lib show` still lists it with a note. A library whose lines do not match its own checksum fails when read, and so does one whose header names another library than its file name.

| column | meaning |
|---|---|
| sample, seed | index from 1, and the `.option seed` of its run |
| delvto | the instance's delvto, V |
| vt, shift | constant-current threshold of the fit, and its change from the nominal, V; empty where the model does not reach the reference current within the swept gate range |
| n, ioff | slope factor, and the fitted off current in A |
| ion_sim, ioff_sim | ngspice's on and off currents, A |
| residual | rms of ln(I_model / I_ngspice) over the points above the floor |
| max_error, low_error, ioff_error | largest relative error above 1 % of the on current, the largest between that and the floor (not judged), and the off current's signed error |
| vto ... sharp | the other fitted parameters, as under Model |
| accepted | 1 or 0 |

A row whose fit failed carries empty fitted columns and `accepted` 0. The reader fails on a missing, repeated or garbled header line, changed columns, a field that is no number, a short or truncated file, counts that disagree with the rows, a row seed that does not follow from the header seed, a device type other than the kit's, lines that do not match the checksum, a file name other than the header's library, another kit or fit version, a rejected count over the limit, and a nominal fit that fails its limits.

## Threshold shift against delvto

`vt` in the library is a constant-current threshold of the fitted model: the gate voltage at which it carries 10 nA x W/L at Vds = 50 mV with the source at the bulk, looked for between 0 V and vdd. A model that does not reach that current within the sweep gives no threshold, because outside the range it was fitted to the model can fall again: nfet_01v8_lvt 0.42/0.15 at fs, -40 C, 0.57 V carries 0.65 nA at Vgs 0.57 V and 50 mV against the 28 nA of the reference, and its fit peaks at 82 nA near 0.8 V and falls to 0.6 pA at 1.07 V. `shift` is the sample's `vt` less the nominal's.

In this kit `delvto` does not move the threshold by its own value. An explicit delvto of -50 mV and +50 mV on the nominal device, in one ngspice run, moves this threshold by 0.971 of delvto for nfet_01v8_lvt 0.42/0.15 and by -0.912 of delvto for pfet_01v8_lvt 0.42/0.35 (test `lib-fixture-shift-ratio`). The p-channel sign is negative because a positive delvto makes the p-channel device stronger. The ngspice curves themselves show the same ratio, so it is not a fit error: every accepted sample lies within 0.14 mV (n-channel) and 1.30 mV (p-channel) of the ratio times its delvto (tests `lib-fixture-shift-measured-nmos` and `-pmos`). Every other parameter of the sampled instances is that of the nominal. A likely cause is the mobility model of these bins (mobMod 0 with a negative `ua`), in which the mobility rises with the threshold. The shift of a library sample is therefore 0.97 (n-channel) or -0.91 (p-channel) times its delvto, and a normalised shift taken from delvto overstates the p-channel spread by about 9 %. A reviewer's read of this command found the p-channel response to depend on bias as well: the cell's pull-up, 0.42/6.0, moves by 0.914 of delvto at 10 nA x W/L but by 0.77 of it at Vgs 0.6 V, Vds 0.05 V. A single threshold shift cannot carry a p-channel sample, and `cell eval` must fit each size at an explicit delvto either side of the nominal. The design review holds this as R17.

## Committed libraries

`make libs` builds both libraries of the usage lines into `build/libs` with every core and copies them to `tests/fixtures/lib/`. CI rebuilds the first 8 samples of the n-channel library and compares the rows (`lib-fixture-rebuild`). A change to the model, its fit or the kit changes the version or the kit checksum that the libraries record, and the tests refuse them until `make libs` has built them again. Figures from `make libs` run on 2026-12-25 on the working tree that became the commit of this document, with the minimax passes:

| figure | nfet_01v8_lvt 0.42/0.15 | pfet_01v8_lvt 0.42/0.35 |
|---|---|---|
| samples accepted | 200 of 200 | 200 of 200 |
| rejected, limit 10 | 0 | 0 |
| delvto mean, sigma | -1.08 mV, 19.83 mV | 0.56 mV, 25.38 mV |
| nominal threshold (10 nA x W/L) | 509.4 mV | 178.2 mV |
| nominal off current | 0.30 pA | 1.46 nA |
| nominal largest error, off current error | 1.1 %, -1.0 % | 5.9 %, +4.3 % |
| residual rms over every sample, median and largest | 0.83 %, 1.24 % | 4.90 %, 5.75 % |
| largest error above 1 % of Ion, median, 90 %, largest | 1.1 %, 1.3 %, 1.5 % | 5.9 %, 6.4 %, 6.8 % |
| largest error below 1 % of Ion, median and largest (not judged) | 2.1 %, 3.1 % | 12.2 %, 13.7 % |
| off current error, range | -1.5 to -0.9 % | +3.0 to +6.3 % |
| shift less delvto (less minus delvto for the p-channel device), range | -1.49 to +1.77 mV | -6.90 to +6.11 mV |
| samples whose shift is more than 2 mV from delvto | 0 | 79 of 200 |
| slope of shift against delvto | 0.966 | -0.910 |

Before the minimax passes the same builds gave 200 and 158 accepted samples, largest errors of 5.8 % and 14.0 %, residuals of 0.69 % and 4.15 % at their largest, and a p-channel slope of -0.893. The passes trade a little of the least-squares residual for the largest error. The p-channel shift offsets are the kit's own ratio of -0.912 (under Threshold shift against delvto) applied to a delvto sigma of 25 mV, not fit errors: the slope now lies within 0.2 % of that ratio.

One deck of 400 nfet_01v8_lvt 0.42/0.15 instances under one seed gives a delvto spread of 20.31 mV, against 19.83 mV over the 200 library samples.

Both libraries meet every limit. A second ngspice run of the nominal devices at three bias points off the sweep grid (`lib-fixture-nominal-ngspice`, in the test run of the commit of this document) agrees within 1.3 % for the n-channel device and within 7.8 % for the p-channel device, whose largest error lies at Vg 0.6, Vd 0.2, Vs 0 V, between the swept drain voltages (11.9 % before the minimax passes).

## Attempts on the p-channel fit

The p-channel device at L 0.35 um is in moderate or strong inversion over most of the sweep (its threshold is 179 mV in the mirrored frame), and the errors ripple by about 5 % along Vgs at every Vsb. Fitted to its Vsb = 0 curves alone, the model reaches 3.8 % largest error on the nominal device. Fitted to each Vsb on its own it gives 6.5, 8.5, 9.7 and 10.0 % at 0, 0.15, 0.3 and 0.45 V, so parameters that move with Vsb cannot close the gap. Largest error on the nominal p-channel device (mismatch samples in parentheses where run), each refitted on the same prototype sweeps:

| model | parameters | nominal pfet | nominal nfet 0.42/0.15 |
|---|---|---|---|
| slope factor, linear body coefficient, DIBL, exponential theta, lambda, nb | 8 | 26.8 % | 9.2 % |
| plus theta on the mean charge and kappa on the charge difference | 9 | 28.8 % | 8.1 % |
| plus nd and a saturating DIBL | 11 | 15.0 % | 7.3 % |
| plus a square-root body effect with a fitted phi | 12 | 10.0 % | 4.7 % |
| plus theta2 | 13 | 10.8 % (8 to 14.5 % over 24 samples) | 2.5 % |
| plus a fitted charge exponent in place of 2 | 14 | 9.7 % | up to 9.1 % on samples, second minima |
| saturation as a denominator 1/(1 + k^2 (F - R)) | 13 | 39 % | 91 % |
| specific current proportional to the slope factor | 14 | 10.3 % | 6.4 % |
| theta or eta moving with Vsb | 14 | 10.4 %, 10.0 % | 4.5 %, 2.5 % |
| sharpness of the transition, least squares alone | 14 | 9.1 % (6 of 24 samples over 10 %) | 2.4 % |
| the same model with the minimax passes (shipped) | 14 | 5.9 % (200 of 200 samples within 10 %, largest 6.8 %) | 1.1 % |
| sharpness, is, theta, theta2 and kappa each linear in Vsb | 19 | 9.4 % | |
| an extra weak-inversion factor, with lambda only beyond pinch-off | 16 | 12 of 28 p-channel sweeps accepted | one fit 0.97 V off |

The staged descent, the bounds and the four starts changed neither library device's figures by more than a few tenths of a percent, except where they removed a runaway fit. The model was not the limit: the least-squares fit traded the 1160 judged points of the p-channel sweep against the 776 below them, and the minimax passes, on the same model, bring every sample within the limits. Before them, on the prototype sweeps of the cell's own sizes at tt, the fit gave 5.9 % (nfet 0.84/0.35), 8.1 % (nfet 1.68/0.80) and 7.6 % (pfet 0.42/6.0) largest error, and the pull-up's off current was 55 % high because its ngspice off current, 0.34 pA, lies below the 10 pA floor. The off point now enters the passes even below the floor. The design review holds the failed library as R18.

## Conditions of the screen

`asaki size` screens at fs, -40 C, 0.57 V, and its threshold study runs nfet_01v8 against nfet_01v8_lvt at 0.6 V and 0.4 V. Under least squares with the fixed floor these fits stopped: the threshold search ran outside the sweep, and nfet_01v8 at 0.4 V left 18 points above 10 pA. With the floor tied to the on current, the threshold kept inside the sweep and the minimax passes, every fit of the probe below completes. Nominal fits as `lib build` makes them, largest error above 1 % of Ion and off-current error, from a probe script run on 2026-12-25 on the tree of the commit of this document (`cell eval` keeps least squares where it meets the limits, so its fits of these devices can differ):

| device | condition | on current | largest error | off current error |
|---|---|---|---|---|
| nfet_01v8 0.42/0.15 | tt, 27 C, 0.6 V | 100 nA | 8.2 % | -12.7 % |
| nfet_01v8 0.42/0.15 | ss, 27 C, 0.6 V | 16 nA | 1.6 % | -98.7 % |
| nfet_01v8 0.42/0.15 | fs, 27 C, 0.6 V | 5.7 nA | 1.3 % | -97.2 % |
| nfet_01v8 0.42/0.15 | tt, 27 C, 0.4 V | 0.42 nA | 2.0 % | -59.7 % |
| nfet_01v8 0.42/0.15 | ss, 27 C, 0.4 V | 30 pA | 4.3 % | -96.6 % |
| nfet_01v8 0.42/0.15 | ff, 27 C, 0.4 V | 2.4 nA | 1.1 % | +0.3 % |
| nfet_01v8 0.42/0.15 | fs, -40 C, 0.57 V | 0.11 nA | 1.0 % | -100 % |
| nfet_01v8_lvt 0.42/0.15 | fs, -40 C, 0.57 V | 1.8 nA | 1.3 % | -99.8 % |
| nfet_01v8_lvt 0.84/0.15 | ss, 27 C, 0.4 V | 2.1 nA | 1.3 % | -1.2 % |
| nfet_01v8_lvt 0.84/0.15 | fs, 27 C, 0.4 V | 1.4 nA | 4.4 % | -4.4 % |
| pfet_01v8_lvt 0.42/0.35 | fs, -40 C, 0.57 V | 3.8 uA | 4.7 % | +1.1 % |

`asaki lib build -dev nfet_01v8 -w 0.42 -l 0.15 -samples 200 -seed 21` (run on 2026-12-25 on the tree of this document) accepts 103 samples and rejects 97, every one on its off current, which reaches -99.7 %. The largest judged error of any sample is 9.6 %, and the nominal fit meets both limits (8.2 % and -12.7 %). A sample of higher threshold (its delvto spread is 61.6 mV) carries less channel current at Vgs 0, so the leakage takes over its off current.

The off currents that the fit misses are a leakage of about 10 fA that does not move with the gate: at Vds = vdd the current at Vgs 50 mV is 1.00 to 1.10 times that at 0 V in each of these, against about 3.4 times for a channel current. It appears at every corner and at -40 C alike, and a channel model cannot carry it. Where it dominates, the fit keeps the judged points and reports the off current as it is. The nfet_01v8 library at tt, 0.6 V therefore fails on its rejected samples, and `cell eval -n nfet_01v8` takes only its samples' delvto, with a note. The leakage figure of a cell of these devices at these conditions lacks that leakage. `cell eval` names every device fit beyond the limits in a note. The shifted fits of each size start from their neighbour's vto moved by the step. From the neighbour as it was, the descent stalled in deep subthreshold, and the usage cell's fits at fs, -40 C, 0.57 V reached 171 % at +85 mV, with `asaki check -corner fs` giving a read SNM sigma error of 25.1 % and a pairing of 61.7 % on 8 samples of seed 5. With the moved start every shift of those fits lies within 6.1 %, and the same check gives a paired mean error of 0.12 mV, a sigma error of 0.7 % and a pairing of 1.5 %. At fs, 27 C, 0.4 V, where the usage cell holds no state at all (read SNM of -2.7 mV in ngspice), it gives 0.07 mV, 3.9 % and 4.8 %. The tests `cell-conditions-*` run `cell eval` of the usage cell at each of these conditions.

## Time

A run costs about 2.6 s of CPU when it runs alone, nearly all of it ngspice loading the kit's models, and about 3.4 to 5 s of wall time when eight run at once on this machine. Each run's job slot then fits its own sweep: about 0.3 s for the n-channel device and 0.7 s for the p-channel device on the committed nominal sweeps, the least-squares fit, the minimax passes and the judgement together. `make bench` starts as many ngspice processes at once as the build has jobs, each loading the same `_mm` section, three times, and takes the median wall time as one start. It then times both usage lines with those jobs. The bound is samples x start / jobs, and the budget is 1.2 times the bound. `tclsh benches/speed/lib_build.tcl -jobs 8`, the library part of `make bench`, run on 2026-12-25 on the tree of the commit that adds the minimax passes, 8 cores, nothing else running:

| build | jobs | one start | bound | build | ratio |
|---|---|---|---|---|---|
| nfet_01v8_lvt 0.42/0.15, 200 samples | 8 | 5.23 s | 130.8 s | 117.0 s | 0.90 |
| pfet_01v8_lvt 0.42/0.35, 200 samples | 8 | 5.23 s | 130.8 s | 126.9 s | 0.97 |

The three rounds of the start took 6.20, 4.81 and 5.23 s. The same script on the tree of f073157 gave one start of 3.44 s and the builds in 76.7 and 77.0 s, and `make libs` on the tree of this table took 1.9 min for both builds, so the machine ran slower during this run than during that one. One run of the script cannot tell 1.0 from 1.2, as an earlier pair of runs of 2.98 and 3.50 s showed, and the p-channel build, whose fits cost three times those of the n-channel build, is the one that comes nearest the budget.

## Tests

`tests/lib.test` holds the tests of this command. It checks the model against a hand calculation with the source 0.1 V above the bulk (design review R4), the body effect's sense, the symmetry, and the fits of the two committed nominal sweeps in `tests/fixtures/sweep/`. It holds a case on each side of each acceptance limit, and the worst point found in either order. The committed libraries' shifts are compared with delvto and with the ngspice ratio. The nominal fits are compared with a second ngspice run. The weights, the relative floor, the threshold outside the sweep and the choice between the least-squares and minimax fits each have their cases, and an off current that no model reaches must not be bought with the judged points. The first 8 samples are rebuilt, one seed is built twice, and a run is ended while its samples run. Every bad input of the command is refused. Ten damaged libraries fail when read, two libraries edited after they were written fail on their checksum, one of other kit files and one of another fit version are refused, and the reader refuses a library with too many rejected samples and one whose nominal fit fails. The work-folder lock and the ending of runs on a signal are tested in `tests/work.test`.
