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

The fit minimises the sum of ln(I_model / I_ngspice)^2 over the points above 10 pA by Levenberg-Marquardt with a forward-difference Jacobian. Four descents are run from two starts, and the lowest sum is kept. Each start takes vto and n from a grid and `is` in closed form, on every eighth point. From each start one descent frees every parameter, and the other first frees only vto, n, is, gamma, phi, eta, theta and lambda, with the rest neutral. The fitted vector is held inside fixed bounds (for example `is` between 1e-14 and 1e-2 A, vdibl between 5 mV and 1.1 kV). Without them, one n-channel sample of 200 ran along a flat valley to values of order 1e13 that cancelled inside the swept range, and its current fell to zero at Vg of 1 V. A descent stops when a step gains less than 1e-8 of the sum, or after 400 iterations. A sample's fit depends on its own points alone, so the rows do not depend on the jobs or on the sample count.

A sample is accepted when the fitted current is within 10 % of ngspice at every point whose current exceeds 1 % of the on current (Vgs = Vds = vdd, Vsb = 0), and the fitted off current (Vgs = 0, Vds = vdd, Vsb = 0) is within 20 %. A rejected sample stays in the library with `accepted` 0 and is named on stderr with its errors. The command fails when more than 5 % of the samples are rejected, after it has written the library, so that the rejected rows can be read. The library reader refuses such a library, and `asaki lib show` lists it and says that it fails its limits.

## Library file

The library is `DIR/lib/DEVICE_wW_lL_CORNER_TC_VV.csv`, written to a temporary name in the same folder and renamed, so an interrupted build leaves no library. Its header lines (`# key: value`) give the format, the kit (sky130A), device, its type, W, L, corner, supply, temperature, seed, sample count, the fit's current floor, the threshold's reference current, the command in full, the nominal device's fit and figures, and the accepted and rejected counts. The same command gives the same bytes whatever `-jobs` and `-dir`.

| column | meaning |
|---|---|
| sample, seed | index from 1, and the `.option seed` of its run |
| delvto | the instance's delvto, V |
| vt, shift | constant-current threshold of the fit, and its change from the nominal, V |
| n, ioff | slope factor, and the fitted off current in A |
| ion_sim, ioff_sim | ngspice's on and off currents, A |
| residual | rms of ln(I_model / I_ngspice) over the fitted points |
| max_error, ioff_error | largest relative error above 1 % of the on current, and the off current's signed error |
| vto ... sharp | the other fitted parameters, as under Model |
| accepted | 1 or 0 |

A row whose fit failed carries empty fitted columns and `accepted` 0. The reader fails on a missing or garbled header line, changed columns, a field that is no number, a short or truncated file, counts that disagree with the rows, a row seed that does not follow from the header seed, a device type other than the kit's, and a rejected count over the limit.

## Threshold shift against delvto

`vt` in the library is a constant-current threshold of the fitted model: the gate voltage at which it carries 10 nA x W/L at Vds = 50 mV with the source at the bulk. `shift` is the sample's `vt` less the nominal's.

In this kit `delvto` does not move the threshold by its own value. An explicit delvto of -50 mV and +50 mV on the nominal device, in one ngspice run, moves this threshold by 0.971 of delvto for nfet_01v8_lvt 0.42/0.15 and by -0.912 of delvto for pfet_01v8_lvt 0.42/0.35 (test `lib-fixture-shift-ratio`). The p-channel sign is negative because a positive delvto makes the p-channel device stronger. The ngspice curves themselves show the same ratio, so it is not a fit error: every accepted sample lies within 0.14 mV (n-channel) and 1.30 mV (p-channel) of the ratio times its delvto (tests `lib-fixture-shift-measured-nmos` and `-pmos`). Every other parameter of the sampled instances is that of the nominal. A likely cause is the mobility model of these bins (mobMod 0 with a negative `ua`), in which the mobility rises with the threshold. The shift of a library sample is therefore 0.97 (n-channel) or -0.91 (p-channel) times its delvto, and a normalised shift taken from delvto overstates the p-channel spread by about 9 %. A reviewer's read of this command found the p-channel response to depend on bias as well: the cell's pull-up, 0.42/6.0, moves by 0.914 of delvto at 10 nA x W/L but by 0.77 of it at Vgs 0.6 V, Vds 0.05 V. A single threshold shift cannot carry a p-channel sample, and `cell eval` must fit each size at an explicit delvto either side of the nominal. The design review holds this as R17.

## Committed libraries

`make libs` builds both libraries of the usage lines into `build/libs` with every core and copies them to `tests/fixtures/lib/`. CI rebuilds the first 8 samples of the n-channel library and compares the rows (`lib-fixture-rebuild`). Figures from the libraries built on 2026-12-25 from the working tree that became the commit of this document:

| figure | nfet_01v8_lvt 0.42/0.15 | pfet_01v8_lvt 0.42/0.35 |
|---|---|---|
| samples accepted | 200 of 200 | 158 of 200 |
| rejected, limit 10 | 0 | 42 |
| delvto mean, sigma | -1.08 mV, 19.83 mV | 0.56 mV, 25.38 mV |
| nominal threshold (10 nA x W/L) | 509.4 mV | 179.0 mV |
| nominal off current | 0.29 pA | 1.45 nA |
| residual rms over every sample, median and largest | 0.53 %, 0.69 % | 3.76 %, 4.15 % |
| largest error above 1 % of Ion, median, 90 %, largest | 2.4 %, 4.1 %, 5.8 % | 9.1 %, 11.1 %, 14.0 % |
| off current error, range | -9.7 to -0.9 % | +2.0 to +4.2 % |
| shift less delvto (less minus delvto for the p-channel device), range | -1.30 to +1.65 mV | -1.83 to +7.20 mV |
| samples whose shift is more than 2 mV from delvto | 0 | 54 of 158 |
| slope of shift against delvto | 0.968 | -0.893 |

One deck of 400 nfet_01v8_lvt 0.42/0.15 instances under one seed gives a delvto spread of 20.31 mV, against 19.83 mV over the 200 library samples.

The n-channel library meets every limit. The p-channel library does not: 42 samples exceed the 10 % current limit, all at Vgs = 0.6 V with Vds of 0.3 V or vdd and the source at the bulk, where the model overstates the on current. The rejected samples are the weaker ones (mean delvto -34.7 mV against +9.9 mV for the accepted). A second ngspice run of the nominal devices at three bias points off the sweep grid (`lib-fixture-nominal-ngspice`) agrees within 1.4 % for the n-channel device and within 2.6 % at two of three points for the p-channel device, but is 11.9 % high at Vg 0.6, Vd 0.2, Vs 0 V.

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
| sharpness of the transition (shipped) | 14 | 9.1 % (6 of 24 samples over 10 %) | 2.4 % |
| sharpness, is, theta, theta2 and kappa each linear in Vsb | 19 | 9.4 % | |
| an extra weak-inversion factor, with lambda only beyond pinch-off | 16 | 12 of 28 p-channel sweeps accepted | one fit 0.97 V off |

The staged descent, the bounds and the four starts changed neither library device's figures by more than a few tenths of a percent, except where they removed a runaway fit. On the prototype sweeps of the cell's own sizes at tt the shipped fit gives 5.9 % (nfet 0.84/0.35), 8.1 % (nfet 1.68/0.80) and 7.6 % (pfet 0.42/6.0) largest error, but the pull-up's off current is 55 % high: its ngspice off current, 0.34 pA, lies below the fit's 10 pA floor, where the model only extrapolates. The p-channel library stays open in `signoff/pending` with these figures, and the design review holds it as R18.

## Time

A run costs about 2.6 s of CPU when it runs alone, nearly all of it ngspice loading the kit's models, and about 3.4 to 3.9 s of wall time when eight run at once on this machine. A fit takes 0.15 to 0.3 s in the command's own process while the next runs go on. `make bench` starts as many ngspice processes at once as the build has jobs, each loading the same `_mm` section, three times, and takes the median wall time as one start. It then times both usage lines with those jobs. The bound is samples x start / jobs, and the budget is 1.2 times the bound. `make bench`, run on 2026-12-25 on the tree of the commit that adds this table, 8 cores, nothing else running:

| build | jobs | one start | bound | build | ratio |
|---|---|---|---|---|---|
| nfet_01v8_lvt 0.42/0.15, 200 samples | 8 | 3.44 s | 85.9 s | 76.7 s | 0.89 |
| pfet_01v8_lvt 0.42/0.35, 200 samples | 8 | 3.44 s | 85.9 s | 77.0 s | 0.90 |

An earlier run of the script, on the working tree just before commit 4e8c68e, gave 0.84 and 0.83, with one start at 3.85 s.

Both builds are inside the budget. The p-channel build fails its rejection limit at the end, as under Committed libraries, after the time is spent. A run of the build is faster than a start measured with every process beginning at once, because the sample runs stagger.

`make bench` on the tree of f073157 (2026-12-25, nothing else running) gave one start at 2.98 s, the n-channel build in 82.1 s (ratio 1.10) and the p-channel build in 90.3 s (ratio 1.21), over its budget. The script run again at once gave one start at 3.50 s, 80.7 s (0.92) and 89.8 s (1.03). The builds took the same time both times; the start, a median of three rounds, moved by 15 %, and the rounds themselves spanned 2.96 to 3.97 s. One run of the script therefore cannot tell 1.0 from 1.2. The fit of the committed prototype sweeps takes the same time in the extension of 1db2475 and of f073157 (0.27 and 0.28 s for the p-channel device), so the builds' 5 to 17 % over the table above is not the fit's.

## Tests

`tests/lib.test` holds the tests of this command. It checks the model against a hand calculation with the source 0.1 V above the bulk (design review R4), the body effect's sense, the symmetry, and the fits of the two committed nominal sweeps in `tests/fixtures/sweep/`. It holds a case on each side of each acceptance limit, and the worst point found in either order. The committed libraries' shifts are compared with delvto and with the ngspice ratio. The nominal fits are compared with a second ngspice run. The first 8 samples are rebuilt, one seed is built twice, and a run is ended while its samples run. Every bad input of the command is refused, nine damaged libraries fail when read, and the reader refuses the failed p-channel library.
