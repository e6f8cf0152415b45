# Cost of the comparator and clock generator in the proxy

We put the project's clkgen and comparator into the cost proxy in place of its own clock generator, StrongARM and SR latch, and measured what one sndr run would cost with them. We also replaced each part of the proxy in turn by ideal clocks or a stand-in, to see where the Newton iterations go. Unless a table says otherwise, a run is 520 periods with the settings t10r3a (tmax 10 ns, reltol 1e-3, abstol 1e-10, vntol 1e-5, chgtol 1e-13, trap, KLU), capacitance-only wiring and noise seed 1. Runs went four at a time on cores 4 to 7, one ngspice with one thread per core, and each is a row of runs.tsv with its command.

The comparator is connected with INP x2p, INN x2n, CLK phi1, D OUT and DB OUTB, so it decides at the start of phase 1 and the loop polarity is that of the proxy. The schematic netlists are build/spice/clkgen.spice and comparator.spice as written at 08:07 UTC (copied to build/study/proxy/netlists_sch), and the extracted ones are those of build/study/cells, written with their READY marker at 08:04. proxy.json of each run holds the sha256 of the netlists it used.

The main results:

- With the project's comparator, t10r3a is not credible. Its chgtol lets the comparator's latch flip after it has decided, and a full run reads 18 dB to 25 dB. chgtol 1e-14 (t10r3c, or ref) removes the gross wrong decisions. With both cells and the comparator on phi1 the loop still reads only 35 dB to 39 dB against 72.7 dB for the proxy, and with ideal clocks and the project's comparator 61.8 dB. On phi1eb, deciding at the end of phase 1, the comparator reads 78.0 dB with ideal clocks (section The comparator's clock).
- At t10r3c a 4160-period run with the extracted cells takes 41 min at tt (measured) and is projected at 40 min at ss and 80 min at ff, against 15 min. ff decides.
- The largest share is the clkgen as it drives the proxy's switches (46 min at ff and 17 min at tt, at t10r3c), then the switches themselves (16 min at tt).

## Figures

- CPU is user plus system time from `/usr/bin/time -v` for the whole run.
- Points and iterations are ngspice's accepted time points and transient Newton iterations (`rusage`), divided by the 519.45 simulated periods.
- The CPU per period is taken from ngspice's own CPU time at period 20 and at the end of the analysis, so the start-up is left out. The projection of a 4160-period run is the 520-period CPU plus 3640 times that figure.
- The CPU time of one iteration varies by 10 % or more between runs, because other jobs shared the machine (c520_base_tt at seeds 1 to 3 read 556 to 610 ms a period at the same iteration count). Iterations per period are exact and are the figure to compare.

We checked the projection with full runs at tt. c4160_cells_ext_tt took 26.2 CPU-minutes against 25.9 to 27.7 projected at seeds 1 to 3. c4160_base_tt took 34.4 min against 38.8 to 42.7, because the proxy's first 520 periods are its dearest (0.66 s a period from period 20 to 260, 0.50 s from 260 to 2080 and 0.46 s from 2080 to the end). So the projections of the proxy itself read up to 13 % high, and those with the project's cells hold.

## Full proxy at the three corners

| run | CPU, 520 periods | points a period | iterations a point | iterations a period | CPU a period | 4160 periods |
|---|---|---|---|---|---|---|
| c520_base_tt | 306 s | 93.5 | 11.3 | 1057 | 556 ms | 38.8 min |
| c520_base_ss | 124 s | 86.0 | 4.75 | 408 | 228 ms | 15.9 min |
| c520_base_ff | 335 s | 108 | 10.8 | 1166 | 642 ms | 44.6 min |
| c520_ideal_tt | 133 s | 137 | 3.45 | 471 | 255 ms | 17.7 min |
| c520_ideal_ss | 123 s | 134 | 3.30 | 442 | 236 ms | 16.4 min |
| c520_ideal_ff | 183 s | 143 | 4.81 | 689 | 351 ms | 24.3 min |
| c520_cells_sch_tt | 162 s | 94.9 | 5.34 | 507 | 309 ms | 21.5 min |
| c520_cells_sch_ss | 149 s | 91.0 | 5.21 | 474 | 285 ms | 19.8 min |
| c520_cells_sch_ff | 441 s | 121 | 12.1 | 1462 | 852 ms | 59.0 min |
| c520_cells_ext_tt | 195 s | 92.9 | 5.31 | 493 | 374 ms | 25.9 min |
| c520_cells_ext_ss | 174 s | 86.5 | 5.05 | 437 | 332 ms | 23.0 min |
| c520_cells_ext_ff | 594 s | 125 | 13.2 | 1646 | 1143 ms | 79.3 min |
| c520_cells_ext_t10r3c_tt | 313 s | 142 | 4.97 | 704 | 601 ms | 41.7 min |
| c520_cells_ext_t10r3c_ss | 301 s | 138 | 4.91 | 675 | 577 ms | 40.0 min |
| c520_cells_ext_t10r3c_ff | 600 s | 167 | 8.58 | 1432 | 1151 ms | 79.8 min |
| c520_cells_ext_ref_tt | 336 s | 142 | 5.12 | 725 | 645 ms | 44.7 min |
| c520_cells_ext_ref_ff | 605 s | 167 | 8.66 | 1447 | 1164 ms | 80.7 min |

base is the proxy as it is, ideal has eight pulse sources for the clock generator, and cells_sch and cells_ext have the project's clkgen and comparator from the schematic and the extracted netlists. The last five rows use t10r3c (t10r3a with chgtol 1e-14) and ref (abstol 1e-12, vntol 1e-6 and chgtol 1e-14 as well). Seeds 2 and 3 moved the iterations a period by under 1 % (base_tt 1058 and 1065, cells_ext_tt 491 and 490, base_ff 1170, cells_ext_ff 1644).

In every run of the table the bitstream toggled (32 % to 58 % of the periods) and both integrators stayed bounded after period 20 (x1 within 0.64 V and x2 within 0.63 V differential, x2 common mode 0.90 V to 1.22 V). One sample of OUT at 0.45 of the period lay between the rails, in c520_cells_ext_ss.

## Decisions of the project's comparator

The loop runs with the project's cells at t10r3a, but it does not work. We looked at periods 5 to 38 of 40-period runs with the waveforms saved (`--save-waves`). OUT disagreed with the sign of x2 in 5 of 34 periods with the schematic cells (inputs up to 286 mV) and in 7 of 34 with the extracted ones (up to 210 mV), at tt. The full runs read:

| run | clock phases | comparator | SNDR |
|---|---|---|---|
| c4160_base_tt | proxy | proxy | 72.7 dB |
| c4160_cells_sch_tt | project, schematic | project, schematic | 18.1 dB |
| c4160_cells_ext_tt | project, extracted | project, extracted | 21.0 dB |
| c4160_ideal_cmp_ext_tt | ideal | project, extracted | 24.6 dB |
| c4160_cells_ext_t10r3c_tt | project, extracted | project, extracted (t10r3c) | 34.9 dB |
| c4160_cells_ext_ref_tt | project, extracted | project, extracted (ref) | 38.8 dB |
| c4160_ideal_cmp_ext_ref_tt | ideal | project, extracted (ref) | 61.8 dB |
| c4160_clkgen_ext_ref_tt | project, extracted | proxy (ref) | 70.8 dB |

So the comparator is at fault, and with ideal clocks as well. To find the cause we ran copies of the deck of waves_cells_ext_tt with the comparator's nodes saved, changing one option at a time (build/study/proxy/diag_cmp_ext*, `ngspice -b run.sp` in each). These are not rows of runs.tsv.

| deck | options changed from t10r3a | wrong decisions, periods 5 to 38 | iterations, 40 periods |
|---|---|---|---|
| diag_cmp_ext | none | 7 (106 mV to 210 mV among them) | 19614 |
| diag_cmp_ext_abs | abstol 1e-12 | 7 | 19629 |
| diag_cmp_ext_vn | vntol 1e-6 | 7 | 19611 |
| diag_cmp_ext_chg | chgtol 1e-14 | 0 | 27843 |
| diag_cmp_ext_ref | all three (ref) | 0 | 29008 |

In period 6 of diag_cmp_ext the latch decides the right way (lb falls from 7.1 ns, la stays at 1.8 V) and then flips at 10.5 ns to 11 ns, with phi1 steady at 1.8 V and x2 at -106 mV. ngspice's step control (CKTterr, src/spicelib/analysis/cktterr.c) bounds the truncation error of each charge by reltol times the larger of that charge and chgtol. The latch nodes hold a few fF, about 5e-15 C at full swing, so at chgtol 1e-13 the accepted error is some 20 times what reltol alone allows, and at 1e-14 about twice. The proxy's own latch, with its larger devices and wiring capacitance, read 72.7 dB at the same settings. The comparator alone shows the same (cell.py bench below): at t10r3a it missed decisions of 14 mV to 17 mV in 4 of 61 periods at tt (edges_comparator_ext_tt), and at ref only one of 0.9 mV (edges_comparator_ext_ref_tt).

chgtol 1e-14 does not bring the loop back to the proxy's reading. Over periods 5 to 297 of a 300-period run at ref (waves_cells_ext_ref_tt) OUT missed the sign of x2 in 7 periods, all with inputs between -6.2 mV and +0.4 mV, five of them negative inputs decided high. Misses that small are unlikely to cost 34 dB in this loop. At ref the project's clkgen with the proxy's latch reads 70.8 dB and the project's comparator with ideal clocks 61.8 dB, but the two together 38.8 dB. So the loss comes from the comparator clocked by the project's phi1, and we suspect its decision instant relative to the settling of x2 after phi2e falls. This is open.

chgtol 1e-14 costs 43 % more iterations a period at tt (704 against 493) and 54 % at ss (675 against 437), and none at ff (1432 against 1646), where the tighter charge control trades iterations for points. The proxy's own loop at t10r3c takes 1174 iterations a period at tt (c520_base_t10r3c_tt, 47.9 min projected) against 1057 at t10r3a.

## L10 repeated here

| run | tt | ss_1v62_125 | ff_1v98_m40 |
|---|---|---|---|
| proxy, L10 | 141.5 s | 125.1 s | 378.8 s |
| proxy, here | 306.4 s | 123.8 s | 335.0 s |
| ideal clocks, L10 | 126.9 s | 113.2 s | 191.4 s |
| ideal clocks, here | 132.9 s | 123.2 s | 183.2 s |

Seven of the eight figures agree within 10 %. The exception is the proxy at tt, which takes 11.3 iterations a point over its first 520 periods here at every seed we tried, against 9.4 over the first 1040 periods in P10. The netlist is the one the study ran (see Library below), so we put the difference down to the machines' arithmetic, which moves the proxy's path at tt. At ff the ratio of iterations a point with and without the clock generator is 10.8 to 4.8, against 12.2 to 5.4 in L10.

Against the study's own runs, c4160_base_tt took 34.4 min at 9.2 iterations a point and read 72.7 dB (P4 at seed 1 took 27.7 min at 8.7 and read 78.4 dB). The projections at ss (15.9 min) and ff (44.6 min) compare with about 14 min and 36 min estimated from P11 and P12, and points a period agree with P10 to P12 within 10 %.

## The cells alone

Each cell was driven as dsm2 drives it (cell.py). clkgen gets a 1 ns CLK with the loads of dsm2 on its eight outputs. The comparator gets a CLK with 0.5 ns edges and 20 fF on D and DB, and each input is driven through 9.3 kohm with 0.35 pF to ground from a level that steps once a period at 0.75 of the period. The level is a 0.2 V differential sine of 64 periods plus 0.12 V alternating in sign every period, so D changes in about 40 % of the periods, as in the loop, and some decisions see under 1 mV.

| run | MOSFETs | points a period | iterations a point | iterations a period | CPU a period | 4160 periods | edges a period |
|---|---|---|---|---|---|---|---|
| cell_clkgen_sch_tt | 42 | 120 | 4.41 | 529 | 35 ms | 2.4 min | 42 |
| cell_clkgen_ext_tt | 82 | 121 | 4.44 | 538 | 74 ms | 5.1 min | 42 |
| cell_clkgen_sch_ff | 42 | 123 | 5.45 | 670 | 44 ms | 3.1 min | 42 |
| cell_clkgen_ext_ff | 82 | 121 | 5.80 | 702 | 93 ms | 6.4 min | 42 |
| cell_comparator_sch_tt | 27 | 83.3 | 3.57 | 298 | 13 ms | 0.9 min | 10.0 |
| cell_comparator_ext_tt | 41 | 84.6 | 3.56 | 301 | 21 ms | 1.5 min | 8.8 |
| cell_comparator_sch_ff | 27 | 83.9 | 3.80 | 319 | 13 ms | 0.9 min | 9.3 |
| cell_comparator_ext_ff | 41 | 84.2 | 3.98 | 335 | 22 ms | 1.6 min | 9.2 |

These are at t10r3a. MOSFETs are BSIM instances as simulated (a schematic device with nf fingers is one, an extracted finger is one). The edges were counted by edges.py on 64-period runs with every node saved (edges_NAME rows), as the crossings of mid-supply by every internal and output node over periods 2 to 64, divided by 62. CLK (2 a period), the bench's sources and the comparator's inputs are left out.

- clkgen: each of its 21 nodes crosses twice a period (8 outputs and 13 internal nodes). The outputs' 10 % to 90 % edges are 0.4 ns to 0.9 ns at tt and 0.34 ns to 0.6 ns at ff (extracted).
- comparator: fa and fb twice, one of la and lb twice, sa and ra about once each, D and DB 0.35 to 0.39 each, and the inner nodes of the NOR latch between 0.03 and 0.7.

Alone, the two cells are cheap in iterations. The extracted netlists cost twice the schematic ones a period at the same iterations, because they hold twice the BSIM instances and their capacitors.

## Projection against the budget

| variant | settings | tt | ss_1v62_125 | ff_1v98_m40 |
|---|---|---|---|---|
| proxy | t10r3a | 38.8 min (34.4 measured) | 15.9 min | 44.6 min |
| ideal clocks | t10r3a | 17.7 min | 16.4 min | 24.3 min |
| project cells, schematic | t10r3a | 21.5 min | 19.8 min | 59.0 min |
| project cells, extracted | t10r3a | 25.9 min (26.2 measured) | 23.0 min | 79.3 min |
| project cells, extracted | t10r3c | 41.7 min (41.0 measured) | 40.0 min | 79.8 min |

No variant meets 15 core-minutes at every corner, and none stays under 20 at ff. Only the last row gives a credible SNDR with the project's cells, and it is nearly three times the budget at tt and ss and five times at ff.

## Part-by-part breakdown at tt

Each part of the proxy was replaced in turn (`--stand-in`, README). The stand-ins are for this breakdown only. All rows are at t10r3a, where the proxy's own latch reads 72.7 dB.

| run | part replaced | MOSFETs | iterations a period | CPU an iteration | CPU a period | 4160 periods |
|---|---|---|---|---|---|---|
| c520_base_tt | none | 305 | 1057 | 0.53 ms | 556 ms | 38.8 min |
| c520_ideal_tt | clock generator, ideal pulses | 275 | 471 | 0.54 ms | 255 ms | 17.7 min |
| c520_stand_switches_tt | every switch, `sw` elements | 145 | 302 | 0.26 ms | 79 ms | 5.5 min |
| c520_stand_otas_tt | OTAs, linear | 201 | 534 | 0.37 ms | 196 ms | 13.6 min |
| c520_stand_comparator_tt | StrongARM and SR latch, sampled sign | 286 | 1470 | 0.58 ms | 848 ms | 58.8 min |
| c520_stand_dac_tt | DAC drivers, VCVS | 301 | 505 | 0.57 ms | 288 ms | 20.0 min |

The replacements do not add up, because most of the proxy's cost at tt is one interaction. Its comparator decides when phi1e falls, so the DAC references switch at the start of phase 2 while the phase-2 switches close, and the loop then takes 35 points in the last 140 ns of phase 2 against 15 with the DAC stand-in (waves_base_tt, waves_stand_dac_tt). Replacing the clock generator, the OTAs or the DAC drivers each removes about 550 of the 1057 iterations a period. The project's comparator decides at the start of phase 1 and removes them as well (493 a period). The comparator stand-in costs more than the latch it replaces, because its output switches during the phi1 edge itself (39 points a period in the first 5 ns of phase 1 against 12 for the proxy), so we draw nothing from it. Seed 2 repeats every stand-in row within 1 % in iterations.

On the project's extracted cells the same replacements give:

| run | change from c520_cells_ext_tt | iterations a period | CPU a period | 4160 periods |
|---|---|---|---|---|
| c520_cells_ext_tt | none | 493 | 374 ms | 25.9 min |
| c520_ideal_cmp_ext_tt | ideal clocks for clkgen | 473 | 287 ms | 19.9 min |
| c520_clkgen_ext_tt | the proxy's latches for the comparator | 489 | 354 ms | 24.6 min |
| c520_cells_ext_stand_switches_tt | switch stand-ins | 418 | 172 ms | 11.9 min |
| c520_cells_ext_stand_otas_tt | OTA stand-ins | 850 | 497 ms | 34.5 min |
| c520_cells_ext_stand_dac_tt | DAC stand-ins | 528 | 452 ms | 31.4 min |

At the credible settings the shares are:

| run | settings | change from the extracted cells | iterations a period | CPU a period | 4160 periods |
|---|---|---|---|---|---|
| c520_cells_ext_t10r3c_tt | t10r3c | none | 704 | 601 ms | 41.7 min |
| c520_ideal_cmp_ext_t10r3c_tt | t10r3c | ideal clocks for clkgen | 565 | 361 ms | 25.0 min |
| c520_cells_ext_stand_switches_t10r3c_tt | t10r3c | switch stand-ins | 812 | 376 ms | 26.1 min |
| c520_cells_ext_t10r3c_ff | t10r3c | none | 1432 | 1151 ms | 79.8 min |
| c520_ideal_cmp_ext_t10r3c_ff | t10r3c | ideal clocks for clkgen | 775 | 490 ms | 34.0 min |

At t10r3a the switches are the largest share at tt (14 min of 26). They hold 160 of the proxy's 305 MOSFETs, 108 of them the fingers of the six lib_tgate (48 um and 96 um each), and without them an iteration costs half as much. The clkgen costs 6 min, mostly through its 82 extracted instances, and the comparator about 1 min. The OTA and DAC stand-ins cost more with the project's cells than without, so they say nothing about those parts here. At t10r3c the clkgen's share grows to 17 min at tt and 46 min at ff, and the switches' share at tt is 16 min (they halve the CPU of an iteration but take 15 % more iterations).

## At ff_1v98_m40

| run | clock phases | comparator | iterations a point | iterations a period | 4160 periods |
|---|---|---|---|---|---|
| c520_ideal_ff | ideal, 1 ns edges | proxy | 4.81 | 689 | 24.3 min |
| c520_ideal_e300p_ff | ideal, 0.3 ns edges | proxy | 4.11 | 614 | 23.4 min |
| c520_ideal_cmp_ext_ff | ideal, 1 ns edges | project, extracted | 4.78 | 684 | 28.2 min |
| c520_base_ff | proxy | proxy | 10.8 | 1166 | 44.6 min |
| c520_clkgen_ext_ff | project, extracted | proxy | 13.5 | 1725 | 86.0 min |
| c520_cells_ext_ff | project, extracted | project, extracted | 13.2 | 1646 | 79.3 min |
| c520_stand_otas_ff | proxy | proxy, with OTA stand-ins | 7.39 | 1024 | 27.5 min |
| c520_cells_ext_stand_otas_ff | project, extracted | project, with OTA stand-ins | 8.04 | 1463 | 58.2 min |

At ff the clock generator in the loop is what costs. With ideal phases the loop takes 4.8 iterations a point, and with the project's clkgen 13.5, at much the same points a period. It is not the edge rate, because ideal phases with 0.3 ns edges cost no more than with 1 ns. It is not the cell's own nodes either, because clkgen alone with lumped loads takes 5.8 iterations a point at ff. The extra iterations appear only when clkgen drives the proxy's switches, and they add about 1000 iterations a period (58 min a run). At t10r3c the same loop takes 8.6 iterations a point at 167 points a period, so the cost stays at 80 min.

## What the design must address next

First the loop with the project's comparator must read right at the settings the bench will use. At t10r3a its latch flips after deciding and the loop reads about 20 dB. chgtol 1e-14 removes those flips, but with both cells the loop still reads 35 dB to 39 dB (70.8 dB with the clkgen alone, 61.8 dB with the comparator alone), so the comparator's timing against the project's phases must be checked and the settings for the sndr bench chosen again with these cells. Every cost figure for them should be taken at t10r3c or tighter from now on.

Then the clkgen as it drives the switches at ff_1v98_m40. ff decides the budget, and there the project's clkgen takes the loop from 34 min (ideal phases, project comparator, t10r3c) to 80 min, and from 25 min to 42 min at tt. Nothing else we replaced brings ff near 20 min while it does this. We do not yet know which of its stages Newton struggles with. The next step is a small bench at ff that gives clkgen its real loads (the switches' gates and their signal nodes) and finds the node whose convergence fails, starting with the delay stages with 1 um channels and the cross-coupled NOR gates.

Then the switches, which are 16 of the 42 min at tt (t10r3c). The lib_tgate was sized for the first proxy's 1 pF, while dsm2 samples 216 fF and 432 fF. A switch of a few fingers settles those well inside a phase, and it would cut both the instance count and the charge that each phase edge moves.

## Runs that failed or stopped toggling

- The switch stand-in at ff stops the loop (c520_stand_switches_ff and c520_cells_ext_stand_switches_ff toggle in under 0.5 % of the periods, with 24 to 27 iterations a point), so it gives no ff figure.
- Two earlier forms of the comparator stand-in failed and were replaced before the runs above. A sampling `sw` switch on x2p - x2n stopped at 2.5 periods with "Timestep too small" on that node, and a steep tanh of x2 had not reached period 20 after 130 s. The XSPICE flip-flop (c520_stand_flipflop_tt, `--stand-in flipflop`) runs and costs as much as the sampled sign (1427 iterations a period).
- No tolerance was changed to make a run finish. t10r3c and ref were run because t10r3a gave wrong decisions.

## Library and start-up

The study's runs used the library cells of commit 3197672. The library has changed since (lib_diffpair2 is now wired alike for A and B), and build/signoff/guarix did not exist on this machine. We extracted both with signoff into build/study/proxy (`--signoff`), the study's library from an archive of that commit. All runs above use the study's library, whose counts match README.md exactly (305 MOSFETs, 5635 resistors, 962 capacitors). The current library costs the same (c40lib_base_tt 1108 iterations a period, c520lib_ideal_tt 469, c520lib_cells_sch_tt 505).

ngspice takes the first time step as min(tstop/100, tstep)/10 before it limits it to tmax (dctran.c), so a run of fewer than about 20 periods starts with a smaller step than the others. c12lib_base_tt, a 12-period deck with the current library, took 39 iterations a point at 1781 points a period, 80 times the normal cost, and a 4-period copy of it (a diagnostic deck we did not keep) showed the second integrator's common mode near 1.4 V. c40lib_base_tt, the same deck but for its stop time, started normally. So the proxy's start-up has more than one outcome, and a short screen can mislead. Every run of this note is 40 periods or longer and started normally.

## The comparator's clock

The loss at tighter settings went away when the comparator moved from phi1 to phi1eb, so that it decides at the end of phase 1 as the proxy's own latch does (`--comparator-clock phi1eb`). With ideal phases at t10r3c and the comparator's 1 um tail, a full run at tt read 41.7 dB on phi1 and 78.0 dB on phi1eb (c4160_ideal_cmp_phi1_t10r3c_tt and c4160_ideal_cmp_phi1eb_t10r3c_tt), against 72.7 dB for the proxy. x2 is held in charge through phase 1, and we have not shown why deciding at its start fails. The likeliest cause is that at phi1 rising the second OTA has had only the non-overlap time to settle from the switching at the phase change. The project's timing plan now clocks the comparator on PHI1EB, and its tail is 0.5 um long so that the decision still settles before PHI2 at every corner.

With the cells as signed off (comparator on phi1eb with the 0.5 um tail, clkgen with 6-finger late drivers, build/study/cells_final) at t10r3c, 520 periods, with all eight cores busy:

| run | points a period | iterations a point | iterations a period | 4160 periods |
|---|---|---|---|---|
| c520_final_phi1eb_t10r3c_tt | 139 | 4.87 | 677 | 41.0 min |
| c520_final_phi1eb_t10r3c_ss | 134 | 4.90 | 654 | 38.9 min |
| c520_final_phi1eb_t10r3c_ff | 160 | 8.02 | 1283 | 74.8 min |

The full run c4160_final_phi1eb_t10r3c_tt with the same cells read 81.3 dB in 41.3 CPU-minutes at 4.89 iterations a point and 679 a period.

The clock generator varied at ff_1v98_m40 over 130 periods on the schematic (clkgen_variants.sh, at t10r3a with the comparator on phi1 and its 1 um tail) took 1329 iterations a period as designed, 1306 and 1546 with late drivers of 2 and 1 fingers, and 2017 and 2400 with delay and skew pairs of 0.15 um and 2 um channels (cv_* rows).
