# OTA layout margin

The sizing flow judges the OTA on schematic netlists, which carry no junction areas and no wiring. This note estimates what the drawn layout will add at the cascode nodes (X1, X2, Y1, Y2) and the outputs (OUTP, OUTN), what that costs in phase margin, and how much of the margin over the 60 deg limit must be kept for it and for mismatch. The margin was set from runs E1, A1 and M1 on the sizes of run Y1 (candidate g30c53), before run Y2 of the yield flow, and the same scripts were run again on run Y2's design (candidate g16c39) as runs E2, A2 and M2. results_y1.txt holds the first set and results.txt the second, and the figures below are those of run Y1's sizes unless a section says otherwise.

## Runs

All runs start from the repository root after `make blocks` and work in /tmp/layout_margin. `taskset -c 6,7 sh study/ota_layout_margin/run.sh` runs them in order and writes results.txt. The whole script took 42 s wall and 79 s of core time.

| run | command | result |
|---|---|---|
| E1, E2 | `tclsh study/ota_layout_margin/capacitance.tcl ff_1v62_m40` | added capacitance per net |
| A1, A2 | `tclsh study/ota_layout_margin/ac.tcl ff_1v62_m40 ff_1v98_m40 tt ss_1v62_125` | pm and ugf with and without it |
| M1, M2 | `tclsh study/ota_layout_margin/mc.tcl ff_1v62_m40 40` | pm over 40 mismatch samples |

Runs E1, A1 and M1 ran on run Y1's sizes and wrote results_y1.txt. E2, A2 and M2 ran on run Y2's sizes, in a clean clone after `make lib blocks`, and wrote results.txt. run.sh names the design it ran on in the first line of its output.

Before E1, run.sh draws the instance cells with guarix/build.tcl (GX_DESIGN=designs/ota.tcl) and extracts the seven OTA cells with extract.tcl (`extract all`, `ext2spice cthresh 0`, default ngspice style).

## Capacitance

We measured each net's capacitance at the ports of the cells that touch it. E1 places every cell twice, once as the schematic subcircuit and once as extracted, holds every port at its operating point at ff_1v62_m40 and reads the imaginary part of the port current at 1 MHz. The difference is what the cells add: the drain and source junctions, which the schematic does not carry, and the cells' own parasitic capacitors. The pair, the loads and the capacitor array are driven differentially, so capacitance between their two sides counts twice, as the differential signal sees it. The switches and the array are taken in phase 2, where xs3 (xs7) joins the array's SP_B (SN_B) plates to OUTP (OUTN).

The wiring between cells is a 0.3 um met2 route. Its 80.8 aF/um comes from the tech file's default style (17.5 aF/um2 area and 37.76 aF/um fringe per edge, to substrate). The lengths come from a floorplan in which each side's cascodes stand over a quarter of the pair's width, the load sits over the middle and the array with its switches sits beside the pair, with 2 um between cells.

| cell | size (um) |
|---|---|
| ota_pair | 52.04 x 12.82 |
| ota_casn | 5.82 x 5.55 |
| ota_casp | 7.66 x 6.77 |
| ota_load | 15.70 x 9.10 |
| ota_cmfb_caps | 37.12 x 51.10 |
| ota_switch | 5.06 x 10.32 |

| net | cells | device (fF) | route | wiring (fF) | total (fF) |
|---|---|---|---|---|---|
| X1, X2 | pair drain 26.2, casn source 4.2 | 30.4 | 24.2 um: half pair, gap, half casn, quarter pair width | 1.9 | 32.3 |
| Y1 | load drain 4.4, casp source 5.7 | 10.0 | 22.9 um: half load, gap, half casp, quarter pair width | 1.9 | 11.9 |
| Y2 | load drain 4.5, casp source 5.7 | 10.2 | as Y1 | 1.9 | 12.1 |
| OUTP | array 47.4, cascode drains 4.8, switches 8.1 | 60.3 | 59.0 um: casn to casp, quarter pair width, gap, half array, one switch | 4.8 | 65.1 |
| OUTN | array 49.5, cascode drains 4.8, switches 8.1 | 62.5 | as OUTP | 4.8 | 67.2 |

Most of the added capacitance is in the cells, not in the wiring. At X the pair's drain-to-drain coupling (6.7 fF, counted twice) and its gate-to-drain capacitors outweigh the junctions. At the outputs the met3 plates of the CMFB array dominate, with 9.8 fF and 3.7 fF from BOT1 and BOT2 to substrate and 8.3 fF between SP_B and SN_B. The array is not symmetric, so OUTN carries 2 fF more than OUTP.

## Phase margin

A1 runs the ota_ac bench as sizing/deck.tcl assembles it, with six fixtures of the OTA in one deck per corner. sch is the schematic as the flow runs it. cap adds the E1 totals to ground at all six nets inside the ota subcircuit, and capxy at X1, X2, Y1 and Y2 only. ext substitutes the extracted cells with their AD/AS/PD/PS and parasitic capacitors, extj the extracted devices without the parasitic capacitors, and extw the extracted cells with the wiring part of E1 to ground. pm is the least over the four loads of 180 + phase, ugf is on i2p2.

| corner | case | pm (deg) | loss (deg) | ugf (MHz) |
|---|---|---|---|---|
| ff_1v62_m40 | sch | 60.41 | | 50.65 |
| | cap | 61.42 | -1.02 | 46.00 |
| | capxy | 56.83 | 3.58 | 50.42 |
| | ext | 58.59 | 1.82 | 49.00 |
| | extj | 59.85 | 0.56 | 50.42 |
| | extw | 58.74 | 1.66 | 48.66 |
| ff_1v98_m40 | sch | 60.62 | | 47.54 |
| | cap | 61.60 | -0.98 | 43.55 |
| | capxy | 57.02 | 3.60 | 47.36 |
| | ext | 58.78 | 1.84 | 44.50 |
| | extj | 60.06 | 0.57 | 47.84 |
| | extw | 58.93 | 1.70 | 44.23 |
| tt | sch | 65.44 | | 40.97 |
| | cap | 65.57 | -0.13 | 37.59 |
| | capxy | 61.74 | 3.70 | 40.84 |
| | ext | 63.20 | 2.24 | 38.18 |
| | extj | 64.77 | 0.67 | 40.74 |
| | extw | 63.28 | 2.16 | 37.94 |
| ss_1v62_125 | sch | 68.56 | | 33.26 |
| | cap | 68.31 | 0.25 | 30.59 |
| | capxy | 65.04 | 3.52 | 33.14 |
| | ext | 66.22 | 2.34 | 30.92 |
| | extj | 67.84 | 0.72 | 32.83 |
| | extw | 66.27 | 2.29 | 30.73 |

With every net loaded to ground (cap) the margin rises by up to 1 deg at the fast corners and falls by 0.25 deg at ss_1v62_125, because the 65 fF at the outputs lowers the ugf by 8 to 9 % and that outweighs the poles that X and Y lose. The cascode nodes alone (capxy) cost 3.5 to 3.7 deg. The lumped model therefore does not bound the layout, and we take the extracted cells as the figure. They cost 1.8 to 2.3 deg, and less than a third of that comes from the junctions (extj). The rest comes from the cells' parasitic capacitors, whose coupling across the cascodes and between the two sides a capacitor to ground does not represent. The wiring recovers up to 0.2 deg through the lower ugf. The gain moves by at most 0.24 dB.

## Mismatch spread

M1 runs 40 decks of the schematic at ff_1v62_m40 with MC_MM_SWITCH=1 and `.option seed` 1 to 40, one sample per deck, and a nominal deck with the mismatch off.

| figure | value |
|---|---|
| nominal pm | 60.41 deg (ugf 50.62 MHz) |
| mean | 60.42 deg |
| standard deviation | 0.63 deg |
| least, second, third | 59.24, 59.38, 59.42 deg |
| samples under 60 deg | 10 of 40 |

The present sizes already lose a quarter of the samples at this corner on the schematic alone. The nominal ugf of M1 differs from A1's sch by 0.03 MHz because A1 solves six fixtures in one matrix.

## Margin

A candidate's nominal pm at tt, ff_1v62_m40 and ss_1v62_125 must keep 4.0 deg over the 60 deg limit, so the sizing flow should read 64 deg as its nominal pm limit.

- Layout, 2.5 deg. The worst extracted-cell loss in A1 is 2.34 deg (ext at ss_1v62_125), rounded up to the half degree.
- Mismatch, 1.5 deg. Two standard deviations of M1 are 1.26 deg, rounded up. M1's third-least sample sits 0.99 deg under nominal, so 38 of 40 samples pass with either allowance.

The layout part assumes that the output capacitance is really there, as it is in ext. If the outputs were wired so lightly that only the cascode nodes gain capacitance, the loss would approach capxy's 3.7 deg and the margin would be 5.5 deg.

## Run Y2's design

The same scripts on the design that run Y2 chose read these figures [E2, A2, M2]. The narrower pair carries less drain junction, so X1 and X2 gain 28.4 fF in all against 32.3 fF, Y1 and Y2 about 11.3 fF and the outputs 64 to 66 fF.

| corner | schematic pm (deg) | extracted cells (deg) | extracted cells and wiring (deg) | loss (deg) |
|---|---|---|---|---|
| ff_1v62_m40 | 68.94 | 67.18 | 67.23 | 1.71 |
| ff_1v98_m40 | 69.20 | 67.40 | 67.45 | 1.75 |
| tt | 73.01 | 70.79 | 70.79 | 2.22 |
| ss_1v62_125 | 75.22 | 72.83 | 72.80 | 2.42 |

The loss stays inside the 2.5 deg kept for the layout at every corner, and the extracted cells keep 67.2 deg at the fast cold corners. Over 40 mismatch samples at ff_1v62_m40 pm reads 68.95 deg on average with a standard deviation of 0.58 deg and a least sample of 68.02 deg, so no sample comes near 60 deg [M2]. The constraints that bind this design are the paper's Table 2 margins at ff_1v62_m40, not pm (yield flow note, section Result of run Y2).

## Limits of the estimate

- The wiring is a floorplan estimate with no vias, no coupling between routes and no coupling from the routes to the cells. The drawn OTA (layout/ota.tcl), extracted by signoff with resistance, loses 1.2 deg at ff_1v62_m40 and ff_1v98_m40 and 1.8 deg at tt, against 1.7 to 2.2 deg here (OTA and bias cell note, run O9).
- The port capacitance of E1 is read at the ff_1v62_m40 operating point on the P2 phase only. A1's cap and capxy runs use the same values at every corner.
- The bias cell stays schematic in every run. Its wiring and the ota_tail cell's junctions at TAIL are in ext but not in the E1 table.
- M1 is on the schematic only. The mismatch spread of the extracted cells was not run.
