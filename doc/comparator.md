# Comparator and clock generator

The comparator and the clock generator of dsm2 are drawn from gx_ cells and wires like the OTA. designs/comparator.tcl and designs/clkgen.tcl name every instance cell with its sizes, xschem/blocks.tcl types out their schematics from connection tables, and layout/comparator.tcl and layout/clkgen.tcl place and wire the cells in Magic. signoff/comparator.toml signs off both cells after extraction at all 29 corners. Every figure below is from run C2 (`signoff run signoff/comparator.toml`, SIGNOFF PASS) unless another run is named.

## Comparator

A StrongARM latch evaluates while CLK is high and resets while it is low. Its input pair is a one-row gx_diffpair, the cross-coupled nfets are a gx_shared_ring pair and the cross-coupled pfets a gx_diffpair, so both halves of the latch are drawn as matched pairs. Reset pfets pull the latch nodes LA and LB and the pair's drains FA and FB to VDD. Each latch node drives one inverter, and the two inverters set and reset a NOR SR latch, which holds D and DB through the reset half of the clock. D is high when INP is above INN.

| instance | cell | sizes (w, l in um, fingers) | nets |
|---|---|---|---|
| xtail | gx_mos | 1, 0.5, 1 | CS, CLK, VSS |
| xpair | gx_diffpair | 1, 0.5, 4 a side | FA FB, INP INN, CS |
| xlatn | gx_shared_ring | 1, 0.15, 2 | LA from FA, LB from FB, gates crossed |
| xlatp | gx_diffpair pfet | 1, 0.15, 4 a side | LA LB, gates crossed, VDD |
| xrl, xrf | gx_shared_ring pfet | 1, 0.15, 1 | LA LB and FA FB to VDD on CLK |
| xbufn, xbufp | gx_shared_ring | 0.5 and 1, 0.15, 1 | SA from LA, RA from LB |
| xnorn1, xnorp1 | gx_shared_ring | 0.5 and 2, 0.15, 1 | D = NOR(RA, DB) |
| xnorn2, xnorp2 | gx_shared_ring | 0.5 and 2, 0.15, 1 | DB = NOR(SA, D) |

| port | direction | function |
|---|---|---|
| INP, INN | input | the second integrator's outputs x2p and x2n |
| CLK | input | PHI1EB of the clock generator, evaluate while high |
| D, DB | output | decision and its complement, held for the whole period, signed off on 20 fF each (the DAC drivers' inputs and their wiring) |
| VDD, VSS | supply | |

Three choices came from checks of a first draft on hand-written draft decks, which were not kept, so their figures name no run:
- The first draft drove the SR latch's NAND gates from the latch nodes directly. The gates load LA and LB differently in the latch's two states, and the comparator then needed 5 to 10 mV to leave its last decision. An inverter that only the latch node drives now stands between them, and on the extracted cell the thresholds of both directions agree within the 12 uV step of the bisection at every corner.
- The tail is a narrow device of 0.5 um length. With a 4 um by 0.15 um tail the whole decision at ff_1v98_125 took 0.3 ns, inside the clock's own 0.5 ns edge, which the sndr bench's coarse steps cannot follow. With a 1 um length the decision missed PHI2 at fs_1v62_m40 (section Timing plan).
- The benches run at reltol 1e-4, and the threshold bench at 1e-5. At ngspice's default of 1e-3 the same 1 mV decision at ff_1v98_125 came out inverted with 0.2 ns steps and right with 5 ns steps. At 1e-4 the two thresholds of one mismatch sample still part by up to 0.7 mV of either sign on numerical error alone, while at 1e-5 and 1e-6 they agree to the step.

The layout is one column on a vertical axis: tail, pair, the pair's reset pfets, the cross-coupled nfets and pfets, the latch nodes' reset pfets and the buffers, with the two NOR gates mirrored on either side. INP and INN leave on met2 at opposite edges with equal lengths. The cell is 17.06 by 54.28 um. The extracted wiring differs by 0.8 % between FA and FB, 1.2 % between LA and LB, and not at all between D and DB. INP and INN differ by 3.1 % inside the pair cell, where GB lies nearer the gate shield than GA, and the cell reads a systematic offset of 0.15 to 0.40 mV.

## Clock generator

Two cross-coupled NOR gates make the non-overlapping phases from CLK. Phase 1 is high while CLK is high. Each side runs from its NOR gate through a long-channel delay pair, which sets most of the non-overlap gap, to the early drivers (PHIxEB, then PHIxE), then through a long-channel skew pair to the late drivers (PHIxB, then PHIx). The late phase PHIx feeds the other side's NOR gate, so a phase turns on only after every line of the other phase is off. The delay and skew pairs are inverters with 1 um channels, so that the gap and the lead follow the process like the edges they must cover, and no stage drives against another.

| instance, side 1 and side 2 | cell | sizes (nfet w, pfet w, l in um, fingers) | from, to |
|---|---|---|---|
| xclkn, xclkp | gx_mos | 1, 2, 0.15, 1 | CLK to CLKB |
| xnor@n, xnor@p | gx_shared_ring | 1, 2, 0.15, 1 | CLKB (side 1) or CLK (side 2) and the other late phase, to A@ |
| xdly@n, xdly@p | gx_shared_ring | 0.42, 0.84, 1, 1 | A@ to B@ to C@ |
| xearly@n, xearly@p | gx_shared_ring | 1, 2, 0.15, 2 | C@ to PHI@EB to PHI@E |
| xskew@n, xskew@p | gx_shared_ring | 1, 2, 1, 1 | PHI@E to K@ to J@ |
| xlate@n, xlate@p | gx_shared_ring | 1, 2, 0.15, 6 | J@ to PHI@B to PHI@ |

The layout stacks side 1 over side 2 as its mirror image, with the nfet rows of both sides together in the middle and the stages in columns from left to right. The eight phases leave at the right edge on 0.5 um met2 tracks and CLK enters at the left. The cell is 24.92 um high and about 48 um wide (1195 um2 in the GDS).

The phases are signed off on the loads below. They are the switch gates that dsm2 will hang on each line at 1.8 fF per um of width (dsm2 system study, section Current budget), with 25 fF of phase line across the core and the comparator's clock on PHI1EB, rounded up.

| line | load | what it drives in dsm2 |
|---|---|---|
| PHI1 | 250 fF | nfets of the input switches, of Cs2's bottom plate to x1 and of Cr2 to VCM, the CMFB switches in phase 1 |
| PHI1B | 450 fF | pfets of the same switches |
| PHI1E | 50 fF | top plates of Cs1, Cs2 and Cr2 to VCM |
| PHI1EB | 75 fF | pfets of the same, and the comparator's clock (tail and reset gates, about 15 fF) |
| PHI2 | 100 fF | nfets of the bottom plates to the DAC references and to VCM, the CMFB switches in phase 2, the DAC drivers |
| PHI2B | 100 fF | pfets of the same switches |
| PHI2E, PHI2EB | 50 fF each | top plates to the summing nodes |

## Timing plan

The period starts at the rising edge of CLK. Times are at mid-supply, from CLK at mid-supply, on the extracted clock generator with the loads above, at tt and at ss_1v62_125 (run C2). D settles after the comparator's decision for 1 mV that follows a full-scale opposite decision, with the comparator on PHI1EB (bench cmp_timing).

| tt, ns | ss_1v62_125, ns | edge | what it does in dsm2 |
|---|---|---|---|
| 0 | 0 | CLK rises | |
| 1.75 | 2.54 | PHI2EB rises | |
| 1.93 | 2.81 | PHI2E falls | top plates leave the summing nodes, which ends the charge transfer of both integrators |
| 3.44 | 4.95 | PHI2B rises | |
| 3.55 | 5.12 | PHI2 falls | bottom plates leave the DAC references and VCM, CMFB capacitors leave the outputs |
| 5.30 | 7.75 | PHI1EB falls | the comparator resets, and D holds |
| 5.53 | 8.05 | PHI1E rises | top plates of Cs1, Cs2 and Cr2 to VCM |
| 7.36 | 10.69 | PHI1B falls | |
| 7.63 | 11.05 | PHI1 rises | bottom plates of Cs1 to the input, of Cs2 to x1 and of Cr2 to VCM, CMFB capacitors refreshed |
| 244.14 | 244.14 | CLK falls | |
| 245.99 | 246.76 | PHI1EB rises | the comparator evaluates x2 |
| 246.18 | 247.06 | PHI1E falls | the sampling instant: top plates open |
| 247.91 | 249.48 | PHI1B rises | |
| 248.14 | 249.85 | PHI1 falls | bottom plates open |
| 248.75 | 251.68 | D settles | |
| 249.88 | 252.46 | PHI2EB falls | |
| 250.09 | 252.74 | PHI2E rises | top plates to the summing nodes |
| 251.70 | 255.05 | PHI2B falls | |
| 251.83 | 255.23 | PHI2 rises | bottom plates to the DAC references chosen by D, and both integrators integrate |
| 488.28 | 488.28 | CLK rises | |

The comparator evaluates when PHI1EB rises at the end of phase 1, right after the first integrator's sampling instant, and resets when PHI1EB falls at the start of the next phase 1. x2 has then had all of phase 1 to settle, and the decision must reach mid-supply before PHI2 rises and closes the DAC switches. PHI2 rises 5.8 ns after PHI1EB at tt and 8.5 ns at ss_1v62_125, and the 1 mV decision takes 2.8 ns and 4.9 ns, so D settles 3.1 ns and 3.5 ns ahead. The least margin is 1.08 ns at fs_1v62_m40, the corner of slow pfets and fast nfets at the low supply. The metastability this leaves is small: each factor e less input costs one regeneration time constant (0.09 ns at tt), so at tt an input must be smaller than 1 mV by a factor of e^34 to miss the DAC edge. At fs_1v62_m40 the factor is smaller, and we did not measure the time constant there.

A first plan clocked the comparator on PHI1, so that it sampled x2 at the start of phase 1 and had the whole phase for its decision. x2 is held in charge through phase 1, but in the system study's proxy that plan broke the loop. With ideal phases and chgtol 1e-14 a full run at tt read 41.7 dB with the comparator on PHI1 and 78.0 dB on PHI1EB, where the proxy's own latch reads 72.7 dB (runs c4160_ideal_cmp_phi1_t10r3c_tt and c4160_ideal_cmp_phi1eb_t10r3c_tt, with the earlier 1 um tail). We have not shown why. At PHI1 rising the second OTA has had only the non-overlap time to settle from the switching at the phase change, which is the likeliest cause. The tail was then shortened from 1 um to 0.5 um, because the decision on PHI1EB missed PHI2 by 0.49 ns at fs_1v62_m40 with the longer tail.

Time left to settle at the slow corners:
- Both integrators transfer charge while all four phase-2 lines are on, 0.9650 of the half period (235.6 ns) at ss_1v62_125 and 0.9631 (235.1 ns) at ss_1v62_m40, the least.
- The first integrator's output drives Cs2 while all four phase-1 lines are on, from 11.05 ns to 246.76 ns, 235.7 ns at ss_1v62_125.
- With the least extracted ugf of the OTA (27.1 MHz, OTA and bias cell note, run O9) and the feedback factor of 0.6, the closed loop's time constant is 9.8 ns, so 235 ns holds 24 of them, and 17.7 at the 20 MHz row. The settling map of the system study keeps SNDR flat down to 10 MHz.

## Limits

The limits come from the dsm2 system study and this timing plan.

| row | limit | argument |
|---|---|---|
| decision | D at mid-supply at least 0.5 ns before PHI2 | the DAC switches start to conduct about a quarter of PHI2's edge before it crosses mid-supply, and D must be at full swing by then; its own edge on 20 fF takes a few tenths of a ns |
| threshold_rise, threshold_fall | within -2 to 2 mV | the least input that flips D after a full-scale opposite decision; the study costs 0.5 dB at 3.3 mV of hysteresis and asks for under 2 mV (section OTA requirements) |
| offset | within -50 to 50 mV, each of 40 samples | the study finds no loss up to 50 mV, because the second integrator's offset is shaped by the loop |
| kickback | at most 50 mV | the kick adds to x2, whose swing is 0.38 V at -1 dBFS against the 0.48 V allowed (dsm2 system study, section Loop and coefficients); 50 mV is half of the 0.10 V left |
| comparator_idd, clkgen_idd | at most 5 and 25 uA | the study's 40 uA for comparator, clocks and switch drivers at the ff, 1.98 V corners, leaving 10 uA to the DAC drivers of dsm2 |
| gap | at least 0.5 ns at the ff corners | a switch turns off about a quarter of an edge past mid-supply and the next one turns on a quarter of an edge before it; edges are held under 1 ns |
| early_lead | at least 0.5 ns | the same argument between the early and the late lines of one phase |
| integrate_share | at least 0.9 at the ss corners | the OTA rows assume the whole half period; 0.9 keeps 16 time constants at the 20 MHz row |
| rise, fall | at most 1 ns | the switches must reach their on-resistance early in the phase; the simulator needs no faster edge |
| comparator_area, clkgen_area | at most 2000 um2 each | the 8000 um2 left in the 0.05 mm2 core after the arrays, OTAs and bias cell (OTA and bias cell note, section Area) also hold the DAC switches |

The bisection runs 14 steps over -100 to 100 mV, each a two-period run (a full-scale opposite decision, then the input under test), so it resolves 12 uV. A bracket that ends at either end of the span fails the bench, and so does a D that ends between 20 % and 80 % of VDD. The kickback is read on inputs that reach the comparator through 9.3 kohm and 0.35 pF each, the second integrator's output in its hold phase. The resistance is above the 6.8 kohm of 1/(gm beta), with gm = 184 uS of the extracted OTA at tt (OTA and bias cell note, run X2) and beta = 1.296 / (1.296 + 0.32) with its extracted input capacitance. The capacitance is Ci2 in series with that input (0.26 pF) and about 0.1 pF of the OTA's output, less than the output node holds with its CMFB capacitors. Both make the kick read high. The kick is taken against the same networks without the comparator.

## Figures after extraction

At all 29 corners, except where the table names the corners (run C2):

| row | limit | worst | where | range over the corners |
|---|---|---|---|---|
| decision, D ahead of PHI2 | >= 0.5 ns | 1.077 ns | fs_1v62_m40 | 1.077 to 4.545 ns |
| threshold_rise | -2 to 2 mV | 0.397 mV | ff_1v98_125 | 0.153 to 0.397 mV |
| threshold_fall | -2 to 2 mV | 0.397 mV | ff_1v98_125 | 0.153 to 0.397 mV |
| offset, 40 samples at sf_1v62_m40 | -50 to 50 mV | -8.60 mV | sample 38 | -8.60 to 7.90 mV, mean -0.85 mV, sigma 4.30 mV |
| kickback | <= 50 mV | 17.65 mV | sf_1v98_m40 | 15.45 to 17.65 mV |
| comparator_idd | <= 5 uA | 1.653 uA | ff_1v98_125 | 0.326 to 1.653 uA |
| comparator_area | <= 2000 um2 | 928.2 um2 | | |
| gap, ff corners | >= 0.5 ns | 1.149 ns | ff_1v98_m40 | 1.149 to 2.037 ns |
| early_lead | >= 0.5 ns | 1.059 ns | ff_1v98_m40 | 1.059 to 2.227 ns |
| integrate_share, ss corners | >= 0.9 | 0.9631 | ss_1v62_m40 | 0.9631 to 0.9793 |
| rise | <= 1 ns | 0.828 ns | sf_1v62_m40 | 0.467 to 0.828 ns |
| fall | <= 1 ns | 0.853 ns | ss_1v62_125 | 0.413 to 0.853 ns |
| clkgen_idd | <= 25 uA | 14.15 uA | ff_1v98_125 | 5.34 to 14.15 uA |
| clkgen_area | <= 2000 um2 | 1194.9 um2 | | |

The two thresholds are equal at 27 corners and one 12 uV step apart at the other two (ss_1v98_125 with both wirings, the fall threshold above the rise), so the extracted comparator has no hysteresis that the step can see, and its thresholds are the systematic offset of the layout. The offset row's corner was chosen by a scan of 12 samples at eight corners on the schematic, with the comparator's earlier 1 um tail (run C0). The spread was 3.84 mV (ff_1v98_125) to 4.19 mV (sf_1v62_m40) in sigma, always from the same seeds, and sf_1v62_m40 was the widest. Together the comparator and the clock generator draw 15.8 uA at ff_1v98_125 and 7.2 uA at ff_1v98_m40, the difference being leakage at 125 degC.

Both cells are extracted with capacitance only, as dsm2 will be for its sndr bench. signoff extracts once at nominal values (pending row rc:wiring), so the cap corners read nominal wiring. Its share is small here. The phase lines carry 11 to 15 fF of wiring against 50 to 450 fF of load, so the cap corners move the edges and the gap by a few percent at most, and the 12 fF on each latch node lengthens the decision by a fraction of its 1.1 ns least margin.

## Checks by hand

study/comparator_timing/ compares two figures with hand calculations at tt (note Hand figures of the comparator and the clock generator):
- The latch's regeneration time constant from gm and C at the balance point, with the extracted wiring of LA, is 90.7 ps. The decision times on the extracted cell give 89.4 ps rising and 86.9 ps falling between 1 and 10 mV (runs H1 and H2). The cross-coupled nfet is degenerated by the pair's output conductance by a factor of 3.95, and without it the hand figure would read 50.1 ps.
- The non-overlap gap from the four gates it runs through, each C VDD / (2 I_on) with the extracted wiring and a quarter of its input edge, is 1.79 ns against 1.75 ns on the extracted cell (run C2).

## Cost in the sndr bench

The system study's proxy of dsm2 (study/proxy/, note Cost of the comparator and clock generator in the proxy) was run again with these cells in place of its own clock generator, StrongARM and SR latch, one core and one thread a run. Iterations a period are exact, CPU times vary with the load of the machine, and a run's cost is projected to 4160 periods from its CPU a period after period 20. Each run is a row of study/proxy/runs.tsv with its command. Most of the study ran before the comparator moved to PHI1EB and took its 0.5 um tail, with the comparator on PHI1, its 1 um tail and a clock generator with 4-finger late drivers.

Each cell alone, driven and loaded as dsm2 drives it, extracted (runs cell_clkgen_ext_*, cell_clkgen_final_* and cell_comparator_ext_*, the comparator with its 1 um tail):

| cell | corner | points a period | iterations a period | fast edges a period | 4160 periods alone |
|---|---|---|---|---|---|
| clkgen, 4-finger late drivers | tt | 121 | 538 | 42 | 5.1 min |
| clkgen, 4-finger late drivers | ff_1v98_m40 | 121 | 702 | 42 | 6.4 min |
| clkgen as signed off, machine loaded | tt | 122 | 538 | 42 | 6.5 min |
| clkgen as signed off, machine loaded | ff_1v98_m40 | 125 | 734 | 42 | 8.3 min |
| comparator | tt | 84.6 | 301 | 8.8 | 1.5 min |
| comparator | ff_1v98_m40 | 84.2 | 335 | 9.2 | 1.6 min |

Every one of the clock generator's 21 nodes crosses mid-supply twice a period, which is the least a two-phase generator with early phases and complements can do. The comparator's latch regenerates once a period, and D and DB move only when the decision changes.

The sndr bench's settings of the system study (P4, tmax 10 ns, reltol 1e-3, chgtol 1e-13) are not credible with this comparator in the loop. With the comparator on PHI1 a full run at tt read 18 to 25 dB against 72.7 dB for the proxy's own latch, because the latch flipped after it had decided: ngspice bounds each charge's truncation error by reltol times the larger of that charge and chgtol, and a latch node holds about 5e-15 C. chgtol 1e-14 (settings t10r3c) removes those errors. The runs below use it where they name t10r3c.

In the proxy at tt, ss_1v62_125 and ff_1v98_m40, 520 periods:

| proxy with | settings | tt | ss_1v62_125 | ff_1v98_m40 |
|---|---|---|---|---|
| its own clock generator and latch | t10r3a | 1057 a period, 38.8 min | 408, 15.9 min | 1166, 44.6 min |
| ideal phases and its own latch | t10r3a | 471, 17.7 min | 442, 16.4 min | 689, 24.3 min |
| this clock generator, comparator on PHI1 with 1 um tail | t10r3a | 493, 25.9 min (26.2 min measured over 4160 periods) | 437, 23.0 min | 1646, 79.3 min |
| the same | t10r3c | 704, 41.7 min (41.0 measured) | 675, 40.0 min | 1432, 79.8 min |
| the cells as signed off, machine loaded | t10r3c | 677, 41.0 min | 654, 38.9 min | 1283, 74.8 min |

Against the budget of 15 core-minutes a run and none over 20, no variant fits. At tt and ss the cells cost little more than ideal phases, because the comparator no longer decides while the DAC references switch as the phase-2 switches close, which was half of the proxy's cost at tt. At ff_1v98_m40 the clock generator driving the proxy's switches takes 13.2 Newton iterations a point against 4.8 with ideal phases, about 1000 more iterations a period at t10r3a. Ideal phases with 0.3 ns edges cost no more than with 1 ns edges, and the cell alone takes 5.8 iterations a point, so neither the edge rate nor the cell's own nodes explain it. We varied the cell in the proxy at ff over 130 periods on the schematic (study/proxy/clkgen_variants.sh, runs cv_*). Against the design's 1329 iterations a period, late drivers of a third of the strength took 1306, of a sixth 1546, and delay and skew pairs with 0.15 um or 2 um channels in place of 1 um took 2017 and 2400, so the design's sizes are the best of those tried.

The part-by-part breakdown at tt in that note puts the switches first: with ideal `sw` switches the proxy with these cells costs 11.9 min against 25.9 min at t10r3a. The proxy's switches hold 160 of its 305 MOSFETs, 108 of them the fingers of six lib_tgate cells sized for a 1 pF capacitor.

So the dsm2 issues must design for the simulator, in this order:
- the clock generator as it drives the real switches at ff_1v98_m40, where the extra iterations must be found in a bench of the clock generator with the switches' gates and signal nodes, and removed;
- the switches, sized for 216 fF and 432 fF rather than 1 pF;
- the sndr bench's settings, which must be chosen with this comparator in the loop. The comparator alone at tt with 10 ns steps and reltol 1e-3 decides every input above 0.86 mV right (study/comparator_timing/results.txt, runs N1 to N4), while with its earlier 1 um tail it missed inputs of 14 to 17 mV there (edges_comparator_ext_tt). A full run with the cells as signed off at t10r3c reads 81.3 dB at tt in 41.3 CPU-minutes (c4160_final_phi1eb_t10r3c_tt), against 72.7 dB for the proxy's own cells at t10r3a. It has not run at ss or ff, nor against a tight-tolerance run.

Pending rows dsm2:sndr_cost and dsm2:sndr_decisions hold these figures.

## Fault

tests/faults/clkgen_delay_short.patch draws the delay pair at the minimum channel length, and `make blocks layout` rebuilds both cells. spec:gap then reads 0.314 ns at ff_1v98_m40 and fails at all eight ff corners (0.314 to 0.440 ns), so the fault is caught (run C2).

## Runs

| run | what | command |
|---|---|---|
| C0 | offset scan on the schematic, 12 samples at eight corners, with the comparator's 1 um tail | `signoff sim signoff/comparator.toml cmp_threshold --corner C --schematic --samples 12 -j 1` with the offset row at tt |
| C2 | sign-off of both cells, 4 min 32 s on two cores with the machine loaded | `signoff run signoff/comparator.toml -j 2` |
| H1 | hand figures at tt | `study/comparator_timing/run.sh build/spice build/signoff/comparator/netlists` |
| H2 | decision time against input on the extracted comparator at tt | `signoff sim signoff/comparator.toml cmp_tran --corner tt --at vsmall=5e-4,1e-3,3e-3,1e-2,3e-2` |
| N1 to N4 | decisions of the extracted comparator alone at tt | `study/comparator_timing/decisions.sh build/study/cells_final/comparator.spice OPTIONS TMAX` |
| proxy runs | the cells in the system study's proxy | rows of study/proxy/runs.tsv |
