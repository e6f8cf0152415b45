# Limits of the primitives

The matched cells must not carry an error of their own into the OTA, the transmission gate must settle the modulator's input sampling, and the capacitor array must hold its drawn ratio. We measure these figures after extraction, at every one of the 29 corners: the input offset of lib_diffpair and of its two-row form lib_diffpair2, the ratio error of lib_mirror, the largest on-resistance of lib_tgate over its input range, the ratio error of lib_caparray, and the difference of wiring capacitance between the A and B nets of each pair. The offset and the ratio error are measured twice, on signoff's extraction and on our own extraction with the corner's wiring. Run names in square brackets refer to the table of runs at the end.

## Test cells

| cell | devices | row, left to right |
|---|---|---|
| lib_diffpair | nfet_01v8, 4 fingers of 1 um by 0.5 um per side | dummy, A A, B B, B B, A A, dummy |
| lib_diffpair2 | nfet_01v8, 8 fingers of 1 um by 0.5 um per side | lower row dummy, A A, B B, B B, A A, dummy; upper row, turned over, dummy, B B, A A, A A, B B, dummy |
| lib_mirror | nfet_01v8, 1:4 in units of 2 fingers of 1 um by 0.5 um | dummy, O O, O O, R R, O O, O O, dummy |

All rows sit in a ptap ring that is the body B. Every source or drain region has its own column of licon, li, mcon and met1 up to the buses in met2. A source column between two active fingers carries the current of both. The column at each row end is shared by one active finger and a dummy, which draws nothing, so it carries half as much.

The three cells are extracted with parasitics = "rc". The DC error comes from current in the source and drain wiring, and with "c" the netlist has no resistor and identical fingers, so both benches would read zero by construction. The gate and ring nets carry no DC current, and their resistors do no harm. signoff extracts each cell once, with Magic's nominal resistance and capacitance, and simulates every corner on that netlist. The wiring therefore does not follow the res, cap and temperature corners in signoff's rows, and our own extraction at each corner stands in for it (see Wiring at the corners).

## Bias point

The pair is biased as the OTA input pair will be.
- The tail is 40 uA, or 5 uA per finger. The budget gives each OTA 80 uA at ff and 1.98 V, and a single stage with gain enhancement keeps about half of that in its input pair. At tt each side then has gm = 4 x 60.8 uS = 243 uS at gm/Id = 12.2 [R10], which reaches 20 MHz on 1.9 pF.
- The common source is held at 0.25 V. The tail is a lib_mirror output, which needs its Vdsat (133 mV at tt [R11]) plus the 70 mV margin of the functional constraints. A servo moves the input common mode until the source sits there.
- The drains are held at VDD/2. Their effect on the figure is below 0.1 uV (see below), so the choice between a telescopic and a current-reuse stage does not matter here.

The mirror takes 10 uA into DREF, so its output carries the same 40 uA tail at the same 5 uA per finger. The benches read these currents from build/spice/bench.param, which the build writes from the cells' parameters and the drain current per finger set in designs/guarix.tcl (lib_diffpair_itail, lib_diffpair2_itail, lib_mirror_iref and lib_mirror_ratio). signoff includes the file in every run through the [spice] table of signoff/guarix.toml.

## Benches

dp_offset (benches/dp_offset.sp) finds the input difference that balances the two drain currents.

| port | connection |
|---|---|
| DA, DB | held at VDD/2 by voltage sources, whose currents are the drain currents |
| GA, GB | common mode from the servo, difference from the balancing loop, and a planted source (0 V in the row) in series with GA |
| S | ideal lib_diffpair_itail (40 uA) to ground |
| B | ground |

The balancing loop sets V(GA) - V(GB) = 1e7 V/A x (I(DB) - I(DA)), bounded to 0.2 V, for a loop gain near 2400. The deck prints vos_uv = V(GA) - V(GB) in uV and the input common mode vicm_mv. A negative figure means that A carries more current than B at equal gate voltages. The same deck holds lib_diffpair2 with a bench of its own, a tail of lib_diffpair2_itail (80 uA, the same 5 uA per finger) and half the loop's gain in V/A, and prints its offset as vos2_uv. Both servos start from a node set near their answer, because at fs_1v62_125 the two loops together made ngspice fall back to a transient operating point, which left the figures a few microvolts unsettled.

mirror_ratio (benches/mirror_ratio.sp) feeds lib_mirror_iref (10 uA) into DREF, with G joined to DREF at the ports. A unity voltage-controlled source holds DOUT at V(DREF) plus dvout (0 in the row), and the current of the source in series is Iout. The deck prints ratio_err_pct = 100 ((Iout/Iref)/r - 1), with r = lib_mirror_ratio (4).

A figure near zero is printed only from a real measurement. Each deck quits with an error, and prints no figure, in these cases:
- dp_offset: either pair's drains carry more than 1 % more or less than its tail, its common source is more than 5 mV from 0.25 V, or its loop leaves more than 1e-4 of the tail unbalanced.
- mirror_ratio: DREF lies outside 0.2 to 1.5 V, or Iout is below half of 4 Iref.

tests/test_primitive_benches.py runs both decks on level-1 stand-ins with planted errors of both signs, open drains, a missing diode and an unreachable bias, and on both sides of the tail-current and output-current guards.

## Hand estimate of the offset

We solve the extracted source network alone with 5 uA drawn at every active finger [R9]. The two outer A fingers sit on the half-loaded end columns and come out about 400 uV lower than the rest.

| side | finger potentials above the S port (uV) | mean (uV) |
|---|---|---|
| A | 338.0, 819.5, 829.7, 461.8 | 612.26 |
| B | 819.5, 826.0, 826.0, 829.7 | 825.30 |

The sources of A therefore sit 213.04 uV lower on average. A source that is lower by d raises both Vgs and Vbs, and the drain current rises by (gm + gmb) d. Balance needs V(GA) - V(GB) = (1 + gmb/gm) x (-213.04 uV). At tt each finger has gm = 60.8 uS and gmb = 11.7 uS [R10], so the estimate is 1.193 x (-213.04) = -254.2 uV. The bench reads -256.41 uV [R2], 0.9 % more.

The drains of A sit 841.86 uV below their port and those of B 852.29 uV [R9]. The 10.4 uV of difference acts through gds/gm = 0.72/60.8, which is 0.12 uV at the input.

## Hand estimate of the ratio error

The mirror has the same structure, with two of the eight output fingers on the end columns. At 5 uA per finger the output sources average 736.90 uV above the S port and the reference sources 845.32 uV [R9], so every output finger sees 108.42 uV more Vgs and Vbs than the reference. With the sources at ground, the tt point gives Id = 5.0 uA, gm = 60.5 uS and gmb = 13.2 uS per finger [R11], so the output gains (gm + gmb)/Id = 14.73 /V times 108.42 uV, or +0.160 %. The bench reads +0.1593 % [R3].

The output drains sit 867.6 uV below DOUT and the reference drains 830.5 uV below DREF [R9]. With the source drops, the output sees 71 uV more Vds, which adds 0.001 % through gds/Id = 0.129 /V.

## Limits

The continuous nfet_01v8 model shifts Vth by sw_mm_vth0 = 3.356 mV um / sqrt(W L) times the geometry factor of its delvto expression, (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(W L) + 0.999). At 1 um by 0.5 um the factor is 1.506, so each finger draws sigma = 7.15 mV, and every extracted finger draws its own sample.
- Pair, 4 fingers per side: sigma(vos) = 7.15 mV x sqrt(2/4) = 5.05 mV.
- Two-row pair, 8 fingers per side: sigma(vos) = 7.15 mV x sqrt(2/8) = 3.58 mV.
- Mirror, 2 reference and 8 output fingers: sigma(Iout/Iref) = gm/Id x 7.15 mV x sqrt(1/2 + 1/8) = 12.09 /V x 5.65 mV = 6.83 %.

A systematic part of a tenth of sigma raises the rms of the total by 0.5 %, which keeps the layout's own error invisible next to the random spread that the OTA's Monte Carlo already covers. Neither the OTA nor the bias cell needs a tighter bound. The modulator drops the DC bins and the OTA benches close the differential loop at DC, so a few hundred microvolts of offset move no specified row. A tail that is 0.6 % high or low moves gm, and with it the unity-gain frequency, by at most 0.6 %.

| row | figure | limit | reason |
|---|---|---|---|
| dp_offset | dp_offset.vos_uv | -500 to 500 uV | a tenth of 5.05 mV, rounded down |
| dp2_offset | dp_offset.vos2_uv | -350 to 350 uV | a tenth of 3.58 mV, rounded down |
| mirror_ratio | mirror_ratio.ratio_err_pct | -0.6 to 0.6 % | a tenth of 6.83 %, rounded down |

## Results

The three rows are met at all 29 corners on signoff's extraction [R26]. The whole spec group, with the rows of the following sections, took 39 s of wall time on 8 cores.

| row | worst | at | least | greatest |
|---|---|---|---|---|
| dp_offset | -257.42 uV | ss_1v62_125 | -257.42 uV | -255.77 uV |
| dp2_offset | -0.78 uV | ff_1v62_m40 | -0.78 uV | -0.52 uV |
| mirror_ratio | +0.1897 % | ff_1v98_m40 | +0.1312 % | +0.1897 % |

On signoff's extraction the offset hardly moves, because the wiring resistance stays at its nominal value and gmb/gm changes little. The ratio error follows (gm + gmb)/Id, so the cold corners read highest. With the wiring of each corner the offset reaches -429.02 uV at ss_1v62_125, 86 % of its limit (see Wiring at the corners). An earlier version of this note estimated about -385 uV from the temperature and corner factors of met1 alone. The source columns are mostly licon-to-diffusion cuts, whose high corner is 63 % above nominal, so that estimate was low.

## Comparisons

| check | hand figure | bench figure |
|---|---|---|
| +1 mV in series with GA | moves by -1000 uV | -1256 uV [R4], a move of -999.6 uV |
| -1 mV in series with GA | moves by +1000 uV | +743.14 uV [R5], a move of +999.55 uV |
| offset from the source network | -254.2 uV | -256.41 uV [R2] |
| DOUT held 100 mV above DREF | moves by gds/Id x 0.1 V = +1.29 % | +1.3982 % [R6], a move of +1.239 % |
| ratio error from the source network | +0.160 % | +0.1593 % [R3] |
| random sigma of the offset | 5.05 mV | 5.08 mV [R7] |
| random sigma of the ratio | 6.83 % | 6.74 % [R8] |

The planted source moves the figure by about 0.05 % less than its size, which is the loop gain of about 2400. The mirror moves 4 % less than gds/Id predicts because gds falls as Vds rises, and the hand figure takes gds at the starting point. The Monte Carlo means, -197 uV with a standard error of 294 uV [R7] and -0.15 % with 0.39 % [R8], agree with the systematic figures.

## Findings for the OTA and bias design

- With the tail at 0.25 V the pair's gates sit at 997 to 1143 mV over the corners [R1, vicm_mv], well above VCM = VDD/2 (0.81 V at 1.62 V). At tt the pair's Vgs is 822 mV (1072.3 mV less 249.8 mV [R10]), so gates at VCM would leave the tail about 80 mV. An NMOS pair on an NMOS tail therefore needs an input common mode of its own, or the OTA study must choose another input stage.
- At equal drain voltages the mirror is 0.16 % high, but with DOUT at the tail's 0.25 V, 0.52 V below DREF, it carries 9.55 % less than 4 Iref [R12]. The OTA must take its tail current from a bench at the real drain voltage, or cascode the mirror.
- The offset of the one-row pair comes from the two end source columns, which carry only A fingers. In the two-row form (ABBA over BAAB) each side has two fingers on end columns, and the term cancels to about 1 uV at every corner [R26], and to under 2 uV with the corner's wiring. Its wiring capacitance is also exactly balanced, while the one-row form reads up to 232 aF of difference. The OTA input pair should take the two-row form.

## Wiring of the matched nets

At the OTA's inputs the gates of the pair are the summing nodes of the integrator, and a common-mode move of those nodes puts a charge of dC x dV on each side. A difference dC between the A and B nets turns common-mode charge into a differential error, which neither the DC benches nor the centroid check can see. We measure the extracted wiring capacitance of DA, DB, GA and GB, in total and to S, for each pair.

### Two rows

The upper row of lib_diffpair2 is turned over, so that the drain buses of both rows face each other between the rows, and it swaps A and B, bus order included. The lower row has DA and GA on the buses nearest the row, the upper row DB and GB. Turning the whole cell through 180 degrees then maps every A wire onto a B wire. The met3 straps that join the rows follow the same symmetry: S has a strap at each side, DA and GA stand at the left and DB and GB at the right. The rows must then be symmetric sequences of their own, so the two-row form takes a multiple of 8 fingers per side, and the generator refuses other counts with that reason. Magic extracts exactly equal capacitances for A and B, 3.8642 fF on each drain and 7.9125 fF on each gate at tt [R26, R30]. Before this wiring the review of the primitives read DA to S 1.89 fF against 1.04 fF for DB in the two-row pair.

### One row

No symmetry of a single common-centroid row exchanges A and B, because the A units sit at the ends next to the dummies and the B units in the middle. The one-row form can therefore only be balanced on the whole. We drew twelve ways to wire lib_diffpair and lib_diffpair_p and extracted each at the typical corner and the two cap corners [R27]. The figure is the largest of the four differences (drains in total and to S, gates in total and to S), in aF.

| variant | drain buses, nearest first | gate buses, nearest first | buses span the row | S shield beyond drains, gates (bus pitches) | nfet tt | high | low | pfet tt | high | low |
|---|---|---|---|---|---|---|---|---|---|---|
| a, as first drawn | DA DB | GA GB | no | none | 468.9 | 417.7 | 394.4 | 562.1 | 503.9 | 471.9 |
| b | DB DA | GB GA | no | none | 597.3 | 603.6 | 489.7 | 544.8 | 587.4 | 433.2 |
| c | DA DB | GA GB | yes | none | 467.5 | 416.7 | 391.0 | 560.7 | 502.8 | 470.4 |
| d | DB DA | GB GA | yes | none | 289.2 | 303.3 | 220.1 | 366.6 | 411.3 | 302.7 |
| e | DA DB | GB GA | no | none | 596.8 | 603.5 | 489.0 | 542.7 | 585.9 | 430.9 |
| f | DA DB | GB GA | yes | none | 288.7 | 302.9 | 219.4 | 364.6 | 409.8 | 303.6 |
| g | DA DB | GA GB | yes | 1, 1 | 274.5 | 338.0 | 319.8 | 268.6 | 358.6 | 321.6 |
| h | DB DA | GB GA | yes | 1, 1 | 534.1 | 570.0 | 503.3 | 693.4 | 768.5 | 662.5 |
| i | DA DB | GA GB | yes | 0, 1 | 185.5 | 176.3 | 152.7 | 357.6 | 354.2 | 303.6 |
| j, chosen | DA DB | GA GB | yes | 2, 1 | 79.0 | 167.1 | 100.5 | 89.3 | 231.8 | 150.0 |
| k | DA DB | GA GB | yes | 3, 1 | 59.3 | 169.4 | 101.6 | 182.9 | 232.3 | 160.6 |
| l | DA DB | GA GB | yes | 4, 1 | 81.5 | 170.8 | 102.5 | 230.3 | 248.7 | 203.2 |

Three effects set the difference.
- The outermost bus has no neighbour on its outer side, so its fringe reaches the substrate in full, and it reads the larger total.
- The bus nearest the row lies next to the ends of the source columns (drains) or the source bus and the dummy gate pads (gates), and reads more to S.
- A bus that ends short of the row (B in the middle of the row) reads less, which is why spanning the row helps.

A met2 shield on S beyond the outermost bus gives that bus a neighbour like the inner one has. The end source columns rise to the drain shield and the dummy gate pads fall to the gate shield, so no new contact is needed. Variant j (A buses nearest, buses spanning the row, the drain shield two pitches and the gate shield one pitch beyond the outermost bus) has the smallest worst figure of both cells over the three corners, and gx_diffpair draws one-row pairs so. It costs 27 % of area (lib_diffpair grows from 61.5 to 78.3 um2 [R27, R26]). The balance is made at the typical corner, and the cap corners move the share between fringe and coupling, so the high-cap corner reads about twice the typical figure.

### Limits

The random part of the same error comes from the capacitors on the summing node. Cs1 is 4 units of 5 um by 5 um on each side. The kit's MIM mismatch is sigma = 0.0913 % of a unit (see Capacitor array), 48.4 aF of the 53.05 fF that the model draws, so Cs1 has sigma = 2 x 48.4 = 96.9 aF and the difference between the two sides sigma(dCs1) = 137 aF. A systematic part of a tenth of that sigma stays invisible next to the random one, as for the other matched rows.

| row | figure | limit | reason |
|---|---|---|---|
| dp2_match | match_dp2.worst_af | at most 13 aF | a tenth of 137 aF, rounded down, for the pair that the OTA takes |
| dp_match | match_dp.worst_af | at most 410 aF | three sigma of 137 aF, rounded down |
| dpp_match | match_dpp.worst_af | at most 410 aF | the same, for the pfet form |

The OTA takes the two-row pair, which is exact by construction. The one-row forms can only be balanced on the whole, and they are not for a summing node. They are held to the three-sigma tail of the random difference, so that a block placing one there would add no more than an unlucky sample of Cs1 already does. The limits are fixed at the typical corner. At the high-cap corner Cs1 and its sigma are 15 % larger (62.16 fF against 53.86 fF per unit, see Capacitor array), so there the fixed limit is the stricter reading.

### Bench

The rows read the figures of benches/match_cap.tcl, which sums the capacitors of a netlist per pair of nets. A node's net is the name before `__` in signoff's "rc" netlists. The total of a net counts every capacitor with one end on it, and a capacitor between two pieces of one net is left out. The reader prints d_total_af, d_s_af, g_total_af and g_s_af (A less B), the four totals in fF, and worst_af, the largest magnitude of the four. The cell's name picks its table, so the OTA's matched nets are read the same way (OTA and bias cell note, section Matched nets). It fails when the netlist, the subcircuit or one of the ports DA DB GA GB S is missing, when one of the four nets has no capacitor, or when a line is garbled or carries a negative or non-finite value. Magic prints a coupling below its resolution as 0, and such a capacitor loads nothing. tests/test_match_cap.py covers each of these, and unequal values in both orders.

signoff extracts the wiring capacitance once, at nominal values, so the benches match_dp, match_dp2 and match_dpp run the reader on our own extraction at each corner (`tclsh benches/rc_corner.tcl match CELL`, see Wiring at the corners). At the typical corner that extraction reads the same as signoff's netlist to the last printed digit: 79.042 aF for lib_diffpair, 0 for lib_diffpair2 and 89.29 aF for lib_diffpair_p [R26, R30].

### Results

The rows are met at all 29 corners [R26].

| row | worst | at | least | greatest |
|---|---|---|---|---|
| dp_match | 167.14 aF | ss_1v62_125 (high cap) | 79.04 aF | 167.14 aF |
| dp2_match | 0 aF | every corner | 0 aF | 0 aF |
| dpp_match | 231.83 aF | ss_1v62_125 (high cap) | 89.29 aF | 231.83 aF |

The typical corners read 79.04 and 89.29 aF, the low-cap corners 100.53 and 150.04 aF.

### Hand comparison

We took the wiring of DA in lib_diffpair2 rectangle by rectangle from the layout and summed it in a scratch script [R28]: four met1 drain columns with their via1 pads, a met2 bus in each row (5.0 um and 1.88 um long, 0.26 um wide), the met2 runs out to the strap at the left (2.87 and 4.43 um), two via2 pads and a met3 strap of 2.26 um. The li and the lower part of each met1 column lie on DA's own diffusion and count nothing. With the technology file's unit capacitances to the substrate (met1 25.78 aF/um2 and 40.57 aF/um, met2 17.5 aF/um2 and 37.76 aF/um, met3 12.37 aF/um2 and 40.99 aF/um), area and edge give 90 aF and 1.70 fF, 1.79 fF in all, against 0.588 fF extracted from DA to B. Magic does not give the whole edge to the substrate. It keeps only the share of the fringe that lands before the nearest other conductor, (2/pi) atan(0.02 Ca d) at a distance d, and gives the rest to that conductor. Most of DA's edge faces the DB bus 280 nm away, its own pads or the poly of the gate ends. Applied edge by edge, that rule leaves 500 aF of fringe to the substrate, and with the area term 0.59 fF, within 1 % of the extraction. The fringe that leaves the substrate appears as DA's coupling to S, DB and GA (3.28 fF of DA's 3.86 fF total), so the totals that the rows compare are the firmer figures, and the split between substrate and neighbours is the least certain part of the extraction.

## Wiring at the corners

signoff extracts every cell once, with Magic's nominal resistance and capacitance, and simulates all 29 corners on that netlist. The rclow and rchigh corners and the temperature corners therefore read nominal wiring in signoff's rows. This stands in signoff/pending as the row rc:wiring, and our own extraction at each corner stands in for it.

benches/rc_corner.tcl writes a copy of the kit's Magic technology file for the corner, extracts the cells again from build/mag with signoff's own recipe (GDS written and read back, extresist with the same tolerance and threshold), and runs a deck on them as signoff would (`tclsh benches/rc_corner.tcl DECK CELL ...`). With `match CELL` it extracts capacitance only, by signoff's "c" recipe, and runs the capacitance reader. A layout with subcells is flattened in Magic before the GDS is written, keeping the top cell's labels only.

Magic's resistance extraction counts the coupling capacitors about twice (1.85 times on the OTA's cascode nodes, against the capacitance-only extraction of the same layout), which signoff's own recipe avoids and which DC rows cannot see. So a run with resistance takes its capacitors from a capacitance-only extraction at the same corner, each on its net's named node, and the mesh nodes that no device, capacitor or port touches are eliminated exactly (star to mesh), which cuts the OTA's 10 700 mesh nodes to 1 500. At tt, where the corner's wiring is nominal, ota_ac on this extraction of ota and bias reads the figures of signoff's own run to 0.02 deg: gain 74.212 against 74.212 dB, ugf 33.152 against 33.152 MHz and pm 71.216 against 71.195 deg (OTA and bias cell note, runs O9 and W1).
- Every resistance line is Magic's nominal value times the kit's factor, value(corner)/value(typical) x (1 + tc1 dT + tc2 dT^2), with dT from the model's tref of 30 degC. Generic poly is a subcircuit without a tref, so it runs from ngspice's 27 degC.
- Sheet resistances come from the continuous parameter files of the res corner (the sw_ parameters that the kit's resistor models read). Contact resistances come from the rescap file of the corner's res and cap pair (rcn, rcp, rcp1, rcl1 and rcvia to rcvia4, which the contact models read). The continuous files also define sw_rcn and the like, which no model reads and which disagree at the low corner (sw_rcn 70 ohm against rcn 103.6 ohm in res_low__cap_low).
- The capacitance is Magic's own variant for the corner, ngspice(hrhc) at res and cap high and ngspice(lrlc) at low, whose resistance lines are replaced as above.
- Substrate, deep n-well, resistor bodies (which the kit's own models carry), MiM contacts and RDL keep their values.

| layer or contact | typical, 27 degC | high, 125 degC | low, -40 degC |
|---|---|---|---|
| licon to n diffusion (ndc) | 0.9993 | 1.6465 | 0.5574 |
| mcon | 0.9968 | 2.1078 | 0.3781 |
| via1 | 0.9968 | 2.8992 | 0.5643 |
| li | 0.9982 | 1.2683 | 0.7460 |
| met1 | 0.9905 | 1.5047 | 0.6596 |

Magic reads resistances as whole milliohms, so a scaled sheet value is rounded. That costs up to 0.55 % on met1 and met2 (125 milliohm per square) and 2.5 % on met5, and less than 0.06 % on licon, li and diffusion. The kit's change of metal width at its corners (sw_m1_dw and the like) is not applied.

With every factor equal to 1 (res typical, 30 degC), the extraction of lib_diffpair, lib_diffpair2 and lib_mirror gives 775, 1325 and 862 resistors whose values equal those of Magic's netlist in signoff's run, and lib_diffpair reads vos_uv = -256.2247 against signoff's -256.2926 [R29]. Without its capacitors signoff's netlist reads -256.2240, so the difference is a numerical one of the balancing loop and not the wiring. That comparison was run on the cells as they were drawn before the matched nets were rewired, with the same recipe.

| row | figure | limit | reason |
|---|---|---|---|
| dp_offset_rc | dp_offset_rc.vos_uv | -500 to 500 uV | as dp_offset |
| dp2_offset_rc | dp2_offset_rc.vos2_uv | -350 to 350 uV | as dp2_offset |
| mirror_ratio_rc | mirror_ratio_rc.ratio_err_pct | -0.6 to 0.6 % | as mirror_ratio |

The rows are met at all 29 corners [R26]. One corner of the three benches takes about 2 to 3 s for the pairs and 1 s for the mirror.

| row | worst | at | least | greatest | tt |
|---|---|---|---|---|---|
| dp_offset_rc | -429.02 uV | ss_1v62_125 | -429.02 uV | -140.56 uV | -256.26 uV |
| dp2_offset_rc | -1.78 uV | ff_1v62_125_rchigh | -1.78 uV | -0.18 uV | -0.61 uV |
| mirror_ratio_rc | +0.2988 % | ff_1v62_m40_rchigh | +0.0770 % | +0.2988 % | +0.1591 % |

The res-high corners read -407 to -429 uV and the res-low corners -140 to -149 uV. The one-row pair stays inside its limit with 14 % to spare, and the two-row pair, which the OTA takes, stays near 1 uV.

The offset scales with the difference of the source networks, so we solved the source network of lib_diffpair on the corner's extraction at ss_1v62_125 with 5 uA at every finger, as for the hand estimate above [R31]. The A sources sit 988.19 uV and the B sources 1343.27 uV above S, a difference of -355.08 uV against -213.04 uV on signoff's netlist [R9], 1.667 times as much. The bench reads -429.02 uV against -257.42 uV on the same devices at that corner, also 1.667 times as much. The factor lies between that of licon (1.647) and of mcon (2.108), because the source columns are mostly licon cuts. The review of the primitives had re-extracted lib_diffpair with 301 ohm per cut and found the A-B source difference 1.62 times larger, which agrees.

## Cells without a ring

With `ring 0` a transistor cell draws the well of its row (p-well under an nfet, n-well under a pfet, 180 nm beyond the diffusion) and labels it B. LVS sees B as the body of every device, and a block's tap ring reaches it through the substrate, or through the n-well that the block's ntap ring draws over its whole inside. A ring-0 cell fails the latch-up rules (LU.2, LU.3) and, for a pfet, the rule that every n-well holds a tap (nwell.4) on its own, so it is only placed inside a ring and is no library test cell by itself.

lib_shared_n and lib_shared_p are two ring-0 transistors of 2 fingers of 1 um by 0.5 um each, side by side in one ptap or ntap ring, as a block places them (generator gx_shared_ring, ports D1 G1 S1 D2 G2 S2 B). Both pass DRC, LVS and the ring check [R26]. tests/test_ports.py builds every generator option that changes the ports or the bulk (nfet and pfet, ring 0 and 1, one and two rows, diode 0 and 1, a ring with and without its device, the shared ring, the gate and the array), extracts each layout in Magic and compares its port list with the .subckt line of the netlist, in order.

## Transmission gate

lib_tgate is gx_tgate at its default size, which is meant for the first integrator's input switch. An nfet_01v8 and a pfet_01v8 sit in parallel between A and Z, with their gates on EN and ENB.

| cell | devices | row, left to right |
|---|---|---|
| lib_tgate | nfet_01v8, 6 fingers of 8 um by 0.15 um, in a ptap ring on VSS, and pfet_01v8, 12 fingers of 8 um by 0.15 um, in an ntap ring on VDD | A Z A Z ... Z A in each row, no dummies, the pfet row above the nfet row |

Met3 straps at the right join A and Z of the two rows. The cell is extracted with parasitics = "rc", because the source and drain wiring adds to the on-resistance. The extracted netlist writes one device per finger (X0 to X17).

### Bench

tgate_ron (benches/tgate_ron.sp) holds the switch on and sweeps A from VSS to VDD in 201 points, with Z 1 mV above A.

| port | connection |
|---|---|
| A | a source at a fraction of VDD, swept from 0 to 1 in steps of 0.005, through a 0 V source whose current is the current arriving at A |
| Z | held dv = 1 mV above A by a unity voltage-controlled source and a source in series, whose current is the current leaving Z |
| EN, VDD | VDD |
| ENB, VSS | ground |

At each point the on-resistance is dv over the current leaving Z. The deck prints the largest as ron_max_ohm and the input where it lies as vin_worst_mv, the values at the two ends as ron_vss_ohm and ron_vdd_ohm, and lost_pct, the largest share of the current from Z that does not arrive at A. Of equal values the pick keeps the first.

The deck quits with an error, and prints no figure, in these cases:
- The sweep stopped before its 201st point, or does not end at VDD.
- The current from Z is zero or negative at any point.
- More than 1 % of the current from Z does not arrive at A. A resistive path from Z to a rail would otherwise read as a low on-resistance. The extracted cell loses at most 0.0105 % (at ss_1v62_m40 [R13]) to gmin and junction leakage.

tests/test_primitive_benches.py runs the deck on stand-ins built from ideal elements whose conductance depends on V(A). They are a 1 kohm resistor at 1.62, 1.8 and 1.98 V, two humps of unequal height in both orders, a conductance of 1 nS, of zero and of the wrong sign at a single point, a capacitor alone, leaks of 0.99 % and 1.02 %, a node that has no solution at the last point of the sweep, a garbled expression and a missing file.

### Limit

The first integrator samples the input onto Cs1 = 0.5 pF through this switch.
- The sampling phase lasts half a clock period, 1/(2 x 2.048 MHz) = 244.1 ns, less two non-overlap gaps taken as 10 ns each, which leaves 224.1 ns. The clock generator is not built yet, and must keep each gap within 10 ns.
- The residual settling error must stay below 1e-5 of the step (-100 dB), under the thermal floor that lies about 90 dB below a -6 dBFS sine. That takes ln(1e5) = 11.51 time constants, so tau must not exceed 224.1 ns / 11.51 = 19.47 ns.
- The whole sampling path may then have 19.47 ns / 0.5 pF = 38.94 kohm. The tgate takes half of it, and the top-plate switch and the source take the other half.

| row | figure | limit | reason |
|---|---|---|---|
| tgate_ron | tgate_ron.ron_max_ohm | at most 19000 ohm | half of 38.94 kohm, 19.47 kohm, rounded down |

The worst point lies near mid-rail, where neither device is strongly on, and the 1.62 V cold corners set the size.

### Results

The row is met at all 29 corners [R13].

| row | worst | at | least | greatest |
|---|---|---|---|---|
| tgate_ron | 16124 ohm | ss_1v62_m40 | 85.152 ohm | 16124 ohm |

The least is at ff_1v98_125. Only the five corners at 1.62 V and -40 degC read more than 451 ohm.

| corner | ron_max_ohm | vin_worst_mv |
|---|---|---|
| ss_1v62_m40 | 16124 | 899.1 |
| sf_1v62_m40 | 8727.9 | 955.8 |
| tt_1v62_m40 | 5440.9 | 907.2 |
| fs_1v62_m40 | 3427.2 | 858.6 |
| ff_1v62_m40 | 2068.4 | 907.2 |

The other 24 corners read at most 450.95 ohm (ss_1v98_m40), and tt reads 232.12 ohm at 999 mV. At the ends of the range one device conducts alone, and ron_vss_ohm lies between 18.16 and 33.88 ohm and ron_vdd_ohm between 64.84 and 80.49 ohm. The rclow and rchigh corners read exactly as their base corners, because signoff extracts the wiring once at nominal values (see Wiring at the corners), and our own extraction at the corner's wiring is not run on lib_tgate. The wiring takes about 21 ohm of the 232 ohm at tt [R16] and about 18 ohm of the 16124 ohm at ss_1v62_m40 [R17], so even factors of 1.5 to 2.9 on every layer would move the worst figure by well under 1 %. That is an estimate, not a run. The spec group with this row took 14 s of wall time on 8 cores.

### Hand comparison

We solve the operating point at the worst input of tt and of ss_1v62_m40, and sum the gds of the 18 fingers [R16, R17]. The operating point gives the bench's figure at that input to ten digits. Vgs is taken from A, and Vth includes the body effect, because the bodies sit at the rails while the channel sits near mid-rail. The pfet's Vgs and Vth are given as magnitudes.

| corner, input | nfet, per finger | pfet, per finger | 1/(sum of gds) | bench |
|---|---|---|---|---|
| tt, 999 mV | gds 243.5 uS, Vgs 0.801 V, Vth 0.861 V | gds 271.1 uS, Vgs 0.999 V, Vth 0.933 V | 212.12 ohm | 232.12 ohm [R14] |
| ss_1v62_m40, 899.1 mV | gds 4.160 uS, Vgs 0.721 V, Vth 0.922 V | gds 3.025 uS, Vgs 0.899 V, Vth 1.099 V | 16324 ohm | 16124 ohm [R15] |

At tt the hand figure is 20.0 ohm (8.6 %) below the bench. The fingers' own currents over their own Vds give 211.15 ohm, so 20.98 ohm of the bench figure is source and drain wiring, which the gds sum leaves out. The pfet fingers see only 0.876 to 0.886 mV of the 1 mV, and the nfet fingers 0.977 to 0.983 mV [R16].

At ss_1v62_m40 the hand figure is 1.2 % above the bench. The wiring takes at most 1.6 uV of the 1 mV here, and the fingers' own currents over their own Vds give 16105 ohm, 18 ohm below the bench [R17]. The gds at 1 mV is a tangent, and it lies 1.4 % below that chord in the nfet and 1.3 % in the pfet. Both devices lie 0.2 V below threshold. In weak inversion the nfet's gds falls as Vds rises, and the pfet, whose source is the Z side, also gains current through Vgs as Z rises, which gds leaves out. With Z held 1 uV above A, tangent and chord agree, and the gds sum gives 16100 ohm at ss_1v62_m40 and 211.50 ohm at tt [R18]. That is within 0.2 % of the chords at 1 mV, so the bench's 1 mV step moves its figure by no more than that.

A square-law estimate does not apply at either point. At tt the nfet is 60 mV below its threshold and the pfet 66 mV above, and at ss_1v62_m40 both are 0.2 V below, so the worst input finds both devices in weak or moderate inversion by its nature.

### Findings for the modulator

- The default size has 144 um of total width (48 um of nfet, 96 um of pfet) and reads 16.1 kohm at ss_1v62_m40 [R13], 15 % inside the limit. In the dead zone both devices lie 0.2 V below threshold [R17], so the conductance grows only in proportion to width at the same 8 um fingers. By that scaling 122 um would just meet 19 kohm, and a plain tgate at mid-rail needs about 144 um of total width to settle the first integrator's sampling at 1.62 V and -40 degC with some margin. The scaling is an estimate, not a run.
- The modulator's input common mode is VDD/2, 0.81 V at 1.62 V. At ss_1v62_m40 the switch reads 2.24 kohm there, more than 1 kohm from 0.78 to 1.05 V, and 16.1 kohm at 0.90 V [R19]. At the five 1.62 V cold corners the worst point lies between 0.86 and 0.96 V [R13]. An input that swings around VDD/2 therefore crosses the dead zone on every sample, and the switch's resistance changes by a factor of several hundred over the swing.
- A smaller switch needs either an input common mode away from mid-rail or boosted gates. Below 0.6 V, where the nfet is strongly on, the switch stays under 79 ohm at ss_1v62_m40 [R19], if the whole swing stays there. The modulator plan must fix its input common mode before the input switch is sized again.

## Capacitor array

lib_caparray is gx_caparray with a 1:4 ratio of 5 um by 5 um cap_mim_m3_1 units, as for a sampling and an integrating capacitor.

| cell | units | grid, top row first |
|---|---|---|
| lib_caparray | 1 of capacitor 1, 4 of capacitor 2, 4 empty slots and a ring of 16 dummies, 25 in all | D D D D D / D D 2 D D / D 2 1 2 D / D D 2 D D / D D D D D |

The generator takes the smallest inner grid with the fewest empty slots, preferring the squarer one. Each slot and its mirror through the centre hold the same capacitor, a capacitor with an odd unit count takes the centre, and the pairs nearest the centre are dealt out in turn by each capacitor's remaining share. Only one capacitor can have an odd count, so 1:1:2 is refused with the advice to draw 2:2:4.

Each unit is a met3 bottom plate, the capm top plate and one column of top-plate contacts under a met4 stub. The rows face their top-plate side and their bottom-plate side to alternate channels, so a channel carries either TOP or BOT tracks in met3, with a B track at each edge that shields the plates from the tracks of other nets. Every unit drops one met4 stub per plate onto its own net's track, TOP tracks end on met4 straps at the left and BOT tracks on straps at the right, and no TOP wire crosses a BOT wire. The dummies tie both plates to B, which a via stack takes down to the ptap ring. A capm must keep 1.34 um from met3 of another plate, which sets the 1.5 um gap between columns and the height of every channel.

Magic counts met4 over met3 as wiring capacitance (84.03 aF/um2 plus side overlap in its technology file) even where the capm plate lies between them and shields one from the other. A full met4 pad over a 5 um top plate would therefore add about 84.03 aF/um2 x 22.7 um2 = 1.9 fF, 3.6 % of the unit, that the layout does not have. The single contact column leaves 0.817 fF of such wiring on each unit [R22].

The cell is extracted with parasitics = "c", since only capacitance matters here. signoff's extraction keeps the wiring capacitance at its nominal value at every corner, and our own extraction at the corner's capacitance is not run on lib_caparray. The ratio error is a wiring difference of 2.5 aF on a unit, so even a change of a quarter in the wiring capacitance would move it by about 0.001 %. That is an estimate, not a run.

checks/centroid.tcl groups the extracted capacitors by their top and bottom nets, leaves out the dummies, whose plates are both B, and compares the area centroids of each capacitor's capm plates. lib_caparray reads 0.00 nm. tests/test_centroid.py holds an array with capacitor 1 swapped with its east neighbour (8125 nm off), and one unit of capacitor 2 grown outward by 10 nm and by 15 nm, which moves its centroid by 4.50 nm (passes) and 6.75 nm (fails). The fault caparray_off_centre in signoff/guarix.toml plants the swap in the generator, and `make centroid` catches it.

### Bench

cap_ratio (benches/cap_ratio.tcl) is a command bench. It reads the drawn ratio from designs/guarix.tcl, places one copy of the extracted cell for each capacitor, drives that capacitor's BOT with 1 V at 1 MHz and holds every other pin at AC ground. The current into each TOP gives one column of the transfer capacitance matrix, which counts all wiring between the plates and leaves out the capacitance from either plate to B. Bottom-plate sampling drives BOT from a source and holds TOP at the OTA's virtual ground, so this is the capacitance that sets an integrator's gain.

| figure | meaning |
|---|---|
| ck_ff | transfer capacitance of capacitor k, from its BOT to its TOP |
| ratio_err_pct | 100 ((Ck/rk)/(C1/r1) - 1), the one of largest magnitude over k, the first of equal ones |
| cross_pct | largest transfer from one capacitor's BOT to another's TOP, in percent of the driven capacitor |

The script fails, and prints no ratio, when an environment variable, the design file, the cell or a TOPk or BOTk port is missing, when ngspice fails or prints an error or a warning (a capacitor line it skips is a warning), or when a transfer capacitance is zero or negative. tests/test_cap_ratio.py runs it on ideal stand-ins with the exact ratio, with 1 % more and less, with three capacitors whose worst is the second or the third and of either sign, and with each of these failures.

### Limit

The kit's continuous MIM model draws each unit's mismatch as sw_mm_cmim / sqrt(wc lc), with sw_mm_cmim = 4.7e-3 and wc = w + 0.15 um. A 5 um unit therefore has sigma = 0.47 % / 5.15 = 0.0913 %, and the ratio of one unit to four has sigma = 0.0913 % x sqrt(1 + 1/4) = 0.1020 %. As for the matched transistors, a systematic part of a tenth of sigma stays invisible next to the random spread.

| row | figure | limit | reason |
|---|---|---|---|
| cap_ratio | cap_ratio.ratio_err_pct | -0.01 to 0.01 % | a tenth of 0.1020 %, rounded down |

A coefficient error of this size is far below anything a second-order modulator notices, so the limit guards the layout and not the loop.

### Results

The row is met at all 29 corners [R20].

| row | worst | at | least | greatest |
|---|---|---|---|---|
| cap_ratio | +0.005367 % | ff_1v98_m40 | +0.0039975 % | +0.005367 % |

The error is the difference in wiring between the units. Each unit of capacitor 2 carries 0.8196 fF of wiring from TOP to BOT and the unit of capacitor 1 carries 0.8171 fF [R22], and the extra 2.5 aF is about 0.005 % of a unit. It reads highest at the low cap corners, where the unit is smallest (capacitor 1 reads 46.301 fF at ff_1v98_m40 [R25] against 53.862 fF at tt [R21]), and lowest at the high ones. The largest coupling between capacitors is 0.0696 % at tt [R21], 37.5 aF from each BOT to the other TOP.

### Comparisons

| check | hand figure | bench figure |
|---|---|---|
| capacitor 1 at tt | 2.0 fF/um2 x 5.15 um x 5.15 um = 53.045 fF, plus 0.817 fF of wiring, 53.862 fF | 53.862 fF [R21] |
| capacitor 2 at tt | 4 x 53.045 fF plus 3.278 fF of wiring, 215.46 fF | 215.46 fF [R21] |
| capacitor 1 at ss_1v62_m40, high cap corner | 2.23 fF/um2 x 5.245 um x 5.245 um = 61.347 fF, plus 0.817 fF, 62.164 fF | 62.164 fF [R24] |
| ratio error at tt | (3.278/4 - 0.817) fF / 53.862 fF = +0.0046 % | +0.0046136 % [R21] |
| random sigma of the ratio | 0.1020 % | 0.101 % [R23] |

The model that signoff simulates has no perimeter term. Its width and length grow by dw = 0.15 um at the typical corner, and that growth stands for about 2.0 fF/um2 x 0.075 um = 0.15 fF per um of edge. The kit's ngspice model library describes the same unit by area and perimeter, 2.0 fF/um2 over 4.975 um by 4.975 um and 0.19 fF/um over 19.9 um, which gives 49.50 + 3.78 = 53.28 fF. The two agree within 0.45 %, so the area and perimeter figure is a check on the simulated one but is not what signoff runs.

### Findings for the modulator

- The array spends most of its area on clearances and dummies. lib_caparray holds 125 um2 of capm in 1983.5 um2 [R20], because every capm keeps 1.34 um from met3 of another plate and a ring of 16 dummies surrounds 5 units. Larger units and more units per array raise the share, and the modulator's arrays should use units near the 20 um limit where the capacitance allows.
- The ratio row holds at every corner because the cap corners scale every unit alike, and the wiring is fixed. Read as the bench reads them, each capacitor alone with the other top plate at AC ground, the two capacitors therefore follow the drawn ratio to better than 0.01 %, while capacitor 1 moves from 46.301 fF [R25] to 62.164 fF [R24] and the kT/C noise with it. In an integrator both top plates sit on the summing node, so each capacitor also takes the other's 37.5 aF of cross-coupling [R21]. By hand from R21's figures the 1:4 ratio then reads 0.048 % below the drawn one at tt, and it does not hold 0.01 % there.

## Runs

Every run is from the project's root on the extracted netlists. R1, R7, R8, R10, R11 and R12 ran on the pairs as first drawn, before the matched nets were rewired. The rewiring leaves the bias and the devices as they were, and it moves the offset of lib_diffpair from -256.29 to -256.41 uV at tt. R2, R4, R5 and R9 were run again on the rewired cells.

| run | command | corner |
|---|---|---|
| R1 | `signoff run signoff/guarix.toml --only spec` | all 29 |
| R2 | `signoff sim signoff/guarix.toml dp_offset --corner tt` | tt |
| R3 | `signoff sim signoff/guarix.toml mirror_ratio --corner tt` | tt |
| R4 | `signoff sim signoff/guarix.toml dp_offset --corner tt --at vplant=1m` | tt |
| R5 | `signoff sim signoff/guarix.toml dp_offset --corner tt --at vplant=-1m` | tt |
| R6 | `signoff sim signoff/guarix.toml mirror_ratio --corner tt --at dvout=0.1` | tt |
| R7 | `signoff sim signoff/guarix.toml dp_offset --corner tt --samples 300`, sigma as signoff prints it, mean over the 300 sample logs | tt, 300 samples |
| R8 | `signoff sim signoff/guarix.toml mirror_ratio --corner tt --samples 300`, the same way | tt, 300 samples |
| R9 | `signoff extract signoff/guarix.toml lib_diffpair lib_mirror`, then `python3 benches/source_drop.py build/extracted/CELL.spice NET 5u` for S, DA and DB of lib_diffpair and S, DOUT and DREF of lib_mirror | none |
| R10 | R2's run.sp with a `print` of `@m.xdut.xN.msky130_fd_pr__nfet_01v8[id]` (and gm, gmbs, gds, vdsat) for every finger, `ngspice -b` in a copy of its folder | tt |
| R11 | the same on R3's run.sp | tt |
| R12 | `signoff sim signoff/guarix.toml mirror_ratio --corner tt --at dvout=-0.52` | tt |
| R13 | `signoff run signoff/guarix.toml --only spec`, with lib_tgate and the current balance guard of tgate_ron | all 29 |
| R14 | `signoff sim signoff/guarix.toml tgate_ron --corner tt` | tt |
| R15 | `signoff sim signoff/guarix.toml tgate_ron --corner ss_1v62_m40` | ss_1v62_m40 |
| R16 | R14's run.sp and cells.spice in a scratch folder with the .spiceinit that signoff writes (build/signoff/guarix.sim.tgate_ron/spice), the .control part replaced by `alter vfrac dc = 0.555`, `op` and a `print` of `@m.xdut.xN.msky130_fd_pr__nfet_01v8[gds]` (and vth, vgs, vds, id, and the same of pfet_01v8) for every finger, `ngspice -b` | tt |
| R17 | the same on R15's folder, with vfrac = 0.8991/1.62 = 0.555 | ss_1v62_m40 |
| R18 | R16 and R17 with `alter vz dc = 1e-6` ahead of the `op` | tt, ss_1v62_m40 |
| R19 | R15's run.sp in a copy of its folder, as in R16, with `print vin_mv ron > curve.txt` ahead of the figures | ss_1v62_m40 |
| R20 | `signoff run signoff/guarix.toml`, with lib_caparray and cap_ratio | all 29 |
| R21 | `signoff sim signoff/guarix.toml cap_ratio --corner tt` | tt |
| R22 | `signoff extract signoff/guarix.toml lib_caparray`, the wiring capacitors of build/extracted/lib_caparray.spice | none |
| R23 | `signoff sim signoff/guarix.toml cap_ratio --corner tt --samples 300`, sigma as signoff prints it | tt, 300 samples |
| R24 | `signoff sim signoff/guarix.toml cap_ratio --corner ss_1v62_m40` | ss_1v62_m40 |
| R25 | `signoff sim signoff/guarix.toml cap_ratio --corner ff_1v98_m40` | ff_1v98_m40 |
| R26 | `signoff run signoff/guarix.toml`, with the rewired pairs, lib_shared_n and lib_shared_p, and the rows on the corner's wiring | all 29 |
| R27 | `sh study/pair_wiring/run.sh`, output in study/pair_wiring/results.txt | none, then typical, high and low wiring |
| R28 | the area and edge of every rectangle of DA in build/mag/lib_diffpair2.mag times the unit capacitances of style ngspice() in the technology file, summed in a scratch script that is not kept, then again with Magic's fringe rule applied edge by edge, against the capacitors from DA to B in build/signoff/guarix/netlists/lib_diffpair2.spice | none |
| R29 | benches/rc_corner.tcl with SIGNOFF_RES=typ, SIGNOFF_CAP=typ and every factor 1 (30 degC, with the reference of generic poly also set to 30 degC), its resistor values against those of Magic's netlist in signoff's run folder, and dp_offset on it with the tt header | tt |
| R30 | after R26, `SIGNOFF_NETLIST=build/signoff/guarix/netlists/CELL.spice tclsh benches/match_cap.tcl CELL` for the three pairs | none |
| R31 | after R26, the lib_diffpair subcircuit of build/signoff/guarix/spec/dp_offset_rc/ss_1v62_125/cells.spice with its node names NET.x written as NET__x, then `python3 benches/source_drop.py FILE S 5u` | ss_1v62_125 wiring |
