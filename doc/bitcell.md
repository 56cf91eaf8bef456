# asaki_sram6t

`asaki_sram6t` is a 6T cell of nfet_01v8_lvt pull-downs and pass gates and pfet_01v8_lvt pull-ups, for a 0.6 V supply. Its sizes are held in `layout/sizes.tcl`, from which `layout/schematic.tcl` writes `cells/asaki_sram6t.spice` and `layout/asaki_sram6t.tcl` draws the layout.

| device | type | W/L (um) |
|---|---|---|
| pull-down PD0, PD1 | nfet_01v8_lvt | 0.84/0.35 |
| pass gate PG0, PG1 | nfet_01v8_lvt | 1.68/0.80 |
| pull-up PU0, PU1 | pfet_01v8_lvt | 0.42/6.0 |

| port | direction | meaning |
|---|---|---|
| WL | input | word line, active high |
| BL, BLB | inout | bit lines |
| VDD | supply | 0.6 V |
| VSS | supply | ground |

The storage nodes are Q (on the BL side) and QB, labelled in the layout so that a bench can probe `xdut.q`.

## Choice of sizes

The cell was grown from the third line of the preliminary table (PD 0.84/0.35, PG 1.26/0.50, PU 0.42/3.0), whose write trip voltage at fs, -40 C and 0.57 V is 67 mV against the 100 mV of `write_trip_range`. At fs the p-channel pull-up is fast and the n-channel pass gate slow, so only a longer pull-up or a wider or longer pass gate raises the trip voltage, and the latter two lower the read margin at sf.

The figures below are from `make sweep` (`benches/sweep.tcl` with the plans in `benches/plans/`), run on 2026-12-25 with ngspice 45 and the kit's `combined/sky130.lib.spice`, on the schematic cell without parasitics. Each figure is one ngspice run of the project's own bench deck (`benches/write.sp`, `hold.sp`, `read.sp`, `leak.sp`) with one cell in the deck. The pull-down stayed at 0.84/0.35.

Write trip voltage in mV at fs, -40 C, 0.57 V (plan `write_corner.tcl`), by pull-up length in um and pass-gate W/L:

| PU L | 1.26/0.35 | 1.26/0.5 | 1.26/0.65 | 1.68/0.35 | 1.68/0.5 | 1.68/0.65 | 2.1/0.35 | 2.1/0.5 | 2.1/0.65 |
|---|---|---|---|---|---|---|---|---|---|
| 3 | 52 | 67 | 75 | 67 | 81 | 89 | 78 | 91 | 99 |
| 4 | 61 | 76 | 84 | 76 | 90 | 98 | 87 | 100 | 108 |
| 5 | 66 | 82 | 90 | 81 | 95 | 103 | 92 | 105 | 113 |
| 6 | 71 | 86 | 94 | 86 | 100 | 107 | 96 | 109 | 117 |
| 8 | 78 | 93 | 101 | 92 | 107 | 114 | 103 | 116 | 124 |

Candidates that came near the row, with the read margin that they give up (plans `finalists.tcl` and `margin.tcl`; the finalists also ran every corner at 27 C and 0.6 V and all twenty range ends, and the worst range end was fs, -40 C, 0.57 V for each):

| PU L | PG W/L | write trip at fs, -40 C, 0.57 V | read SNM tt | read SNM sf (worst) | hold SNM sf (worst) | leakage tt |
|---|---|---|---|---|---|---|
| 3.0 | 1.26/0.50 | 67 | 124 | 74 | 191 | 1.9 pA |
| 4.0 | 1.68/0.80 | 102 | 112 | 65 | 185 | 1.7 pA |
| 5.0 | 1.68/0.65 | 103 | 110 | 62 | 181 | 1.7 pA |
| 5.0 | 1.68/0.80 | 107 | 109 | 63 | 181 | 1.6 pA |
| 6.0 | 1.68/0.65 | 107 | 108 | 61 | 178 | 1.7 pA |
| **6.0** | **1.68/0.80** | **112** | **107** | **62** | **178** | **1.6 pA** |
| 6.0 | 1.68/1.00 | 114 | 108 | 63 | | |
| 4.0 | 2.10/0.65 | 108 | 107 | 59 | 185 | 2.1 pA |
| 5.0 | 2.10/0.80 | 117 | 104 | 58 | | |
| 8.0 | 1.68/0.65 | 114 | 105 | 58 | 173 | 1.6 pA |

PU 0.42/6.0 with PG 1.68/0.80 was chosen. It clears `write_trip_range` by 12 mV, which the shorter pull-ups do not, and keeps the pass gate narrow enough that the read margin at sf stays above 60 mV. A longer pass gate buys 2 mV more for a longer cell, and a 2.1 um pass gate costs 4 mV of read margin at sf.

Schematic figures of the chosen cell (plan `finalists.tcl`):

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| hold SNM (mV) | 256 | 241 | 258 | 178 | 223 |
| read SNM (mV) | 107 | 91 | 119 | 62 | 150 |
| write trip, 27 C, 0.6 V (mV) | 225 | 248 | 215 | 316 | 158 |
| write trip, worst range end (mV) | 197 | 227 | 175 | 300 | 112 |

The worst range end is -40 C and 0.57 V at every corner. Leakage at tt is 1.6 pA at 27 C and 41 pA at 85 C, and the read SNM at tt and a 0.4 V supply is 67 mV.

## Leakage

`benches/leak.sp` holds the word line low and both bit lines at vdd, solves the operating point with each state stored, and reports the larger of the two currents drawn from the supply and the bit lines. A held cell has five reverse-biased junctions, and ngspice's default gmin of 1e-12 S puts 0.6 pA across each of them, 3 pA in all. That is twice the cell's own leakage at tt and 27 C and 15 to 55 times it at -40 C, so the bench sets `.option gmin=1e-15`. Only figures taken with the small gmin are physical. The 3 fA that remains is at most 6 % of the -40 C figures and negligible elsewhere.

Leakage in pA of the schematic cell with gmin at 1e-15 S, the worse of both states (test `leak-corners` in `tests/leak.test`, ngspice 45):

| corner | 27 C, 0.6 V | -40 C, 0.57 V | -40 C, 0.63 V | 85 C, 0.57 V | 85 C, 0.63 V |
|---|---|---|---|---|---|
| tt | 1.56 | 0.058 | 0.058 | 40.3 | 40.9 |
| ss | 0.59 | 0.055 | 0.055 | 14.4 | 14.7 |
| ff | 7.77 | 0.079 | 0.079 | 176 | 178 |
| sf | 3.76 | 0.073 | 0.074 | 69.8 | 71.3 |
| fs | 25.0 | 0.192 | 0.194 | 384 | 386 |

Both states hold at every point, each within 5 % of the supply. The n-channel devices carry most of the current, so fs and ff leak most.

Biased alone as in the stored state, the devices of the cell give the bench's figure (test `leak-device-sum`, tt, 27 C, 0.6 V, Q storing 1):

| device | bias | current (pA) |
|---|---|---|
| PD0 | off, vdd from drain to source | 0.406 |
| PG1 | off, vdd from BLB to QB | 0.795 |
| PU1 | off, vdd from source to drain | 0.338 |
| PG0, PD1, PU0 | no voltage across the channel | 0.021 |
| all six | | 1.560 |
| bench | | 1.560 |

The remainder is junction current of PG0, whose drain and source both sit at vdd. The models carry no gate current. State zero mirrors state one and gives the same figures. With PU1 at L 0.5 um (test `leak-device-sum-short-pu1`), state one reads 41.06 pA on the bench against 41.04 pA from its three off devices.

## Read butterfly

`benches/snm.tcl` turns both transfer curves by 45 degrees and follows the gap between them along the diagonal, Q - QB. The stable crossings are taken in order along the diagonal. The first is the state with Q low and the last the state with Q high, and the middle one of a five-crossing butterfly is passed over. A state whose level sags is held as long as its crossing stays on its own side of Q = QB, and its margin is the largest square in the lobe next to it. The script prints the smaller of the two margins and the number of crossings. A state that has no such crossing is given as minus the closest approach of the curves on its side.

At tt, ff and fs the read curves cross three times at 27 C, 0.6 V and at every range end. At sf at every point, and at ss at 27 C and at -40 C, they cross five times, because a third stable point sits in the middle. At sf, 27 C, 0.6 V it lies at Q = QB = 0.285 V, where each curve falls with a slope of about -0.78, so the loop gain is about 0.61. The inner lobes on either side of it are smaller than the outer ones at every point (`tclsh benches/studies/crossings.tcl`, schematic cell, ngspice 45, run again on 2026-12-25 after the hold and read benches took `gmin` of 1e-15 S):

| corner | temperature, supply | crossings | outer lobes (mV) | inner lobes (mV) |
|---|---|---|---|---|
| ss | 27 C, 0.6 V | 5 | 91.5 | 0.6 |
| ss | -40 C, 0.57 V | 5 | 86.0 | 3.6 |
| ss | -40 C, 0.63 V | 5 | 99.8 | 3.5 |
| sf | 27 C, 0.6 V | 5 | 61.8 | 13.8 |
| sf | -40 C, 0.57 V | 5 | 54.7 | 18.2 |
| sf | -40 C, 0.63 V | 5 | 69.4 | 17.9 |
| sf | 85 C, 0.57 V | 5 | 52.2 | 10.5 |
| sf | 85 C, 0.63 V | 5 | 63.1 | 10.6 |

The hold and read benches set `gmin` to 1e-15 S in `benches/butterfly.inc`, as the leak bench does. With ngspice's default of 1e-12 S the junctions' gmin current held the -40 C curves low, and the outer lobes above read 8.4 mV (ss, 0.57 V), 3.6 mV (ss, 0.63 V), 5.8 mV (sf, 0.57 V) and 2.5 mV (sf, 0.63 V) smaller. At 27 C the change is at most 0.15 mV.

The middle point captures a read that starts with the storage nodes close together. `benches/studies/read_middle.sp` reads the cell at sf, 27 C, 0.6 V from Q/QB = 0.405/0.165 V, which returns to 0.285 V, and from 0.415/0.155 V, which leaves for Q high (Q at 0.54 V after 5 us). A read that comes right after a write at sf starts closer than that (Write completion below), so the recovery count of design review R13 also keeps reads away from the middle point (R15). Note that the transient must start from an operating point with the nodes held, not with `uic`, which starts every other charge at zero and throws the cell off the middle point at once.

## Layout

`layout/geometry.tcl` places the devices and returns the pitch, the x and y step of the cell in its array, without Magic. `layout/asaki_sram6t.tcl` paints the rectangles that `geometry::shapes` gives, and `layout/array.tcl` places four cells in a 2x2 array on that pitch and writes the array's schematic. `asaki size` calls `geometry::pitch` for every candidate, so a set of sizes that the layout script cannot draw is refused there, with the limit it breaks.

| device | W (um) | L (um) | model |
|---|---|---|---|
| pull-down, pass gate | 0.42 to 4.0 | 0.15 to 6.0 | nfet_01v8_lvt or nfet_01v8 |
| pull-up | 0.42 | 0.35 to 6.0 | pfet_01v8_lvt |

Sizes go on the 5 nm grid. Each device is drawn as one diffusion strip, so no device needs two fingers up to 4.0 um. The planted fault `doubled_pass_gate` takes the pass gate to 3.36 um and draws at a pitch of 9.76 x 7.38 um, and its sizes are a size set of their own.

### Floorplan

The cell is a thin cell for an array that mirrors it about every edge. Bit lines run along y, the word line along x. From left to right the cell holds the n-diffusion column NL, the p-diffusion columns PL and PR in an n-well down the middle, and NR. The right half is the left half turned by 180 degrees about the cell's centre. NL holds, from the bottom edge up, a p-tap, the VSS source, PD0, the storage node Q, PG0 and the bit-line contact on the top edge. PL holds an n-tap on the bottom edge, the VDD source, PU0 and its drain at Q, and above that the poly contact of PD1 and PU1's gate. Every channel length runs along the bit lines. PD0 and PU0 share a poly gate that runs down the gap between NL and PL and on, under PR, to its contact with QB. Q runs on local interconnect from NL to PL and up to that contact.

Whatever sits on an edge is shared with the mirrored neighbour across it and is drawn whole in both cells: the bit-line contact, the taps and sources on the top and bottom edges, PG0's poly on the left edge, and the VSS metal2 on the left and right edges. The drawn box is therefore larger than the pitch. Each tap is butted to its source and, in the array, to the neighbour's source beyond it, so the lone cell carries a stub of the neighbour's diffusion past the tap to give its implants the same shape as the array's.

| net | layer | runs |
|---|---|---|
| WL | poly, metal1 | PG0's poly to the left edge and PG1's to the right, and metal1 from edge to edge through the middle, joined to both |
| BL, BLB | metal2 | along y over NL and NR |
| VDD | metal2, metal3 | metal2 along y in the middle, metal3 along x |
| VSS | metal2, metal3 | metal2 along y on both edges, metal3 along x |

The metal3 straps join VDD and VSS inside each cell, so the lone cell is connected without help from the substrate, and in an array they form a grid with the metal2.

### Taps

The taps are in the cell. Each cell holds half of two p-taps and half of two n-taps, all on its top and bottom edges. A tap cell between columns was not drawn, because it cannot reach this floorplan's n-well, which runs down the middle of each column. A cell of minimum devices without taps would take 3.72 x 1.37 um, 5.10 um2, by the same rules with its sources on the edges, no implant gap, and the VSS strap alone, VDD then being joined at the array's edge (computed, not drawn). The taps therefore cost 32 % of that pitch. A tap row every 16 rows, estimated at 1.0 um of height and not drawn, would cost about 0.23 um2 a bit, 5.3 um2 in all, and would be the smaller choice by area. It would put body ports on the cell and on every bench, view and netlist, and it is left open (design review R51).

### Pitch

`geometry::pitch` and `geometry::box` of the shipped cell and of each size set in `layout/sets/`:

| set | PD | PG | PU | n-channel | pitch (um) | pitch area (um2) | drawn box (um) |
|---|---|---|---|---|---|---|---|
| `min` | 0.42/0.15 | 0.42/0.15 | 0.42/0.35 | nfet_01v8_lvt | 3.88 x 1.73 | 6.71 | 4.29 x 3.07 |
| `usage` | 0.84/0.15 | 0.42/0.15 | 0.42/0.35 | nfet_01v8_lvt | 4.72 x 1.73 | 8.17 | 5.13 x 3.07 |
| `regular` | 0.84/0.15 | 0.42/0.15 | 0.42/0.35 | nfet_01v8 | 4.72 x 1.73 | 8.17 | 5.13 x 3.07 |
| `long_pull_down` | 0.42/6.0 | 0.42/0.15 | 0.42/0.35 | nfet_01v8_lvt | 3.88 x 7.15 | 27.74 | 4.29 x 8.49 |
| shipped | 0.84/0.35 | 1.68/0.80 | 0.42/6.0 | nfet_01v8_lvt | 6.40 x 7.38 | 47.23 | 6.81 x 8.72 |
| `doubled_pass_gate` | 0.84/0.35 | 3.36/0.80 | 0.42/6.0 | nfet_01v8_lvt | 9.76 x 7.38 | 72.03 | 10.17 x 8.72 |
| `long` | 4.0/6.0 | 4.0/6.0 | 0.42/6.0 | nfet_01v8_lvt | 11.04 x 12.92 | 142.64 | 11.45 x 14.26 |

Signoff reports each cell's area as that of its drawn box (`asaki_sram6t.area_um2` is 59.38 um2), which counts the shared structures in full. The pitch is what the cell costs in an array.

The floorplan before this one took 11.5 um2 for a cell of minimum devices, 47.5 um2 for the shipped cell, and refused pull-ups under about 1 um. The shipped cell's pitch is 47.23 um2 here, because its 6 um pull-up sets the height in both floorplans. A cell of minimum devices takes 6.71 um2 against the target of 4.5 um2, which these rules do not reach. The rules that set each dimension of that cell, in nm:

| x, from the left edge to the middle (half of 3880) | nm | rule |
|---|---|---|
| left edge to NL | 235 | PD0's end cap (0.13 um, poly.8) and half a poly space (0.21 um, poly.2) to the mirrored cell's PD0 |
| NL | 420 | device width |
| NL to PL | 630 | an implant's extension past diffusion twice (0.125 um) and the implant's least width (0.38 um, nsdm.2, psdm.2), because the p-tap and ndiff of NL face the pdiff and n-tap of PL across the gap. Next come the word-line contact (545: poly contact to ndiff 0.19 um, licon 0.17 um, poly enclosure 0.05 um twice, a poly space to PU1's contact) and the well (520: nwell to ndiff 0.34 um and around pdiff 0.18 um) |
| PL | 420 | device width |
| half the middle | 235 | the pull-ups' gates face each other with their end caps (0.13 um) and a poly space between |

| y, the PL column from the bottom edge | nm | rule |
|---|---|---|
| half the n-tap | 200 | a tap butted on both sides is its own implant, at least 0.4 um across (diff/tap.5) |
| to the source contact's centre | 145 | licon spacing (0.17 um, licon.2) from the tap's contact, and 0.06 um from the butted edge (licon.5b) |
| to PU0's gate | 155 | a butted n-tap 0.3 um from a PMOS gate (poly.6) |
| PU0 | 350 | device length |
| drain contact and diffusion end | 285 | contact to gate 0.055 um, licon 0.17 um, diffusion past licon 0.06 um |
| to PU1's gate contact | 235 | poly contact to pdiff (0.235 um) |
| contact and pad | 250 | licon 0.17 um, poly enclosure 0.08 um |
| to the top edge | 105 | half a poly space to the mirrored cell's pad |

Rounded up to the 10 nm grid, the column gives 1730 nm. The supply straps need 1720 nm (two metal3 lines of 0.41 um and three metal3 spaces of 0.3 um), and NL 1295 nm. The taps take 360 nm of the height and the implant gap 160 nm of the width. The kit's own SRAM cell reaches 1.9 um2 under SRAM rules that waive several of these.

### Views and checks

WL, BL, BLB, VDD and VSS are ports labelled on metal in the top cell; Q and QB are labelled on local interconnect for probes. The LEF's SIZE is the pitch, from an ORIGIN at the pitch's lower left corner, and the 2x2 array's LEF gives twice the pitch each way. Signoff's lef check takes the shared structures that reach past SIZE.

`signoff/sram6t.toml` lists the shipped cell, its 2x2 array `asaki_sram6t_2x2`, and each size set of `layout/sets/` as `asaki_sram6t_NAME` with its array `asaki_sram6t_NAME_2x2`, built by `make sets` into `build/sets/NAME/`. Signoff judges each of them in DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and LEF. The arrays' DRC and LVS judge the mirrored edges, where the shared structures must coincide. In `tests/tools.test`, `geometry-pitch-array` holds the pitch against each built array's placement, `geometry-against-lef` against each LEF, `geometry-array-box` against the box that Magic gives the placed array, and `geometry-array-area` checks that the array covers four pitches. The array is placed from the same procedure, so these tests hold the scripts to each other; the arrays' DRC and LVS show that the pitch is the right one. `geometry-limits` and `geometry-devices` refuse a size just outside each limit and a device the floorplan does not draw. `layout-grid-draws` in `tests/layout.test` draws 18 sets over the limits, both n-channel devices and the regions where each column sets the height, as a cell and a 2x2 array, and requires no error in Magic's full rules and the six devices on their nets in the extracted cell. Beside it, 283 sets of a wider grid (216 of nfet_01v8_lvt over three widths of PD, two of PG, four lengths of PD, three of PG and three of PU, and 67 over both devices at the corners of the limits) drew with no Magic error and extracted clean on the tree of a289c59, and 17 of them passed signoff's DRC, LVS and LEF as cells and arrays on the tree of 1fbb7cb (runs of 2026-12-26, outside CI, with `/tmp` scripts that are not kept).

## Sign-off figures

The figures of the redrawn cell are from `signoff run signoff/sram6t.toml` on a clean clone of a289c59 (2026-12-26), after `make model schematic layout sets`, on the extracted cell with 10.8 fF of wiring capacitance. A run on 25ada65, before the fixes of the reviewer's read, gave the same figures to the digits below but for 43.1 pA at 85 C. Those of the floorplan before it are from `.ci/run` on a clean clone of f073157 (2026-12-25, 7.8 fF of wiring), and its three write rows from `.ci/run` on a clean clone of d2b8701 (2026-12-26), where the write bench ramps its bit lines over 1 s. Every figure is the worst over the corners that the row names.

| row | limit | before the redraw | after the redraw | where |
|---|---|---|---|---|
| hold_snm | at least 100 mV | 178.0 mV | 178.0 mV | sf |
| read_snm_tt | at least 60 mV | 107.4 mV | 107.4 mV | tt |
| read_snm | at least 20 mV | 61.8 mV | 61.8 mV | sf |
| read_snm_mu_over_sigma | sigma/mean at most 0.3333 | 0.0364 | 0.0376 | tt, 30 samples |
| write_trip | at least 100 mV | 158.5 mV | 158.5 mV | fs |
| write_trip_range | at least 100 mV | 111.5 mV | 111.5 mV | fs, -40 C, 0.57 V |
| write_trip_range_mc | at least 100 mV | 94.3 mV, missed | 96.2 mV, missed | fs, -40 C, 0.57 V, 30 samples |
| leakage_tt | at most 200 pA | 1.5 pA | 1.5 pA | tt |
| model_rsnm_mean_error | at most 5 mV | | 1.08 mV | tt |
| model_rsnm_sigma_error | at most 20 % | | 0.54 % | tt |
| model_rsnm_pairing (the project's row) | at most 25 % | | 3.5 % | tt |
| read_snm_0v4 (stretch) | at least 60 mV | 67.5 mV | 67.5 mV | tt, 0.4 V |
| leakage_85c (stretch) | at most 200 pA | 42.8 pA | 43.0 pA | tt, 85 C |

The model rows of the run before are not in this document. Every row that was met is met. The DC margins moved by less than 0.1 mV, as expected of a netlist that adds only capacitance. The two statistic rows moved because the extracted netlist lists its six devices in another order (pass gates first before, a pull-down first now), so each sample's mismatch falls on other devices, the same 30 seeds giving another draw. `write_trip_range_mc` stays open in `signoff/pending` (design review R16). The planted fault `short_pfet_lvt` still fails DRC on the new layout (poly.1b, the LVT p-channel length, in Magic's rules, and poly.1a in the kit's deck, where PU0's end cap now stands alone), and `halved_pull_down` and `doubled_pass_gate` give the same read margins as before, 106.9 and 92.4 mV at tt and 58.7 and 44.8 mV at sf, so they stay listed misses.

The 30 sample logs of `write_trip_range_mc` give a mean of 108.96 mV, a sigma of 4.25 mV and a least value of 98.75 mV after the redraw, against 108.7, 4.79 and 97.0 mV in the run at d2b8701, and in each run their mean minus three sigma equals the figure that signoff reports. Taken on the BL side alone, the samples of the run at f073157 gave 96.3 mV (mean 111.4 mV, sigma 5.04 mV). The cell keeps its sizes until the sizing tool chooses the next one.

The margins on the extracted cell equal the schematic sweep's to within 0.1 mV, as expected of DC figures on a netlist that adds only capacitance. Leakage of the extracted cell is 3 % lower than the schematic's at 27 C and 6 % higher at 85 C, because the extracted devices carry the drawn source and drain areas, which the schematic leaves out.

The write bench ramps BL from vdd to 0 over 1 s in a transient with Q storing 1, then BLB with QB storing 1, and reports the lower of the two bit-line voltages where Q meets QB as `write_trip_mv`. It used a DC sweep before, which can jump past the read butterfly's middle state at a fold and take the fold as the trip (`doc/model.md`, Against the benches). The drawn cell is mirrored, so both sides agree without mismatch, but under mismatch either side can be the weaker one, and in the DC-sweep run at f073157 the BLB side was lower in 15 of the 30 samples. Each ramp prints Q and QB at its first point and gives no trip when the cell did not start in its state, Q or QB above vdd/2 and the other below. The second ramp starts from its own operating point after an `alterparam` and a `reset`, which keep the mismatch draw when the seed option is set, as signoff sets it (test `bench-write-mismatch-draw`). A bench that wrote both sides in one DC sweep was tried and dropped, because the sweep fell onto the metastable solution once the word line closed.

## Write completion

A write pulls the 0 side down through its pass gate, but an n-channel pass gate cannot lift the other node far at 0.6 V, so the 1 side is raised by its 6 um pull-up alone after the cell has tipped. `benches/studies/write_recovery.sp` writes Q from 1 to 0 with a 4 ns word-line pulse on the schematic cell. QB is still at 0 V (tt) and 20 mV (sf) when the word line falls, and reaches 0.9 vdd 74 ns later at tt and 300 ns later at sf (ngspice 45, 27 C, 0.6 V, 2026-12-25). A 4 ns read that starts 1 ns after the write at sf, with both bit lines held at vdd, ends with Q at 0.18 V and QB at 0.21 V, so the read sees a differential of 32 mV across the cell and a pull-down with 0.2 V on its gate. The cell then settles in the written state within 3 us. The sequencer must give a write its own recovery count before the next access to the same row, sized on the extracted cell at sf, -40 C and 0.57 V, where the pull-up is slowest, with margin for mismatch (design review R13). The figures above, at 27 C, are far shorter than the recovery there.

## Bit-line capacitance and read current

The read time of a column is estimated from the capacitance of its bit line and the current of one cell. The bit line of 64 cells carries 64 times the capacitance at BL of one cell in the array plus 20 fF of wire and sense load, and it must fall by 0.1 vdd. `cell eval` takes each candidate's own capacitance from `asaki::bitline::estimate` in `layout/bitline_estimate.tcl`, which `tcl/bitline.tcl` sources, at the supply and temperature of the evaluation and the tt corner, and uses it at every corner that it solves. `asaki::cell::bitline` gives the same figure in F to the sizing search. Sizes that the floorplan cannot draw have no bit line, so `cell eval` refuses them with the limit that they break (test `cell-eval-bitline-refused`).

### Estimate

The estimate is one cell of a column in an array that mirrors the cell about every edge. It adds three parts.

| part | what is counted | coefficients from |
|---|---|---|
| pass-gate drain junction | the cell's half of the drain diffusion that its pass gate shares with the mirrored cell above, W_PG by (height - y_pg0 - L_PG) of `geometry::place` (1.68 by 0.14 um in the shipped cell), its two side edges as sidewall and its gate edge, in BSIM4 with permod 1 and tempmod 0 at vdd of reverse bias | the kit's model of the pass gate's device at its W and L in `libs.tech/combined/continuous/models_fet.spice`, with the corner's factors from `parameters_fet_tt.spice` and `models_global.spice` |
| pass-gate drain overlap | the overlap with the word line at 0 V in capmod 2, (cgdo + cf) W_eff and the lightly doped part cgdl W_eff at vgd = -vdd | the same model |
| bit-line wire | Magic's extraction rules applied to the rectangles of `geometry::shapes` over one pitch | the nominal variant of the ngspice style in the extract section of `sky130A/libs.tech/magic/sky130A.tech` |

The junction and overlap parameters that the estimate reads are below. Each device carries the same values in all of its bins. Both devices have ckappas 0.6, tnom 30 C, tcj 7.92e-4 /K, tcjsw 1e-5 /K and tpb 1.2287e-3 V/K, and at tt the kit's junction and oxide factors are 1. No drain-side parameter is set, so the drain takes the source side's.

| parameter | nfet_01v8_lvt | nfet_01v8 |
|---|---|---|
| cjs (F/m2), mjs, pbs (V) | 1.21e-3, 0.42197, 0.7477 | 1.35e-3, 0.44, 0.729 |
| cjsws (F/m), mjsws, pbsws (V) | 3.230e-11, 0.001, 0.1 | 3.674e-11, 0.0009, 0.2 |
| cjswgs (F/m), mjswgs, pbswgs (V) | 1.795e-10, 0.8, 0.79644 | 2.382e-10, 0.8, 0.95578 |
| cgdo, cf, cgdl (F/m) | 2.393e-10, 1e-14, 2.311e-11 | 2.449e-10, 1.4067e-12, 0 |
| dwc (m) | 2.6e-8 | 0 |

For the wire, the cell's rectangles are mirrored about its edges out to the tech file's side halo of 8 um around the bit line, and the bit line's net is followed from its metal2 line through via1, metal1, mcon, local interconnect and the drain contact. The part inside the pitch, with the lower half of the contact stack shared with the cell above, is taken as Magic extracts a flat layout. Each piece carries the overlap capacitance to the nearest conductor below it, or the area capacitance to the substrate where there is none, and the overlap capacitance of the nearest conductor above it, such as the metal3 supply straps. Each edge of its metal2, metal1 and local interconnect carries sidewall capacitance, C L / (s + offset), to the nearest conductor of its layer that faces it within the halo, and its fringe reaches out to that conductor. The fringe is shared among the conductors below and above that band and the substrate. The part that lands between d1 and d2 from the edge is 0.6366 (atan(m d2) - atan(m d1)) of the pair's fringe coefficient, where m is 0.02 per um for each aF/um2 of the pair's overlap capacitance. That factor is Magic's FRINGE_MULT in `extract/ExtTech.c`, not a tech file value. The edges of other conductors whose fringe lands on the bit line, the metal3 straps' above all, are counted in the same way. Magic's corner fringe is left out. The rules that carry most of the wire:

| rule | value |
|---|---|
| metal2 sidewall | 50 aF/um, offset 0.3 um |
| metal2 area and perimeter to the substrate | 17.5 aF/um2, 37.76 aF/um |
| metal2 over metal1, overlap and fringe | 133.86 aF/um2, 67.05 aF/um |
| metal2 over local interconnect | 37.56 aF/um2, 46.28 aF/um |
| metal2 over poly | 24.50 aF/um2, 41.22 aF/um |
| metal2 over diffusion | 20.8 aF/um2, 39.54 aF/um |
| metal3 over metal2, overlap and the fringe of a metal3 edge down and of a metal2 edge up | 86.19 aF/um2, 69.85 aF/um, 44.43 aF/um |
| local interconnect and metal1 sidewall | 25.5 aF/um with 0.14 um, 44 aF/um with 0.25 um |

In the shipped cell the wire is 0.891 fF: 0.485 fF of sidewall, mostly to the VSS metal2 on the left edge and the VDD metal2 in the middle, 0.236 fF of fringe to other conductors, the word line's metal1 under it among them, 0.075 fF of area and fringe to the substrate, 0.028 fF of overlap and 0.068 fF of other conductors' fringe onto the bit line. The junction is 0.417 fF (bottom 0.222, sidewall 0.009, gate edge 0.187 fF) and the overlap 0.407 fF, 1.715 fF in all. The estimate takes 0.3 to 0.8 s for a new floorplan and is kept for the process.

### Measurement

`make bitline-sets` runs `tclsh benches/bitline.tcl -array -cell CELL -sizes FILE` for the shipped cell and for each set of `layout/sets/`, on the 2x2 arrays that `make layout sets` builds. The bench reads the array in Magic, flattens it and extracts it with every capacitor kept, then places two flattened arrays in a column, the second two pitches up, which continues the mirrored array, and extracts that as well. `benches/bitline.sp` runs on BL0 of each, with every word line at 0 V, BL1 and BLB1 at vdd, and every cell on BL0 in the state of the first, which the start of each transient confirms. BL0 of the 2x2 array holds two cells that share one drain and one contact, and BL0 of the column holds four. Both end at the array's top and bottom edges, where BL0's metal2 stops, so the difference of the two over two cells is one cell inside a column. That difference is the measurement that the estimate is held against. Each set's file in `tests/cases/bitline/` also gives the extracted capacitors on BL0 over the same difference (`wire_ff`), BL0 of the 2x2 array alone over two cells (`pair_ff`) and a digest of the floorplan's rectangles, so that a file measured on another drawing fails the tests until the command is run again.

The arrays are flattened because Magic's hierarchical extraction adds up both cells' copies of the shared drain: the shipped array's shared drain came out at 0.949 um2 against 0.470 um2 drawn. Flattened, each pass gate's drain is 0.2352 um2 with 1.96 um of perimeter, the estimate's half region with its gate edge. The lone cell draws the shared contact and drain whole and counts them twice, so `make bitline` gives 2.069 fF for the shipped cell, 20 % above one cell in a column. Before the redraw it gave 1.963 fF, the figure that `cell eval` took for every candidate. BL0 of the 2x2 array alone over two cells carries the array's edges and reads 1.4 % high for the shipped cell and 6.0 % for `min`.

| set | measured in a column (fF) | 2x2 array over two (fF) | estimate (fF) | estimate against measurement |
|---|---|---|---|---|
| `min` | 0.632 | 0.670 | 0.634 | +0.4 % |
| `usage` | 0.621 | 0.660 | 0.624 | +0.5 % |
| `regular` | 0.663 | 0.702 | 0.668 | +0.7 % |
| `long_pull_down` | 1.418 | 1.454 | 1.426 | +0.6 % |
| shipped | 1.721 | 1.746 | 1.715 | -0.3 % |
| `doubled_pass_gate` | 2.463 | 2.480 | 2.452 | -0.4 % |
| `long` | 3.347 | 3.376 | 3.289 | -1.7 % |

| set | extracted wire (fF) | estimated wire (fF) | measured less extracted wire (fF) | estimated junction and overlap (fF) |
|---|---|---|---|---|
| `min` | 0.431 | 0.436 | 0.201 | 0.199 |
| `usage` | 0.420 | 0.425 | 0.201 | 0.199 |
| `regular` | 0.420 | 0.425 | 0.242 | 0.242 |
| `long_pull_down` | 1.217 | 1.228 | 0.201 | 0.199 |
| shipped | 0.890 | 0.891 | 0.831 | 0.824 |
| `doubled_pass_gate` | 0.793 | 0.793 | 1.670 | 1.659 |
| `long` | 1.311 | 1.312 | 2.037 | 1.977 |

The estimate leaves out the intrinsic charge of the off pass gate at its drain, which is the remainder of the second table's device part, 1.0 % in `min` and 2.9 % with the 4/6 um pass gate of `long`. The tests `bitline-estimate-sets`, `bitline-estimate-wire` and `bitline-estimate-device` in `tests/bitline.test` hold the estimate within 10 % of the measurement, its wire within 10 % of the extracted wire and its pass gate within 5 % of the rest, and `bitline-sets-fresh` measures `min` again against its file. The estimate has been held against measurements at tt, 27 C and 0.6 V only.

### The lone cell

`make bitline` (`benches/bitline.tcl` without `-array`) extracts `build/layout/asaki_sram6t.gds` with `layout/extract.tcl` into `build/extract/asaki_sram6t.spice` and runs `benches/bitline.sp` on it at tt, 27 C, 0.6 V. `-cell` and `-sizes` take a set's lone cell from `build/sets/NAME/` instead. The extraction keeps every capacitor to the substrate and between nets, because Magic's default threshold of 2 fF would drop all but one of them, and the script stops with an error unless the six devices and the ports WL, BL, BLB, VDD and VSS are in its netlist. The bench holds the word line at 0 V and both bit lines at vdd and measures the capacitance at BL with each state stored, once from the imaginary part of the current at 1 MHz and once from the charge drawn by a 10 mV step of BL, less the leakage. The figure of the cell is the larger state by the first method. The results are written to `cells/asaki_sram6t.bitline`, which `asaki::bitline::read` reads back and which no command takes for a read time any more.

| figure | Q storing 0 | Q storing 1 |
|---|---|---|
| small-signal at 1 MHz (fF) | 2.0650 | 2.0695 |
| charge of a 10 mV step (fF) | 2.0663 | 2.0661 |

The test `bitline-hand` in `tests/bitline.test` adds most of the lone cell's figure up from its extracted netlist and the kit's junction and overlap coefficients:

| part | fF |
|---|---|
| extracted capacitors on BL (to VSS, VDD, WL, QB, Q) | 0.979 |
| pass-gate drain junction, bottom, at 0.6 V reverse bias | 0.420 |
| pass-gate drain junction, sidewall | 0.073 |
| pass-gate drain junction, gate edge | 0.187 |
| pass-gate drain overlap with the word line at 0 V | 0.407 |
| total | 2.065 |

The remainder, 0.005 fF with Q storing 1, is taken to be the intrinsic charge of the off pass gate, which changes with Q. The schematic cell carries no source and drain areas, so a run on it would leave out the junctions, and the bench is meant for extracted cells only.

### Read current

`benches/iread.sp` holds the word line and both bit lines at vdd and reports the current drawn from the bit line on the side that stores 0, in each state, and the smaller of the two as `read_current_ua`. A state that does not hold at the operating point gives no figure. On the schematic cell at tt, 27 C, 0.6 V it reads 1.252 uA in both states (test `iread-tt`). Bit lines held by 1 nF capacitors instead of sources fall at 1.2518 uA on the reading side and stay on the other (test `iread-capacitor`). With the shipped cell's 1.721 fF in a column, a 64-cell bit line of 130.1 fF falls by 60 mV in 6.2 ns at tt. Both benches were run at tt only, and the read time at the slow corners has not been taken.

The figures of this section are from `make bitline-sets` and `make bitline` and from `tests/bitline.test`, run on 2026-12-26 with ngspice 45 and Magic 8.3.629. The tables of the estimate are from the layout of commit 1fbb7cb; the lone cell's figures and the files of `tests/cases/bitline/` were made again on the tree of the next commit, whose bit-line diffusion stops short of the mirrored pass gate, and moved the measurements in a column by at most 0.001 fF.
