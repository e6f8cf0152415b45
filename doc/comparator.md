# Comparator and clock generator

The comparator and the clock generator of dsm2 are drawn from gx_ cells and wires like the OTA. designs/comparator.tcl and designs/clkgen.tcl name every instance cell with its sizes, xschem/blocks.tcl types out their schematics from connection tables, and layout/comparator.tcl and layout/clkgen.tcl place and wire the cells in Magic. signoff/comparator.toml signs off both cells after extraction at all 29 corners. Every figure below is from run C1 (`signoff run signoff/comparator.toml`, SIGNOFF PASS) unless another run is named.

## Comparator

A StrongARM latch evaluates while CLK is high and resets while it is low. Its input pair is a one-row gx_diffpair, the cross-coupled nfets are a gx_shared_ring pair and the cross-coupled pfets a gx_diffpair, so both halves of the latch are drawn as matched pairs. Reset pfets pull the latch nodes LA and LB and the pair's drains FA and FB to VDD. Each latch node drives one inverter, and the two inverters set and reset a NOR SR latch, which holds D and DB through the reset half of the clock. D is high when INP is above INN.

| instance | cell | sizes (w, l in um, fingers) | nets |
|---|---|---|---|
| xtail | gx_mos | 1, 1, 1 | CS, CLK, VSS |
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
| CLK | input | PHI1 of the clock generator, evaluate while high |
| D, DB | output | decision and its complement, held for the whole period, signed off on 20 fF each (the DAC drivers' inputs and their wiring) |
| VDD, VSS | supply | |

Three choices came from checks of a first draft of the schematic:
- The first draft drove the SR latch's NAND gates from the latch nodes directly. The gates load LA and LB differently in the latch's two states, and the comparator then needed 5 to 10 mV to leave its last decision. An inverter that only the latch node drives now stands between them, and on the extracted cell the thresholds of both directions agree within the 12 uV step of the bisection at every corner.
- The tail is a long, narrow device (1 um by 1 um). With a 4 um by 0.15 um tail the whole decision at ff_1v98_125 took 0.3 ns, inside the clock's own 0.5 ns edge. The comparator has a whole phase for its decision, so it is made slow on purpose, which moves the decision out of the clock edge and lowers the kickback from 17.2 to 15.3 mV at tt on the schematic.
- The benches run at reltol 1e-4, and the threshold bench at 1e-5. At ngspice's default of 1e-3 the same 1 mV decision at ff_1v98_125 came out inverted with 0.2 ns steps and right with 5 ns steps. At 1e-4 the two thresholds of one mismatch sample still part by up to 0.7 mV of either sign on numerical error alone, while at 1e-5 and 1e-6 they agree to the step.

The layout is one column on a vertical axis: tail, pair, the pair's reset pfets, the cross-coupled nfets and pfets, the latch nodes' reset pfets and the buffers, with the two NOR gates mirrored on either side. INP and INN leave on met2 at opposite edges with equal lengths. The cell is 17.06 by 54.28 um. The extracted wiring differs by 0.8 % between FA and FB, 1.2 % between LA and LB, and not at all between D and DB. INP and INN differ by 3.1 % inside the pair cell, where GB lies nearer the gate shield than GA, and the cell reads a systematic offset of 0.14 to 0.38 mV.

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

The phases are signed off on the loads below. They are the switch gates that dsm2 will hang on each line at 1.8 fF per um of width (dsm2 system study, section Current budget), with 25 fF of phase line across the core and the comparator's clock on PHI1, rounded up.

| line | load | what it drives in dsm2 |
|---|---|---|
| PHI1 | 250 fF | nfets of the input switches, of Cs2's bottom plate to x1 and of Cr2 to VCM, the CMFB switches in phase 1, the comparator |
| PHI1B | 450 fF | pfets of the same switches |
| PHI1E, PHI1EB | 50 fF each | top plates of Cs1, Cs2 and Cr2 to VCM |
| PHI2 | 100 fF | nfets of the bottom plates to the DAC references and to VCM, the CMFB switches in phase 2, the DAC drivers |
| PHI2B | 100 fF | pfets of the same switches |
| PHI2E, PHI2EB | 50 fF each | top plates to the summing nodes |

## Timing plan

The period starts at the rising edge of CLK. Times are at mid-supply, from CLK at mid-supply, on the extracted clock generator with the loads above, at tt and at ss_1v62_125 (run C1). The decision is the comparator's for 1 mV after a full-scale opposite decision.

| tt, ns | ss_1v62_125, ns | edge | what it does in dsm2 |
|---|---|---|---|
| 0 | 0 | CLK rises | |
| 1.76 | 2.54 | PHI2EB rises | |
| 1.93 | 2.81 | PHI2E falls | top plates leave the summing nodes, which ends the charge transfer of both integrators |
| 3.45 | 4.94 | PHI2B rises | |
| 3.55 | 5.12 | PHI2 falls | bottom plates leave the DAC references and VCM, CMFB capacitors leave the outputs |
| 5.25 | 7.68 | PHI1EB falls | |
| 5.47 | 7.96 | PHI1E rises | top plates of Cs1, Cs2 and Cr2 to VCM |
| 7.30 | 10.60 | PHI1B falls | |
| 7.57 | 10.96 | PHI1 rises | bottom plates of Cs1 to the input, of Cs2 to x1 and of Cr2 to VCM, CMFB capacitors refreshed, and the comparator evaluates x2 |
| 11.10 | 17.02 | D settles | |
| 244.14 | 244.14 | CLK falls | |
| 245.95 | 246.70 | PHI1EB rises | |
| 246.12 | 246.97 | PHI1E falls | the sampling instant: top plates open |
| 247.85 | 249.39 | PHI1B rises | |
| 248.08 | 249.76 | PHI1 falls | bottom plates open, the comparator resets and D holds |
| 249.82 | 252.36 | PHI2EB falls | |
| 250.03 | 252.64 | PHI2E rises | top plates to the summing nodes |
| 251.63 | 254.96 | PHI2B falls | |
| 251.77 | 255.14 | PHI2 rises | bottom plates to the DAC references chosen by D, and both integrators integrate |
| 488.28 | 488.28 | CLK rises | |

The comparator samples x2 at the start of phase 1. The second integrator's top plates left its summing node at PHI2E falling, so x2 is held for the whole of phase 1, and sampling it at the start leaves the decision all of phase 1 (244 ns at ss_1v62_125 from PHI1 rising to PHI2 rising) instead of the non-overlap gap. A 1 mV decision takes 6.1 ns there and 7.6 ns at its slowest corner, and each factor e less input adds one regeneration time constant (0.13 ns at tt), so no input the loop can present leaves D unresolved when the DAC switches close. The comparator resets when PHI1 falls, after the sampling instant, and its kick at the reset settles in phase 2 while nothing samples x2.

Time left to settle at the slow corners:
- Both integrators transfer charge while all four phase-2 lines are on, 0.9653 of the half period (235.7 ns) at ss_1v62_125 and 0.9635 (235.2 ns) at ss_1v62_m40, the least.
- The first integrator's output drives Cs2 while all four phase-1 lines are on, from 10.96 ns to 246.70 ns, 235.7 ns at ss_1v62_125.
- With the least extracted ugf of the OTA (27.1 MHz, OTA and bias cell note, run O9) and the feedback factor of 0.6, the closed loop's time constant is 9.8 ns, so 235 ns holds 24 of them, and 17.7 at the 20 MHz row. The settling map of the system study keeps SNDR flat down to 10 MHz.

## Limits

The limits come from the dsm2 system study and this timing plan.

| row | limit | argument |
|---|---|---|
| decision | at most 100 ns | the plan gives 244 ns from PHI1 rising to the DAC switches closing, of which half is left to the DAC drivers and their reference lines |
| threshold_rise, threshold_fall | within -2 to 2 mV | the least input that flips D after a full-scale opposite decision; the study costs 0.5 dB at 3.3 mV of hysteresis and asks for under 2 mV (section OTA requirements) |
| offset | within -50 to 50 mV, each of 40 samples | the study finds no loss up to 50 mV, because the second integrator's offset is shaped by the loop |
| kickback | at most 50 mV | the kick adds to x2, whose swing is 0.38 V at -1 dBFS against the OTA's 0.6 V linear range; 50 mV keeps a factor of four inside the 0.22 V left |
| comparator_idd, clkgen_idd | at most 5 and 25 uA | the study's 40 uA for comparator, clocks and switch drivers at the ff, 1.98 V corners, leaving 10 uA to the DAC drivers of dsm2 |
| gap | at least 0.5 ns at the ff corners | a switch turns off about a quarter of an edge past mid-supply and the next one turns on a quarter of an edge before it; edges are held under 1 ns |
| early_lead | at least 0.5 ns | the same argument between the early and the late lines of one phase |
| integrate_share | at least 0.9 at the ss corners | the OTA rows assume the whole half period; 0.9 keeps 16 time constants at the 20 MHz row |
| rise, fall | at most 1 ns | the switches must reach their on-resistance early in the phase; the simulator needs no faster edge |
| comparator_area, clkgen_area | at most 2000 um2 each | the 8000 um2 left in the 0.05 mm2 core after the arrays, OTAs and bias cell (OTA and bias cell note, section Area) also hold the DAC switches |

The bisection runs 14 steps over -100 to 100 mV, each a two-period run (a full-scale opposite decision, then the input under test), so it resolves 12 uV. A bracket that ends at either end of the span fails the bench, and so does a D that ends between 20 % and 80 % of VDD. The kickback is read on inputs that reach the comparator through 9.3 kohm and 0.35 pF each, the second integrator's output in its hold phase. The resistance is above the 6.8 kohm of 1/(gm beta), with gm = 184 uS of the extracted OTA at tt (OTA and bias cell note, run X2) and beta = 1.296 / (1.296 + 0.32) with its extracted input capacitance. The capacitance is Ci2 in series with that input (0.26 pF) and about 0.1 pF of the OTA's output, less than the output node holds with its CMFB capacitors. Both make the kick read high. The kick is taken against the same networks without the comparator.

## Figures after extraction

At all 29 corners, except where the table names the corners (run C1):

| row | limit | worst | where | range over the corners |
|---|---|---|---|---|
| decision | <= 100 ns | 7.646 ns | ss_1v62_m40 | 2.157 to 7.646 ns |
| threshold_rise | -2 to 2 mV | 0.385 mV | ff_1v98_125 | 0.140 to 0.385 mV |
| threshold_fall | -2 to 2 mV | 0.385 mV | ff_1v98_125 | 0.140 to 0.385 mV |
| offset, 40 samples at sf_1v62_m40 | -50 to 50 mV | 11.26 mV | sample 12 | -11.03 to 11.26 mV, mean 0.31 mV, sigma 5.27 mV |
| kickback | <= 50 mV | 16.37 mV | sf_1v98_m40 | 15.40 to 16.37 mV |
| comparator_idd | <= 5 uA | 1.663 uA | ff_1v98_125 | 0.332 to 1.663 uA |
| comparator_area | <= 2000 um2 | 928.2 um2 | | |
| gap, ff corners | >= 0.5 ns | 1.124 ns | ff_1v98_m40 | 1.124 to 2.010 ns |
| early_lead | >= 0.5 ns | 1.059 ns | ff_1v98_m40 | 1.059 to 2.226 ns |
| integrate_share, ss corners | >= 0.9 | 0.9635 | ss_1v62_m40 | 0.9635 to 0.9795 |
| rise | <= 1 ns | 0.827 ns | sf_1v62_m40 | 0.466 to 0.827 ns |
| fall | <= 1 ns | 0.846 ns | ss_1v62_125 | 0.412 to 0.846 ns |
| clkgen_idd | <= 25 uA | 14.05 uA | ff_1v98_125 | 5.26 to 14.05 uA |
| clkgen_area | <= 2000 um2 | 1194.9 um2 | | |

The two thresholds are equal at every corner, so the extracted comparator has no hysteresis that the 12 uV step can see, and its thresholds are the systematic offset of the layout. The offset row's corner was chosen by a scan of 12 samples at eight corners on the schematic (run C0). The spread was 3.84 mV (ff_1v98_125) to 4.19 mV (sf_1v62_m40) in sigma, always from the same seeds, and sf_1v62_m40 was the widest. Together the comparator and the clock generator draw 15.7 uA at ff_1v98_125 and 7.1 uA at ff_1v98_m40, the difference being leakage at 125 degC.

Both cells are extracted with capacitance only, as dsm2 will be for its sndr bench. signoff extracts once at nominal values (pending row rc:wiring), so the cap corners read nominal wiring. Its share is small here. The phase lines carry 11 to 15 fF of wiring against 50 to 450 fF of load, so the cap corners move the edges and the gap by a few percent at most, and the 12 fF on each latch node moves the decision time, whose margin is 13 times.

## Checks by hand

study/comparator_timing/ compares two figures with hand calculations at tt (note Hand figures of the comparator and the clock generator):
- The latch's regeneration time constant from gm and C at the balance point, with the extracted wiring of LA, is 129 ps. The decision times on the extracted cell give 111 ps rising and 119 ps falling between 1 and 10 mV (runs H1 and H2). The cross-coupled nfet is degenerated by the pair's output conductance by a factor of 6.7, and without it the hand figure would read 64 ps.
- The non-overlap gap from the four gates it runs through, each C VDD / (2 I_on) with the extracted wiring and a quarter of its input edge, is 1.76 ns against 1.70 ns on the extracted cell.

## Cost in the sndr bench

The system study's proxy of dsm2 (study/proxy/, note Cost of the comparator and clock generator in the proxy) was run again with these cells in place of its own clock generator, StrongARM and SR latch, over its first 520 periods with the sndr bench's settings (tmax 10 ns, reltol 1e-3, capacitance-only wiring), one core and one thread a run. Iterations a period are exact, CPU times vary by up to 10 % with the load of the machine, and a run's cost is projected to 4160 periods from its CPU a period after period 20. Each run is a row of study/proxy/runs.tsv with its command.

Each cell alone, driven and loaded as dsm2 drives it, extracted:

| cell | corner | points a period | iterations a period | fast edges a period | 4160 periods alone |
|---|---|---|---|---|---|
| clkgen | tt | 121 | 538 | 42 | 5.1 min |
| clkgen | ff_1v98_m40 | 121 | 702 | 42 | 6.4 min |
| comparator | tt | 84.6 | 301 | 8.8 | 1.5 min |
| comparator | ff_1v98_m40 | 84.2 | 335 | 9.2 | 1.6 min |

Every one of the clock generator's 21 nodes crosses mid-supply twice a period, which is the least a two-phase generator with early phases and complements can do. The comparator's latch regenerates once a period, and D and DB move only when the decision changes.

In the proxy, against its own cells and against ideal phases (eight pulse sources with 1 ns edges):

| proxy with | tt | ss_1v62_125 | ff_1v98_m40 |
|---|---|---|---|
| its own clock generator and latch | 1057 a period, 38.8 min | 408, 15.9 min | 1166, 44.6 min |
| ideal phases and its own latch | 471, 17.7 min | 442, 16.4 min | 689, 24.3 min |
| ideal phases and this comparator | 473, 19.9 min | | 684, 28.2 min |
| this comparator and the clock generator with 4-finger late drivers | 493, 25.9 min (26.2 min measured over 4160 periods) | 437, 23.0 min | 1646, 79.3 min |
| this comparator and clock generator as signed off | 491, 29.8 min | 439, 28.9 min | 1722, 91.3 min |

The cost study started on the clock generator with 4-finger late drivers, which the fall-time row then made 6 fingers. The signed-off cells take the same iterations a period at tt and ss and 5 % more at ff (runs c520_final_tt, _ss and _ff). Their CPU times were taken while eight runs shared the machine and read about 15 % high against the earlier runs at equal iterations. Against the budget of 15 core-minutes a run and none over 20, no variant fits. At tt and ss these cells cost little more than ideal phases, because the comparator decides at the start of phase 1, so the DAC references no longer switch while the phase-2 switches close (that interaction was half of the proxy's cost at tt). At ff_1v98_m40 the clock generator driving the proxy's switches takes 13.2 Newton iterations a point against 4.8 with ideal phases, about 1000 more iterations a period, and the run projects to 79 min. Ideal phases with 0.3 ns edges cost no more than with 1 ns edges, and the cell alone takes 5.8 iterations a point, so neither the edge rate nor the cell's own nodes explain it. We varied the cell in the proxy at ff over 130 periods on the schematic (study/proxy/clkgen_variants.sh, runs cv_*). Against the design's 1329 iterations a period, late drivers of a third of the strength took 1306, of a sixth 1546, and delay and skew pairs with 0.15 um or 2 um channels in place of 1 um took 2017 and 2400, so the design's sizes are the best of those tried.

The part-by-part breakdown at tt in that note puts the switches first: with ideal `sw` switches the proxy with these cells costs 11.9 min against 25.9 min. The proxy's switches hold 160 of its 305 MOSFETs, 108 of them the fingers of six lib_tgate cells sized for a 1 pF capacitor.

So the dsm2 issues must design for the simulator, in this order:
- the clock generator as it drives the real switches at ff_1v98_m40, where the extra iterations must be found in a bench of the clock generator with the switches' gates and signal nodes, and removed;
- the switches, sized for 216 fF and 432 fF rather than 1 pF;
- the sndr bench's step: with its 10 ns step and reltol 1e-3 the extracted comparator alone decided 4 of 63 inputs of 14 to 17 mV wrong at tt, and none above 0.86 mV with a 1 ns step or at reltol 1e-4 (study/comparator_timing/results.txt, runs N1 to N3). A wrong decision of that size acts like 17 mV of hysteresis, against the 2 mV the loop allows, so the sndr bench's settings must be chosen with this comparator in the loop.

pending rows dsm2:sndr_cost and dsm2:sndr_decisions hold these figures.

## Fault

tests/faults/clkgen_delay_short.patch draws the delay pair at the minimum channel length, and `make blocks layout` rebuilds both cells. spec:gap then reads 0.294 ns at ff_1v98_m40 and fails at all eight ff corners (0.294 to 0.416 ns), so the fault is caught (run C1).

## Runs

| run | what | command |
|---|---|---|
| C0 | offset scan on the schematic, 12 samples at eight corners | `signoff sim signoff/comparator.toml cmp_threshold --corner C --schematic --samples 12 -j 1` with the offset row at tt |
| C1 | sign-off of both cells, 3 min 24 s on two cores | `signoff run signoff/comparator.toml -j 2` |
| H1 | hand figures at tt | `study/comparator_timing/run.sh build/spice build/signoff/comparator/netlists` |
| H2 | decision time against input on the extracted comparator at tt | `signoff sim signoff/comparator.toml cmp_tran --corner tt --at vsmall=5e-4,1e-3,3e-3,1e-2,3e-2` |
