# dsm2 system study

dsm2_model.py is a discrete-time model of the modulator, one step per clock period, in differential volts. It is a Boser-Wooley loop of two delaying integrators with the 1-bit DAC into both, and the scripts beside it fix the coefficients, capacitors, amplitude and OTA figures the blocks are designed to. Every SNDR comes from benches/fft.py on the 4096 samples after 64 settling periods, with a coherent sine at bin 3.

## Model

    x1[n+1] = x1[n] + a1 (u[n] - v[n] VDD)
    x2[n+1] = x2[n] + b2 x1[n] - a2 v[n] VDD
    v[n]    = +1 if x2[n] >= threshold, else -1

Integrator 1 samples the input and takes the reference on the same capacitor, so a1 = b1 = Cs1/Ci1, b2 = Cs2/Ci2 and a2 = Cr2/Ci2. With a2 = 2 a1 b2 the ideal loop is y = z^-2 u + (1 - z^-1)^2 e, and tests/test_dsm2_model.py checks the bitstream against the textbook loop bit for bit. The non-ideal parts are these:

- Finite OTA gain, from charge conservation at the summing node (formula in `charge_transfer`), with the OTA input capacitance in the feedback factor.
- One-pole settling with a slew limit over 239 ns (244 ns less the non-overlap), with tau = 1/(2 pi ugf beta), after Malcovati et al., "Behavioral modeling of switched-capacitor sigma-delta modulators", IEEE Transactions on Circuits and Systems I, 2003 (formula in `settle`).
- A hard clip of both integrator outputs, and comparator offset and hysteresis.
- kT/C noise of 4kT/Cs1 per period at the input of integrator 1 and 4kT(Cs2 + Cr2)/Cs2^2 at x1, drawn from a fixed seed. Each side samples kT/C in both phases, and the two sides are uncorrelated.
- White noise on VDD - VSS at the DAC, for the reference study only.

Both OTAs are the same design, so `ugf` and `slew` are given on the heaviest integrating load and the lighter one gets them scaled by the load ratio.

## Running

Each script writes study/results/NAME.txt. The longest takes about 25 s on two cores.

    taskset -c 6,7 .venv/bin/python study/loop.py
    taskset -c 6,7 .venv/bin/python -m pytest tests/test_dsm2_model.py

| script | result |
|---|---|
| loop.py | SQNR against the NTF ratio, the coefficients and the swing histograms at 1.62 V |
| capacitors.py | noise budget, capacitor units, area estimate, OTA loads per phase |
| references.py | DAC references, supply noise, pin list |
| ota.py | SNDR against DC gain, ugf, slew rate, clip and the comparator, with the needed figures |
| settling.py | SNDR map over ugf and slew rate, the design point and the halved tail |
| spread.py | SNDR over 20 seeds per corner and the design target |
| amplitude.py | SNDR against amplitude, peak, overload and the bench amplitude |
| current.py | supply current per block at the ff 1.98 V corners |

## Assumptions

- OTA linear output range 0.6 V differential at 1.62 V, growing by the supply above it; swing allowed 0.48 V.
- OTA input 0.15 pF per side, CMFB capacitors 0.1 pF per output, 0.1 pF of wiring and bottom plates at each OTA output, 20 fF of comparator input.
- Unit capacitor 54 fF at its nominal value at every corner.
- A design just at the rows has A0 = 55 dB, 20 MHz on the heaviest integrating load and the slew rate of its tail at gm/Id = 15, with a comparator of 10 mV offset and 1 mV hysteresis.

## Not modelled

The OTA's thermal and flicker noise (a line of the budget), its second pole and phase margin, the first OTA's settling when it charges Cs2 in phase 1, charge injection, the on-resistance of the switches, clock jitter, capacitor mismatch and the MIM corners, and OTA gain that falls with swing.

## Wiring of the one-row pair

study/pair_wiring/ is apart from the modulator. variants.tcl draws lib_diffpair (nfet, 4 fingers per side) and lib_diffpair_p (pfet, 8 fingers per side) in twelve wirings, run.sh checks them with signoff, extracts them and reads the difference of capacitance between their A and B nets with benches/match_cap.tcl, first on signoff's extraction and then on our own at the typical corner and the two cap corners (benches/rc_corner.tcl). It writes study/pair_wiring/results.txt in about two minutes. doc/primitives.md (Wiring of the matched nets) gives the table and the choice.

    sh study/pair_wiring/run.sh > study/pair_wiring/results.txt

## OTA checks

Three studies check the OTA's bench figures against a second figure, on the netlists that `make blocks` writes. Each writes its results.txt and takes under a few minutes on two cores. doc/ota.md gives their figures as runs O2 to O4.

| script | result |
|---|---|
| study/ota_op/run.sh | operating point of every device at five corners, Table 2 margins, gain against gm and ro, ugf against gm over the load, fom and idd by hand, output swing, and the single-device probe |
| study/ota_transient/run.sh | the settled output common mode of the switched-capacitor CMFB against the bench's DC point, and the step response of the closed integrator against the bench's phase margin |
| study/ota_noise/run.sh | input-referred noise on the bench, flicker included, at five corners |
| study/ota_extracted/run.sh | on the extracted layouts at tt: ugf against gm over the output capacitance, and the first integrator's loop gain against its step response (about 10 minutes on two cores, runs X1 to X5 of doc/ota.md) |

## Comparator and clock generator checks

study/comparator_timing/ compares the comparator's regeneration time constant and the clock generator's non-overlap gap at tt with hand figures (`study/comparator_timing/run.sh build/spice build/signoff/comparator/netlists`, after `signoff run signoff/comparator.toml`), and decisions.sh checks the comparator's decision in each of 64 periods at a given tolerance and step. results.txt holds both, and doc/comparator.md gives them as runs H1, H2 and N1 to N3. The cost of both cells in the sndr bench's proxy is in study/proxy/cells.md, and study/proxy/clkgen_variants.sh runs the proxy with sizes of the clock generator varied.

## Yield flow on a synthetic population

study/yield_ota/ holds the yield flow's reports on the OTA, copied from its run folders by `make sizing`: the progress of run Y1 (one line per generation), its cost per generation (sizing/history.tcl), the full Monte Carlo of its last generation with FUZYE and k-means, and the choice of the design. batch_cost.tcl measures the cost of one deck against the count of OTA fixtures it holds (batch_cost.txt). study/ota_noise/referred.txt is the design's noise at the modulator's input at the five noise corners (`make noise-budget`), and budget.py injects it into the behavioural model at ss_1v62_125 and compares what fft.py reads with the hand figure (budget.txt).

study/yield_synthetic/ runs the yield flow's arithmetic of sizing/ without a simulator. synthetic.tcl draws 64 candidates of the OTA's declared variables over 10 generations of a drifting population, with a known yield and 40 Bernoulli samples per candidate, and prints the Monte Carlo runs and RMS yield error of FUZYE at m = 2 and 1.2, of k-means, and of FUZYE on the four yield variables alone. fuzziness.tcl shows where fuzzy c-means runs its centres together on 64 uniform points in fifteen variables. `make yield-synthetic` rewrites both results in about 30 s. doc/yield.md gives their figures as runs F1 and F2.
