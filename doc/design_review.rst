Design review
=============

The findings of the design review of the architecture, R1 to R12, the cases of a second reading of it, R13 and R14, the cases found with the repairs of the bitcell tools, R15 and R16, the cases found with the device library builder and a reviewer's read of it, R17 to R23, the cases found with the cell solver and a reviewer's read of it, R24 to R34, the cases found with ``asaki check`` and a reviewer's read of it, R35 to R39, the repairs of the device library and the work folder and a reviewer's read of them, R40 to R45, the repairs of the cell solver's margins and table and a reviewer's read of them, R46 to R49, the deadlock of the signal trap, R50, the thin-cell floorplan and a reviewer's read of it, R51 and after, and T1, T4 and T5 of the third reading of the architecture, which keeps its number from *Design review of the architecture*, Third reading. Each row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it, and whether that test exists yet. A test that exists runs in CI unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 26 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - exists
   * - R1
     - The write trip voltage of the starting cell (PD 0.84/0.35, PG 1.26/0.50, PU 0.42/3.0) falls from 111 mV at fs, 27 C, 0.6 V to 67 mV at fs, -40 C, 0.57 V, and the crossings as first planned never ran fs.
     - serious
     - Locked row ``write_trip_range`` at every corner and both ends of temperature and supply. The cell was grown to PU 0.42/6.0 and PG 1.68/0.80, which give 112 mV there on the schematic (``doc/bitcell.md``).
     - ``write_trip_range`` on the extracted cell in ``signoff run signoff/sram6t.toml``, 111.5 mV at fs, -40 C, 0.57 V (``.ci/run`` of d2b8701)
     - yes
   * - R2
     - Dummies tied by a single rule short WL[7:0] to VSS and BL/BLB to VDD, because mirrored neighbours share word-line poly and bit-line contacts.
     - serious
     - Dummy ties follow the dummy's place in the ring, and the placing script writes the tile's schematic.
     - lvs of ``asaki_array8x8`` with every WL, BL and BLB on its own net; pattern test with half-selected side dummies
     - no, the tile is not built
   * - R3
     - Halving the pull-down or doubling the pass gate cannot fail a read row, and a size patch against a hand-written schematic fails LVS instead.
     - serious
     - The schematic is written from ``layout/sizes.tcl``, so a size patch changes both views. One ``[[fault]]`` entry per row. The cell is not weakened to catch them, and the four entries stand as listed misses in ``signoff/pending`` with the read SNM of the patched cell.
     - signoff faults ``halved_pull_down``, ``halved_pull_down_tt``, ``doubled_pass_gate``, ``doubled_pass_gate_tt``. The patched cells give 106.9 mV (tt) and 58.7 mV (sf) with the pull-down halved, and 92.4 mV (tt) and 44.8 mV (sf) with the pass gate doubled (hold and read benches at a gmin of 1e-15 S since R30). ``short_pfet_lvt`` is caught by drc (poly.1b).
     - yes
   * - R4
     - A compact model without a bulk terminal puts the read SNM about 12.7 mV low at tt.
     - serious
     - Bulk-referenced EKV model with a body-effect term; ``lib build`` sweeps three source-to-bulk voltages.
     - ``lib-model-hand``: the C model at Vg = Vd = 0.6 V, Vs = 0.1 V, Vb = 0 against a hand calculation; ``lib-model-body-sense``: the same Vgs and Vds carry less current with the source 0.1 V above the bulk; ``lib-fixture-nominal-ngspice``: the nominal fits at Vg 0.55, Vd 0.6, Vs 0.1 V against a second ngspice run (n-channel +0.1 %, p-channel -2.6 %); paired ``check`` in signoff's ``model`` bench, +0.387 mV of read SNM over 40 samples of the extracted cell at tt (``doc/model.md``)
     - yes
   * - R5
     - The usage commands act on different cells, and the model bench at signoff's header has no mismatch.
     - serious
     - A current cell record read by ``check``, ``size`` and ``osc size``; the model bench loads the ``_mm`` section itself.
     - tcltest of the six usage commands in order from an empty work folder; so far ``check-usage-lines`` (both ``lib build`` lines, ``cell eval`` and ``check`` in one tclsh, three samples that differ), ``cell-eval-usage``, ``cell-record-missing``, ``cell-record-garbled``, ``check-no-record`` and ``check-netlist-other-pass-gate``; the model bench loads ``tt_mm`` and its 40 samples differ (``check`` stops when two draw the same ``delvto``)
     - in part: ``size`` and ``osc size`` are not built
   * - R6
     - CI as first planned takes about 100 minutes on two cores.
     - serious
     - CI budgeted in CPU minutes and held to 100; libraries committed as fixtures.
     - ``/usr/bin/time`` of a whole ``.ci/run`` pinned to two cores, as ``make bench`` runs it. On a clean clone of commit b0000c3 with an empty HOME and ``taskset -c 0,1``, it took 3.1 CPU minutes (176 s user, 10 s system) and 2 min 22 s of wall time.
     - yes, measured outside CI
   * - R7
     - ``asaki size -area 4.5`` has no legal candidate to rank.
     - serious
     - Every candidate ranked with misses flagged, and the smallest area that meets every row printed.
     - the usage line prints a non-empty table; an area under the smallest cell fails
     - no, the sizing tool is not built
   * - R8
     - nfet_01v8 mismatch does not follow 1/sqrt(WL), so scaled libraries understate its sigma about twofold.
     - moderate
     - The spread at each size is measured from 100 mismatch instances.
     - ``cell-spread-*``: the device fit's spread of delvto at nfet_01v8_lvt 0.84/0.35, nfet_01v8 0.42/0.15 and pfet_01v8_lvt 0.42/6.0 against 150 instances of another seed, within 15 % (9.83 against 9.72 mV, 55.62 against 54.71 mV, 6.70 against 6.63 mV). The spread stays that of delvto, and each drawn delvto is mapped through the device's fits at explicit shifts (R17); ``cell-on-spread-*`` holds the resulting on-current spread against ngspice
     - yes
   * - R9
     - The ring tracks the n-channel read path but precharge is p-channel, so at sf a precharge counted in ring edges leaves the bit line low.
     - moderate
     - Precharge has its own count sized at sf; the bench checks each bit line above 0.9 vdd at every word-line rise.
     - pattern test at sf
     - no, the sequencer is not built
   * - R10
     - A one-pair replica moves each oscillator by the read-current sigma of 10 %.
     - moderate
     - Replica of 16 pairs, ``osc size`` aims for 1.6, and a project row holds tracking under 30 mismatch samples.
     - track bench at tt with 30 samples
     - no, the oscillator is not built
   * - R11
     - A 0.42 um mirror diode clamps the bias branch, so pulse over read time spans a factor of 3.25 over the corners.
     - moderate
     - Mirror diode of at least 4.2 um and a scaled bias branch that runs only under EN.
     - track bench at every corner and the crossings
     - no, the oscillator is not built
   * - R12
     - ``cell eval`` of 1000 cells at five corners takes about 45 s on one core against 10 s.
     - moderate
     - One walk of the written node for the trip voltage, worker processes, and the budget stated per core.
     - ``make bench`` (``benches/speed/cell_eval.tcl``): 16.3 s with ``-jobs 1`` and 3.2 s with ``-jobs 8`` for 1000 cells at five corners, 176 times faster per cell-sample and 141 times per read butterfly than ngspice's in-process loop (``doc/model.md``)
     - yes, measured outside CI
   * - R13
     - A row read right after it is written starts with a half-charged storage node. The n-channel pass gate cannot lift the 1 side at 0.6 V, so the 6 um pull-up alone finishes the write: after a 4 ns write the new 1 is at 20 mV at sf and needs 300 ns to reach 0.9 vdd, and a read 1 ns later leaves Q at 0.18 V and QB at 0.21 V (``benches/studies/write_recovery.sp``, schematic cell, ``doc/bitcell.md``). A pattern that writes every row before reading any reports no error.
     - serious
     - Rule for the sequencer: a write is followed by its own recovery count before the next access, sized on the extracted cell at sf, -40 C and 0.57 V, with margin for mismatch. The pattern test reads a row right after writing it, also at the ends of the operating range.
     - pattern test with a read of the row just written at sf; ``benches/studies/write_recovery.sp`` outside CI
     - the study exists; the pattern test does not, the sequencer is not built
   * - R14
     - The first word-line pulse after EN rises from idle is set while the mirror gates still settle, so it can fall outside 1.2 to 3.0 read times; a bench of the settled ring, or a pattern test with EN held high, passes. Nobody is named to drive EN, and a ring clocked by CLK alone cannot restart its sequencer. Found by reading; not simulated, since the oscillator is not built.
     - moderate
     - Rule for the oscillator and sequencer: the requester holds EN until precharge ends, and the word line opens only after a fixed number of start-up edges. The track bench measures the first pulse after EN rises from idle.
     - track bench from idle at every corner
     - no, the oscillator is not built
   * - R15
     - At sf (27 C and every range end) and at ss (27 C and the -40 C ends) the read butterfly crosses five times, and its middle point is stable: at sf, 27 C, 0.6 V it lies at Q = QB = 0.285 V, where each curve has a slope of about -0.78, a loop gain of about 0.61. The inner lobes reach 19.7 mV at sf, -40 C, 0.57 V (13.8 mV at 27 C, 0.6 V; read bench on the schematic cell), and 28 of 30 sf mismatch samples show them, a count taken from the probe behind the repair issue and not run again. The SNM routine took the largest square over every lobe between the first and the last crossing, so an inner lobe that grew larger than an outer one would have been reported as the margin. A read that starts with less than about 0.25 V between Q and QB is captured by the middle point: at sf, 27 C, 0.6 V the cell started at 0.405/0.165 V returns to 0.285 V, and started at 0.415/0.155 V leaves for Q high (``benches/studies/read_middle.sp``, schematic cell, outside CI). The read right after a write in R13 starts there.
     - serious
     - The margin of each stored state is the square in the lobe next to that state, found as the stable crossing with Q - QB beyond vdd/2 on its side, and ``benches/snm.tcl`` prints the number of crossings. R13's recovery count keeps a read away from the middle point.
     - ``snm-five-inner-smaller``, ``snm-five-inner-larger``, ``snm-script-five-crossings`` and ``bench-read-sf-crossings`` in ``make test``; pattern test at sf with a read of the row just written
     - the tests of the routine exist; the pattern test does not
   * - R16
     - Under mismatch the write trip at fs, -40 C, 0.57 V has a mean of 112.6 mV and a sigma of 4.85 mV on the BL side over 60 samples (seeds 9201 to 9260, schematic cell, from the probe behind the repair issue and not run again here), so the 100 mV limit lies 2.5 sigma below the mean, and one sample of the 60 gives 99.4 mV on the BLB side. The nominal row ``write_trip_range`` passes at 111.8 mV and hides it.
     - serious
     - Locked row ``write_trip_range_mc``: mean minus three sigma of 30 samples at fs, -40 C, 0.57 V, at least 100 mV. The cell is not changed here. ``asaki size`` judges every row under mismatch and chooses the next cell.
     - ``write_trip_range_mc`` in ``signoff run signoff/sram6t.toml``: 94.3 mV on the extracted cell (``.ci/run`` of d2b8701), open in ``signoff/pending``. The write bench first wrote only the BL side and gave 96.3 mV. It now writes each side from its own stored state and reports the lower (``bench-write-sides-pu0``, ``bench-write-sides-pu1``), so a sample that is weaker on the BLB side counts.
     - yes, the row misses
   * - R17
     - In this kit ``delvto`` does not move a device's threshold by its own value. An explicit delvto of -50 and +50 mV on the nominal device moves the gate voltage at 10 nA x W/L and Vds 50 mV by 0.971 of delvto for nfet_01v8_lvt 0.42/0.15 and by -0.912 of it for pfet_01v8_lvt 0.42/0.35, in ngspice itself; every other instance parameter of a sample equals the nominal's. So the rule that a sample's fitted threshold moves by its own delvto fails for 54 of the 158 accepted p-channel library samples, by up to 7.2 mV, and a cell drawn with delvto as its threshold shift would overstate the p-channel spread by about 9 %.
     - moderate
     - The library carries the fitted threshold shift (``shift``) beside delvto, and ``doc/library.md`` gives the ratio. A reviewer's read of the library builder found that one ratio a size is not enough for the p-channel devices. Their response to delvto depends on bias: the pull-up 0.42/6.0 moves by 0.914 of delvto at 10 nA x W/L but by 0.770 of it at Vgs 0.6, Vds 0.05 V and 0.834 at Vds 0.6 V, so a threshold shift of 0.914 x delvto would put the pull-up's on-current spread 19 % high. The n-channel ratio depends on size (0.971 at 0.42/0.15, 0.986 at 0.84/0.35, 0.994 at 1.68/0.80). So the nominal-fit run of ``cell eval`` at each size must also fit the device at an explicit delvto of about two sigma either side and carry each parameter's change per volt of delvto (at least vto, is and theta), and a drawn or paired sample's delvto is mapped through those changes. For the n-channel devices a ratio measured at each size is enough.
     - ``lib-fixture-shift-ratio``: the slope of shift against delvto over each committed library against the explicit-delvto run, within 2 % (0.968 against 0.971; -0.893 against -0.912, a listed miss until the libraries of R42 gave 0.966 and -0.910); ``lib-fixture-shift-pmos``, a listed miss (79 of 200 samples beyond 2 mV since R42); ``lib-fixture-shift-measured-nmos`` and ``-pmos``: every accepted sample within 2 mV of the ratio times its delvto (0.14 and 1.30 mV largest); the R8 test extended to the on-current spread at Vgs = vdd against ngspice
     - the library tests exist, with one listed miss since R42. ``cell eval`` fits each size at nine shifts of -4 to +4 sigma with vto, is, theta, theta2 and kappa free and interpolates between them; ``cell-on-spread-*`` gives the on-current spread within 2 % (n-channel) and 13 % (pull-up) of ngspice, and ``cell-mismatch-sample`` one read SNM within 0.2 mV
   * - R18
     - The EKV model does not hold the short p-channel device of the library's usage line, pfet_01v8_lvt 0.42/0.35 at tt, within the fit's limits. 42 of its 200 samples exceed the 10 % current limit against at most 10, all at Vgs 0.6 V with Vds 0.3 V or vdd and the source at the bulk, where the model overstates the on current by up to 14.0 %. The nominal fit is 11.9 % high at Vg 0.6, Vd 0.2 V, off the sweep grid. The n-channel library meets every limit.
     - serious
     - None at first. Twelve model variants were fitted to the same sweeps (``doc/library.md``, Attempts on the p-channel fit); none brought the nominal device under 9 % or every sample under 10 %. ``lib build`` writes the library with the rejected rows and fails, and ``asaki:lib-build`` stays open in ``signoff/pending`` with the figure. The cell's own pull-up, 0.42/6.0, fits within 7.6 % on a prototype sweep; ``cell eval`` takes nominal fits at the cell's sizes. Fixed by R42: the fit, not the model, was the limit, and with the minimax passes all 200 samples meet the limits, the largest at 6.8 %, and the nominal fit is 7.8 % high at Vg 0.6, Vd 0.2 V.
     - ``make libs``, which passes since R42; ``lib-fixture-nominal-ngspice``
     - yes
   * - R19
     - ``lib build`` writes a library that fails its rejection limit to the path a good build uses, and the reader took it without a word, so a later command in the same work folder would draw from the failed p-channel library. Found by the reviewer's read.
     - moderate
     - The reader refuses a library whose rejected samples exceed 5 % of its samples; ``lib show`` still lists it and says that it fails its limits.
     - ``lib-read-failed``, ``lib-show-failed``
     - yes
   * - R20
     - The time record of ``lib build`` against its parse bound was left empty in ``doc/library.md``, only the n-channel build was timed, and the cost given for one run was the CPU time under an 8-way load, not that of a run alone. Found by the reviewer's read.
     - moderate
     - ``make bench`` times both usage lines against the median of three rounds of starts, and ``doc/library.md`` records the run.
     - ``benches/speed/lib_build.tcl`` through ``make bench``, outside CI
     - yes, measured outside CI
   * - R21
     - A supply off the 5 mV sweep grid (``-vdd 0.6025``) passed the input checks and failed only after the runs, leaving run folders in an empty work folder, and errors raised inside the runs lacked the ``lib build:`` prefix. Found by the reviewer's read.
     - minor
     - The supply must be a whole number of 5 mV steps, checked before the work folder is touched, and errors from the runs carry the command's prefix.
     - ``lib-refused-grid``
     - yes
   * - R22
     - The n-channel test of the shift against delvto within 2 mV passes only while every |delvto| stays under about 69 mV, because the device moves by 0.971 of delvto; another seed could fail it with nothing wrong in the fit. Found by the reviewer's read.
     - minor
     - The test stays as the issue states it. Beside it each accepted sample is compared with the ratio that an explicit delvto gives in ngspice, which passes for both libraries.
     - ``lib-fixture-shift-measured-nmos``, ``lib-fixture-shift-measured-pmos``
     - yes
   * - R23
     - The reader did not check a library's header against itself or its rows: a file saying ``type: pmos`` for nfet_01v8_lvt, a seed other than the rows', or accepted and rejected counts that do not add up to the samples read without an error. Found by the reviewer's read.
     - minor
     - The reader checks the device type against the kit, each row's seed against the header seed and its index, and that accepted and rejected add up to the samples.
     - ``lib-read-type``, ``lib-read-seed``, ``lib-read-sum``
     - yes
   * - R24
     - The kit carries a corner's threshold skew in each instance's own ``delvto`` (-49 mV for the n-channel devices at sf), so the fit run's explicit ``delvto`` replaced it and every corner of ``cell eval`` gave the figures of tt. Found while writing the command.
     - serious
     - Each shift is added to the nominal device's own ``delvto``, which the device file keeps as ``base``.
     - ``cell-bench-*``: the nominal cell against the benches at all five corners
     - yes
   * - R25
     - The cell's leakage was taken as the current of both pull-downs at a state settled to 0.1 uV, and an on pull-down turns that error into picoamperes: 76 % high at ss and 31 % at ff. Found by the first comparison with the leak bench.
     - moderate
     - The state is settled to 10 pV and the leakage is the current from the supply and both bit lines, as the bench takes it.
     - ``cell-bench-ss-leakage`` and the other corners' leakage tests, within 15 %
     - yes
   * - R26
     - A device fit outside the library's limits went without a word. At -40 C the devices' off currents, about 10 fA, lie three decades under the fit's 10 pA floor, and the cell's leakage came out 2.3 times the bench's at fs and 1/34 of it at ss with a full table printed. Found by the reviewer's read.
     - serious
     - Every device is judged by the library's limits at its nominal fit, its off current and each shift, and one outside them is named under the table and in the result's ``warnings``. A floor under the cold off currents spoils the fit (up to 270 % off in the swept range), so the cold leakage is out of the model's reach; no leakage row is set at -40 C.
     - ``cell-fit-warnings``; ``cell-bench-fs--40-leakage`` and ``cell-bench-ss--40-leakage``, listed misses
     - yes, two listed misses
   * - R27
     - The write trip was taken at the first fold of the holding bit line. At sf a cell can fall from there onto the read butterfly's middle state with Q still above QB, and a slow sweep writes it only lower, by up to 39 mV. Found by the reviewer's read.
     - moderate
     - The trip is the least holding bit line from the held node down to where the node meets the other node, which a slow sweep reproduces. The write bench's DC sweep can land on either branch there; the shipped cell's binding corner is fs, where the butterfly crosses three times.
     - ``cell-trip-swept``: 16 sides at sf within 0.9 mV of a slow sweep, 3 of them falling onto the middle state first
     - yes
   * - R28
     - The write SNM took a failed write's old state as lost when Q - QB stayed under vdd/2 at a bit line of 0 V, and gave such a cell a positive margin. Found by the reviewer's read.
     - moderate
     - In the write butterflies any stable point on the old state's side of Q = QB keeps the old state.
     - ``cell-write-margin-sense``: over pass gates weakened in 50 mV steps the margin is positive exactly where the trip finds the cell written
     - yes
   * - R29
     - Every spread run used one seed, so 100 instances drew the same normal numbers at every size and corner, and every spread came out 8.7 % above the kit's A/sqrt(WL), setting every sigma of a cell that much high. The R8 test's 15 % cannot see it. Found by the reviewer's read.
     - moderate
     - 1000 instances in the spread run (5.0 s against 3.2 s); the three sizes tested now lie within 1.7 % of 150 instances of another seed.
     - ``cell-spread-*``
     - yes, within the test's 15 %
   * - R30
     - The hold and read benches kept ngspice's default gmin, so at -40 C the junctions' gmin current held the curves low: 10 mV of hold SNM and 8 mV of read SNM at ss, -40 C, 0.57 V. Found by the reviewer's read.
     - moderate
     - ``benches/butterfly.inc`` sets ``gmin`` to 1e-15 S; at 27 C the figures move by at most 0.15 mV. The crossings table of ``doc/bitcell.md`` was run again.
     - ``cell-bench-ss--40-hold`` and ``-read``, within 1.4 mV of the solver
     - yes
   * - R31
     - The hold SNM at tt and ff, 85 C was 6 mV high, because the pull-up's model under 50 mV of drain voltage, the lowest of the sweep, was up to 40 % high at 85 C. Found by the reviewer's read.
     - moderate
     - The device fits of ``cell eval`` sweep 0.01 and 0.02 V as well.
     - ``cell-bench-tt-85-hold``, within 0.2 mV
     - yes
   * - R32
     - A device file was not checked against its name, so a tt pull-up copied under the ss name served ss. Found by the reviewer's read.
     - minor
     - The reader checks the device, size, corner, temperature, supply and drain voltages against the name it is read for.
     - ``cell-device-other-name``
     - yes
   * - R33
     - A cell whose read state is lost got a read time of 1 s, which spoilt the mean and sigma, and a sigma of 0 printed a mean over sigma of Inf. Found by the reviewer's read.
     - minor
     - Such a cell is left out of the read time and counted, and a sigma of 0 gives no ratio.
     - ``cell-read-lost``
     - yes
   * - R34
     - The table judged the write trip at -40 C, 0.57 V by ``write_trip`` instead of ``write_trip_range`` and applied 27 C rows at every temperature, and it never judged the rows on a statistic. Drawing from 200 library samples bounds the tails (n-channel normalised shifts from -2.55 to +2.11). Found by the reviewer's read.
     - minor
     - Each row names its corners, temperatures and supplies, and ``read_snm_mu_over_sigma`` and ``write_trip_range_mc`` are judged beside the table. The tails are a property of drawing from the library and are stated in ``doc/model.md``.
     - ``cell-row-range``, ``cell-statistic-rows``, ``cell-rows-spec``
     - yes
   * - R35
     - The planted test bug that pairs each ngspice sample with the model of the next leaves both rows' figures as they were (sigma error -2.44 % with and without it on the six samples of ``check-shipped``, -0.087 % on the model bench's 40), because the mean and the sigma of the model's values do not depend on their order. Dropping, swapping or negating the shifts of one device pair, or of all six, met both rows in six of seven such faults on the model bench's samples (sigma errors from +1.0 % to -18.6 %, mean errors from +0.29 to +1.77 mV). Swapping the two pull-downs moves the mean error only by sampling noise, 0.2175 mV on the test's six samples and 0.065 mV on the first five, because the two draws are alike. Found while writing and by the reviewer's read.
     - moderate
     - The specification's rows are kept as written. A project row ``model_rsnm_pairing`` holds the sigma of the paired differences of read SNM to at most 25 % of the ngspice sigma: 2.3 % on the model bench's 40 samples, and from 37 % to 140 % under each of these faults on the same samples. ``check`` lists it with the two rows' misses.
     - ``check-planted-next-sample`` (the sigma error, a listed miss), ``check-planted-next-sample-differences``, ``check-planted-swapped-pull-downs`` (the mean error moves, which holds on these six samples only), ``check-planted-swapped-pull-downs-pairing``, ``check-limit-pairing``; signoff row ``model_rsnm_pairing``
     - yes
   * - R36
     - Under signoff every command bench saw ``nproc`` = 1, because signoff sets ``OMP_NUM_THREADS=1`` and ``nproc`` obeys it, so the model bench ran its 80 ngspice runs one at a time, 8.3 min against 1.9 min for the whole sign-off run after the fix. Found while writing.
     - moderate
     - ``asaki::options::cores`` runs ``nproc`` without ``OMP_NUM_THREADS`` and ``OMP_THREAD_LIMIT``, so the affinity mask alone bounds the jobs.
     - ``check-cores-omp``
     - yes
   * - R37
     - A truncated library, a record whose seed is no number and a record size that the kit has no model for passed ``check``'s input checks. They failed after device fits and ngspice runs, after the folder of an earlier check had been emptied. Found by the reviewer's read.
     - moderate
     - The record reader checks the seed and count, the devices against the kit and each size against its bins, and ``check`` reads the existing libraries before it fits or runs anything.
     - ``check-record-refused``, ``check-garbled-library``
     - yes
   * - R38
     - The model bench's write trip comparison doubled its ngspice runs, 80 against 40, so it ran alone for the last 96 s of the sign-off run, and ``check -mc 40`` took 68.7 s on 8 cores, and 60.0 s in a second run, against a budget of 60 s. The specification has no row on it. Found by the reviewer's read.
     - minor
     - ``-write 0`` leaves the write trip out, and the model bench uses it. The command's default keeps it, and ``make bench`` times the default, which sits at its budget or over it.
     - ``benches/speed/check.tcl`` in ``make bench``
     - yes
   * - R39
     - The netlist reader took a capacitor without a value, a transistor with ``w=`` given twice and refused an inline ``$`` comment, so the first two failed only in ngspice after the fits. Found by the reviewer's read.
     - minor
     - A capacitor must have two nodes and a number, a parameter may be given once, and inline comments are dropped.
     - ``check-netlist-refused``, ``check-netlist-comment``
     - yes
   * - R40
     - Two commands in one work folder collided: two ``cell eval`` runs that both needed device fits deleted each other's run folders, and one failed with ``the spread run printed 0 of 1000 delvto``, which blames the spread run. Two runs with ``-jobs`` above 1 share ``DIR/runs/cells/part_NNN/``, so a worker could hand back the other run's cells.
     - serious
     - ``lib build``, ``cell eval`` and ``check`` take a lock on the work folder (``DIR/lock``, made with EXCL, holding the process id, its start time and the command) after their input checks and hold it until they return, by error or not. A second command fails at once with a line that names the holder. A lock whose process has ended, or whose id a later process reuses, is taken over with a note on stderr. The lock is re-entrant within a process, so ``cell eval`` still builds a missing library through ``lib build``.
     - ``work-lock-held``, ``work-lock-stale``, ``work-lock-reused``, ``work-lock-killed``, ``work-lock-nested``, ``work-lock-error``, ``work-lock-garbled``; ``cell-missing-library`` for the nested build
     - yes
   * - R41
     - A SIGTERM to the tool (exit 143, no message) left its ngspice runs as orphans that ran to completion, because killing each run's ``sh`` does not reach the ngspice below it, and a rebuild started at once ran six ngspice processes with ``-jobs 3``. A SIGINT to a build in the background let it start one more sample.
     - moderate
     - Each batch run is started under ``setsid`` and leads its own process group. While a command holds its lock, the extension traps SIGINT and SIGTERM (``csrc/signals.c``, Tcl_AsyncMark from the handler). The Tcl handler stops every batch from starting runs, sends TERM to each run's group and KILL after 2 s to what is left, removes the locks, prints one line and exits 130 or 143. ``asaki::spice::run``, the blocking run of the benches and tests, is not covered (README).
     - ``work-interrupt-term`` and ``work-interrupt-int`` (a build of 6 samples on 2 jobs: no live process of its folder after the signal, no run log added after it, exit 143 or 130, one line), ``work-spice-groups``, ``lib-killed``
     - yes
   * - R42
     - The least-squares fit weighs every point above 10 pA alike while acceptance judges the largest error above 1 % of the on current, so the p-channel library of the usage line rejected 42 of 200 samples, up to 14.0 %, and the build's table said ``largest 10.0 %`` because it was taken over the accepted samples only.
     - serious
     - Two minimax passes after least squares, on a per-point weight that ``tcl/lib.tcl`` hands to ``csrc/fit.c``: judged points 1, the rest above the floor 0.5, the off point 1 where it is channel current. The minimax fit is kept where its judged points stay within the limit or no worse than least squares left them, because an off current that no channel model reaches would otherwise be bought with them. The devices of ``cell eval`` keep least squares where it meets the limits, and every shift of a device takes its nominal's method, because the even ripple of minimax fits and a switch of method along the shifts put the paired read SNM of the shipped cell 7.5 % of the ngspice sigma off against 3.2 %. Each run's job slot fits its own sample. The table's figures are over every fitted sample. Both libraries rebuilt: 200 of 200 accepted each, largest errors 1.5 % and 6.8 % (``doc/library.md``).
     - ``lib-fit-sweep-pfet``, ``lib-weights``, ``lib-weights-flat-off``, ``lib-guard``, ``lib-fit-needed``, ``lib-fit-unreachable-off``, ``cell-shifts-one-method``, ``lib-show-failed``, ``lib-fixture-rebuild``, ``check-shipped``; the budget of ``make bench``
     - yes
   * - R43
     - ``cell eval`` took whatever library lay in the work folder: a 3-sample rebuild moved ``read_time_tt`` from 81.5 % of cells met to 100 % with no word, and ``-seed 2`` took the libraries of seeds 11 and 12 where they existed.
     - moderate
     - The table's header and the cell record name the libraries taken (file, seed, samples), a note says where one differs from what the command would build, and ``check`` refuses libraries other than the record's.
     - ``cell-libraries-named``, ``cell-libraries-same``
     - yes
   * - R44
     - Libraries and device fits were not tied to the kit or to the fit: ``cell eval`` under a PDK_ROOT of two files ran no ngspice and printed the same table, and a library's delvto times ten, a header width changed, a device file's spread doubled or its vto changed all read without error.
     - serious
     - Every library and device file records a checksum of the kit files that its decks load, the version of the fit (a checksum of the model and fit sources and the fit's numbers), the spread run's instances and seed, and a checksum of its own lines. A device file of another record is fitted again, a library of another record is refused, and a file whose lines were changed fails when read.
     - ``lib-read-edited-*``, ``lib-read-width``, ``lib-read-other-kit``, ``lib-read-other-method``, ``cell-device-edited-*``, ``cell-device-stale``, ``cell-kit-reduced``
     - yes
   * - R45
     - The reviewer's read of R40 to R44 found that the kit checksum changed with the spelling of PDK_ROOT (a symbolic link made ``cell eval`` refuse the committed libraries), that a comment in a fit procedure changed the version while a change to ``csrc/asaki.c`` did not, that a device file or library of the earlier format stopped the command instead of being fitted again or named as old, that a SIGHUP left the runs, which lead sessions of their own, running, that a job slot which died after its ngspice run was blamed on ngspice, and that the shifts of a minimax nominal could fall back to least squares one by one.
     - moderate
     - The kit's top folder is normalised like its files. The version hashes the procedures without their comment lines and takes ``csrc/asaki.c``. An old device file is fitted again with a note, and an old library says to build it again. SIGHUP is trapped with SIGINT and SIGTERM and exits 129. A slot writes its ngspice status apart. Every shift of a device takes its nominal's method without the guard. A fallback of the whole device to least squares was tried first and put the usage cell's pull-up at ss 19.3 % off at its nominal, against 7.4 % for its minimax fit.
     - ``lib-kit-checksum-path``, ``lib-read-old-format``, ``cell-device-old-format``, ``work-interrupt-hup``, ``cell-shifts-one-method``
     - yes
   * - R46
     - A stored state was taken as lost when its stable crossing lay within vdd/(2 sqrt 2) of the diagonal, so a cell whose level sags but holds was counted as monostable. The usage cell at fs, 27 C, 0.6 V with one sample's delvto holds Q at 0.600 V and QB at 0.322 V with a lobe of 7.65 mV, and both ``benches/snm.tcl`` and the solver gave -0.07 mV. Over 200 direct samples of that cell at fs, 13 were counted as failures this way.
     - serious
     - The states are the first and the last stable crossing along the diagonal, each held while it stays on its own side of Q = QB, in ``benches/snm.tcl`` and ``csrc/cell.c`` alike. The solver's butterfly command and the Tcl routine no longer take the supply. The read current takes the same rule, so a sagging state has a read current and a read time. On the usage cell at fs, 200 cells of seed 1 in the solver, cells with a negative hold SNM went from 17 to 0.
     - ``cell-hold-sagging-bench`` (the hold bench with that sample's delvto: 53.95 and 7.65 mV), ``cell-solver-sagging``, ``snm-sagging-high``, ``snm-sagging-low``, ``snm-sagging-diagonal``, ``cell-square-sagging-high``, ``cell-square-sagging-low``, ``cell-square-routine``. The reviewer's read found that a middle point which survives the outer state with Q high is taken as that state, with a lobe of 51.7 mV on a straight-line pair: ``snm-middle-point-not-a-state``, a listed miss
     - yes
   * - R47
     - The write bench's DC sweep of the bit line jumped past a stable middle state at a fold. The shipped cell at sf, 27 C, 0.6 V with one sample's delvto falls from its first fold, at 318.2 mV, onto the read butterfly's middle state with Q still above QB, and Q meets QB at 297.0 mV on a slow transient ramp and on the static locus, where the sweep gave 318.0 mV and the solver 296.5 mV. About 5 of 200 samples at sf differed this way.
     - moderate
     - The bench ramps each bit line from vdd to 0 over 1 s in a transient with gear integration and takes the bit line where Q meets QB. The trapezoidal rule rang across Q = QB at 100 us steps and gave 318.3 mV. A ramp of 100 ms lagged the cell by 0.6 mV at ss, -40 C, 0.57 V, which the reviewer's read found. On the extracted cell ``write_trip`` moved from 158.31 to 158.47 mV, ``write_trip_range`` from 111.78 to 111.51 mV and ``write_trip_range_mc`` from 94.18 to 94.32 mV (``.ci/run`` of f073157 against ``.ci/run`` of d2b8701). The solver was right and is unchanged.
     - ``bench-write-middle-state``, ``bench-write-ramp-slow-enough``, ``cell-trip-middle-state``, ``cell-trip-swept``
     - yes
   * - R48
     - The table's statistics were taken over the wrong cells. A cell that lost its state in the read had no read time and was left out of ``read_time_tt`` and ``read_time_ss``. The write trip's statistics took a 0 for every side that a bit line at 0 V cannot flip, so the usage cell at tt, with 197 of 200 cells unwritable, printed a mean of 0.12 mV and a mean minus three sigma of -3.4 mV. The solver's walk returned a trip of 0 with the side counted as written where it found no finite holding bit line.
     - serious
     - A figure's statistics are taken over the cells that have it, and the cells without it are counted and fail every row on that figure. ``write_trip_range_mc`` is missed when any cell is unwritable. A failed walk, as where the stored state is lost in a read, marks its side with a written flag of -1, which ``cell eval`` and ``check`` count apart and never take as a trip. The table prints each row's limit, how it is judged, its worst value and corner, its margin, the cells that fail it, met or missed, and the corners whose device fits carry a note.
     - ``cell-read-lost``, ``cell-trip-written-only``, ``cell-trip-uncomputed``, ``cell-trip-not-computed``, ``cell-trip-range-mc-unwritable``, ``cell-statistic-missing-edge``, ``cell-statistics-all-missing``, ``cell-verdict-*``
     - yes
   * - R49
     - ``work-interrupt-term`` failed once in a CI run of 486a026 on a loaded machine: one process of the build outlived SIGTERM and a run log appeared after the signal. A signal handled between a run's ``open`` and its entry in the list of runs under way leaves that run out of the ones that ``stop`` ends. Not reproduced in six runs, three of them beside eight busy loops.
     - moderate
     - ``stop`` also ends every open command pipeline of the process, whether or not it is yet in the list. The fix follows from reading the code; the failure was not reproduced before or after it.
     - ``work-interrupt-term``, ``work-interrupt-int``, ``work-interrupt-hup``
     - yes
   * - R50
     - ``.ci/run`` on a clean clone of f906cb5 hung in ``work-interrupt-term``: the build took SIGTERM and never exited. Its main thread sat in ``Tcl_WaitForEvent`` holding the notifier's mutex when the signal landed on it, and the handler's ``Tcl_AsyncMark`` waited on the same mutex, so the process deadlocked (stack of the hung process read with gdb). The failure of R49 was probably the same race.
     - serious
     - The handler only sets its flag and writes a byte down a pipe. A watcher thread, which blocks the three signals, reads the pipe and makes the mark outside any handler, where it may wait for the mutex. The module is built with ``-pthread``.
     - ``work-signal-notifier`` (40 processes that turn their event loop while SIGTERM lands: the code before the fix, built apart, left 11 of the 40 running in one run, and the fixed code ends all 40), ``work-interrupt-term``, ``work-interrupt-int``, ``work-interrupt-hup``
     - yes
   * - R53
     - ``.ci/run`` on a clean clone of a481933 failed ``work-interrupt-hup``: a run log appeared after SIGHUP. Since R50 the mark that runs the trap's script reaches the main thread through the watcher thread, a little after the signal, and a batch could start one more run in between.
     - moderate
     - The handler also sets a flag that stays until the trap is set again, ``asaki::signals::arrived`` gives it, and a batch starts no run once it is set.
     - ``work-signal-arrived`` (a trap whose script stops nothing: the batch is refused after the signal; the code before the fix started the run), ``work-interrupt-term``, ``work-interrupt-int``, ``work-interrupt-hup``
     - yes
   * - R51
     - The taps are drawn in the cell, at 32 % of the pitch of a cell of minimum devices (6.71 um2 against 5.10 um2 computed for the same cell without taps). A tap row every 16 rows would cost about 0.23 um2 a bit (an estimate, not drawn), so the choice is not the smaller by area. A tap cell between columns, as first planned, cannot reach this floorplan's n-well, which runs down the middle of each column.
     - moderate
     - None yet. A tap row needs body ports on the bitcell and through every bench, view and netlist, and it is left for the tile. ``doc/bitcell.md``, Taps, gives the figures, computed from the rule stack with no script; the tap row's height and the kit's tap distance were not looked up or drawn.
     - the pitch of ``geometry-pitches``; a tap row, when drawn, by its own area
     - no, the tap row is not drawn
   * - R52
     - A cell of minimum devices takes a pitch of 3.88 x 1.73 um, 6.71 um2, against the architecture's 4.5 um2, so ``asaki size -area 4.5`` lies below the smallest legal cell. The taps take 360 nm of the height and the gap between the implants of the butted taps 160 nm of the width.
     - moderate
     - None within these rules. ``doc/bitcell.md``, Pitch, gives the rule that sets each dimension. Without taps, and with the pull-ups staggered so that their end caps need not face each other, the same rules give about 4.8 um2 (computed, not drawn).
     - ``geometry-pitches`` in ``tests/tools.test``
     - yes
   * - T4
     - *Design review of the architecture*, Third reading, T4: every candidate's read time took the shipped cell's bit-line capacitance, 1.963 fF a cell, about three times what a thin cell loads.
     - serious
     - ``asaki::bitline::estimate`` (``layout/bitline_estimate.tcl``) gives one cell in a column from the floorplan: the pass gate's half of its shared drain junction and its overlap from the kit's model, and the bit line's wire over one pitch from Magic's own extraction rules. ``cell eval`` takes each candidate's own. The estimate is within 1.7 % of the measurement in a column of each of seven drawn size sets (0.632 fF for ``min``, 1.721 fF for the shipped cell). The check compares the estimate with Magic's extraction, not with silicon, at tt, 27 C and 0.6 V only.
     - ``bitline-estimate-sets``, ``bitline-estimate-wire``, ``bitline-estimate-device``, ``bitline-sets-fresh`` in ``tests/bitline.test`` against ``make bitline-sets``; ``cell-eval-bitline``, ``cell-eval-bitline-refused``
     - yes
   * - T5
     - *Design review of the architecture*, Third reading, T5: the floorplan as drafted refused widths above 2.0 um, while ``doubled_pass_gate`` takes the pass gate from 1.68 to 3.36 um, so its build would stop, and a crash is no catch.
     - serious
     - The floorplan draws every n-channel width from 0.42 to 4.0 um as one strip and refuses a size outside its limits with the limit. ``size`` will search up to 2.0 um.
     - ``geometry-limits``; the size set ``doubled_pass_gate`` (PG 3.36/0.80) and the set ``long`` (4.0/6.0) as cells and 2x2 arrays in signoff's DRC, LVS and LEF; ``layout-grid-draws`` at widths of 4.0 against 0.42 in both orders. The faults ``doubled_pass_gate`` and ``doubled_pass_gate_tt`` rebuild and simulate the patched cell (44.8 and 92.4 mV of read margin, listed misses as before) but judge only the specification's rows
     - yes
   * - T7
     - *Design review of the architecture*, Third reading, T7: ``size`` would record its winner at 4.5 um2 even when that cell cannot be written, and the next usage line sizes the oscillator for it.
     - moderate
     - ``asaki::size::choose`` takes the best feasible candidate at the area, else the smallest feasible cell with a line that says so, and fails, leaving the record, when no cell is feasible. The command that writes the record is not built yet.
     - ``size-choose-at-area``, ``size-choose-smallest``, ``size-choose-none`` in ``tests/size.test``; the test of the record itself waits for the command
     - the choice only
   * - T1
     - *Design review of the architecture*, Third reading, T1: ``cell eval -vdd 0.57 -temp -40 -pd 0.84/0.15 -pg 0.42/0.15 -pu 0.42/0.35 -corners fs`` stopped on the threshold search of nfet_01v8_lvt 0.42/0.15, and nfet_01v8 0.42/0.15 failed at 0.4 V, at ss and fs at 0.6 V and in its library (nominal off current 59.4 % low), where ``size`` screens and its threshold study runs.
     - serious
     - The fit's floor is 10 pA or a thousandth of the on current, whichever is lower. The threshold is looked for inside the sweep and left empty where the model does not reach it there. The off point enters the minimax passes only where it is channel current, and each shifted fit starts from its neighbour's vto moved by the step, which took the usage cell's fits at fs, -40 C, 0.57 V from 171 % to within 6.1 %. Every fit of the screen's conditions completes. The off current of nfet_01v8 stays out of reach, a gate-independent leakage of about 10 fA, so its library at tt, 0.6 V rejects 97 of 200 samples on their off current and ``cell eval`` takes only its delvto, with a note (``doc/library.md``, Conditions of the screen; pending row ``asaki:lib-build``).
     - ``cell-conditions-fs-cold``, ``cell-conditions-low-supply``, ``cell-conditions-regular``, ``cell-conditions-regular-low-supply``, ``lib-threshold-outside``, ``lib-floor-relative``; ``asaki check -corner fs`` on the usage cell at fs, -40 C, 0.57 V (8 samples, seed 5: 0.12 mV mean error, 0.7 % sigma error, 1.5 % pairing)
     - yes
