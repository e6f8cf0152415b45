# Extracted OTA against second figures

The OTA of run Y2 (candidate g16c39) now has a layout, and so does the bias cell. signoff extracts both, the OTA with resistance and capacitance and the bias cell with capacitance only, and both match their schematics. On these netlists at tt we checked two figures of benches/ota_ac.sp against a second figure each: the unity-gain frequency against gm over the output capacitance, and the phase margin against the step response of the first integrator closed around the OTA. `sh study/ota_extracted/run.sh` from the root runs everything in about 10 minutes on two cores and writes results.txt. Each figure below names its run in brackets, and the runs are listed at the end.

## Bench on the extracted netlists

| load | cload, pF | ugf, MHz | pm, deg |
|---|---|---|---|
| i1p1 | 0.776 | 32.44 | 80.09 |
| i1p2 | 0.531 | 38.45 | 81.16 |
| i2p1 | 0.354 | 62.11 | 71.15 |
| i2p2 | 0.647 | 33.16 | 82.10 |

Gain is 74.14 dB, vocm 906.81 mV and idd 28.27 uA [X1]. The rows read ugf 33.16 MHz on i2p2 and pm 71.15 deg on i2p1, against 36.7 MHz and 73.0 deg on the schematics (doc/ota.md, run O8).

## Unity-gain frequency against gm over the load

We took the operating point of the bench as it stands on i2p2 [X2]. The extracted devices are renumbered, so the input pair is found by its gates: 16 devices on INP and 16 on INN. The sides give 184.2 and 184.0 uS at 11.15 and 11.13 uA, a gm/Id of 16.5 [X2].

The output capacitance is counted against AC ground for the differential signal. In phase 2 the closed CMFB switch ties SP_B to OUTP (SN_B to OUTN) and the other one ties SP_T to CMC, which carries no differential signal. So every extracted capacitor on a piece of OUTP or SP_B counts once, and twice where its other end lies on OUTN or SN_B. Device capacitances come from the op (cdd or css, the overlap and the junction of the terminal on the output, and all of a closed switch). There is no extracted capacitor between the outputs and the inputs [X2].

| part, fF | OUTN | OUTP |
|---|---|---|
| cload | 647.0 | 647.0 |
| CMFB capacitors (Cc, and Cs through the closed switch) | 137.8 | 137.8 |
| wiring to the other output, counted twice | 50.6 | 50.6 |
| wiring to other nets | 37.4 | 34.9 |
| CMFB switches | 7.4 | 7.4 |
| PMOS cascodes | 3.3 | 3.3 |
| NMOS cascodes | 2.2 | 2.2 |
| total | 885.6 | 883.1 |

| figure | value | against the bench |
|---|---|---|
| bench ugf_i2p2 [X1] | 33.163 MHz | |
| gm / (2 pi C_out), mean of the sides [X2] | 33.135 MHz | -0.08 % |
| the same with the cascode's current gain, the pair's cdg and the CMFB switch [X2] | 32.859 MHz | -0.91 % |
| the same as the first hand figure, with the i1p2 load in place of i2p2 | 38.14 MHz | +15.0 % |
| the same as the first hand figure, with the i1p1 load in place of i2p2 | 28.92 MHz | -12.8 % |

A factor of 2 or a neighbouring load of the table would show at once. The bench's phase at the ugf lies 7.90 deg past -90 deg [X1], and three parts account for it and for the last percent:
- The NMOS cascode passes 0.984 of the pair's current, because its source node holds 60 fF against 197 uS (a pole at 521 MHz). That costs 1.6 % and 3.59 deg [X2].
- The pair's drain transcapacitance (cdg, -89 fF a side) adds j w cdg to gm, a right-half-plane zero at gm / (2 pi |cdg|). This is the gate-drain part that the model carries, and it adds 0.5 % and 5.76 deg of lag [X2].
- The CMFB switches in series with Cs read 13.4 kohm, so 2.5 fF of Cs is not seen at the ugf and its loss gives 0.83 deg of lead [X2].

These leave -0.62 deg of excess phase, so no far pole is needed to explain the phase, and the hand figure with all three parts sits 0.9 % under the bench. That is of the size of what the count leaves out: the wiring resistance of the outputs, and the small signals on CMC and on the cascodes' sources, which the count takes as AC ground.

## Phase margin against the step response

The first integrator in its integrating phase was built around the extracted OTA and bias cell (integrator.cir). Each side has Cs1 = 216 fF from a driven node to the summing node, Ci1 = 3.456 pF from the summing node to the opposite output, and 0.2 pF on the output. The 0.2 pF is the system study's load in phase 2 (0.1 pF of CMFB capacitors and 0.1 pF of wiring), which with (1 - beta) Ci1 makes the 0.531 pF of the i1p2 row. The DC loops are those of benches/ota_ac.sp. CMC follows the CMFB relation, and the summing nodes take VCMI less half the output difference.

The loop is broken at the OTA inputs for AC only, by a voltage and a current injection in the manner of Middlebrook and Tian, and T = (Tv Ti - 1) / (Tv + Ti + 2) [X3]. The summing node is not a low impedance against the OTA's gates, so the voltage injection alone reads 45.7 MHz and -67.5 deg, far off [X3].

The step response is read at the summing node, not at the output. For a 5 mV step the output first jumps 1271 uV the wrong way through Ci1 and then settles at 312 uV [X4]. That jump is the right-half-plane zero at gm / (2 pi Ci1), about 8.5 MHz, and it shapes the output's response more than the loop does. The summing node's response to the drive times 1 + T is constant within 4 % and 3.1 deg from 1 MHz to three times the crossover [X3], so the summing node's step response is that of 1 / (1 + T), and its undershoot is the overshoot of T / (1 + T).

| figure | value | run |
|---|---|---|
| loop gain crossover | 27.93 MHz | X3 |
| loop gain pm | 83.55 deg | X3 |
| beta gm / (2 pi (own C_out + 0.2 pF + (1 - beta) Ci1)), hand | 28.02 MHz (+0.35 %) | X2, X3 |
| OTA input capacitance at the crossover | 324 fF, so beta = 0.865 | X3 |
| output settled against Cs1 / Ci1 times the step | 0.99969 | X4 |
| summing node's undershoot | 3.2e-7 of its plateau (floor 2.1e-5) | X4, X5 |
| two-pole pm from the overshoot | above 75.0 deg (zeta above 0.951) | X4, X5 |
| zeta of the two-pole loop with X3's pm | 1.48, so no overshoot | X3 |
| time constant of the error, 30 % to 0.3 % | 5.185 ns, 1 / (2 pi tau) = 30.70 MHz | X4, X5 |
| two-pole pm with X3's crossover and the step's slow pole | 85.46 deg | X3, X4 |
| ota_ac pm on i1p2 | 81.16 deg | X1 |
| ota_ac pm on i1p2, excess phase scaled to the loop's crossover | 83.58 deg | X1, X3 |

The step shows no overshoot, so the standard relation only bounds the phase margin, at above 75 deg [X4, X5]. That agrees with the loop gain's 83.55 deg, whose two-pole equivalent has zeta 1.48 and would not overshoot either. For a figure from the transient we used the step's closed-loop pole. A two-pole loop that crosses where X3 does and has that slow pole has its second pole at 12.6 times the crossover and pm 85.5 deg, 1.9 deg above the loop gain. The loop is not quite two-pole: part of its excess phase comes from the pair's right-half-plane zero, which adds lag without the loss in magnitude of a pole. X5 halves the time step. The settled output, the plateau and the time constant agree with X4 within 2e-5, and the undershoot stays at the floor.

The bench reads the OTA alone at its own ugf, 38.45 MHz on i1p2, and gives 81.16 deg [X1]. The integrator crosses at beta times the ugf on a heavier load. There the excess phase is smaller, and scaled by frequency the bench's own phase gives 83.58 deg, 0.03 deg from the loop gain [X1, X3].

## Things to know

- The bench's loads assume 0.15 pF of OTA input (study/dsm2_model.py, cp1 and cp2). The extracted OTA of Y2 shows 324 fF in the loop [X3], so the first OTA sees 0.667 pF in phase 2, not the 0.531 pF of doc/ota.md's i1p2 row, and more than the 0.647 pF of i2p2. By the same count the second OTA's integrating load would be about 0.72 pF, a hand figure we did not simulate. Its hand ugf is about 30.6 MHz, still above the 20 MHz row.
- ngspice cannot take the first transient step with the bench's 1 GH inductors on the summing nodes ("Timestep too small" at xota.sp_b), and with the inductor on CMC the first step jumps by about 1 mV. step.sp closes the loops through 1 Gohm instead, with current sources that carry the leakage the inductors carried in X3's op (6.3 pA into CMC). Without them the 6.3 pA would drop 6.3 mV across the resistor and move CMC and vocm with it. The op of X4 is within 0.2 uV of X3's.
- The step moves the summing node by 1.4 mV on a node that sits near 0.93 V, and at ngspice's default reltol of 1e-3 the response did not settle to the charge balance in a trial. step.sp runs with reltol 1e-6 and vntol 1e-10.
- In ngspice's op figures of the kit's MOSFETs, capbd and capbs follow the netlist's drain and source, while cdd, css and cdg follow the electrical drain, which ngspice swaps where vds < 0. 40 of the 80 devices probed in X2 are turned over, so analyse.py picks each part by its rule.
- run.sh writes signoff/checks_work.toml for its runs and removes it on exit.

## Runs

| run | what | command | wall time |
|---|---|---|---|
| X1 | benches/ota_ac.sp on the extracted netlists | `signoff sim signoff/checks_work.toml ota_ac --corner tt`, from run.sh | 37 s |
| X2 | the same bench's op with the device figures, and its ugf on i2p2 (bench_op.sp) | run.sh | 17 s |
| X3 | op, loop gain by injection and drive transfer of the closed integrator (loop_gain.sp) | run.sh | 31 s |
| X4 | 5 mV differential step into the closed integrator, 10 ps steps at most (step.sp) | run.sh | 251 s |
| X5 | as X4 with 5 ps steps at most | run.sh | 501 s |

Every run uses one thread, and at most two run at once. results.txt records the checksums of the layouts in build/mag that the runs extracted.
