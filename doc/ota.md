# OTA and bias cell

The OTA of both integrators is a fully differential telescopic cascode with an NMOS input pair. The pair sits on an NMOS tail mirrored 1:4 from the OTA's IBIAS input, NMOS and PMOS cascodes raise the output resistance on both sides, and the PMOS loads take their gates from the switched-capacitor CMFB's control node CMC. The bias cell takes the IBIAS pin of dsm2, feeds each OTA its reference current from a mirror output, and makes the cascode voltages, the CMFB reference and the OTA's input common mode from replicas of the OTA's own devices. Both cells are drawn from gx_ cells only, in xschem for the schematics and in Magic Tcl for the layouts, from one design dict, so a changed size moves layout and netlist together. Their sizes come from the yield flow, and every row is signed off on the extracted layouts.

Each figure below names its run in brackets. The runs are listed at the end.

## Sizes from the yield flow

designs/ota_sizes.tcl holds the sizes that the yield flow's run Y2 chose, with the same topology, tail ratio and bias cell (yield flow note, section Result of run Y2). Run Y2 judged every candidate at tt, ff_1v62_m40 and ss_1v62_125 with 4 deg of pm kept for the layout, and sampled its representatives at the yield row's four corners. The pair is 1.39 / 2.1 um with 16 fingers a side, the tail 1.4 / 1.15 um a unit, the NMOS cascodes 1.01 / 0.5 um, the PMOS cascodes 2.51 / 1.0 um and the loads 2.01 / 0.93 um, all with the finger counts of the hand design. Against run Y1's sizes, which missed the relocked yield row at the fast cold corners (finding L9), FoM at tt falls from 935 to 840 and the least over the corners from 739 to 677, and the least phase margin rises from 60.4 to 68.9 deg, at ff_1v62_m40 for both. From `signoff run signoff/ota.toml` on a clean clone with the new schematics [O8]:

| corner | gain, dB | ugf, MHz | pm, deg | fom, MHz*pF/mA |
|---|---|---|---|---|
| tt | 74.2 | 36.7 | 73.0 | 840 |
| ss_1v62_125 | 66.6 | 30.4 | 75.2 | 679 |
| ff_1v98_m40 | 73.9 | 42.1 | 69.2 | 993 |
| ss_1v62_m40 | 74.1 | 44.8 | 72.6 | 1032 |
| ff_1v98_125 | 72.4 | 31.9 | 73.4 | 724 |
| tt_1v62_m40 | 73.1 | 45.1 | 70.9 | 1051 |
| tt_1v62_125 | 67.5 | 31.1 | 74.4 | 701 |
| tt_1v98_m40 | 75.9 | 41.5 | 71.1 | 964 |
| tt_1v98_125 | 73.5 | 31.2 | 74.7 | 701 |
| ss_1v98_m40 | 77.4 | 40.9 | 72.8 | 938 |
| ss_1v98_125 | 74.0 | 30.4 | 75.7 | 677 |
| ff_1v62_m40 | 71.6 | 44.7 | 68.9 | 1057 |
| ff_1v62_125 | 67.5 | 31.7 | 73.1 | 723 |
| sf_1v62_m40 | 72.5 | 42.3 | 70.7 | 1011 |
| sf_1v62_125 | 67.8 | 30.6 | 74.4 | 703 |
| sf_1v98_m40 | 75.6 | 40.5 | 70.9 | 963 |
| sf_1v98_125 | 73.4 | 30.7 | 74.6 | 703 |
| fs_1v62_m40 | 73.5 | 46.2 | 71.1 | 1052 |
| fs_1v62_125 | 67.0 | 31.5 | 74.2 | 699 |
| fs_1v98_m40 | 76.1 | 42.5 | 71.3 | 964 |
| fs_1v98_125 | 73.5 | 31.7 | 74.7 | 700 |
| ss_1v62_m40_rclow | 74.1 | 46.2 | 71.7 | 1064 |
| ss_1v62_125_rclow | 66.6 | 32.0 | 74.5 | 714 |
| ss_1v98_m40_rclow | 77.4 | 43.0 | 71.8 | 985 |
| ss_1v98_125_rclow | 74.0 | 32.1 | 74.9 | 715 |
| ff_1v62_m40_rchigh | 71.6 | 43.5 | 70.0 | 1029 |
| ff_1v62_125_rchigh | 67.5 | 30.1 | 74.0 | 685 |
| ff_1v98_m40_rchigh | 73.9 | 39.9 | 70.3 | 940 |
| ff_1v98_125_rchigh | 72.4 | 30.2 | 74.2 | 685 |

| row | limit | least | corner | margin |
|---|---|---|---|---|
| gain | 55 dB | 66.6 dB | ss_1v62_125 | 11.6 dB |
| ugf | 20 MHz | 30.1 MHz | ff_1v62_125_rchigh | 50 % |
| pm | 60 deg | 68.9 deg | ff_1v62_m40 | 8.9 deg |
| yield | 0.95 | 1.00 (40 of 40) | ff_1v62_m40, ff_1v98_m40, ss_1v62_m40 and ss_1v62_125 | |
| fom (stretch) | 850 MHz*pF/mA | 676.8 | ss_1v98_125 | missed at 15 corners |

Every one of the 160 samples passes, and bias_iota1 and bias_iota2 are unchanged (worst -0.73 % at sf_1v62_m40), because the bias cell's mirrors keep their sizes [O8]. The figures equal the flow's own corner check within 0.01 dB, 0.01 MHz and 0.01 deg [Y2]. The extracted instance cells and the planned wiring cost this design 1.7 deg of pm at ff_1v62_m40 and up to 2.4 deg at ss_1v62_125, inside the 2.5 deg kept for the layout (layout margin study, section Run Y2's design, run A2). Run Y1's sizes passed 30 of 40 samples at ff_1v62_m40 and at ff_1v98_m40 on signoff's decks [O7], which finding L9 reported.

The sections from Devices to Checks against a second figure, after Layout and Figures after extraction, describe the hand-sized design and its runs O1 to O6, made before runs Y1 and Y2 replaced the sizes. They were not run again on the flow's sizes.

## Layout

layout/ota.tcl and layout/bias.tcl draw the instance cells of designs/ota.tcl with guarix, place them in Magic and wire them, using the placement and via helpers of layout/block.tcl. Every device keeps the ring that its gx_ cell draws (ring 1), so no device relies on a ring of the block. The NMOS and PMOS cascodes are now one gx_shared_ring each, a pair of devices in one ring, where the schematics held two gx_mos. The devices and their sizes are unchanged.

The OTA is a core column with the capacitor array at its right and the CMFB switches above both.

- The core column holds, from the bottom, the tail mirror, the two-row input pair, the NMOS cascode pair, the PMOS cascode pair and the loads, each centred on one axis with 1.5 um between rings.
- Each cascode node runs in met3 straight up from the pair's drain bus (X1, X2) or the PMOS cascode's source bus (Y1, Y2) to the bus it meets. The left side's risers mirror the right side's about the axis. The pair itself is symmetric under a half turn, so the X risers leave its upper row from the DA and DB buses.
- The array is turned over in x, so that its BOT straps (OUTP, OUTN and the CMFB plates SP_B and SN_B) face the core. Each output leaves its cascode riser in met4, drops to met3 beside the array and passes under the straps to its own, in a channel that carries no TOP track and keeps 1.34 um from every MIM cap.
- The eight transmission gates stand in a row over a channel of met3 tracks, one for each of OUTP, OUTN, SP_B, SN_B, SP_T, SN_T, CMC, VCM, VCMFB, P1, P2, P1B and P2B. Every pin drops or rises to its track in met4, and the script refuses two met4 drops that would meet. CMC reaches the loads' gates through a met3 riser on the axis.
- Rings of one supply are joined in met1. The switches' rings meet a met1 rail at the bottom (VSS, down to the array's ring) and at the top (VDD, down to the loads' ring).

The bias cell holds its four mirrors in a column at the left and the replica stacks in rows at the right, wired by met3 risers and met4 tracks (layout/bias.tcl).

| ota port | layer | place |
|---|---|---|
| INP, INN | met3 | bottom edge, the pair's gate straps carried down |
| IBIAS | met3 | bottom edge, the tail diode's strap carried down |
| VCASN, VCASP | met2 | left edge, the cascodes' gate buses carried out |
| VCM, VCMFB, P1, P1B, P2, P2B | met3 | left edge, on their channel tracks |
| OUTP, OUTN, CMC | met3 | their channel tracks |
| VDD | met1 | top rail |
| VSS | met1 | the tail's ring at the bottom edge |

| bias port | layer | place |
|---|---|---|
| IBIAS, IOTA1, IOTA2, VCASN, VCMFB, VCMI | met2 | left edge |
| VCASP | met2 | right edge |
| VDD | met1 | top ring |
| VSS | met1 | bottom ring |

The inner nets X1, X2, Y1, Y2, TAIL, SP_B, SN_B, SP_T and SN_T of the OTA, and ND, SR, XR, YP and YR of the bias cell, are labelled in the top cell, so benches and faults can probe them.

Both layouts pass Magic's full rules and the kit's KLayout deck, and LVS matches 46 devices and 25 nets of the OTA and 26 devices and 14 nets of the bias cell with no property error [O10]. Magic's own check of the .mag (block::finish) flags every via3 of the array's straps under via3.5, while signoff's check of the GDS that Magic writes finds none, so block::finish leaves that rule out of its count and says so.

### Area

Areas are signoff's bounding boxes of the drawn cells [O10].

| cell | size | area | row |
|---|---|---|---|
| ota | 89.5 um x 74.3 um | 6662 um2 | 7000 um2 |
| bias | 40.0 um x 37.7 um | 1511 um2 | 2000 um2 |

The system study puts the capacitor arrays at 26 000 um2 of the 0.05 mm2 core (dsm2 system study, section Capacitors). We hold two OTAs and the bias cell to 16 000 um2 of the rest, which leaves 8 000 um2 for the comparator, the clock generator and the DAC switches. They take 14 835 um2 [O9]. The OTA's own CMFB array takes 1897 um2 of its area (37.1 um x 51.1 um, the bounding box of ota_cmfb_caps with its ring).

### Phase margin after extraction

pm was read first at the fast cold corners, where run Y2 left the least margin. The layout costs 1.2 deg at ff_1v62_m40 (67.75 against 68.94 deg on the schematic) and 1.2 deg at ff_1v98_m40 (67.96 against 69.20 deg) [O9]. Run Y2 kept 2.5 deg for the layout, and the layout margin study estimated 1.7 deg at these corners from the cells and planned wiring (run A2). Over all 29 corners the layout costs 1.2 to 2.2 deg, most at the slow hot corners, where the lower gm puts the cascode poles nearer the ugf. No wiring had to be shortened.

### Matched nets

benches/match_cap.tcl reads the capacitance of each matched pair of nets on our own capacitance extraction at each corner (rows match_in, match_x, match_y, match_out and match_out_cmc). The limits come from what each difference does.

- Summing nodes (INP, INN). A common-mode move of the summing nodes puts dC x dV on the two sides, which the integrator keeps as an offset. As for the pair's own rows (primitives note, section Matched wiring), the limit is three sigma of the random difference of Cs1, 411 aF, so the layout adds no more than an unlucky sample of Cs1 does.
- Cascode nodes and outputs. A difference dC on a node of capacitance C moves that half's pole by dC/C, and the phase that a pole adds at the ugf moves by at most half of dC/C in radians. Holding the two halves within 0.5 deg allows dC/C of 1.75 %. With the nodes' totals on run Y2's sizes (layout margin study, run E2: X 76 fF, Y 50 fF, and the outputs at the lightest load, 354 fF and 64 fF of their own), that is 1300 aF at X, 870 aF at Y and 7300 aF at the outputs.
- Outputs against CMC. The CMFB senses the outputs through Cc, 69 fF on each side, so a difference dC in the outputs' coupling to CMC shifts the sensed common mode by dC Vd / (4 Cc) at a differential output Vd. At the 0.38 V of -1 dBFS (section Output swing) a tenth of the judge's 50 mV window allows 3600 aF.

The figures depend on the corner's capacitance variant only, so three columns cover all 29 corners [O10].

| pair | limit | typical cap (tt) | high cap (ss corners, ff rchigh) | low cap (ff corners, ss rclow) |
|---|---|---|---|---|
| INP - INN | 411 aF | 147 aF | 220 aF | 58 aF |
| X1 - X2 | 1300 aF | 78 aF | 74 aF | 75 aF |
| Y1 - Y2 | 870 aF | -415 aF | -545 aF | -346 aF |
| OUTP - OUTN | 7300 aF | 4694 aF | 4608 aF | 3904 aF |
| OUTP to CMC - OUTN to CMC | 3600 aF | -27 aF | -23 aF | -8 aF |

The core is wired alike on both sides, and its nets differ by a few hundred aF at most [O10]. The outputs are not. OUTP ends on the array's innermost strap BOT1, next to its dummy units, and carries 11.6 fF to VSS against 6.2 fF on OUTN, which ends on BOT2 [W1]. The difference is 1.1 % of the lightest load and inside its limit, but it is the largest of the five, and a block that needs the outputs matched better should give the array a dummy strap inside BOT1.

## Figures after extraction

From `signoff run signoff/ota.toml` on both layouts, extracted with wiring resistance [O9]. The loss is against the schematic's pm in the table of section Sizes from the yield flow [O8].

| corner | gain, dB | ugf, MHz | pm, deg | pm lost to the layout, deg | fom, MHz*pF/mA |
|---|---|---|---|---|---|
| tt | 74.2 | 33.2 | 71.2 | 1.8 | 759 |
| ss_1v62_125 | 66.8 | 27.3 | 73.1 | 2.1 | 618 |
| ff_1v98_m40 | 74.0 | 38.3 | 68.0 | 1.2 | 889 |
| ss_1v62_m40 | 74.2 | 41.7 | 70.7 | 1.9 | 974 |
| ff_1v98_125 | 72.3 | 28.9 | 71.7 | 1.7 | 649 |
| tt_1v62_m40 | 73.1 | 42.5 | 69.3 | 1.6 | 992 |
| tt_1v62_125 | 67.4 | 28.0 | 72.4 | 2.0 | 631 |
| tt_1v98_m40 | 75.9 | 37.4 | 69.5 | 1.6 | 870 |
| tt_1v98_125 | 73.5 | 28.0 | 72.7 | 2.0 | 630 |
| ss_1v98_m40 | 77.4 | 37.6 | 70.9 | 1.9 | 876 |
| ss_1v98_125 | 74.1 | 27.1 | 73.5 | 2.2 | 610 |
| ff_1v62_m40 | 71.6 | 42.3 | 67.7 | 1.2 | 987 |
| ff_1v62_125 | 67.3 | 28.7 | 71.5 | 1.6 | 648 |
| sf_1v62_m40 | 72.2 | 39.0 | 69.4 | 1.3 | 908 |
| sf_1v62_125 | 67.3 | 28.0 | 72.6 | 1.8 | 631 |
| sf_1v98_m40 | 75.6 | 37.3 | 69.5 | 1.4 | 864 |
| sf_1v98_125 | 73.3 | 28.1 | 72.8 | 1.8 | 630 |
| fs_1v62_m40 | 73.6 | 42.3 | 69.3 | 1.8 | 991 |
| fs_1v62_125 | 67.3 | 27.8 | 72.2 | 2.0 | 630 |
| fs_1v98_m40 | 76.1 | 37.5 | 69.5 | 1.8 | 875 |
| fs_1v98_125 | 73.6 | 27.9 | 72.6 | 2.1 | 629 |
| ss_1v62_m40_rclow | 74.1 | 42.9 | 69.8 | 1.9 | 1003 |
| ss_1v62_125_rclow | 66.8 | 28.5 | 72.3 | 2.2 | 645 |
| ss_1v98_m40_rclow | 77.4 | 39.0 | 70.0 | 1.8 | 907 |
| ss_1v98_125_rclow | 74.1 | 28.5 | 72.7 | 2.2 | 640 |
| ff_1v62_m40_rchigh | 71.6 | 41.2 | 68.8 | 1.2 | 962 |
| ff_1v62_125_rchigh | 67.3 | 27.4 | 72.3 | 1.7 | 617 |
| ff_1v98_m40_rchigh | 74.0 | 36.5 | 69.0 | 1.3 | 847 |
| ff_1v98_125_rchigh | 72.3 | 27.5 | 72.5 | 1.7 | 617 |

| row | limit | least after extraction | corner | least on the schematic | corner |
|---|---|---|---|---|---|
| gain | 55 dB | 66.8 dB | ss_1v62_125 | 66.6 dB | ss_1v62_125 |
| ugf | 20 MHz | 27.1 MHz | ss_1v98_125 | 30.1 MHz | ff_1v62_125_rchigh |
| pm | 60 deg | 67.7 deg | ff_1v62_m40 | 68.9 deg | ff_1v62_m40 |
| yield | 0.95 | 1.00 (40 of 40) | each of its four corners | 1.00 | each of its four corners |
| fom (stretch) | 850 MHz*pF/mA | 610 | ss_1v98_125, missed at 16 corners | 677 | ss_1v98_125 |

Gain and pm read least at the schematic's corners. ugf does not. The extracted cells and wiring lower ugf by 5 to 12 %, least at ff_1v62_m40 and most at the fs and hot corners. The hot corners sit close together on both netlists, 27.1 to 28.9 MHz after extraction, so the least moves from ff_1v62_125_rchigh (9.1 % lower) to ss_1v98_125 (10.8 % lower). Note that signoff simulates every corner on one extraction at nominal wiring (pending row rc:wiring), so the rchigh corners carry no more wiring capacitance than the others here. Rows gain_rc, ugf_rc and pm_rc (section Wiring at the corners) read them again with each corner's wiring. The bias cell's reference currents stay within -0.99 to +0.35 % of IBIAS at both output voltages (rows bias_iota1 and bias_iota2, limit 3 %) [O9].

### Wiring at the corners

signoff extracts the wiring once at nominal values (pending row rc:wiring). Rows gain_rc, ugf_rc and pm_rc run ota_ac again on ota and bias extracted by benches/rc_corner.tcl at each corner but tt, with the corner's wiring resistance and Magic's capacitance variant of its cap corner. They read within -0.08 to +0.05 dB, -0.25 to +0.79 MHz and -0.42 to +0.05 deg of signoff's rows at the same corners [O10]. The least figures stay at the same corners: gain 66.70 dB at ss_1v62_125, ugf 26.92 MHz at ss_1v98_125 and pm 67.67 deg at ff_1v62_m40. At tt, where the corner's wiring is nominal, that extraction reads signoff's own figures to 0.02 deg (ugf 33.152 MHz on both, pm 71.216 against 71.195 deg) [W1].

### Tail fault

tests/faults/tail_mirror_half.patch sets the tail ratio M:N to 2:4, so the tail carries 2 x IBIAS instead of 4 x IBIAS, and its entry rebuilds the netlists and the layout before the ugf row runs. ugf then reads 15.9 MHz at ss_1v62_125 and misses the row at 15 of 29 corners, so the fault is caught [O9]. With the full tail ugf reads 27.1 to 42.9 MHz, under twice the row at 23 of 29 corners, so halving the current pulls it under the row where it is lowest. Its entry on dsm2's sndr row waits for dsm2.

### Checks on the extracted cells

study/ota_extracted/ compares two figures of the extracted OTA and bias cell at tt with a second figure (notes there, runs X1 to X5).

| figure | second figure | agreement |
|---|---|---|
| ugf on i2p2, 33.163 MHz [X1] | gm / (2 pi C_out) from the operating point, gm 184.1 uS a side and 884 fF on each output (load, CMFB capacitors, wiring and devices) [X2] | 33.135 MHz, -0.08 %. With the i1p2 or i1p1 load in its place the hand figure is +15.0 % or -12.8 % off, so a wrong load or a factor of 2 would show |
| pm of the first integrator's loop, 83.55 deg at a crossover of 27.93 MHz [X3] | step response of the closed integrator, 5 mV differential step [X4, X5] | no overshoot (under 2.1e-5), so an equivalent two-pole loop has more than 75.0 deg. The step's time constant gives 85.5 deg for a two-pole loop crossing where X3 does, 1.9 deg above the loop gain |
| pm on i1p2, 81.16 deg [X1] | the loop gain of X3 | the bench's excess phase scaled to the loop's crossover gives 83.58 deg, 0.03 deg from X3 |

The loop probe found the OTA's input at 324 fF a side in the integrator's loop [X3], against the 0.15 pF a side that the system study took for the integrator loads (miss:ota_input_cap in signoff/pending).

## Ports

| ota port | function |
|---|---|
| INP, INN | inputs, at the integrator's summing nodes |
| OUTP, OUTN | outputs (INP drives OUTN) |
| IBIAS | reference current in, from the bias cell |
| VCASN, VCASP | cascode gate voltages |
| VCMFB, VCM | CMFB reference of the bias cell, and the output common-mode target |
| CMC | CMFB control node, the gates of the PMOS loads |
| P1, P1B, P2, P2B | the integrator's clock phases and their complements, for the CMFB switches |
| VDD, VSS | supply |

| bias port | function |
|---|---|
| IBIAS | the dsm2 pin, sunk by the bench |
| IOTA1, IOTA2 | reference current of each OTA, equal to IBIAS |
| VCASN, VCASP, VCMFB | to both OTAs |
| VCMI | input common mode, for the integrators' summing-node switches |
| VDD, VSS | supply |

## Devices

Sizes of the hand design are finger width and length in um and fingers per side, as designs/ota_sizes.tcl held them before run Y1. IBIAS is 6 uA and the tail ratio M:N is 1:4 (designs/ota.tcl).

| instance | cell | device | sizes | current at tt [O2] |
|---|---|---|---|---|
| xpair | gx_diffpair, two rows | input pair | 0.8 / 2, 16 | 11.0 uA a side |
| xtail | gx_mirror, diode | IBIAS diode 1 unit, tail 4 units | 2 / 1, 2 a unit | 6.0 and 22.1 uA |
| xcasn_a, xcasn_b | gx_mos | NMOS cascodes | 1 / 0.5, 4 | 11.0 uA |
| xcasp_a, xcasp_b | gx_mos | PMOS cascodes | 2.5 / 1, 4 | 11.0 uA |
| xload | gx_diffpair, one row | PMOS loads | 2 / 1, 4 | 11.0 uA |
| xcaps | gx_caparray 2:2:2:2 | Cc and Cs of each side, 4 um by 4 um units | 69 fF each | |
| xs1 to xs8 | gx_tgate | CMFB switches | n 0.5 / 0.15, 2; p 1 / 0.15, 2 | |

The tail carries 22.1 uA instead of 24 uA at tt, because its drain sits at 0.22 V while the diode's sits at 0.68 V [O2]. The operating point of every device at five corners is in study/ota_op/results.txt [O2].

## Topology

We compared two single-stage OTAs at the slow, low-supply corners, where the 1.62 V supply and the device thresholds leave the least headroom. A probe of single devices at ss and 1.62 V with Vds = 0.4 V [O2] reads these thresholds:

| device | -40 degC | 125 degC |
|---|---|---|
| nfet_01v8, W/L 2/0.5 and 2/1 | 0.713 and 0.679 V | 0.563 and 0.539 V |
| pfet_01v8, W/L 4/0.5 and 4/1 | 1.106 and 1.128 V | 0.830 and 0.876 V |
| nfet gm/gds at 100 nA (weak inversion) | 115 and 108 | 95 and 97 |
| nfet gm/gds at 10 uA | 74 and 61 | 52 and 33 |

The plan's figures (nfet 0.68 to 0.72 V, pfet 1.12 to 1.14 V, gm/gds near 120 in weak inversion) hold at -40 degC, except the short pfet at 1.106 V. At 125 degC every threshold is 0.15 to 0.3 V lower. At the current densities that the bandwidth needs, gm/gds is 33 to 74, so a stage without cascodes gives about 30 dB when its load halves the output resistance, and at best 37 dB when both devices also lend their gm, not 40 dB.

### Current-reuse stage with complementary inputs

In the manner of the FUZYE paper's first example (Section IV.1, the single-stage amplifier with enhanced DC gain), each input drives an NMOS and a PMOS gate, and both devices carry the same current, so the stage has gm_n + gm_p for the current of one. With both gates on one node, the stack from VSS to VDD holds an NMOS tail, the NMOS input's Vgs, the PMOS input's Vsg and a PMOS tail:

| item | ss_1v62_m40 | ss_1v62_125 |
|---|---|---|
| NMOS tail, Vdsat + 70 mV | 0.16 V | 0.21 V |
| NMOS input, Vth + 50 mV | 0.73 V | 0.59 V |
| PMOS input, Vth + 100 mV | 1.23 V | 0.98 V |
| PMOS tail, Vdsat + 70 mV | 0.24 V | 0.30 V |
| needed | 2.36 V | 2.08 V |
| supply | 1.62 V | 1.62 V |

These are hand figures from the probe and from the operating points of O2. The stack does not fit at either corner, and even without tails the two gates need 1.96 V at -40 degC. The stage would need the NMOS and PMOS gates at different DC levels, which in a switched-capacitor integrator means coupling capacitors and their own reset switches at every summing node. That adds capacitance at the summing node (a lower feedback factor), kT/C noise and charge injection. There is also no headroom for cascodes, so its gain is (gm_n + gm_p) / (gds_n + gds_p), at most 37 dB at these current densities, and reaching 55 dB would take a gain-enhancement loop of its own. Its advantage is the doubled gm, which would roughly double the figure of merit.

### Telescopic cascode with an NMOS input pair

The same stack holds five devices between the rails, and each keeps its Vds above Vdsat at rest [O2]:

| device | ss_1v62_m40 Vds / Vdsat | ss_1v62_125 Vds / Vdsat |
|---|---|---|
| NMOS tail | 179 / 91 mV | 271 / 145 mV |
| NMOS input | 212 / 108 mV | 294 / 167 mV |
| NMOS cascode | 424 / 89 mV | 251 / 152 mV |
| PMOS cascode | 541 / 160 mV | 400 / 213 mV |
| PMOS load | 262 / 176 mV | 403 / 232 mV |

- Gain. gm1 (Rdown || Rup) with Rdown = ro1 + ro3 + (gm3 + gmb3) ro3 ro1 and Rup likewise for the PMOS side reads 72.3 dB at ss_1v62_m40 and 64.5 dB at ss_1v62_125. The cascodes are the gain enhancement: a plain stage of the same devices, gm1 / (gds1 + gds7), gives 30.0 and 31.8 dB, so the cascodes add 42 dB and 33 dB [O2].
- Unity-gain frequency. gm1 is 172 uS and 131 uS. On the heaviest integrating load of 0.647 pF plus 0.15 pF of the OTA's own output (mostly the CMFB capacitors) this gives 34 and 26 MHz [O2].
- Non-dominant poles. The PMOS cascode's source node Y1 holds the gate of the PMOS cascode and the drain of the load, about 65 fF, so its pole lies near gm5 / (2 pi 65 fF) = 300 MHz. The NMOS cascode's source node X1 holds about 20 fF against 184 uS, near 1.5 GHz. On the lightest load (0.354 pF) the unity-gain frequency reaches 62 MHz at ss_1v62_m40, which leaves 90 - atan(62/300) - atan(62/1500) = 76 deg, against 79.9 deg in the bench [O1].
- Current. 22 uA in the tail and 6 uA in the OTA's IBIAS diode, 28 uA in all [O2].

We chose the telescopic cascode. It is the only one of the two that can be biased at 1.62 V and -40 degC with one input level, it reaches the gain with margin in one stage, and its poles leave the phase margin far above 60 deg. Its price is the output swing, treated below, and a figure of merit about half of what a current-reuse stage could give.

## Input common mode

The summing nodes take their common mode from the integrator's switches. With a 0.2 to 0.27 V tail the pair needs its gates at 0.92 to 0.98 V [O2], above VCM (0.81 V at 1.62 V). At ss_1v62_m40 a gate at VCM would leave the tail 0.03 V. So the bias cell makes the input common mode VCMI from a replica of one input device on a tail drop (below), and the integrators' summing-node switches connect to VCMI, not to VCM. VCMI reads 945 mV at tt, 960 mV at ss_1v62_m40, 983 mV at ss_1v62_125, 916 mV at ff_1v98_m40 and 933 mV at ff_1v98_125 [O2].

## Bias cell

IBIAS enters a PMOS diode (xpa), and its gx_mirror output IOTA1 feeds the first OTA. A second gx_mirror on the same gate (xpb) gives IOTA2 to the second OTA and a feed for an NMOS diode (xnd), and a third (xpc) feeds the VCMI and VCASN branches. Every branch carries IBIAS.

| output | branch | what it replicates |
|---|---|---|
| VCMI | input-pair replica (half the fingers) over a tail drop xmb | input Vgs over the tail's Vds |
| VCASN | NMOS-cascode replica over a drop xme | cascode Vgs over the input pair's drain voltage |
| VCASP | PMOS-cascode replica under a drop xmf | cascode Vsg under the load's Vsd |
| VCMFB | PMOS load replica under a PMOS cascode replica, gate on its own drain side | the load gate voltage that carries half the tail current |

Each replica runs at the current density of the device it copies, so the OTA's tail sits where the replica's drop sits (TAIL 214.8 mV against SR 213.7 mV at tt) and its input pair's drains where the cascode replica's source sits (X1 443.9 against XR 442.9 mV) [O2]. The drop devices (xmb, xme, xmf) are long devices biased in triode on purpose and so read below Table 2's Vds - Vdsat margin [O2]. Two other devices miss it: the VCASP sink xne, whose drain sits at 40 to 133 mV because the pfet's 1.1 V threshold pulls VCASP that low at 1.62 V (its branch then carries 3.4 uA instead of 6 uA at ss_1v62_m40), and the VCASN feed xpc at ss_1v62_125 (-4 mV). Every OTA device meets Table 2 at the five corners of O2. The tightest are the input pair and the NMOS cascode at ff_1v98_m40, each 1 mV above it.

The VCMFB branch is a replica of one side of the OTA's upper half, so the CMFB relation lands the output common mode within 3.4 to 14.3 mV of VDD/2 at all 29 corners [O1] and within -7.0 to +19.3 mV over the 80 mismatch samples. Its mismatch enters vocm directly.

The rows bias_iota1 and bias_iota2 hold each reference current within 3 % of IBIAS at every corner with the output held at 0.5 V and at 0.9 V, the span of the OTA's IBIAS diode. A 3 % error moves the OTA's ugf by at most 3 % and its output common mode by about 3 mV (0.33 uA against the 100 uS of a load). The worst reading is -0.73 % at sf_1v62_m40 with the output at 0.9 V [O1]. The bias cell draws 6 branches of 6 uA, 36 uA, against 15 uA in the current budget of the dsm2 system study (section Current budget), which still leaves more than 140 uA of the 250 uA row.

## Benches

benches/ota_ac.sp runs ota and bias together. The bench sinks IBIAS, and the OTA takes IOTA1, VCASN, VCASP, VCMFB and its input common mode VCMI from the bias cell. IOTA2 is held at the voltage of the OTA's IBIAS pin.

- The differential loop is closed at DC only. Each input is fed through a 1 GH inductor from VCMI minus or plus half the output difference, and the AC drive comes in through 1 mF. The plan asked for 1 F, but at tt_1v98_125 the 1 F capacitors put ngspice's AC solution into numerical noise above 1 MHz: the bench read ugf 16.6 MHz with the phase at -71.8 deg on the 0.647 pF load, against 26.3 MHz and -94.4 deg with 1 mF [O6]. At 1 Hz, 1 mF is 159 ohm against 6.3 Gohm of the inductor, so the drive still reaches the input whole. With 1 uF the bench reads every load's ugf and pm within 0.05 % of the 1 mF figures at tt_1v98_125, ff_1v98_125, ss_1v62_125 and ff_1v62_m40 [O6], so 1 mF leaves no numerical error that matters.
- The common-mode loop at DC follows the CMFB relation. CMC is driven through a 1 GH inductor to VCMFB + (vocm - VCM), where the switched capacitors of the CMFB settle, so vocm lands where dsm2 will put it (case S3).
- The OTA runs on the load of each integrator in each clock phase, from the dsm2 system study (section Capacitors and noise), with the CMFB switches in that phase (case S1):

| load | integrator and phase | per side | CMFB phase |
|---|---|---|---|
| i1p1 | 1, sampled by Cs2 | 0.776 pF | P1 |
| i1p2 | 1, integrating | 0.531 pF | P2 |
| i2p1 | 2, driving the comparator | 0.354 pF | P1 |
| i2p2 | 2, integrating, the heaviest integrating load | 0.647 pF | P2 |

The CMFB switches are small, and at ss_1v62_m40 a switch at the output's 0.81 V has both devices near threshold (the nfet at 0.81 V of gate drive, the pfet under its 1.1 V threshold), so it reads 467 kohm there against 2 to 14 kohm at the other corners of O2. With 69 fF that is 32 ns, and the clocked CMFB still settles within 1 mV in 10 periods at that corner [O3].

The loads come from the system study, which already counts 0.1 pF of CMFB capacitors at each output. The OTA's own CMFB capacitors come on top of them, so ugf is read on about 0.15 pF more than the loop sees.

The deck prints gain_db (at 10 Hz), vocm_mv, idd_ua (the OTA's supply and IBIAS currents) and each load's ugf and phase. The post script benches/ota_judge.tcl derives ugf_mhz on i2p2, pm_deg as the least of the four margins, cload_pf and fom = ugf_mhz cload_pf / (idd_ua / 1000). ugf and pm are in may_fail, so a load whose gain never crosses 0 dB leaves its figure missing and fails the row. ota_mc runs the same deck on one mismatch sample of ota and bias together, and the judge prints pass = 1 only when gain, ugf and pm meet the limits read from signoff/ota.limits.toml and vocm lies within 50 mV of VDD/2, and pass = 0 when any figure is missing or garbled. Its tests are tests/test_ota_judge.py. benches/bias_out.sp holds IOTA1 and IOTA2 at a voltage and prints their errors against IBIAS.

## Figures at every corner

From `signoff run signoff/ota.toml` on the schematics [O1]. vocm and idd are from the same runs' logs, and the IOTA error is that of both outputs, which read the same.

| corner | gain, dB | ugf, MHz | pm, deg | vocm - VDD/2, mV | idd, uA | fom, MHz*pF/mA | IOTA error at 0.5 V / 0.9 V, % |
|---|---|---|---|---|---|---|---|
| tt | 72.2 | 30.4 | 80.2 | +9.0 | 28.1 | 701 | +0.10 / -0.34 |
| ss_1v62_125 | 64.4 | 25.3 | 81.3 | +6.4 | 28.8 | 568 | +0.04 / -0.50 |
| ff_1v98_m40 | 72.3 | 35.2 | 78.3 | +11.9 | 27.3 | 836 | +0.19 / -0.19 |
| ss_1v62_m40 | 72.2 | 36.8 | 79.9 | +5.4 | 27.8 | 857 | -0.17 / -0.70 |
| ff_1v98_125 | 70.3 | 27.2 | 80.5 | +12.2 | 28.4 | 619 | +0.41 / +0.03 |
| tt_1v62_m40 | 71.3 | 37.2 | 79.1 | +6.9 | 27.5 | 877 | -0.16 / -0.69 |
| tt_1v62_125 | 65.4 | 26.2 | 80.9 | +7.7 | 28.5 | 594 | +0.06 / -0.49 |
| tt_1v98_m40 | 74.1 | 34.4 | 79.2 | +10.6 | 27.6 | 806 | +0.18 / -0.20 |
| tt_1v98_125 | 71.4 | 26.3 | 81.1 | +10.9 | 28.7 | 594 | +0.39 / +0.02 |
| ss_1v98_m40 | 75.6 | 33.5 | 80.0 | +9.2 | 27.9 | 776 | +0.16 / -0.21 |
| ss_1v98_125 | 72.0 | 25.4 | 81.5 | +9.6 | 28.9 | 568 | +0.37 / +0.00 |
| ff_1v62_m40 | 69.9 | 37.1 | 78.2 | +8.3 | 27.1 | 885 | -0.15 / -0.68 |
| ff_1v62_125 | 65.4 | 27.0 | 80.3 | +9.0 | 28.3 | 618 | +0.08 / -0.48 |
| sf_1v62_m40 | 70.6 | 34.9 | 79.0 | +10.3 | 26.9 | 839 | -0.20 / -0.73 |
| sf_1v62_125 | 65.7 | 25.9 | 80.9 | +11.1 | 28.2 | 595 | +0.02 / -0.53 |
| sf_1v98_m40 | 73.8 | 33.7 | 79.1 | +14.0 | 27.1 | 806 | +0.14 / -0.24 |
| sf_1v98_125 | 71.3 | 26.1 | 81.0 | +14.3 | 28.3 | 597 | +0.35 / -0.03 |
| fs_1v62_m40 | 71.8 | 38.0 | 79.2 | +3.4 | 28.0 | 877 | -0.12 / -0.65 |
| fs_1v62_125 | 64.9 | 26.4 | 80.8 | +4.3 | 28.9 | 591 | +0.11 / -0.44 |
| fs_1v98_m40 | 74.4 | 35.0 | 79.3 | +7.1 | 28.1 | 805 | +0.22 / -0.16 |
| fs_1v98_125 | 71.5 | 26.6 | 81.1 | +7.5 | 29.1 | 592 | +0.44 / +0.06 |
| ss_1v62_m40_rclow | 72.2 | 37.9 | 79.4 | +5.4 | 27.8 | 882 | -0.17 / -0.70 |
| ss_1v62_125_rclow | 64.4 | 26.6 | 80.8 | +6.4 | 28.8 | 598 | +0.04 / -0.50 |
| ss_1v98_m40_rclow | 75.6 | 35.2 | 79.5 | +9.2 | 27.9 | 816 | +0.16 / -0.21 |
| ss_1v98_125_rclow | 72.0 | 26.8 | 81.1 | +9.6 | 28.9 | 599 | +0.37 / +0.00 |
| ff_1v62_m40_rchigh | 69.9 | 36.1 | 78.8 | +8.3 | 27.1 | 861 | -0.15 / -0.68 |
| ff_1v62_125_rchigh | 65.4 | 25.6 | 80.8 | +9.0 | 28.3 | 585 | +0.08 / -0.48 |
| ff_1v98_m40_rchigh | 72.3 | 33.4 | 78.9 | +11.9 | 27.3 | 792 | +0.19 / -0.19 |
| ff_1v98_125_rchigh | 70.3 | 25.7 | 80.9 | +12.2 | 28.4 | 586 | +0.41 / +0.03 |

| row | limit | least | corner | margin |
|---|---|---|---|---|
| gain | 55 dB | 64.4 dB | ss_1v62_125 | 9.4 dB |
| ugf | 20 MHz | 25.3 MHz | ss_1v62_125 | 26 % |
| pm | 60 deg | 78.2 deg | ff_1v62_m40 | 18 deg |
| yield | 0.95 | 1.00 (40 of 40) | ss_1v62_m40 and ss_1v62_125 | |
| fom (stretch) | 850 MHz*pF/mA | 568 | ss_1v98_125 | missed at 27 corners |

The corner with the least margin is ss_1v62_125, on ugf (26 %) and on gain (9.4 dB), because gm/Id falls and the NMOS cascode has the least headroom there. It is one of the yield row's locked corners. Across its 40 mismatch samples ugf reads 23.9 to 26.0 MHz, gain 63.1 to 66.0 dB and pm 81.2 to 81.5 deg, and no sample fails [O1].

The figure of merit misses its stretch row at 27 of 29 corners (568 to 885). In moderate inversion gm/Id is 12 to 16, and a telescopic stage spends its current on one gm. The yield flow takes FoM as an objective.

## Output swing

The gain row is read at rest. With the differential output moved by an offset split between the inputs [O2], the gain stays within 6 dB of its rest value over ±0.52 V at ss_1v62_m40 but only over ±0.18 V at ss_1v62_125, where the NMOS cascode leaves saturation first. There the OTA gives 51.5 dB at the 0.28 V differential swing of -6 dBFS and 45.1 dB at the 0.38 V of -1 dBFS. The loop needs 32.9 dB (dsm2 system study, section OTA requirements), so the modulator keeps 12 dB of margin at -1 dBFS, but the OTA does not hold 55 dB over the whole swing at the hot slow corner.

## Noise

The OTA's input-referred noise on its bench [O4], flicker included:

| corner | 1 Hz to 8 kHz | 500 Hz to 8 kHz | at 1 kHz |
|---|---|---|---|
| tt | 24.2 uV | 15.9 uV | 286 nV/rtHz |
| ss_1v62_125 | 26.7 uV | 17.6 uV | 316 nV/rtHz |
| ss_1v62_m40 | 22.7 uV | 15.1 uV | 270 nV/rtHz |
| ff_1v98_m40 | 21.9 uV | 14.4 uV | 259 nV/rtHz |
| ff_1v98_125 | 25.8 uV | 16.9 uV | 303 nV/rtHz |

Flicker noise dominates. The input pair is 2 um long rather than 1 um at the W/L that sets its overdrive, because its flicker noise falls with gate area, and at that size its gate capacitance is about 0.15 pF, the OTA input the system study assumed. With bottom-plate sampling a slow noise voltage at the OTA's input moves the transferred charge by Cs1 times itself, so it enters at the modulator's input about one for one. Taken so, 26.7 uV at ss_1v62_125 sits under the budget's 35 uV for the first OTA (dsm2 system study, section Capacitors and noise). That conversion leaves out the white floor, which sampling folds into the band. The yield flow's conversion counts it, reads 34.67 uV for this design at ss_1v62_125 and is checked against the behavioural model (yield flow note, section Noise constraint). The sndr bench's part of case S2 is still to come.

## Checks against a second figure

| figure | second figure | agreement |
|---|---|---|
| gain_db | gm1 times Rdown in parallel with Rup, from the operating point [O2] | hand 0.12 to 0.18 dB above the bench at five corners |
| ugf | gm1 / (2 pi (CL + Cout)), Cout from the devices at the output [O2] | 0.6 to 2.0 % above the bench, except -10.7 and -8.9 % on the phase-2 loads at ss_1v62_m40, where the closed CMFB switch reads 467 kohm and hides Cs |
| fom | 30.429 MHz x 0.647 pF / 0.028067 mA = 701.4 at tt [O2] | the judge prints 701.4 |
| idd_ua | tail plus IBIAS diode, 22.072 + 5.995 uA [O2] | equal |
| pm | step response of the closed integrator, 10 mV step, loads 0.354 pF (beta 0.896) and 0.647 pF (beta 0.671) at tt and ss_1v62_125 [O3] | no overshoot in any of the four, so an equivalent second-order loop has at least 76.3 deg against the bench's 80.2 to 86.7 deg. The closed-loop time constant is 3 to 15 % shorter than 1 / (2 pi beta ugf) |
| vocm | settled transient of the switched-capacitor CMFB, clocked at 2.048 MHz for 200 periods with CMC started 100 mV off, at tt, ss_1v62_125 and ss_1v62_m40 [O3] | vocm at the end of each phase -6.0 to +3.8 mV from the bench's DC point, settled within 1 mV in 10 periods. At the end of phase 2 CMC sits 0.15 to 1 mV below VCMFB + vocm - VCM |
| planted 5 mV offset (R1) | the unplanted run [O5] | gain 72.04 against 72.22 dB, vocm 8.9 mV from VDD/2 |

## Runs

| run | command | result |
|---|---|---|
| O1 | `signoff run signoff/ota.toml` | build/signoff/ota/spec/values.csv, not committed |
| O2 | `sh study/ota_op/run.sh` | study/ota_op/results.txt |
| O3 | `sh study/ota_transient/run.sh` | study/ota_transient/results.txt |
| O4 | `sh study/ota_noise/run.sh` | study/ota_noise/results.txt |
| O5 | `.venv/bin/pytest -q tests/test_ota_bench.py` | the test's assertions, figures from its run folder |
| O6 | benches/ota_ac.sp with Cacp and Cacn set to 1 F, then to 1 uF, `signoff sim signoff/ota.toml ota_ac --corner C` at the corners named | printed, not committed |
| O7 | `signoff run signoff/ota.toml` after run Y1 wrote designs/ota_sizes.tcl, with the yield row then locked at ss_1v62_m40 and ss_1v62_125, and once more with the relocked four corners | build/signoff/ota/spec/values.csv, not committed |
| O8 | `signoff run signoff/ota.toml` on a clean clone after run Y2 wrote designs/ota_sizes.tcl | build/signoff/ota/spec/values.csv, not committed |
| O9 | `signoff run signoff/ota.toml` with both layouts extracted with resistance, the area rows and the tail fault, before the rows at the corner's wiring were added | build/signoff/ota/spec/values.csv, not committed |
| O10 | `signoff run signoff/ota.toml` with the rows at the corner's wiring and the matched-net rows, and `options = "klu"` | build/signoff/ota/spec/values.csv, not committed. Its other figures equal O9's within the solver's last digits |
| W1 | `tclsh benches/rc_corner.tcl -post 'tclsh benches/ota_judge.tcl figures' benches/ota_ac.sp ota bias` with SIGNOFF_RES, SIGNOFF_CAP and SIGNOFF_TEMP at typ, typ and 27 and O9's tt header, and `tclsh benches/rc_corner.tcl match ota` at the same settings | printed, not committed |
| X1 to X5 | `sh study/ota_extracted/run.sh` | study/ota_extracted/results.txt |
