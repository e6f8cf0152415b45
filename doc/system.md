# dsm2 system study

dsm2 is a Boser-Wooley loop of two delaying switched-capacitor integrators with the 1-bit DAC fed back into both. The DAC references are VDD and VSS, so the differential full scale is VDD peak at every corner, and the sndr bench drives a coherent sine at -6 dBFS of that full scale. With a1 = b1 = 1/16, b2 = 1/3 and a2 = 1/24 the loop has the textbook noise transfer function (1 - z^-1)^2 and both integrator outputs stay under 0.38 V differential up to -1 dBFS at 1.62 V [Y1]. The capacitors are whole 5 um by 5 um MIM units, and the first sampling capacitor is 216 fF. The figures below come from a discrete-time model of the loop (study/dsm2_model.py), read by the same SNDR reader as the sndr bench (benches/fft.py), and from a transistor-level proxy of the extracted modulator for the bench's cost. The design target is 78 dB at every corner, because one SNDR reading spreads by up to 2 dB [Y6]. One run of the sndr bench costs 27.7 core-minutes at tt on the proxy against a budget of 4 [P4], so the bench's cost stays open. Each figure names its run in brackets, and the runs are listed at the end.

## Model

The model takes one step per clock period in differential volts.

    x1[n+1] = x1[n] + a1 (u[n] - v[n] VDD)
    x2[n+1] = x2[n] + b2 x1[n] - a2 v[n] VDD
    v[n]    = sign(x2[n] - threshold)

It carries these non-ideal parts:
- finite OTA gain, from charge conservation at the summing node with the OTA's input capacitance in the feedback factor
- one-pole settling with a slew limit over 239 ns (the 244 ns half period less 5 ns of non-overlap), with tau = 1 / (2 pi ugf beta), after Malcovati and co-authors, "Behavioral modeling of switched-capacitor sigma-delta modulators" (IEEE Transactions on Circuits and Systems I, 2003)
- a hard clip of both integrator outputs, and comparator offset and hysteresis
- kT/C noise of 4kT/Cs1 per period at the first integrator's input and 4kT(Cs2 + Cr2)/Cs2^2 at x1, because each side samples kT/C in both phases and the two sides are uncorrelated

The OTA's own thermal and flicker noise, its second pole, charge injection, switch resistance, clock jitter and capacitor mismatch are not modelled. The noise budget keeps a line for the OTA's noise.

tests/test_dsm2_model.py holds the model to hand figures. The ideal model gives the textbook loop's bitstream bit for bit, a finite gain leaks by the textbook factor, a small step settles with tau and a large one slews, the sampled noise has the kT/C variance at two temperatures (a factor of 2 fails), and the clip and the comparator act in both directions.

## Loop and coefficients

The ratio r = a2 / (a1 b2) sets the noise transfer function, and a1 and b2 only scale x1 and x2. r = 2 (the textbook loop) reads within 1 dB of the best ratio from -6 to -3 dBFS [Y1], so it is kept. The swing allowed at 1.62 V is 0.48 V differential. The noiseless peaks up to -1 dBFS are 3.21 and 11.65 in units of the textbook loop, which bounds a1 at 0.092 and a1 b2 at 0.025 [Y1]. With room for noise and the OTA, and with ratios of whole units of which at most one count per array is odd, we take the values below.

| coefficient | value | capacitors per side (MIM units) |
|---|---|---|
| a1 = b1 | 1/16 | Cs1 / Ci1 = 4 / 64, one capacitor samples the input and takes the DAC reference |
| b2 | 1/3 | Cs2 / Ci2 = 8 / 24 |
| a2 | 1/24 | Cr2 / Ci2 = 1 / 24 |

Swing at 1.62 V and 125 degC, with kT/C noise, the OTA at 55 dB and 20 MHz and no clip, 8 seeds by 4 phases [Y1]:

| amplitude | x1 peak | x2 peak | share of x1 samples above half the allowed swing |
|---|---|---|---|
| -6 dBFS | 0.275 V | 0.149 V | 0.4 % |
| -3 dBFS | 0.322 V | 0.206 V | 1.9 % |
| -1 dBFS | 0.352 V | 0.376 V | 6.9 % |

The histograms by tenths of the allowed 0.48 V are in study/results/loop.txt. The feed-forward form is not needed.

## Capacitors and noise

The worst case for noise is 1.62 V and 125 degC, with the least full scale and the most kT. A -6 dBFS sine there is 0.812 V peak differential (0.330 V^2), and the 78 dB design target (see the spread below) allows 72.3 uV rms in the band. The budget below works in pooled powers over seeds [Y2].

| item | uV rms | S/N | share |
|---|---|---|---|
| quantisation, dithered | 39.1 | 83.3 dB | 29.3 % |
| kT/C of integrator 1, 4kT/(Cs1 OSR) | 28.2 | 86.2 dB | 15.2 % |
| kT/C of integrator 2, shaped | 4.8 | 101.6 dB | 0.4 % |
| OTA gain, settling, comparator, clip | 13.5 | 92.6 dB | 3.5 % |
| first OTA, thermal and flicker, allowed | 35.0 | 84.3 dB | 23.4 % |
| margin | 38.3 | 83.5 dB | 28.1 % |
| total | 72.3 | 78.0 dB | 100 % |

The simulated kT/C power (8.125e-10 V^2) is within 1 % of the formula (8.183e-10 V^2) [Y2]. A hand check of the first line: 4 x 1.381e-23 x 398 K / 216 fF / 128 = 7.95e-10 V^2, 86.2 dB below 0.330 V^2.

| capacitor | units per side | value at tt | role |
|---|---|---|---|
| Cs1 | 4 | 216 fF | samples the input in phase 1, takes VDD or VSS in phase 2 |
| Ci1 | 64 | 3.456 pF | first integrator feedback |
| Cs2 | 8 | 432 fF | samples x1 in phase 1 |
| Cr2 | 1 | 54 fF | VCM in phase 1, VDD or VSS in phase 2 |
| Ci2 | 24 | 1.296 pF | second integrator feedback |

That is 202 units and 10.9 pF in all. The arrays are estimated at 26 000 um2 from the drawn lib_caparray (integrator 1 as two per-side arrays, integrator 2 per side because both sides in one array would hold two odd counts), 52 % of the 0.05 mm2 stretch row [Y2]. Ci1 takes most of it, and the x1 swing sets Ci1 / Cs1. Going from 4 to 3 units of Cs1 saves about 1600 um2 for 0.3 dB of the budget.

Loads per side, with 0.15 pF of OTA input, 0.1 pF of CMFB capacitors and 0.1 pF of wiring at each output and 20 fF of comparator input assumed. The load is CL + (1 - beta) Ci, and ugf and tau are for the gm that gives 20 MHz on the heaviest integrating load (81.3 uS) [Y2].

| OTA | phase | drives | beta | load | ugf | tau |
|---|---|---|---|---|---|---|
| 1 | 1 | Cs2, which samples x1 | 0.958 | 0.776 pF | 16.7 MHz | 9.96 ns |
| 1 | 2, integrating | Ci1 with Cs1 at its input | 0.904 | 0.531 pF | 24.4 MHz | 7.23 ns |
| 2 | 1 | the comparator | 0.896 | 0.354 pF | 36.5 MHz | 4.87 ns |
| 2 | 2, integrating | Ci2 with Cs2 and Cr2 at its input | 0.671 | 0.647 pF | 20.0 MHz | 11.86 ns |

The heaviest integrating load is the second integrator's, not the first's as the plan assumed, so the ugf row and the OTA benches take 0.647 pF. The lightest load (0.354 pF) is where the phase margin is least.

## DAC references and pins

The references are VDD and VSS. VDD gives the DAC capacitors 0.24 pC a period at most on the mean (0.49 uA at ff and 1.98 V), which the supply's decoupling delivers without a buffer, while reference pins would need a buffer on the current budget or a clean external reference [Y3]. The full scale then tracks VDD, so the bench sets its amplitude in dBFS of each corner's VDD. The price is a quiet supply: sampled VDD - VSS noise enters like kT/C and costs 0.5 dB at 199 uV rms per period, and an in-band ripple of relative size e puts sidebands 20 log(e / 2) below the signal [Y3]. The bench drives VDD from an ideal source and cannot see this, so the datasheet must state it.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, and the upper DAC reference |
| VSS | supply | ground, and the lower DAC reference |
| CLK | input | 2.048 MHz clock |
| INP, INN | input | differential input at common mode VCM, 0 dBFS is VDD peak differential |
| VCM | input | VDD/2, for the input common mode, the top-plate and Cr2 resets and the CMFB reference |
| IBIAS | input | bias current of both OTAs through the bias cell, sunk by the bench |
| OUT, OUTB | output | bitstream, high for +1, and its complement |

## Input switch

doc/primitives.md found that the default gx_tgate (144 um of total width) reads 16.1 kohm at its worst input at ss_1v62_m40 (its run R13), near mid-supply where the modulator's input lies. With Cs1 = 216 fF and about 50 fF of bottom-plate and wiring capacitance, the input branch's time constant there is 16.1 kohm x 0.27 pF = 4.3 ns, and the 239 ns phase holds 55 of them. Bottom-plate sampling fixes the sampling instant with the early phase's top-plate switch, so the input switch's resistance, which changes by a factor of several hundred over the swing, enters only through settling, and exp(-55) leaves nothing of it. The default switch therefore serves the first integrator at its worst corner. This is a hand figure, not a run.

## OTA requirements

Each figure below is where SNDR falls 0.5 dB below the all-ideal 81.4 dB at ss, 1.62 V and 125 degC, with every other part ideal and 128 seeds pooled [Y4].

| figure | the loop needs | row or design | margin |
|---|---|---|---|
| DC gain | 32.9 dB | 55 dB | 22 dB |
| unity-gain frequency, heaviest integrating load | 0.97 MHz | 20 MHz | x 20.7 |
| slew rate, same load | 0.55 V/us | 16.8 V/us | x 30 |
| linear output range, differential | 0.28 V at -6 dBFS, 0.38 V at -1 dBFS | the OTA's gain falls below 55 dB within the -1 dBFS swing at 1.62 V and 125 degC (OTA and bias cell note, section Output swing, run O2 on the hand-sized OTA) | |
| comparator hysteresis | 3.3 mV | | |
| comparator offset | no loss up to 50 mV | | |

The design slew rate is that of an OTA just at 20 MHz with its tail from gm/Id = 15 in the input pair (10.8 uA on 0.647 pF). The OTA rows of the specification leave wide margins against the loop, and the comparator's hysteresis, not its offset, needs care (keep it under about 2 mV).

## Settling map and the tail fault

Across ugf from 0.25 to 40 MHz and slew rate from 0.5 to 60 V/us at ss, 1.62 V and 125 degC, with kT/C noise and the OTA at 55 dB, SNDR stays flat at 81.4 dB for ugf of 10 MHz and more at any slew rate from 2 V/us, and falls only under about 1 MHz or 1 V/us [Y5]. A linear settling error only scales the integrator gain, and a second-order loop tolerates that.

| design | tail | ugf | slew rate | SNDR pooled over 20 seeds | least single reading |
|---|---|---|---|---|---|
| just at the rows, gm/Id 15 | 10.8 uA | 20 MHz | 16.8 V/us | 81.3 dB | 78.9 dB |
| tail halved, strong inversion | 5.4 uA | 14.1 MHz | 8.4 V/us | 81.3 dB | 78.9 dB |
| tail halved, weak inversion | 5.4 uA | 10 MHz | 8.4 V/us | 81.3 dB | 78.9 dB |
| just at the rows, gm/Id 20 | 8.1 uA | 20 MHz | 12.6 V/us | 81.3 dB | 78.9 dB |
| tail halved, gm/Id 20 | 4.1 uA | 10 to 14.1 MHz | 6.3 V/us | 81.3 dB | 78.9 dB |

The halved designs read exactly what the nominal ones read, because every point lies on the flat part of the map. So a planted fault that halves the OTA's tail current cannot be expected to fail spec:sndr (finding R7). Only the OTA's ugf row can catch it, and only where the signed-off OTA sits within a factor of 2 (weak inversion) to 1.41 (strong inversion) of 20 MHz at the fault's corner. The tail fault keeps its sndr entry when dsm2 is built, and its item stays in signoff/pending with the figure it reaches.

## Spread of the SNDR reading

SNDR over 20 noise seeds at N = 4096 with the periodic Hann window, -6 dBFS, kT/C noise, the OTA just at its rows and a comparator of 10 mV offset and 1 mV hysteresis [Y6]:

| corner | mean | sigma | least | greatest | pooled |
|---|---|---|---|---|---|
| ss_1v62_125 | 81.59 dB | 1.77 dB | 78.87 dB | 85.27 dB | 81.26 dB |
| tt | 81.64 dB | 1.84 dB | 76.32 dB | 84.75 dB | 81.21 dB |
| ff_1v98_m40 | 82.78 dB | 2.00 dB | 79.86 dB | 87.45 dB | 82.39 dB |

The reading spreads by up to 2.0 dB, more than the 1.2 dB the plan assumed (finding R8), and fft.py's own tests see 1.75 dB on white noise. A single run reads under 72 dB with a chance of about 0.1 % when its mean is 72 + 3 x 2.0 = 78 dB, so the design target is 78 dB at every corner, OTA noise included. The limit stays at 72 dB. The pooled figures read about 0.4 dB under the mean of the readings, so a budget in pooled powers errs on the safe side.

## Amplitude

SNDR against amplitude at tt, 16 seeds pooled [Y7]:

| dBFS | -60 | -30 | -18 | -12 | -9 | -6 | -5 | -3 | -2 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| SNDR, dB | 27.9 | 59.0 | 71.7 | 76.6 | 80.5 | 81.1 | 82.7 | 81.8 | 79.4 | 72.0 | 46.2 |

The peak is 82.7 dB at -5 dBFS and the loop overloads (6 dB under the peak) at -1.5 dBFS. SNDR stays within 2.5 dB of the peak from -9.5 to -2.5 dBFS. The sndr bench drives -6 dBFS of the corner's full scale (finding R9), 1.6 dB under the peak and 4.5 dB away from overload, so a gain error of the capacitors or the OTA cannot push it over. The figure is a lower bound of the peak SNDR. At 1.62 V the swings at -6 dBFS are 0.28 V and 0.15 V against the allowed 0.48 V.

## Current budget

At the ff corners and 1.98 V, in uA from VDD [Y8]:

| block | -40 degC | 125 degC | plan |
|---|---|---|---|
| OTA 1 | 32.5 | 32.5 | 80 |
| OTA 2 | 32.5 | 32.5 | 80 |
| bias cell | 15.0 | 15.0 | 20 |
| comparator | 0.5 | 0.5 | 40 with clocks and drivers |
| clocks and switch drivers | 5.7 | 5.7 | |
| DAC charge | 0.5 | 0.5 | |
| leakage | 0 | 1.0 | |
| total | 86.7 | 87.7 | 220 |
| margin against 250 uA | 163 | 162 | 30 |

Each OTA line takes gm = 2 pi x 1.5 x 20 MHz x 0.647 pF (50 % over the ugf row), gm/Id = 15 in the input pair, and half of the OTA's current in the pair. The bias currents come from IBIAS, so they do not change with the corner. The switches' gates (0.63 pF) are estimated at 1.8 fF per um of width, with 30 % for the drivers. The input sources and VCM deliver no mean current, because the two sides take equal and opposite charge each period. The plan's 80 uA per OTA assumed 20 MHz on 1.9 pF, three times the load found here.

## SNDR reader

benches/fft.py reads the bitstream the sndr bench writes (bitstream.txt, 4160 lines of time and OUT voltage, one per clock period) and the bench's log (run.log). It fails on a file of any other length, on spacing off 1/fs by more than 0.1 %, on a sample between 20 % and 80 % of VDD, on a garbled line and on a missing file. It skips the 64 settling periods, applies the periodic Hann window 0.5 - 0.5 cos(2 pi n / N) to N = 4096 samples, and fails unless bin 3 is the largest in-band bin. The band is bins 1 to 16 (500 Hz to 8 kHz). Bins 0 and 1 hold the offset and bins 2 to 4 the signal, so the noise under those five bins is taken as the mean of bins 5 to 16, and the in-band noise is 16 times that mean (case S5). The signal is the sum of bins 2 to 4 less the noise under them. idd_ua is the sum of the `delivered_` currents the bench prints, with a source that sinks on the mean counted as zero (case S4).

Its tests compare it with hand figures: a sine in white noise of known variance reads within 0.3 dB of (A^2/2)/(sigma^2/128) with powers averaged over 64 draws, counting only the twelve noise bins would read 1.25 dB high, a noiseless sine reads above 150 dB (finding L1), and an ideal second-order loop at -12 dBFS reads within 3 dB of the textbook SQNR with quantiser noise of variance 1/3 [Y9]. The mean of bins 5 to 16 cannot see the rise of flicker noise under bins 1 to 4, so pure 1/f noise reads 2.86 dB high. That case fails and stands as miss:fft_flicker in signoff/pending. It matters where the first OTA's flicker noise is injected into the sndr bench (case S2), whose budget line must then be met with room for it.

## Cost of the sndr bench

We measure the cost on a transistor-level proxy of dsm2 at the size its extracted netlist will have (study/proxy/, with its own README). It has the loop and capacitors of this note, two single-stage OTAs (a lib_diffpair2 pair on a lib_mirror tail with PMOS loads) with switched-capacitor CMFB, a StrongARM comparator with an SR latch, a transistor-level non-overlapping clock generator driven by one CLK source with 1 ns edges, the DAC on VDD and VSS, and one trrandom source per sampling branch that steps once per period. It holds 305 MOSFETs, every finger and dummy counted. The switches, the input pairs and the mirrors are the extracted netlists of the library cells (lib_tgate, lib_diffpair2, lib_mirror), and the 115 plain devices get wiring resistors and capacitors at the density of those cells, so the netlist carries 5635 wiring resistors and 962 capacitors. The deck takes signoff's model header and start-up lines for the corner, runs 4160 periods on one core with one thread, saves only OUT, the integrator outputs and the source currents, and writes bitstream.txt and the delivered_ currents for fft.py. The figures below are CPU time (user and system) and peak RSS from `/usr/bin/time -v`, taken while other runs of this study loaded the remaining cores. Each run is a row of study/proxy/runs.tsv with its command.

Full 4160-period runs at tt with capacitance-only wiring unless the table says rc. SNDR is benches/fft.py's reading, and where several noise seeds were run the table gives their readings and the SNDR of the pooled powers.

| run | wiring | tmax, reltol | abstol, vntol, chgtol | CPU | peak RSS | points per period | iterations per point | SNDR |
|---|---|---|---|---|---|---|---|---|
| P1 | c | 20 ns, 2e-3 | 1e-10, 1e-5, 1e-13 | 9.5 to 10.6 min | 280 MB | 63 | 4.5 | 65.7, 37.3, 53.0, 66.0, 65.7 dB over seeds 1 to 5, 44.2 dB pooled |
| P2 | rc | 20 ns, 2e-3 | 1e-10, 1e-5, 1e-13 | 36.6 min | 282 MB | 63 | 4.5 | 68.2 dB |
| P3 | c | 50 ns, 5e-3 | 1e-10, 1e-5, 1e-13 | 8.8 min | 276 MB | 45 | 5.2 | 24.7 dB |
| P4 | c | 10 ns, 1e-3 | 1e-10, 1e-5, 1e-13 | 27.5 to 27.8 min | 291 MB | 96 | 8.7 | 78.4, 82.9, 74.2, 76.4 dB over seeds 1 to 4, 77.0 dB pooled |
| P5 | c | 10 ns, 2e-3 | 1e-10, 1e-5, 1e-13 | 22.3 to 22.9 min | 290 MB | 87 | 7.3 | 66.3 and 66.3 dB over seeds 1 and 2 |
| P6 | c | 2 ns, 1e-4 | 1e-12, 1e-6, 1e-14 | over 150 min at seed 1 and over 90 to 111 min at seeds 2 to 4, stopped | | | | not read |
| P7 | c | 10 ns, 1e-3 | 1e-12, 1e-6, 1e-14 | over 53 min, stopped | | | | |

At the other two CI corners [P8 to P12]. P10 to P12 run the first 1040 periods only, and four times that over-reads tt's full run (P4) by 10 %, so the full-run figure is estimated as 3.65 times the quarter:

| run | corner | settings | CPU | peak RSS | points per period | iterations per point | SNDR |
|---|---|---|---|---|---|---|---|
| P8 | ss_1v62_125 | as P1 | 24.3 min | 285 MB | 72 | 10.2 | 40.2 dB |
| P9 | ff_1v98_m40 | as P1 | 34.7 min | 289 MB | 92 | 12.6 | 68.6 dB |
| P10 | tt, 1040 periods | as P4 | 7.6 min | 269 MB | 97 | 9.4 | not read |
| P11 | ss_1v62_125, 1040 periods | as P4 | 3.8 min, about 14 min for a full run | 268 MB | 89 | 4.5 | not read |
| P12 | ff_1v98_m40, 1040 periods | as P4 | 10.0 min, about 36 min for a full run | 271 MB | 120 | 10.0 | not read |

- A maximum step of 20 ns is too coarse. Over five seeds P1 reads from 37 to 66 dB, while P4 at 10 ns reads 74 to 83 dB (3.7 dB sigma over four seeds, against 1.8 dB over 20 seeds of the behavioural model [Y6]), and P5 at 10 ns and reltol 2e-3 reads 66.3 dB at both seeds, a floor of its own. At 20 ns some decisions of the latch land late in the simulation, and P1 sampled at 0.75 of the period caught two samples of OUT between the rails, which fft.py refused. Looser still does not pay: P3 saves 16 % of P1's cost and reads 24.7 dB.
- The settings we keep for the sndr bench are P4's, `reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 trtol=7 method=trap maxord=2 klu`, tmax 10 ns, with the proxy's `rshunt=1e12` and start-up conditions. No tight run finished in the time we had (P6), and its first 520 periods had taken over 18 CPU-minutes against 4.2 for P4's [P13], so P4 is not compared with a tight reference. Its readings agree with the behavioural model's scatter, and the looser P1, P3 and P5 each fall far below them.
- Four core-minutes is not reached. The best credible figure is 27.7 core-minutes at tt, about 14 at ss_1v62_125 and about 36 at ff_1v98_m40. The cold fast corner is the slow one, as it was with 20 ns steps (P9). Peak memory is under 300 MB in every run, of which about 250 MB is ngspice and the PDK's models before the first time point.
- What limits it is the count of Newton iterations. One iteration of P1 takes 0.53 ms, of which 72 % is loading the 305 BSIM4 instances and 13 % the KLU factorisation. A period holds about a dozen fast edges (CLK, four phases and their complements, the latch, the SR latch, the DAC drivers and the noise step). At tt they take 63 time points per period at 4.5 iterations each with a 20 ns step, and 96 at 8.7 with 10 ns. With 20 ns steps the iterations per point rise to 10 at ss and 13 at ff. With 10 ns steps they are 4.5 at ss and 10 at ff, against 9.4 at tt over the same 1040 periods, and the cost follows them. Four minutes allows 108 iterations per period at this cost per iteration, two time points per edge, so no tolerance reaches it.
- The wiring resistors cost a factor of 3.5 (P2 against P1) through a larger matrix, for nothing this bench can see: their time constants are picoseconds against a 239 ns phase, and the switches' kilohms dominate every branch. So dsm2 is extracted with capacitance only (signoff's default) for the sndr bench, while the OTA and the matched cells keep "rc" where DC offsets matter.
- The proxy at P4 reads 77.0 dB pooled over four seeds at tt, against 81.2 dB pooled from the behavioural model at the same amplitude [Y6]. Its OTA is not designed (a plain pair with PMOS loads) and its reading of ss_1v62_125 falls to 40 dB, so this is a check of the model's order of magnitude at tt only.
- The first proxy (dsm2_proxy_half.sp, with the plan's gains of 0.5 and 1 pF) read 38 to 43 dB, because its integrator swings reach 0.45 V per side, beyond what its OTA holds linearly. That is the swing limit of this note seen at transistor level. Its runs with wiring resistors cost 50 to 73 core-minutes at tt.

With P4's settings the three CI corners and one fault corner at tt need about 27.7 + 14 + 36 + 27.7 = 105 core-minutes, 53 minutes on two cores, which does not fit the 60-minute budget next to the rest of CI. The sndr cost stays open as pending row dsm2:sndr_cost. The CI corners are locked, so the dsm2 issues must bring the cost down, with fewer iterations per edge in the clock generator and the latch and fewer devices, and measure it again on the real netlist.

### With the project's comparator and clock generator

The proxy was run again with the extracted comparator and clock generator of signoff/comparator.toml in place of its own (study/proxy/, note Cost of the comparator and clock generator in the proxy, 520 periods projected to 4160). P4's settings are not credible with that comparator: its latch flips after deciding at chgtol 1e-13, and a full run read 18 to 25 dB. With chgtol 1e-14 (settings t10r3c) a run with the cells as signed off projects to 41.0 core-minutes at tt, 38.9 at ss_1v62_125 and 74.8 at ff_1v98_m40, against 38.8, 15.9 and 44.6 for the proxy as it is at P4's settings on the same machine. A full run with them at tt reads 81.3 dB. At ff the clock generator driving the switches adds about 1000 Newton iterations a period, and at tt the switches are the largest share. The comparator and clock generator note (section Cost in the sndr bench) gives the figures and the order in which the dsm2 issues must take them.

## Runs

| run | command | output |
|---|---|---|
| Y1 | `.venv/bin/python study/loop.py` | study/results/loop.txt |
| Y2 | `.venv/bin/python study/capacitors.py` | study/results/capacitors.txt |
| Y3 | `.venv/bin/python study/references.py` | study/results/references.txt |
| Y4 | `.venv/bin/python study/ota.py` | study/results/ota.txt |
| Y5 | `.venv/bin/python study/settling.py` | study/results/settling.txt |
| Y6 | `.venv/bin/python study/spread.py` | study/results/spread.txt |
| Y7 | `.venv/bin/python study/amplitude.py` | study/results/amplitude.txt |
| Y8 | `.venv/bin/python study/current.py` | study/results/current.txt |
| Y9 | `.venv/bin/pytest tests/test_fft.py` | the test report |

| P1 | `study/proxy/run.sh v2c_t20r2a_tt tt t20r2a`, and `v2c_t20r2a_tt_sN tt t20r2a 4160 N` for seeds 2 to 5 | build/study/proxy, rows of study/proxy/runs.tsv |
| P2 | `WIRING=rc study/proxy/run.sh v2rc_t20r2a_tt tt t20r2a` | the same |
| P3 | `study/proxy/run.sh v2c_t50r5a_tt tt t50r5a` | the same |
| P4 | `study/proxy/run.sh v2c_t10r3a_tt_sN tt t10r3a 4160 N` for seeds 1 to 4 | the same |
| P5 | `study/proxy/run.sh v2c_t10r2a_tt_sN tt t10r2a 4160 N` for seeds 1 and 2 | the same |
| P6 | `study/proxy/run.sh v2c_t2r4_tt tt t2r4`, and seeds 2 to 4, stopped | the same |
| P7 | `study/proxy/run.sh v2c_t10r3_tt tt t10r3`, stopped | the same |
| P8, P9 | `study/proxy/run.sh v2c_t20r2a_ss ss_1v62_125 t20r2a`, and the same at ff_1v98_m40 | the same |
| P10 to P12 | `study/proxy/run.sh v2c_t10r3a_CORNER_1040 CORNER t10r3a 1040` at tt, ss_1v62_125 and ff_1v98_m40 | the same |
| P13 | `study/proxy/run.sh v2c_t10r3a_tt_520 tt t10r3a 520` and `v2c_t2r4_tt_520 tt t2r4 520`, the second stopped | the same |

The proxy runs were made with other runs of the study on the remaining cores of an 8-core machine, and the same run read 569 s and 634 s of CPU at two times (P1 and its copy sampled at 0.75 of the period), so their CPU figures carry about 10 %. The first seed of P1, and P2, P3, P6, P7, P8 and P9, were run by a copy of run.sh outside the repository, and the generator in study/proxy writes their decks again byte for byte.

`make study` runs Y1 to Y8 (about 70 s on two cores), and a second run rewrote every result file unchanged.
