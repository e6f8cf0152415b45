# Yield flow

The OTA is sized by a genetic search that counts yield as an objective, with Monte Carlo spent only on a few representatives of each generation, after the FUZYE paper (fuzzy c-means based yield estimation, Sections III and IV). The flow runs on ngspice with the ota_ac bench as its fixture. Each generation is checked without mismatch at tt and at the corners where each binding row reads its least, its feasible candidates are clustered by fuzzy c-means, one representative per cluster gets 40 mismatch samples at each of the yield row's four corners, and every other candidate takes the membership-weighted yield of the representatives. A non-dominated sort with crowding (after NSGA-II) keeps the best 64 of parents and children on FoM, DC gain and yield.

Each figure below names its run in brackets. The runs are listed at the end.

## Steps

| step | rule | where |
|---|---|---|
| normalisation | every design variable to [0, 1] by its declared range, in double | fcm::normalise |
| seeding | k-means++ from a fixed seed with its own Park-Miller generator, so no other use of rand() moves it | fcm::seed |
| clustering | fuzzy c-means, m = 2 by default, to a centre shift under 1e-10 or 300 iterations | fcm::fuzzy |
| memberships | u_ij from ln d_ij relative to the nearest centre. A point on one or more centres shares 1 equally among them | fcm::memberships |
| cluster count | from 1 upwards while each added cluster lowers J_m by at least 0.05 of J_1, up to floor(sqrt(N)). A count whose centres run together adds no cluster | fcm::cluster |
| allocation | each candidate to its highest membership, ties to the lowest index, empty clusters dropped | fcm::allocate |
| representative | best candidate on one nominal objective, or the one nearest the cluster's ideal point of two objectives scaled to [0, 1] over all clustered candidates. Ties to the lowest index | select::representatives |
| yield of a representative | Y = n_ok / N (eq. 3), var = Y (1 - Y) / (N - 1) (eq. 4) | estimate::yield, estimate::variance |
| yield of the others | memberships with the representatives as centres, each representative held at 1 in its own cluster (eq. 6), and Y_i = sum_j u_ij Y_j (eq. 7) | estimate::memberships, estimate::weighted |
| figures of the method | RMS error against full Monte Carlo (eq. 8), reduction rate 1 - runs / full runs (eq. 12) | estimate::rms, estimate::reduction |

The k-means comparison uses the same seeding, count rule, allocation and representative rule on crisp clusters, and every member takes its representative's yield.

The cluster count departs from a literal reading of "relative drop". Taken against the previous cost, the drop never stops the count before the cap at m = 2, because c coinciding centres divide J_m by c. Adding a centre then lowers the cost by 1/c whether or not the data hold another cluster, which is at least 0.05 up to c = 20. Taken against J_1, the drop stops the count once the clusters left are small against the population's own scatter, so three separate blobs give three clusters (tests/test_fcm.py).

## Flow on ngspice

The fixture of a candidate is benches/ota_ac.sp itself, wrapped as a subcircuit: the OTA and its bias cell, the bias taken from the cell, both DC loops closed through 1 GH, and the four integrator loads run in turn by alterparam (cases R1, S1 and S3). Its two AC drives become one differential source, which .noise needs as its input, and the gain it reads is the same. sizing/deck.tcl writes each candidate's instance cells with guarix from its sizes, in its own folder, and takes the block subcircuits from xschem's netlists, which sizes never change. Every subcircuit of the candidate takes its prefix (g07c12_ota, g07c12_ota_pair and so on), because ngspice keeps the first of two equal names and simulates that candidate for both (finding R5).

A deck prints, for each fixture, vocm_mv and idd_ua from the operating point, Vds - Vdsat and Vgs - Vth of the OTA's ten devices, gain_db and ugf and phase on each load, and the in-band input noise. Its log is read under these rules.

- A log that names a redefined subcircuit stops the run, because that is a fault of the flow and not of a candidate.
- A line that names an error, an aborted run, a singular matrix or a too small time step fails the deck, and so does a non-zero exit of ngspice.
- A figure line that does not read as a finite number, and a figure printed twice with different values, fail the deck.
- A fixture that prints no figure under one of its names is infeasible, with the missing names as its reason. It is never read as a pass or a zero.

A failed deck is rerun in halves until the failing candidate stands alone, and that candidate is marked infeasible with ngspice's message. Workers run one ngspice each, with one thread (`set num_threads=1`) and one folder, as many at once as `-j` says (default: the core count). /usr/bin/time records every run's core time and peak memory.

A generation runs in decks of 8 candidates (`-batch`), not in one deck. The plan put a whole generation in one deck because one start of ngspice was to cost 5 to 15 s of model loading. Here a start with the models and one resistor costs 0.14 core-seconds [Y1], while a deck's cost per fixture grows with the fixtures it holds, and each .noise analysis solves the whole deck [B1] (finding L6):

| fixtures in one deck | .noise | core-seconds | per fixture | peak memory |
|---|---|---|---|---|
| 1 | no | 0.6 | 0.63 | 68 MB |
| 8 | no | 5.2 | 0.65 | 393 MB |
| 16 | no | 12.0 | 0.75 | 765 MB |
| 64 | no | 107.6 | 1.68 | 3.0 GB |
| 1 | yes | 0.6 | 0.63 | 68 MB |
| 8 | yes | 8.5 | 1.06 | 393 MB |
| 16 | yes | 43.2 | 2.70 | 765 MB |
| 40 samples of one candidate, mismatch at ss_1v62_125 | no | 32.3 | 0.81 | 1.9 GB |

A whole generation in one deck would take well over 108 core-seconds and 3 GB on one core, with noise growing as the square of the count, against about 70 core-seconds for eight decks of 8 spread over the workers. Decks of 8 keep the prefixes, the log rules and the halving in use. A single-fixture deck would cost less still, so the batch size is a choice of count that the measurement could move.

A representative's samples run as one deck of 40 instances of its fixture under the kit's mismatch models (MC_MM_SWITCH = 1), each instance drawing its own mismatch from the deck's fixed seed. A deck of samples is seeded with the number of its first sample, so a half rerun after a failure draws afresh, and sample k alone draws as signoff's sample k. sizing/independence.tcl compares the gain of the design at ss_1v62_125 over 40 instances in one deck with 40 decks of one instance seeded 1 to 40. The ratio of the two sample variances must lie inside the two-sided 99 % interval of F(39, 39), 0.44 to 2.27, and the 40 values in the deck must all differ. Read as a bound on the ratio of the standard deviations, the same interval would admit a variance ratio from 0.19 to 5.2, so it is applied to the variances, where it belongs. On the sizes of run Y1 the deck gave a standard deviation of 0.563 dB against 0.616 dB over the separate runs, a variance ratio of 0.84, with 40 distinct values [I1]. On the hand sizes the same test gave 0.487 dB against 0.586 dB, a ratio of 0.69, before run Y1 replaced them. The first instance of the deck and the run seeded 1 read the same gain, as they draw the same numbers.

ngspice's last fallback for an operating point, a transient from zero, is turned off in every run folder (`optran 1 1 1 0 1u 0` in .spiceinit). With it on, a 40-sample deck at ss_1v62_m40 whose gmin and source stepping had failed ran past 7 CPU-minutes in generation 9 of run Y1. Without it such a deck fails after stepping, which iteration counts bound, and is rerun in halves.

## Constraints and objectives

A candidate is judged without mismatch at three check corners on these constraints, with the limits read from signoff/ota.limits.toml. The check corners are tt (1.8 V, 27 C) and the corners where the sweep of run Y1's design put each binding row's least figure: ff_1v62_m40 for pm, and ss_1v62_125 for gain, ugf and noise (finding L9). They are the flow's `-check` option, and a run refuses to resume under other check corners.

| constraint | limit | figure |
|---|---|---|
| gain | 55 dB | gain_db at 10 Hz on the heaviest integrating load |
| ugf | 20 MHz | on the heaviest integrating load |
| pm | 60 deg plus the layout margin of 4 deg | the least of the four loads |
| vocm | within 50 mV of VDD/2 | operating point, as ota_mc judges it |
| saturation (Table 2 of the paper) | Vds - Vdsat >= 70 mV | each of the OTA's ten devices |
| overdrive (Table 2) | Vgs - Vth >= 50 mV (nfet), 100 mV (pfet) | each of the OTA's ten devices |
| in-band noise | 35 uV at the modulator input | see below |

The ten devices are the input pair, the tail and its IBIAS diode, both cascodes and both loads. The bias cell's drop devices work in triode by design, so they are held to no margin. A candidate's violation is the sum of its shortfalls over every constraint and every check corner, each divided by its limit, and an infeasible candidate takes minus its violation as its yield. A candidate with a missing figure at a corner takes a violation of 100 there. Each constraint applies at all three corners, although the noise budget is written for 1.62 V and 125 C, where the noise reads highest. The objectives are FoM (ugf on the heaviest load times that load over the OTA's supply and reference current, as the fom row reads it), DC gain and yield, all maximised, with FoM and gain read at tt.

A representative's Monte Carlo yield is the least over the yield row's corners (ff_1v62_m40, ff_1v98_m40, ss_1v62_m40 and ss_1v62_125), judged by the rule of ota_mc with the spec's 60 deg, so a representative's yield is what signoff would read for it on the schematic. A sample that prints no figure counts as a fail, and a corner whose deck printed none gives that corner a yield of 0 with the reason in the report.

## Phase margin kept for the layout

The flow judges schematics, which carry neither the diffusion junctions nor the wiring of the drawn cells. The layout adds capacitance at the cascode nodes (X1, X2, Y1, Y2), which lowers the non-dominant poles and costs phase margin, and at the outputs, which lowers ugf and returns some. We estimated both on run Y1's sizes before run Y2 (study/ota_layout_margin/notes.md) and keep the sum of the layout's loss and a mismatch allowance as a design margin over the pm row.

- The instance cells of designs/ota.tcl were drawn with guarix and extracted with their parasitic capacitance. Against the schematic cells they add 30.4 fF at X1 and X2, 10 fF at Y1 and Y2 and 60 to 62 fF at the outputs, mostly the pair's drain junctions and drain-to-drain coupling and the CMFB array's bottom plates [E1]. The wiring between cells, planned as 0.3 um met2 routes of 23 to 59 um at 80.8 aF/um, adds 1.9 fF at each cascode node and 4.8 fF at each output [E1].
- With the extracted cells in place of the schematic cells, ota_ac loses 1.82 deg of pm at ff_1v62_m40, 1.84 deg at ff_1v98_m40, 2.24 deg at tt and 2.34 deg at ss_1v62_125, and the wiring returns up to 0.2 deg through the lower ugf [A1]. Lumped capacitors to ground at the six nets do not bound this: at the outputs they raise pm by 1 deg, and at the cascode nodes alone they cost 3.6 deg, because a capacitor to ground cannot carry the coupling across the cascodes and between the two sides.
- Over 40 mismatch samples at ff_1v62_m40, seeded 1 to 40 as signoff's samples are, pm has a standard deviation of 0.63 deg about a nominal 60.41 deg, and 10 of 40 samples fall under 60 deg [M1], the 30 of 40 that finding L9 reported.

The margin is therefore 2.5 deg for the layout (2.34 deg rounded up) and 1.5 deg for mismatch (two standard deviations, 1.26 deg, rounded up), 4 deg in all, so the flow's nominal check reads pm against 64 deg at every check corner. The 1.5 deg are 2.4 standard deviations, which leave about 1 % of a normal spread under the line, against the 5 % that 38 of 40 samples allow. If the outputs came out lighter than the estimate while the cascode nodes did not, the layout's loss would approach 3.6 deg and the margin would need 5.5 deg, so the layout issue reads pm after extraction at the fast cold corners first. The drawn layout costs 1.2 deg at ff_1v62_m40 and ff_1v98_m40 and at most 2.2 deg at any corner, inside the 2.5 deg (OTA and bias cell note, section Phase margin after extraction, run O9). The margin is a setting of the search (`-margin`), and the choice applies it at all 29 corners. ota_mc and signoff's yield row keep the spec's 60 deg.

## Noise constraint

The system study's budget allows 35 uV rms of the first OTA's noise at the modulator's input in 500 Hz to 8 kHz at 1.62 V and 125 C (dsm2 system study, section Capacitors and noise). We convert it to the OTA's input by charge at the first integrator's summing node. With bottom-plate sampling, Cs1 holds -Cs1 vin after phase 1. In phase 2 it is switched between the DAC level and the summing node, which sits at the OTA's input noise voltage vn, so the charge moved onto Ci1 is Cs1 (vin - vdac + vn(t2)), where t2 is the end of phase 2. The OTA's noise enters the loop exactly as an input signal, sampled once per period, and the output's own copy of vn is shaped by the loop and negligible.

- A slow part (flicker) is sampled without aliasing, so the in-band input noise from .noise counts one for one.
- The white floor w is band-limited by the closed loop of the integrating phase, one pole at beta ugf with beta = Ci1 / (Ci1 + Cs1) = 0.941, a noise bandwidth B = (pi/2) beta ugf on the i1p2 load. Sampling folds all of it into 0 to fs/2, so the band holds w^2 B / OSR of it, with OSR = 128.

The constraint is then n^2 = N_band^2 - w^2 (8 kHz) + w^2 B / 128 <= (35 uV)^2, where N_band is .noise's input-referred noise from 1 Hz to 8 kHz (flicker included) and w the mean density from 1 to 2 MHz. The band starts at 1 Hz because a logarithmic sweep cannot start at 0, and 1 Hz to 500 Hz adds flicker power that the modulator's band does not hold, so the figure errs on the safe side. Reading w at 1 to 2 MHz includes some flicker, which also errs on the safe side. Leaving out the folding would pass an OTA with far too much thermal noise, since w^2 B / 128 is about 56 times w^2 (8 kHz) for the design below.

For the design in designs/ota_sizes.tcl, the one run Y2 chose [N1]:

| corner | N_band (uV) | w (nV/rtHz) | ugf on i1p2 (MHz) | B (MHz) | n (uV) |
|---|---|---|---|---|---|
| tt | 18.57 | 25.81 | 43.20 | 63.86 | 25.92 |
| ss_1v62_125 | 20.56 | 32.58 | 35.58 | 52.60 | 29.16 |
| ss_1v62_m40 | 17.12 | 21.32 | 53.43 | 78.99 | 23.88 |
| ff_1v98_m40 | 17.06 | 21.21 | 49.76 | 73.57 | 23.36 |
| ff_1v98_125 | 20.31 | 32.27 | 37.62 | 55.62 | 29.27 |

At ss_1v62_125 a hand calculation gives w^2 B / 128 = (32.58 nV)^2 x 52.60 MHz / 128 = 436.2 uV^2 and w^2 (8 kHz) = 8.5 uV^2, so n^2 = 20.56^2 - 8.5 + 436.2 = 850.4 uV^2 and n = 29.16 uV, as the flow reads it (29.16 uV). The folded floor (20.9 uV) and the flicker part (20.4 uV) are about equal. Run Y1's design read 26.24 uV there and the hand-sized design 34.67 uV [Y1]. The narrower pair of run Y2 has less gate area, hence more flicker noise, which the budget still covers. ff_1v98_125 reads 29.27 uV, a little above ss_1v62_125, and also inside the budget.

We checked the conversion against the behavioural model (case S2) [N2]. The design's noise at ss_1v62_125 was injected at the first integrator's input as a sampled sequence, white with variance w^2 B per period plus a 1/f sequence of the fitted density, at ten times its amplitude so that 48 seeds resolve it, and read back per unit through fft.py. The model added 23.6 uV against 22.7 uV predicted for what fft.py reads, a power ratio of 1.08. The same script gave 1.08 on run Y1's design (22.3 against 21.5 uV) and on the hand sizes (26.1 against 25.2 uV), whose outputs were replaced. fft.py reads only 8.9 uV of the 20.4 uV of flicker, because it estimates bins 1 to 4 from bins 5 to 16 (miss:fft_flicker), so the constraint's 1 Hz to 8 kHz figure is the stricter of the two. At its own size the OTA's noise lowers the model's pooled SNDR from 81.5 to 80.6 dB at -6 dBFS.

## Search

| setting | value |
|---|---|
| population | 64 |
| generations | 30, a count |
| seed | 1, for the search's own Park-Miller generator, and 1 + generation for the clustering |
| first generation | the designs of the `-start` sizes files (for run Y1 the hand design, for run Y2 run Y1's design and the hand design), and candidates drawn uniformly over the variables' ranges up to 64, each put on its grid |
| selection | binary tournament on rank, then crowding distance |
| crossover | simulated binary, spread 15, on 90 % of pairs, half of the variables of a crossed pair |
| mutation | polynomial, spread 20, each variable with chance 1/15 |
| survivors | of parents and children together, whole non-dominated fronts, then the least crowded of the next front |
| dominance | a feasible candidate beats an infeasible one, two infeasible ones are ranked by violation |

Operators act on the variables normalised to [0, 1], and every child is put back on its variable's grid, so finger counts stay integers in the primitives' steps, widths and lengths stay on 10 nm steps, and each matched pair keeps one size. The tail ratio M:N and the topology stay in designs/ota.tcl, which the flow never rewrites. The flow prints one line per generation with the feasible count, the clusters, the Monte Carlo runs spent and the best FoM at a yield of at least 0.95, and saves its state after each generation. A stopped run resumes after its last finished generation and refuses to resume under a changed population, seed, sample count, corner list, batch, check corners, margin or start files.

## Result of run Y1

Run Y1 searched 30 generations of 64 from seed 1 [Y1]. The first generation held only the hand design as feasible, and the second none, while the constrained dominance pulled the population inside the margins. From generation 6 on, 51 to 63 of the 64 children were feasible. The best FoM at a yield of at least 0.95 rose from 701 (the hand design) to 742 by generation 6, 924 by generation 14 and 992 by generation 29. Fuzzy c-means at m = 2 found 2 clusters in 26 generations, 3 in generation 6, 1 in generations 1 and 3, and none in generation 2, which held no feasible candidate. So finding L5's collapse to one centre did not hold these populations to one cluster once the search had concentrated them. study/yield_ota/Y1_progress.txt holds the line of every generation.

The last front held 19 feasible members. The flow tried them by falling FoM, ran each one's own 40 samples at both locked corners, and checked the binding rows and vocm at all 29 corners without mismatch and the noise at ss_1v62_125 [Y1]:

| member | FoM at tt | gain at tt (dB) | pm at tt (deg) | yield | least pm over 29 corners | verdict |
|---|---|---|---|---|---|---|
| g30c38 | 992.4 | 78.0 | 62.8 | 40/40 at both | 56.98 deg at ff_1v62_m40 | pm under 60 deg at seven cold corners |
| g29c49 | 988.6 | 78.5 | 65.0 | 40/40 at both | 59.95 deg at ff_1v62_m40 | pm under 60 deg at ff_1v62_m40 |
| g28c26 | 975.8 | 77.6 | 65.3 | 40/40 at both | 59.84 deg at ff_1v62_m40 | pm under 60 deg at ff_1v62_m40 |
| g30c53 | 934.8 | 79.1 | 65.4 | 40/40 at both | 60.41 deg at ff_1v62_m40 | meets every row, chosen |
| hand design | 701.6 | 72.2 | 80.2 | 40/40 at both | 78.17 deg at ff_1v62_m40 | meets every row |

The search holds pm only at the nominal corner, where it reads 62.8 to 65.4 deg for these members, and at -40 C ugf rises towards the non-dominant pole, so the three members with the best FoM miss pm at cold corners. g30c53 beats the hand design's FoM at tt by 33 %, so the flow wrote it to designs/ota_sizes.tcl with the line that names run Y1.

| device | hand design (w / l, fingers) | run Y1 (w / l, fingers) |
|---|---|---|
| pair | 0.8 / 2, 16 | 1.97 / 2.21, 16 |
| tail | 2 / 1, 2 a unit | 2.31 / 0.93, 2 a unit |
| casn | 1 / 0.5, 4 | 1.82 / 0.65, 4 |
| casp | 2.5 / 1, 4 | 2.68 / 1.02, 4 |
| load | 2 / 1, 4 | 2.31 / 1.04, 4 |

The wider pair raises gm/Id at the same current, which lifts ugf from 30.4 to 41.0 MHz at tt and FoM with it, and its larger area and lower white floor bring the noise at the modulator's input at ss_1v62_125 from 34.67 to 26.24 uV. The price is phase margin. `signoff run signoff/ota.toml` on the new schematics then passed every schematic item at all 29 corners and the yield row on 40 of 40 samples at both corners [O7]:

| row | limit | least | corner | margin |
|---|---|---|---|---|
| gain | 55 dB | 69.2 dB | ss_1v62_125 | 14.2 dB |
| ugf | 20 MHz | 32.9 MHz | ff_1v62_125_rchigh | 64 % |
| pm | 60 deg | 60.41 deg | ff_1v62_m40 | 0.41 deg |
| yield | 0.95 | 1.00 (40 of 40) | ss_1v62_m40 and ss_1v62_125 | |
| fom (stretch) | 850 MHz*pF/mA | 738.8 | ss_1v98_125 | missed at 14 corners |

signoff's figures equal the flow's own corner check to the last digit printed, as both run the same bench. The margin on pm is thin. The layout adds capacitance at the outputs, which lowers ugf and helps pm, and at the cascode nodes, which lowers the second pole and costs pm, so the layout step must read pm after extraction at ff_1v62_m40 first. The hand design keeps 18 deg there.

## Result of run Y2

Run Y1 judged its candidates at tt only, and the corner sweep of its design found the least phase margin at the fast cold corners (finding L9). Its design passes 28 of 40 of the flow's own samples at ff_1v62_m40 and 33 of 40 at ff_1v98_m40 [Y2], and signoff's per-sample decks pass 30 of 40 at each. Run Y2 searched again with the nominal check at tt, ff_1v62_m40 and ss_1v62_125, the 4 deg margin on pm, and representatives sampled at the four locked corners [Y2]. Its first generation held run Y1's design, the hand design and 62 random candidates.

- Neither starting design is feasible at the check corners. Run Y1's design misses the pm margin (60.41 deg against 64) and the overdrive margins of the pair (41 mV), tail (44 mV) and NMOS cascodes (33 mV) at ff_1v62_m40, a violation of 1.33. The hand design misses only the pair's Vds - Vdsat at ff_1v62_m40, by 1 mV (violation 0.040).
- No candidate was feasible in generations 1 to 3, 2 were in generations 4 and 5, 8 in generation 6 and 21 in generation 7, and from generation 8 on 44 to 61 of the 64 children were.
- The best FoM at tt at a yield of at least 0.95 rose from 734.5 in generation 4 to 775.6 by generation 8, 836.1 by generation 10 and 840.5 in generation 16, and moved by less than 0.6 % over the last six generations.
- Fuzzy c-means at m = 2 found 1 cluster in generations 4 and 5, 2 in generations 6 and 16, 4 in generations 7 to 12 and 3 in generations 13 to 15. All 39 representatives passed 40 of 40 samples at each of the four corners.

The search stopped after generation 16, a count, not the 30 of run Y1. A generation with four representatives took about 7 minutes on 7 workers, because each candidate now runs at three corners and each representative's 160 samples take four decks of 1.2 to 4.9 core-minutes, so 30 generations and the full Monte Carlo of the last would have passed three hours of wall time. study/yield_ota/Y2_progress.txt holds the line of every generation.

The last front held 17 feasible members. The choice ran each one's own 40 samples at the four locked corners and checked gain, ugf, pm with its margin, vocm and the noise at all 29 corners without mismatch [Y2]. Every member met all of it, with 40 of 40 samples at each corner, so the member with the best FoM at tt was chosen. study/yield_ota/Y2_choice.txt lists every member.

| member | FoM at tt | least FoM over 29 corners | gain at tt (dB) | least pm over 29 corners | noise at ss_1v62_125 | verdict |
|---|---|---|---|---|---|---|
| g16c39 | 840.5 | 676.9 at ss_1v98_125 | 74.2 | 68.95 deg at ff_1v62_m40 | 29.16 uV | chosen |
| g15c13 | 840.3 | 676.8 | 74.3 | 68.87 deg | 29.16 uV | meets all |
| g14c40 | 836.1 | 673.7 | 74.1 | 68.83 deg | 29.18 uV | meets all |
| g15c07 (last by FoM) | 778.6 | 631.9 | 74.9 | 73.43 deg | 30.42 uV | meets all |
| run Y1's design | 934.8 | 738.8 | 79.1 | 60.41 deg | 26.24 uV | 28 and 33 of 40 at the fast cold corners, pm margin missed at 12 corners |

The file's design missed a check, so the flow wrote g16c39 to designs/ota_sizes.tcl with the line that names run Y2.

| device | hand design (w / l, fingers) | run Y1 | run Y2 |
|---|---|---|---|
| pair | 0.8 / 2, 16 | 1.97 / 2.21, 16 | 1.39 / 2.1, 16 |
| tail | 2 / 1, 2 a unit | 2.31 / 0.93, 2 | 1.4 / 1.15, 2 |
| casn | 1 / 0.5, 4 | 1.82 / 0.65, 4 | 1.01 / 0.5, 4 |
| casp | 2.5 / 1, 4 | 2.68 / 1.02, 4 | 2.51 / 1.0, 4 |
| load | 2 / 1, 4 | 2.31 / 1.04, 4 | 2.01 / 0.93, 4 |

The phase margin is not what limits the design now. At ff_1v62_m40 g16c39 keeps 68.9 deg, 4.9 deg over the design limit of 64, and the constraints that bind there are the paper's Table 2 margins: the pair's Vds - Vdsat reads 72 mV against 70, its Vgs - Vth 53 mV against 50 and the NMOS cascodes' Vgs - Vth 52 mV against 50 [Y2]. At -40 C and the fast corner the thresholds fall and gm/Id rises, so a device that is wide for its current drops towards weak inversion. Run Y1's wider pair (W/L 14.3 against 10.6) read 41 mV of overdrive there. That is why FoM at tt fell from 934.8 to 840.5 while the 29-corner margins grew. The noise at the modulator's input at ss_1v62_125 rose from 26.24 to 29.16 uV with the narrower pair, within the 35 uV budget.

## FUZYE, k-means and full Monte Carlo of run Y1

Every one of the 58 feasible candidates of generation 30 also got its own 40 samples at both locked corners [Y1]. Their yields average 0.919, and 9 lie under 0.95. All nine fail at ss_1v62_m40 and pass at ss_1v62_125, and four of them pass only 6 to 9 of 40 samples there. They sit in the high-gain corner of the front (gain 80.3 to 81.8 dB, FoM 659 to 776).

| method | clusters | Monte Carlo runs | reduction (eq. 12) | RMS yield error (eq. 8) | representatives, Y (eq. 3) and var (eq. 4) |
|---|---|---|---|---|---|
| FUZYE, m = 2 | 2 | 2 of 58 | 96.6 % | 0.232 | g30c55: 1.000, 0; g30c33: 1.000, 0 |
| k-means | 2 | 2 of 58 | 96.6 % | 0.232 | g30c55: 1.000, 0; g30c33: 1.000, 0 |
| the mean full yield given to every candidate | | 58 | | 0.218 | |

Fuzzy c-means and k-means split this generation into the same two clusters, and the ideal-point rule picks the same representatives, so the two methods give the same figures. Both representatives pass all 80 samples, so every candidate is estimated at 1.0, and the nine weak ones are missed by up to 0.85. The estimate errs more than giving every candidate the mean yield. The paper reports an 89 % reduction at 3.05e-2 RMS error for its amplifier. Here the reduction is higher and the error almost eight times larger, because the yield of this population changes within a cluster, along the trade between gain and phase margin at -40 C, and one representative per cluster cannot see that. study/yield_ota/Y1_full30_candidates.txt lists every candidate's yields.

The search was not misled where it mattered, because the chosen design is held to its own 40 samples at both corners before it is written. It was misled along the way: candidates such as g30c16 (0.150) carried an estimated yield of 1.0 into the selection of the next generation. A representative per cluster that is chosen on nominal objectives alone samples the part of the cluster that the search favours, which is not where its yield falls. These figures are reported and gate nothing.

## FUZYE, k-means and full Monte Carlo of run Y2

Every one of the 54 feasible candidates of generation 16 got its own 40 samples at each of the four locked corners, 8640 samples in all [Y2]. Every sample passed, so every candidate's full yield is 1.000.

| method | clusters | Monte Carlo runs | reduction (eq. 12) | RMS yield error (eq. 8) | representatives, Y (eq. 3) and var (eq. 4) |
|---|---|---|---|---|---|
| FUZYE, m = 2 (as the generation ran it, and again from the same data) | 2 | 2 of 54 | 96.3 % | 0 | g16c12: 1.000, 0; g16c27: 1.000, 0 |
| FUZYE, m = 1.5 | 2 | 2 of 54 | 96.3 % | 0 | the same two |
| FUZYE, m = 1.2 | 2 | 2 of 54 | 96.3 % | 0 | the same two |
| k-means | 2 | 2 of 54 | 96.3 % | 0 | the same two |
| the mean full yield given to every candidate | | 54 | | 0 | |

Checking at the worst corners moved the RMS error from run Y1's 0.232 to 0, but not because the estimator got better. In run Y1 the yield of a cluster changed along the trade between gain and phase margin at -40 C, which the nominal check at tt did not see, so nine candidates of generation 30 lay between 0.150 and 0.875 while both representatives read 1.0. In run Y2 the nominal check holds every candidate to 64 deg of pm and to the Table 2 margins at ff_1v62_m40, the corner where the yield row's samples fail first. Those margins leave the samples far from every limit: over all 8640 samples the least pm is 66.6 deg, the least gain 63.5 dB and the least ugf 25.7 MHz (study/yield_ota/Y2_full16_candidates.txt). So no feasible candidate has a yield under 1, and every method, down to giving each candidate the population's mean, reads every candidate exactly. This population measures nothing about the estimator, and the paper's 3.05e-2 is not compared with it. These figures are reported and gate nothing.

The same holds during the search. All 39 representatives of run Y2 passed all 160 of their samples, so the Monte Carlo of 255 core-minutes never changed a yield, and with these constraints the nominal check alone decided feasibility. The Monte Carlo still guards the choice, which needs 38 of 40 at each corner from each chosen member.

## Hand checks on the run

Representative g04c19 of generation 4 passed 24 of its 40 samples at ss_1v62_m40 and all 40 at ss_1v62_125 [Y1]. Its yield is the least of the corners, Y = 24/40 = 0.600 (eq. 3), and its variance Y (1 - Y) / (N - 1) = 0.6 x 0.4 / 39 = 6.15e-3 (eq. 4), as the flow recorded (0.6 and 0.006154). Candidate g04c15 of the same generation has memberships 0.98719 and 0.01281 with the representatives g04c23 (Y = 1) and g04c19, so eq. 7 gives 0.98719 x 1 + 0.01281 x 0.6 = 0.99488, and the flow recorded 0.994878.

## Cost

The flow records ngspice starts, core time (user and system, from /usr/bin/time) and peak resident memory of every run, per generation and in total [Y1]:

| | starts | core-minutes | wall time | peak memory |
|---|---|---|---|---|
| one generation with two representatives (generation 20) | 12 | 4.30 | 72 s | 1.9 GB |
| generation 9, with one deck rerun in halves | 14 | 7.58 | 241 s | 1.9 GB |
| the whole search, 30 generations | 362 | 134.0 | 44 min | 1.9 GB |
| the choice, four members and the hand design | not counted | 9.4 | 5.4 min | |
| full Monte Carlo of generation 30, 58 candidates | 122 | 95.4 | 24 min | 1.9 GB |

Over the search the nominal decks took 43.5 core-minutes in 246 starts and the representatives' 40-sample decks 90.4 core-minutes in 116 starts, 0.78 core-minutes a deck with seven decks running at once, so Monte Carlo takes two thirds of the cost even on two representatives a generation. Loading the models costs 0.14 core-seconds a start, 0.6 % of the search's core time. The peak is a 40-sample deck. Generations 1 to 8 ran on 6 workers and 9 to 30 on 7 of the 8 cores. Generation 9 was stopped once and run again, because a 40-sample deck at ss_1v62_m40 had fallen back to ngspice's transient operating point and ran past 7 CPU-minutes; the flow now turns that fallback off, so such a deck fails after gmin and source stepping and is rerun in halves. The stopped attempt is not in the table, and no deck of generations 1 to 8 had used the fallback, so rerunning Y1 from the start gives the same generations. A full Monte Carlo of every feasible candidate of every generation would have taken about 1500 feasible candidates x 2 decks x 0.78 = 2300 core-minutes against the 90 that the representatives took.

Run Y2 spent its time thus [Y2]:

| | starts | core-minutes | wall time | peak memory |
|---|---|---|---|---|
| one generation with four representatives (generation 10) | 40 | 33.9 | 422 s | 1.9 GB |
| one generation without a feasible candidate (generation 2) | 24 | 11.1 | 137 s | 0.4 GB |
| the whole search, 16 generations | 544 | 399.4 | 87 min | 1.9 GB |
| the choice, 17 members and run Y1's design, on 4 workers | 603 | 152.0 | 64 min | |
| full Monte Carlo of generation 16, 54 candidates, on 4 workers | 227 | 353.1 | 120 min | 1.9 GB |

Over the search the nominal decks took 144.3 core-minutes in 384 starts, 25 core-seconds a deck of 8 at tt and at ff_1v62_m40 and 17 at ss_1v62_125, against 10.6 at tt in run Y1, with eight runs side by side on the 8 cores for most of the search. The representatives' 40-sample decks took 255.1 core-minutes in 162 starts, 94 core-seconds a deck on average, from 73 at ss_1v62_125 to 110 at ss_1v62_m40, and up to 293. So a generation with four representatives spends two thirds of its core time on 16 sample decks, and its wall time is set by the last of them. Two 40-sample decks at ff_1v98_m40 (g14c24 and g16c27) found no operating point after gmin and source stepping, and their halves of 20 samples each did, so both representatives kept 40 samples. The choice ran while the full Monte Carlo took the other four cores, so both ran on 4 workers.

The wall times of runs Y1 and Y2 were taken with a fault in the worker pool. Each run was started through a shell that handed its process over to /usr/bin/time, which closed the pipe the flow waits on as soon as the run began, so the flow sat in a blocking close of the oldest run while later runs that had finished stayed unreaped and no new run started. During the full Monte Carlo of run Y2, three of its four workers stood idle for over two minutes behind one slow deck. The shell now stays the parent of each run and prints its exit status on the pipe, and tests/test_flow.py holds a stand-in run that waits for a later one to start. Core times and every figure of both runs are unaffected, because each deck's result does not depend on when it starts, but their wall times were longer than the pool needs.

CI runs a smoke run of the flow (`make sizing-smoke`): 8 candidates, one generation, run Y2's design and the hand design among them, checked at the three corners, and 8 samples at ss_1v62_125, on the cores it is given. On a clean clone held to two cores it took 49 s and pytest 154 s, 203 s together against the 5 minutes the budget allows, within a .ci/run of 571 s [C2], while the full Monte Carlo of run Y2 held four other cores of the machine. Before run Y2 the smoke run judged at tt only and took 14 s [C1].

## Fuzziness in fifteen variables

With m = 2 and fifteen variables, fuzzy c-means does not find clusters in a population without strong structure. On 64 uniform points all centres converge to one point, within 1e-9 for m = 2, 1.8 and 1.5 [F2]. The memberships are then equal to rounding, and allocation would split the population 31 to 33 on rounding noise alone, so a count whose centres lie within 1e-6 of each other in normalised units is taken as no new cluster. At m = 1.3, 1.2 and 1.1 the centres stay 0.12 to 0.76 apart and the count rises to 3 or 4 [F2]. These runs stop at the 300-iteration limit for m = 1.3 and 1.2, with the centres still moving by more than 1e-10. tests/test_fcm.py shows the same collapse in its numpy reference, from the same seeds, on another uniform population.

## Command line

`tclsh sizing/flow.tcl MODE DIR` runs the flow on ngspice. Every mode ends with a message on standard error and status 1 on a missing ngspice, a failed probe, a redefined subcircuit, a bad option or a missing file.

| mode | does | writes in DIR |
|---|---|---|
| run DIR [-population -generations -samples -corners -seed -j -batch] | the search, resumed after the last finished generation | progress.txt, state.tcl, genNN/evaluated.tcl and the decks |
| full DIR GENERATION | Monte Carlo of every feasible candidate of one generation, FUZYE and k-means judged against it | fullNN.txt |
| choose DIR [-write 0] | the chosen design, checked at every corner and written to designs/ota_sizes.tcl when it beats the file | choice.txt |
| noise DIR CORNER... | the in-band noise of designs/ota_sizes.tcl at the modulator's input | printed |

`tclsh sizing/history.tcl DIR` prints a run's cost per generation, and `tclsh sizing/independence.tcl DIR CORNER COUNT FIGURE JOBS` the mismatch independence test.

`tclsh sizing/fcm.tcl MODE` reads one JSON object on standard input and prints one on standard output. Bad input (a missing key, a NaN or infinite value, a ragged row, m <= 1, a value outside its range, an index out of range) ends with a message on standard error and status 1.

| mode | input | output |
|---|---|---|
| memberships | m, data, centres | u |
| seed | data, count, seed | indices |
| cluster | data, ranges; m, seed, method (fuzzy or kmeans), objectives and senses if representatives are wanted | count, costs, centres, u, allocation, clusters, representatives |
| allocate | u | allocation, clusters |
| select | objectives, senses, clusters | representatives |
| estimate | data, ranges, representatives, passes (0 or 1 per sample of each representative); m, allocation for crisp clusters, full | yield, variance, u, estimate, reduction, rms_error |

## Design variables

sizing/variables.tcl declares the ranges over which the search may size the OTA's signal path. Matched devices take one variable for both sides, and finger steps follow the primitives: the two-row pair in eights, the load pair in fours, the tail mirror in twos, and the cascodes in fours so that the bias replicas take whole even halves. Widths and lengths step by 10 nm, on the kit's 5 nm grid. The hand sizes of designs/ota_sizes.tcl lie on these grids and inside these ranges (tests/test_estimate.py). The CMFB capacitors and switches, the bias mirrors and the bias cell's drop devices are not variables of the search.

| device | fingers | width (um) | length (um) |
|---|---|---|---|
| pair | 8 to 32, step 8 | 0.5 to 4 | 0.5 to 4 |
| tail | 2 to 8, step 2 | 0.5 to 4 | 0.5 to 4 |
| casn | 4 to 12, step 4 | 0.5 to 4 | 0.15 to 2 |
| casp | 4 to 12, step 4 | 0.5 to 5 | 0.15 to 2 |
| load | 4 to 12, step 4 | 0.5 to 5 | 0.5 to 4 |

## Checks

- Memberships against a direct numpy computation, u_ij = 1 / sum_s (d_ij / d_is)^(2/(m-1)), at m = 1.5, 2 and 3 on N = 1, 2, 3 and 6 with one to three centres, within 1e-12. At m = 1.01 they agree within 1e-9 and are crisp within 1e-12. At m = 1.0001, where the direct formula overflows, they are exactly 0 and 1.
- A point on a centre, a point on two equal centres, and the converged centres and J_m against a numpy fuzzy c-means started from the same k-means++ seeds (within 1e-9).
- Hand calculations in tests/test_estimate.py: 38 of 40 samples give Y = 0.95 and a variance of 0.95 x 0.05 / 39, a candidate at 0.25 between representatives at 0 and 1 has u = 0.9 and 0.1 and so a yield of 0.9 Y_1 + 0.1 Y_2, and 7 representatives of 64 give a reduction rate of 1 - 7/64. The RMS error is checked on a four-candidate case.
- Representatives with unequal values in both orders, for one objective and for two, with a minimised objective, flat objectives and ties.
- tests/test_flow.py holds the judge to every limit just inside and just past it (gain, ugf, pm on two loads, vocm on both sides, a saturation and two overdrive margins, the noise budget), checks the noise figure against the formula above in Python, and gives a candidate without figures a violation of 100 and its reason. The least yield over the corners, the order of the front by FoM, the best line and the least figure over the corners are checked with unequal values in both orders.
- tests/test_flow.py also runs ngspice: two candidates that differ only in the pair's width read different gains in one deck (R5), a deck whose candidates share their names stops the run, a deck with a cascode length under the kit's least isolates that candidate and keeps the other three, 40 instances in one deck pass the independence test, and a run resumes after its last generation and refuses changed settings. Logs in tests/cases/flow/ with a missing figure, a garbled figure, a NaN, an error line, a redefinition and a figure printed twice fail with their message, and so do a missing ngspice and bad options.
- tests/test_nsga.py checks dominance in both orders (feasible against infeasible, two infeasible ones), the fronts of a known set, crowding distances against a hand figure, survivors in both orders of the input, and children that stay in [0, 1] and repeat under a seed.

## Faults

| fault | patch | caught by |
|---|---|---|
| membership exponent inverted, d^-((m-1)/2) in place of d^-(2/(m-1)) | tests/faults/membership_exponent.patch | `make sizing-test`, the numpy membership cases |
| worst candidate picked | tests/faults/worst_candidate.patch | `make sizing-test`, the representative cases |

Both are [[fault]] entries of signoff/ota.toml, and signoff reports both caught.

## A first measurement on a synthetic population

The population is 64 candidates of the fifteen declared variables, each put on its grid. The known yield is a logistic function of the mean of four normalised variables (pair length and fingers, tail length, load length), 1 / (1 + exp(-10 (s - 0.35))), and every candidate draws 40 Bernoulli samples of it from a fixed seed. Its full Monte Carlo figure is the mean of those 40 samples. The nominal objectives are a FoM that falls with the pair and tail lengths and a gain that rises with the cascode, load and pair lengths, and the representatives are chosen by their ideal point. Generation 0 is uniform, and each later one moves every candidate a quarter of the way to a target drifting towards short pair and tail lengths, with a normal step of 0.06 per variable. All candidates count as feasible.

The table gives, per generation, the mean known yield, the spread of the full figures about their mean (sd), the RMS distance of the population from its mean in normalised units, and for each method the Monte Carlo runs spent and the RMS error against the full figure (eq. 8) [F1]. The last column is FUZYE at m = 2 clustering only the four variables that the yield is made of, as a control.

| gen | mean yield | sd | spread | FUZYE m = 2 | | FUZYE m = 1.2 | | k-means | | control | |
|---|---|---|---|---|---|---|---|---|---|---|---|
| | | | | runs | RMS | runs | RMS | runs | RMS | runs | RMS |
| 0 | 0.774 | 0.213 | 1.195 | 1 | 0.233 | 4 | 0.219 | 3 | 0.243 | 4 | 0.230 |
| 1 | 0.798 | 0.174 | 0.925 | 1 | 0.217 | 4 | 0.209 | 3 | 0.251 | 4 | 0.140 |
| 2 | 0.787 | 0.150 | 0.703 | 1 | 0.216 | 4 | 0.156 | 4 | 0.204 | 5 | 0.130 |
| 3 | 0.775 | 0.143 | 0.561 | 1 | 0.143 | 3 | 0.153 | 3 | 0.180 | 5 | 0.107 |
| 4 | 0.769 | 0.103 | 0.463 | 1 | 0.105 | 4 | 0.104 | 3 | 0.108 | 5 | 0.114 |
| 5 | 0.712 | 0.126 | 0.438 | 1 | 0.156 | 4 | 0.168 | 2 | 0.213 | 5 | 0.119 |
| 6 | 0.685 | 0.145 | 0.426 | 1 | 0.149 | 4 | 0.146 | 4 | 0.199 | 4 | 0.127 |
| 7 | 0.642 | 0.149 | 0.401 | 1 | 0.150 | 4 | 0.145 | 3 | 0.148 | 4 | 0.118 |
| 8 | 0.635 | 0.154 | 0.373 | 1 | 0.178 | 4 | 0.134 | 4 | 0.147 | 4 | 0.125 |
| 9 | 0.593 | 0.145 | 0.375 | 2 | 0.144 | 3 | 0.141 | 3 | 0.143 | 4 | 0.145 |

| method | Monte Carlo runs of 640 | reduction rate (eq. 12) | RMS yield error (eq. 8) | mean error |
|---|---|---|---|---|
| FUZYE, m = 2 | 11 | 98.3 % | 0.173 | +0.039 |
| FUZYE, m = 1.2 | 38 | 94.1 % | 0.161 | -0.015 |
| k-means | 32 | 95.0 % | 0.189 | +0.001 |
| FUZYE, m = 2, four yield variables (control) | 44 | 93.1 % | 0.140 | +0.002 |

The 40-sample figures themselves lie 0.067 RMS from the known yield [F1].

The paper reports an 89 % reduction at 3.05e-2 RMS error for its amplifier. Here every method saves more runs and errs 4.6 to 6.2 times more. Clustering on all fifteen variables does little better than giving every candidate the population's mean yield, whose error is the sd column: each such method errs at least as much as sd in seven or more generations of ten, and at most 0.021 less in the others. FUZYE at m = 2 finds one cluster in nine of ten generations, because its centres run together in fifteen variables (see above), so every candidate takes one representative's yield. At m = 1.2 and with k-means the clusters are real but follow all fifteen variables, eleven of which do not bear on this yield, and the control that clusters on the four yield variables errs less than sd in seven generations. Two readings follow for the flow on ngspice. Its clusters will be no better than the way the design variables bear on yield, so the real measurement must be made on our own amplifier before any reduction rate is counted on. And at m = 2 the method needs a population concentrated enough to hold clusters in fifteen variables, which a late generation of the search may give and an early one will not. This population is our own construction, and the paper's error comes from a genetic search on an amplifier, so neither figure predicts the other.

## Runs

| run | command | result |
|---|---|---|
| F1 | `tclsh study/yield_synthetic/synthetic.tcl` (about 20 s) | study/yield_synthetic/results.txt |
| F2 | `tclsh study/yield_synthetic/fuzziness.tcl` (about 9 s) | study/yield_synthetic/fuzziness.txt |
| Y1 | what `make sizing` runs in one go: `tclsh sizing/flow.tcl run build/sizing/Y1 -j 6`, stopped in generation 9 and resumed with `-j 7`, then `choose build/sizing/Y1 -j 8 -write 0` with its chosen sizes written by the same flow::write_sizes, and `full build/sizing/Y1 30 -j 7` (about 70 min on 8 cores) | study/yield_ota/Y1_progress.txt, Y1_cost.txt, Y1_full30.txt, Y1_choice.txt, and designs/ota_sizes.tcl |
| Y2 | `tclsh sizing/flow.tcl run build/sizing/Y2 -generations 30 -start "designs/ota_sizes.tcl study/yield_ota/hand_sizes.tcl" -j 7`, stopped by count after generation 16 had finished, so that `make sizing` (16 generations) gives the same run; then `full build/sizing/Y2 16 -j 4` and `choose build/sizing/Y2 -j 4` side by side | study/yield_ota/Y2_progress.txt, Y2_cost.txt, Y2_full16.txt, Y2_full16_candidates.txt, Y2_choice.txt, and designs/ota_sizes.tcl |
| E1, A1, M1 | `sh study/ota_layout_margin/run.sh` on run Y1's sizes, before run Y2 | study/ota_layout_margin/results_y1.txt |
| B1 | `tclsh study/yield_ota/batch_cost.tcl` (about 4 min on one core) | study/yield_ota/batch_cost.txt |
| I1 | `tclsh sizing/independence.tcl build/independence ss_1v62_125 40 gain_db 8`, also a case of tests/test_flow.py | printed |
| N1 | `make noise-budget`, its first line, on the sizes of run Y2 | study/ota_noise/referred.txt |
| N2 | `make noise-budget`, study/ota_noise/budget.py, on the sizes of run Y2 | study/ota_noise/budget.txt |
| O7 | `signoff run signoff/ota.toml` on the sizes of run Y1 (OTA and bias cell note) | build/signoff/ota/spec/values.csv, not committed |
| O8 | `signoff run signoff/ota.toml` on run Y2's sizes, on a clean clone (OTA and bias cell note) | build/signoff/ota/spec/values.csv, not committed |
| C1 | `.ci/run` on a clean clone, held to two cores with an empty HOME | its log, not committed |
| C2 | `.ci/run` on a clean clone of the commit that added the notes of run Y2, held to two cores with an empty HOME | its log, not committed |
