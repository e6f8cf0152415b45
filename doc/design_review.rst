Design review
=============

The first plan was read by three reviewers, one each for ordinary operation, limits and mode changes, and budgets. A second reading of the plan and the specification added cases S1 to S5, a later finding (L1) concerns the SNDR reader's window, and a review of the built primitives found L2 to L4. The yield flow's first measurement found L5, its runs on ngspice found L6, a corner sweep of the sizes it chose found L9, and the OTA's layout found L11. Every case below held for the plan as written. The fix column gives the rule that the part must follow, and the last column names the test or run that covers it. Where that part is not built yet, the case stands as a row in ``signoff/pending`` and is not covered yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - case
     - severity
     - fix
     - covered by
   * - R1
     - The OTA benches have no DC operating point. The switched-capacitor CMFB node sees only capacitors at DC, and a 1.5 mV offset at 55 dB drives the open-loop outputs to a rail.
     - high
     - Close the differential loop through 1 GH inductors (AC drive through 1 F) and the common-mode loop through a bench servo on the CMFB control port. The benches print vocm_mv, ugf and pm may fail, and ota_mc prints pass = 0 on a missing figure or a vocm more than 50 mV off. The DC point is compared once with the settled transient of the real CMFB.
     - benches/ota_ac.sp closes both loops at DC only, with the AC drive through 1 mF because 1 F put ngspice's AC solution into numerical noise at tt_1v98_125 (OTA and bias cell note, section Benches). tests/test_ota_bench.py plants a 5 mV input offset at tt and the run keeps vocm 8.9 mV from VDD/2 and gain within 0.18 dB of the unplanted run. tests/test_ota_judge.py gives pass = 0 on a missing, garbled or doubled figure and on vocm 51 mV off. The clocked switched-capacitor CMFB settles within 1 mV in 10 periods to a vocm -6.0 to +3.8 mV from the bench's DC point at tt, ss_1v62_125 and ss_1v62_m40 (OTA and bias cell note, run O3).
   * - R2
     - Both OTAs' IBIAS inputs on one pin split the current, so each tail runs at half the signed-off current.
     - high
     - A bias cell with one IBIAS diode and a gx_mirror output per OTA at the current that ota_ac feeds. Both integrators use the same ota, signed off on the first integrator's load.
     - The bias cell has one IBIAS diode and a gx_mirror output for each OTA (xschem/bias.sch), and ota_ac and ota_mc take the OTA's reference from IOTA1. Rows bias_iota1 and bias_iota2 hold each output within 3 % of IBIAS at all 29 corners on the schematic, worst -0.73 % (OTA and bias cell note, run O1). The system study (doc/system.md, run Y2) found the second integrator's integrating load the heavier, 0.647 pF against 0.531 pF, so the OTA is signed off on that load. The comparison of dsm2's operating point with ota_ac waits for dsm2.
   * - R3
     - CI cannot finish in 60 minutes if sndr runs at 21 corners.
     - high
     - CI runs sndr at the three corners of corners.limits.toml plus one fault corner, and the OTA benches at all 29. The other crossings run outside CI (make crossings).
     - System study (doc/system.md, cost section, runs P4, P11 and P12). On the transistor-level proxy one sndr run whose SNDR holds costs 27.7 core-minutes at tt, about 14 at ss_1v62_125 and about 36 at ff_1v98_m40, so the three CI corners and a fault corner need about 105 core-minutes, 53 minutes on two cores, which does not fit next to the rest of CI. Pending row ``dsm2:sndr_cost``. The library alone takes 175 to 187 s in .ci/run on a clean clone held to two cores, with signoff/guarix.toml at all 29 corners and its own extraction at each corner's wiring (130 to 140 s of it the spec group). With the OTA and the bias cell added (signoff/ota.toml at 29 corners and 80 mismatch samples on the schematics, 44 s of spec), .ci/run took 238 s and 226 s in two runs on a clean clone held to two cores, 230 s and 219 s of it make test. With the yield row at four corners (160 samples) and the flow's smoke run at three check corners, .ci/run took 571 s on a clean clone held to two cores, 558 s of it make test, while other runs held the machine's remaining cores (yield flow note, run C2). With both layouts extracted with resistance, the OTA's rows at each corner's wiring, its matched-net rows and the tail fault, .ci/run took 2773 s on a clean clone of commit 85f1201 held to two cores, 2762 s of it make test, and signoff/ota.toml 2289 s of that (spec 1889 s, faults 382 s). One ota_ac run on the extracted cells costs about 12 s on one core against the 10 s of the plan's budget, after the solver was set to KLU and the bench's resets were cut to one.
   * - R4
     - The extracted modulator is far heavier than its schematic, and white noise sources and full saves make one run take minutes and gigabytes.
     - high
     - Cost counted on extracted device-periods and measured on an extracted proxy. sndr saves the bitstream, integrator outputs and source currents only, one sample a period. Noise is sampled, one trrandom per branch stepping once a period.
     - System study (doc/system.md, cost section). A 305-device proxy with the extracted cells' wiring saves only OUT, the integrator outputs and the source currents, one trrandom per branch, and peaks at 289 MB. The cost stays at 27.7 core-minutes at tt and up to about 36 at the extremes against 4, limited by Newton iterations per clock period, and wiring resistors would multiply it by 3.5, so dsm2 is extracted with capacitance only for the sndr bench. Pending row ``dsm2:sndr_cost``.
   * - R5
     - Batched yield decks reuse subcircuit names, so ngspice simulates the first candidate for all.
     - high
     - A unique prefix per candidate in its own run folder, and a log with a redefined subcircuit fails the run.
     - sizing/deck.tcl prefixes every subcircuit of a candidate (g07c12_ota and so on) and checks every log for a redefinition before anything else. tests/test_flow.py runs two candidates that differ only in the pair's width in one deck and reads different gains, and a deck whose candidates share their names stops the run without being rerun in halves.
   * - R6
     - Fuzzy c-means fails on ordinary inputs: 0/0 at a zero distance after k-means++, overflow at m near 1, an empty cluster range for N < 4, integer division on nf.
     - high
     - Double arithmetic, normalisation by declared ranges, an equal share among coinciding centres, log-domain memberships, counts from 1 to floor(sqrt(N)), empty clusters dropped, ties to the lowest index.
     - sizing/fcm.tcl and sizing/select.tcl (yield flow note, section Steps). tests/test_fcm.py checks memberships against a direct numpy computation, a point on a centre and on two equal centres, m = 1.01 and m = 1.0001 going crisp without overflow, one cluster for N = 1, 2 and 3, finger counts normalised in double, and ties in allocation. tests/test_select.py chooses representatives on the nominal objectives only, and tests/test_estimate.py checks the estimator, variance, weighted yield, RMS error and reduction rate against hand calculations. tests/test_flow.py covers the failing-deck rule: a deck of four candidates, one with a cascode length under the kit's least, is rerun in halves and quarters, that candidate is marked infeasible with ngspice's message, and the other three keep their figures.
   * - R7
     - The tail fault is neither planted nor caught: no rebuild of the layout, a rewritten sizing file, an odd ratio, and SNDR that may hold at half current.
     - high
     - Layout faults rebuild with a build line. The ratio M:N lives in designs/ota.tcl, which the flow never rewrites, and the patch doubles M. If SNDR holds, the item is listed with its figure and the margin is kept.
     - The library part: the opened-ring fault rebuilds the layout with ``make lib`` and is caught by the ring check in ``signoff/guarix.toml``. The system study's settling map (doc/system.md, run Y5) predicts that halving the tail leaves SNDR at 81.3 dB pooled and 78.9 dB at the least of 20 seeds, so spec:sndr is not expected to catch the fault, and only the OTA's ugf row can. tests/faults/tail_mirror_half.patch doubles M in designs/ota.tcl, its entry in signoff/ota.toml rebuilds the netlists and the layout (``make blocks layout``), and ugf of the extracted OTA then reads 15.9 MHz at ss_1v62_125 and misses the row at 15 of 29 corners, so the fault is caught in CI (OTA and bias cell note, run O9). Its sndr entry waits for dsm2 (pending row ``release:fault:tail_mirror_half``).
   * - R8
     - SNDR changes between identical runs with trnoise, and about 12 noise bins spread the estimate by 1.2 dB.
     - medium
     - trrandom under signoff's seed, and a design target of 74.5 dB at each corner with the limit unchanged.
     - System study (doc/system.md, run Y6). Over 20 seeds the reading spreads by 1.8 to 2.0 dB at the three CI corners, more than assumed, so the design target is raised to 78 dB (72 dB plus three sigma). The limit is unchanged.
   * - R9
     - An amplitude fixed in volts sits 0.9 dB closer to full scale at 1.62 V.
     - low
     - Amplitude in dBFS of each corner's full scale.
     - System study (doc/system.md, run Y7) chose -6 dBFS of each corner's VDD, 1.6 dB under the peak at tt and 4.5 dB from overload. The sndr bench that applies it is not built yet.
   * - R10
     - Stretch rows could never leave the open list.
     - low
     - Stretch rows read "not measured yet" and leave once met, or stand as out of reach with analysis and three recorded attempts.
     - Release check. Not covered yet.

Second review
-------------

These cases come from reading the plan. S1 and S3 are covered by the OTA benches, S4 and S5 by fft.py and its tests. The yield flow covers S2's noise constraint, and its sndr part waits for the sndr bench and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - case
     - severity
     - rule for the part
     - covered by
   * - S1
     - Phase margin is read only on the first integrator's load. The second integrator's load is lighter, so its unity-gain frequency rises toward the non-dominant pole. A margin of exactly 60 degrees at 20 MHz puts that pole at 34.6 MHz, and half the load leaves about 46 degrees.
     - high
     - ota_ac and ota_mc run the OTA on the load of each integrator in each clock phase. The pm row reads the least margin and the ugf row the frequency on the heaviest integrating load.
     - ota_ac and ota_mc run the OTA on all four loads, each with the CMFB switches in its phase, and the judge takes pm as the least of the four (tests/test_ota_judge.py, the least on each load in turn). On the schematic the least margin is 78.2 deg at ff_1v62_m40 on the lightest load (OTA and bias cell note, run O1).
   * - S2
     - The sndr bench injects only the sampling branch's kT/C noise. The OTA's thermal and flicker noise and the integrating-phase switch noise are missing, and flicker noise falls inside 8 kHz. An OTA with 100 uVrms of in-band input noise turns a reading of 74.5 dB into 71.8 dB.
     - high
     - The injected source also carries the first OTA's input-referred noise, flicker included, and the integrating-phase switch noise, sized from .noise at each corner. The yield flow gets an input-noise constraint.
     - The yield flow's part is covered. Every candidate's in-band input noise (1 Hz to 8 kHz) and white floor come from .noise, are converted to the modulator's input with the white floor folded by the sampling (yield flow note, section Noise constraint), and are held to the budget's 35 uV. The conversion agrees with the behavioural model within 1.08 in power at ss_1v62_125 (run N2). The sndr bench's part waits for that bench, pending row ``dsm2:ota_noise``.
   * - S3
     - The OTA benches take their bias from ideal sources and a servo that always finds the CMFB control voltage, so vocm can never be off in the benches. In dsm2 the output common mode moves by the difference between the control voltage the OTA needs and the CMFB reference the bias cell gives.
     - high
     - The OTA benches bias the OTA from the extracted bias cell with mismatch, set the servo's target to the common mode that the real CMFB relation gives with that cell's reference, and judge that vocm.
     - ota_ac and ota_mc take IOTA1, VCASN, VCASP, VCMFB and the input common mode VCMI from the bias cell, with the cell's mismatch in ota_mc, and drive CMC through 1 GH to VCMFB + (vocm - VCM). vocm lands 3.4 to 14.3 mV above VDD/2 at all 29 corners and -7.0 to +19.3 mV off over 80 mismatch samples, and the judge fails a sample more than 50 mV off (OTA and bias cell note, run O1). At the end of the integrating phase the clocked CMFB leaves CMC 0.15 to 1 mV below the relation the bench imposes (run O3).
   * - S4
     - The supply-current row sums the mean current out of every bench source. IBIAS is sunk by the bench, so its term is negative and lowers the sum (257 uA from VDD with 10 uA through IBIAS reads 247 uA).
     - medium
     - Sum only the current each source delivers into dsm2. A source that sinks counts as zero, never as a negative term, and the sum is tested with a sinking IBIAS.
     - fft.py sums only delivered currents, and tests/test_fft.py checks it with a sinking IBIAS. The sndr bench that prints each source's current is not built, so pending row ``dsm2:idd_delivered`` stays.
   * - S5
     - fft.py counts noise in bins 5 to 16 only, 12 of the 16 bins in 8 kHz. For white noise the SNDR reads 10 log(16/12) = 1.25 dB high, more with flicker noise, because the dropped bins hold the most.
     - medium
     - Estimate the noise under the dropped and signal bins from neighbouring bins and add it, or lengthen the record until those bins are a negligible share of the band. Test with a sine in known white noise.
     - fft.py adds 16 times the mean noise bin, and tests/test_fft.py reads a sine in white noise within 0.3 dB of the hand figure. Pure flicker noise still reads 2.86 dB high, listed as ``miss:fft_flicker``.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - case
     - severity
     - rule for the part
     - covered by
   * - L1
     - numpy's hanning is the symmetric window. A coherent sine at bin 3 leaks into the band at -81 dB, so an ideal loop reads 79 to 81 dB instead of about 85 dB.
     - medium
     - fft.py uses the periodic window 0.5 - 0.5 cos(2 pi n / N).
     - tests/test_fft.py, a noiseless sine reads above 150 dB.
   * - L2
     - The buses of gx::row stack in one order, so the A nets of a pair take the bus nearest the row and the B nets cross under them. In the two-row pair DA reads 1.89 fF to S against 1.04 fF for DB, which turns common-mode charge at the OTA's summing nodes into a differential error.
     - high
     - The two-row pair turns its upper row over with A and B swapped, so that a turn through 180 degrees maps A onto B, straps included. The one-row pair takes the wiring that balanced best in a study of twelve, with S shields beyond its outermost buses.
     - Rows dp_match, dp2_match and dpp_match at all 29 corners (doc/primitives.md, Wiring of the matched nets). The two-row pair reads 0 aF, the one-row pairs at most 167 and 232 aF.
   * - L3
     - A cell drawn with ``ring 0`` has no B label while its subcircuit has port B, and a pfet's n-well floats.
     - high
     - The well under the row is drawn and labelled B. Such a cell is placed only inside a block's ring.
     - tests/test_ports.py compares the extracted ports with the netlist for every option, and lib_shared_n and lib_shared_p (two ring-0 transistors in one ring) pass DRC, LVS and the ring check.
   * - L4
     - signoff extracts the wiring once at nominal values, so the res, cap and temperature corners read nominal wiring, and the offset at rchigh was not measured.
     - high
     - Our own extraction at each corner with the kit's factors for every layer and contact, and Magic's capacitance variant of the cap corner.
     - Pending row ``rc:wiring`` (a fault of signoff), and rows dp_offset_rc, dp2_offset_rc, mirror_ratio_rc and the three match rows. dp_offset reaches -429.02 uV at ss_1v62_125 against 500 uV.
   * - L5
     - With m = 2 and the OTA's fifteen variables, fuzzy c-means runs every centre into one point on a population without strong structure (within 1e-9 on 64 uniform points). Allocation then splits the population on rounding noise, and a drop of J_m read against the previous cost raises the count to the cap, because c coinciding centres divide J_m by c.
     - high
     - The drop of J_m is taken against J_1, and a count whose centres lie within 1e-6 of each other adds no cluster. The flow on ngspice reports how many clusters each generation holds, with m kept at 2 unless its own measurement argues otherwise.
     - tests/test_fcm.py (the collapse in numpy and in Tcl, one cluster at m = 2, distinct clusters at m = 1.2). On the synthetic population FUZYE at m = 2 finds one cluster in nine generations of ten (yield flow note, runs F1 and F2).
   * - L6
     - The plan batches a whole generation into one deck because one start of ngspice was taken to load the kit's models for 5 to 15 s. Here a start with the models and one resistor costs 0.14 core-seconds, while a deck of 64 OTA fixtures takes 108 s and 3 GB without .noise against 0.6 s a fixture alone, and its 64 noise analyses each solve the whole deck.
     - medium
     - A generation runs in decks of a fixed count of candidates (8 by default), one deck per worker, each with its own prefixes, log check and halving. A representative's 40 samples stay one deck, after the independence test.
     - Yield flow note, section Cost (run Y1 and the batch measurements B1). The flow records starts, core time, peak memory and the model-loading share of every generation.
   * - L7
     - The sndr bench does not fit the CI budget. On a 305-MOSFET proxy of the extracted dsm2 one 4160-period run whose SNDR holds costs 27.7 core-minutes at tt, about 14 at ss_1v62_125 and about 36 at ff_1v98_m40, and the ff run passes signoff's default 30-minute limit for one bench run.
     - high
     - The budget is 15 core-minutes a run, none over 20. The comparator and clock generator are designed for few fast edges and one regeneration a period, and the cost is measured again with them.
     - Open, pending row ``dsm2:sndr_cost``. The comparator's latch regenerates once a period and each of the clock generator's 21 nodes crosses twice. The study's settings are not credible with the project's comparator, whose latch flips after deciding at chgtol 1e-13, and at chgtol 1e-14 a run with both cells extracted projects to about 41, 39 and 75 core-minutes at the three CI corners (comparator and clock generator note, section Cost in the sndr bench; pending row ``dsm2:sndr_decisions``).
   * - L9
     - The yield row was locked at the slow corners only, while the corner sweep of run Y1's design put its least phase margin at ff_1v62_m40 (60.41 deg) and ff_1v98_m40 (60.62 deg). There its 40 fixed-seed samples passed 30 of 40 (0.75) at each, against 0.95, because the search judged its constraints at tt only and the chosen member kept 0.41 deg.
     - high
     - The yield row is relocked to ff_1v62_m40, ff_1v98_m40, ss_1v62_m40 and ss_1v62_125. The flow judges every candidate without mismatch at tt and at the corners where each binding row reads least (ff_1v62_m40 for pm, ss_1v62_125 for gain, ugf and noise), sums its violations over them, and keeps 4 deg of pm over the row for the layout. Representatives take 40 samples at each of the four corners and their yield is the least of them. The choice checks every front member at all 29 corners and with its own samples at the four corners.
     - tests/test_flow.py: a candidate that meets every row at tt and misses pm at ff_1v62_m40 is infeasible, one that meets all three check corners is feasible, violations at two corners add in both orders, the least yield over four corners in both orders, and a corner that printed no figure gives yield 0 with its reason. The margin comes from the layout estimate of study/ota_layout_margin/ (yield flow note, section Phase margin kept for the layout, runs E1, A1 and M1). Run Y2 of the yield flow chose g16c39, which signoff passes 40 of 40 samples at each of the four corners on the schematic, with least pm 68.94 deg at ff_1v62_m40 (OTA and bias cell note, run O8). On the extracted layouts of both cells the same 160 samples pass, and the layout costs 1.2 deg of pm at ff_1v62_m40, inside the 2.5 deg kept for it (OTA and bias cell note, run O9).
   * - L10
     - The clock generator is not the whole of the sndr cost. With ideal phases the proxy's first 520 periods cost half as much at ff_1v98_m40 but only a tenth less at tt and ss, which leaves about 25 core-minutes a run at tt.
     - high
     - Design the clock generator for convergence at the fast cold corner, and measure which of the other parts costs most at tt, each replaced in turn in a copy of the proxy.
     - Measured in the proxy's note on the cells (study/proxy/). At tt the project's cells cost little more than ideal phases and the switches are the largest share (11.9 of 25.9 min with ideal switches at the study's settings). At ff the project's clock generator driving the proxy's switches costs about 1000 iterations a period more than ideal phases, for a reason not found yet, so the clock generator is not designed for convergence at ff yet (pending row ``dsm2:sndr_cost``).
   * - L11
     - benches/rc_corner.tcl took its capacitors from Magic's resistance extraction, which counts each coupling capacitor about twice (1.85 times on the OTA's cascode nodes). The library's rows at the corner's wiring are DC figures and could not see it. On the OTA at tt its netlist put 31.0 fF of wiring on X1 against 16.7 fF in the capacitance-only extraction, and ota_ac on it read ugf 25.8 MHz at ss_1v62_125 against 27.3 MHz in signoff's run.
     - high
     - A run with resistance takes its capacitors from a capacitance-only extraction at the same corner, each on its net's named node, and the resistor mesh is reduced exactly. At tt, where the corner's wiring is nominal, its figures must equal signoff's own run.
     - tests/test_rc_corner.py (capacitors replaced, an unknown node and an empty extraction fail, a ladder reduced to its hand figure, parallel resistors in both orders, garbled resistors). ota_ac on rc_corner's extraction at tt reads gain 74.212 dB, ugf 33.152 MHz and pm 71.216 deg against 74.212 dB, 33.152 MHz and 71.195 deg in signoff's run (OTA and bias cell note, runs O9 and W1).
   * - L12
     - The study's 0.6 V linear OTA range fails at 1.62 V and 125 degC. The 0.01 % capacitor ratio needs the other top plate grounded.
     - low
     - Both statements narrowed.
     - System study, section OTA requirements. Primitives note, section Capacitor array.
