Design review
=============

The findings of the design review of the architecture, R1 to R12, the cases of a second reading of it, R13 and R14, the cases found with the repairs of the bitcell tools, R15 and R16, and the cases found with the device library builder and a reviewer's read of it, R17 to R23. Each row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it, and whether that test exists yet. A test that exists runs in CI unless the row says otherwise.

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
     - ``write_trip_range`` on the extracted cell in ``signoff run signoff/sram6t.toml``, 111.8 mV at fs, -40 C, 0.57 V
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
     - signoff faults ``halved_pull_down``, ``halved_pull_down_tt``, ``doubled_pass_gate``, ``doubled_pass_gate_tt``. The patched cells give 106.9 mV (tt) and 58.6 mV (sf) with the pull-down halved, and 92.4 mV (tt) and 44.7 mV (sf) with the pass gate doubled. ``short_pfet_lvt`` is caught by drc (poly.1b).
     - yes
   * - R4
     - A compact model without a bulk terminal puts the read SNM about 12.7 mV low at tt.
     - serious
     - Bulk-referenced EKV model with a body-effect term; ``lib build`` sweeps three source-to-bulk voltages.
     - ``lib-model-hand``: the C model at Vg = Vd = 0.6 V, Vs = 0.1 V, Vb = 0 against a hand calculation; ``lib-model-body-sense``: the same Vgs and Vds carry less current with the source 0.1 V above the bulk; ``lib-fixture-nominal-ngspice``: the nominal fits at Vg 0.55, Vd 0.6, Vs 0.1 V against a second ngspice run (n-channel +0.1 %, p-channel -2.6 %); paired ``check``
     - the model tests exist; the paired ``check`` does not, ``asaki check`` is not built
   * - R5
     - The usage commands act on different cells, and the model bench at signoff's header has no mismatch.
     - serious
     - A current cell record read by ``check``, ``size`` and ``osc size``; the model bench loads the ``_mm`` section itself.
     - tcltest of the six usage commands in order from an empty work folder
     - no, the sizing tool is not built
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
     - scaled spread at two sizes against a 150-instance ngspice spread, within 15 %; the spread must be that of the threshold shift, not of delvto (R17)
     - no, it comes with ``asaki cell eval``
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
     - One write N-curve for the trip voltage, worker processes, and the budget stated per core.
     - ``make bench`` timing of ``cell eval -mc 1000``
     - no, the sizing tool is not built
   * - R13
     - A row read right after it is written starts with a half-charged storage node. The n-channel pass gate cannot lift the 1 side at 0.6 V, so the 6 um pull-up alone finishes the write: after a 4 ns write the new 1 is at 20 mV at sf and needs 300 ns to reach 0.9 vdd, and a read 1 ns later leaves Q at 0.18 V and QB at 0.21 V (``benches/studies/write_recovery.sp``, schematic cell, ``doc/bitcell.md``). A pattern that writes every row before reading any reports no error.
     - serious
     - Rule for the sequencer: a write is followed by its own recovery count before the next access, sized at sf and -40 C with the pull-up as drawn. The pattern test reads a row right after writing it, also at the ends of the operating range.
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
     - ``write_trip_range_mc`` in ``signoff run signoff/sram6t.toml``: 94.2 mV on the extracted cell, open in ``signoff/pending``. The write bench first wrote only the BL side and gave 96.3 mV. It now writes each side from its own stored state and reports the lower (``bench-write-sides-pu0``, ``bench-write-sides-pu1``), so a sample that is weaker on the BLB side counts.
     - yes, the row misses
   * - R17
     - In this kit ``delvto`` does not move a device's threshold by its own value. An explicit delvto of -50 and +50 mV on the nominal device moves the gate voltage at 10 nA x W/L and Vds 50 mV by 0.971 of delvto for nfet_01v8_lvt 0.42/0.15 and by -0.912 of it for pfet_01v8_lvt 0.42/0.35, in ngspice itself; every other instance parameter of a sample equals the nominal's. So the rule that a sample's fitted threshold moves by its own delvto fails for 54 of the 158 accepted p-channel library samples, by up to 7.2 mV, and a cell drawn with delvto as its threshold shift would overstate the p-channel spread by about 9 %.
     - moderate
     - The library carries the fitted threshold shift (``shift``) beside delvto, and ``doc/library.md`` gives the ratio. A reviewer's read of the library builder found that one ratio a size is not enough for the p-channel devices. Their response to delvto depends on bias: the pull-up 0.42/6.0 moves by 0.914 of delvto at 10 nA x W/L but by 0.770 of it at Vgs 0.6, Vds 0.05 V and 0.834 at Vds 0.6 V, so a threshold shift of 0.914 x delvto would put the pull-up's on-current spread 19 % high. The n-channel ratio depends on size (0.971 at 0.42/0.15, 0.986 at 0.84/0.35, 0.994 at 1.68/0.80). So the nominal-fit run of ``cell eval`` at each size must also fit the device at an explicit delvto of about two sigma either side and carry each parameter's change per volt of delvto (at least vto, is and theta), and a drawn or paired sample's delvto is mapped through those changes. For the n-channel devices a ratio measured at each size is enough.
     - ``lib-fixture-shift-ratio``: the slope of shift against delvto over each committed library against the explicit-delvto run, within 2 % (0.968 against 0.971; -0.893 against -0.912, a listed miss); ``lib-fixture-shift-pmos``, a listed miss; ``lib-fixture-shift-measured-nmos`` and ``-pmos``: every accepted sample within 2 mV of the ratio times its delvto (0.14 and 1.30 mV largest); the R8 test extended to the on-current spread at Vgs = vdd against ngspice
     - the library tests exist, with two listed misses; the mapping and the extended R8 test come with ``asaki cell eval``
   * - R18
     - The EKV model does not hold the short p-channel device of the library's usage line, pfet_01v8_lvt 0.42/0.35 at tt, within the fit's limits. 42 of its 200 samples exceed the 10 % current limit against at most 10, all at Vgs 0.6 V with Vds 0.3 V or vdd and the source at the bulk, where the model overstates the on current by up to 14.0 %. The nominal fit is 11.9 % high at Vg 0.6, Vd 0.2 V, off the sweep grid. The n-channel library meets every limit.
     - serious
     - None yet. Twelve model variants were fitted to the same sweeps (``doc/library.md``, Attempts on the p-channel fit); none brought the nominal device under 9 % or every sample under 10 %. ``lib build`` writes the library with the rejected rows and fails, and ``asaki:lib-build`` stays open in ``signoff/pending`` with the figure. The cell's own pull-up, 0.42/6.0, fits within 7.6 % on a prototype sweep; ``cell eval`` takes nominal fits at the cell's sizes.
     - ``make libs``, which fails on the p-channel library; ``lib-fixture-nominal-ngspice``, a listed miss
     - yes, the build fails and the test is a listed miss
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
