# Cost proxy of the sndr bench

The proxy is a working transistor-level dsm2 of the size its extracted netlist is expected to have. We use it to measure what one 4160-period run of the sndr bench costs in ngspice and which simulator settings bring that cost down without moving the SNDR. It is not a design of the modulator, and its sizes are only what makes the loop run at tt.

## Design

The loop is the Boser-Wooley form of two delaying integrators, fully differential, with the 1-bit DAC fed back into both. Each integrator samples on the bottom plate in phi1 (top plate to VCM on phi1e, bottom plate to the input on phi1), and in phi2 the bottom plate goes to the DAC reference and the top plate to the summing node (phi2, phi2e). The DAC references are VDD and VSS, driven by two inverters from the comparator's SR latch, so the differential full scale is VDD.

There are two netlists. dsm2_proxy.sp has the capacitors of doc/system.md, with a separate reference capacitor Cr2 in the second integrator. dsm2_proxy_half.sp is the first proxy, with integrator gains of 0.5. Its integrator swings reach about 0.45 V per side, which its single-stage OTA does not hold linearly, so it reads only about 40 dB. Its runs are kept because they measured the cost with the wiring resistors.

| item | dsm2_proxy.sp | dsm2_proxy_half.sp |
|---|---|---|
| Cs1, Ci1 per side | 216 fF, 3.456 pF (a1 = b1 = 1/16) | 1 pF, 2 pF (a1 = b1 = 0.5) |
| Cs2, Cr2, Ci2 per side | 432 fF, 54 fF, 1.296 pF (b2 = 1/3, a2 = 1/24) | 0.25 pF, none, 0.5 pF (a2 = b2 = 0.5) |

| item | value |
|---|---|
| CMFB capacitors | 0.1 pF fixed, 0.05 pF switched |
| IBIAS | 10 uA, sunk by the bench |
| OTA tail | 40 uA each |
| capacitors | sky130_fd_pr__cap_mim_m3_1, square |

- Clock generator: two cross-coupled NOR gates with inverter chains, driven by CLK. Each chain gives the early phase, its complement, the late phase and its complement.
- OTA: lib_diffpair2 as the input pair, lib_mirror as the tail, two PMOS loads per side, and a switched-capacitor CMFB on the load gates made of transmission gates and MIM capacitors. Its reference VBREF is a PMOS diode at the load's current density.
- Bias: the bench sinks IBIAS from the diode side of lib_mirror_p, whose output feeds lib_mirror_diode. That diode sets the tails and the VBREF branch.
- Comparator: StrongARM latch that evaluates while phi1e is low, followed by an SR latch of two NAND gates (OUT, OUTB).
- Switches: lib_tgate for every bottom-plate switch of the first integrator and for the second integrator's bottom plate in phi2 (to VCM in dsm2_proxy.sp, to the DAC reference in dsm2_proxy_half.sp), plain transmission gates for the second integrator's input and for Cr2, and single NMOS devices on the top plates.
- Sampled noise: one trrandom source per sampling branch in series with VCM at the top-plate switch, gaussian with sigma = sqrt(kT/Cs) at the corner temperature. It steps once per period at 0.7 of the period, in phi2 while the switch is open.

The hand-written netlists are dsm2_proxy.sp and dsm2_proxy_half.sp. Extracted cells are included from build/signoff/guarix/netlists and never copied here (`make lib`, then `signoff run signoff/guarix.toml --only pex`, rebuilds them).

## Size

dsm2_proxy_half.sp:

| part | MOSFETs | resistors | capacitors |
|---|---|---|---|
| extracted cells (6 lib_tgate, 2 lib_diffpair2, 2 lib_mirror, lib_mirror_p, lib_mirror_diode) | 190 | 3770 | 570 |
| plain devices | 107 | 1725 | 331 |
| MIM plate parasitics | | | 32 |
| total | 297 | 5495 | 933 |

That netlist has 16 MIM capacitors and 3059 circuit equations. dsm2_proxy.sp adds the eight Cr2 switches and two MIM capacitors, for 305 MOSFETs, 5635 resistors, 962 capacitors and 18 MIM capacitors. Every finger and dummy of a cell counts as its own MOSFET, as Magic writes them.

Plain devices get wiring at the density of lib_tgate, lib_diffpair2 and lib_mirror together (19.6 resistors and 3.1 capacitors per MOSFET, 5.4 internal nodes). proxy.py gives each plain device its own drain, gate and source nodes, a midpoint on drain and source, resistors from the net to these nodes, mesh resistors to earlier devices on the same net, and coupling capacitors between its nets. Resistor and capacitor values are drawn with a fixed seed from the values of those three cells, the direct paths from the lower half. The first device on a net has nothing to mesh with, so the plain devices reach 16.1 resistors per MOSFET and the whole proxy 18.5. Each MIM capacitor gets plate capacitance to VSS in the ratio lib_caparray shows.

## Wiring resistance

signoff extracts a cell with capacitance only unless its configuration asks for "rc". With `--wiring c` (the default) proxy.py shorts every wiring resistor of the extracted cells and of the plain devices (short_wiring.py), which leaves the capacitors on the merged nets, as a "c" extraction would. With `--wiring rc` the resistors stay.

## Testbench and output

proxy.py writes run.sp with the header of the signoff deck of the corner (from build/signoff/guarix/spec/tgate_ron/CORNER/run.sp), a .spiceinit with the signoff start-up lines and `num_threads=1`, and this bench:

| source | value |
|---|---|
| VDD, VSS, VCM | corner VDD, 0, VDD/2 |
| IBIAS | 10 uA sink, with a 0 V source to measure it |
| CLK | pulse, 1 ns edges, 488.28 ns period, high first |
| INP, INN | VDD/2 +- VDD/4 sine at 1500 Hz (bin 3 of 4096, -6 dBFS) |

The run is `tran` from 0.45 of the first period to 0.45 of the last (`--sample-at`, 0.75 for the first proxy's runs), and `linearize` gives bitstream.txt with one OUT sample per period. The log prints delivered_vdd, delivered_vcm and delivered_ibias as the mean current into the proxy over the last 4096 periods, so benches/fft.py reads the run folder as it will read the sndr bench.

The summing nodes and the CMFB gates have no DC path. They are held at VDD/2 and at 1.25 V below VDD by .ic for the operating point only, and OUT starts low. `rshunt=1e12` is set in every run because without it gmin stepping fails on the wiring meshes and the transient start can hang for many minutes. It leaks 1 pA at most, which the CM correction of the integrators removes every period.

## Running

    [PROXY=dsm2_proxy] [WIRING=c] [SAMPLE_AT=0.45] [CORES=2-5] study/proxy/run.sh NAME CORNER SETTINGS [PERIODS] [SEED]

The run folder is build/study/proxy/NAME. The settings are rows of settings.tsv. The script pins ngspice to the cores given (2 to 5 unless CORES says otherwise), measures it with `/usr/bin/time -v`, runs benches/fft.py on a full run and writes a row to runs.tsv. spread.py gives the scatter of the SNDR reading of an ideal loop with the same gains (`.venv/bin/python study/proxy/spread.py`).

OPTIONS passes further options to proxy.py:

| option | effect |
|---|---|
| `--signoff DIR` | signoff output whose netlists/ and tgate_ron decks are used (build/signoff/guarix by default) |
| `--clkgen FILE` | the project's clkgen from FILE replaces the clock generator |
| `--comparator FILE` | the project's comparator from FILE replaces the StrongARM and SR latches (INP x2p, INN x2n, CLK phi1, D OUT, DB OUTB) |
| `--comparator-clock PHASE` | the phase on the comparator's CLK in place of phi1 (phi1eb makes it decide at the end of phase 1, as the timing plan of dsm2 does) |
| `--ideal-clocks` | eight pulse sources replace the clock generator |
| `--ideal-edge S` | rise and fall time of the ideal phases (1 ns by default) |
| `--stand-in PART` | a stand-in replaces PART (switches, otas, comparator, flipflop or dac), repeatable |
| `--checkpoints N,M` | logs the CPU time and the counts so far at these periods |
| `--loop-check` | logs the range of both integrators' differential and common-mode outputs |
| `--save-waves` | writes the saved vectors to waves.raw |

The project's cells are taken by port name, and a copy goes into the run folder with its sha256 in proxy.json. An ideal phase rises 5.5 ns after the CLK edge that starts it and falls 0.5 ns (early) or 2.5 ns (late) after the edge that ends it, so the non-overlap is 2 ns. They are kept 0.5 ns clear of the CLK breakpoints because two breakpoints an ulp apart stop ngspice. The stand-ins are for the cost breakdown only and are never part of a cell:

| part | stand-in |
|---|---|
| switches | every lib_tgate, transmission gate and single-device switch becomes an ngspice `sw` switch on its gate, 232 ohm for lib_tgate (its tgate_ron at tt) and 22.3 kohm um over the width for an NMOS (twice that for a PMOS) |
| otas | dsm2_ota_linear of stand_ins.sp, 150 uS from the input difference into 1 Mohm and 0.2 pF on each side (a differential gain of 300), with a 100 uS common-mode loop to VCM in place of the CMFB |
| comparator | x2p - x2n is held on 100 fF through a 10 kohm conductance that a tanh of phi1 turns on while phi1 is high, and an XSPICE adc_bridge and dac_bridge take its sign to OUT and OUTB with 1 ns edges |
| flipflop | an XSPICE d_dff takes the sign of x2p - x2n on the rising edge of phi1, and a dac_bridge drives OUT and OUTB with 1 ns edges |
| dac | refp and refn follow OUT and OUTB through unity-gain VCVS |

With CELL=clkgen or CELL=comparator, run.sh writes the bench of that cell alone with cell.py (`OPTIONS="--netlist FILE ..."`), driven and loaded as in dsm2. `--save-all` there writes every node to waves.raw, and edges.py counts each node's crossings of mid-supply per period (`.venv/bin/python study/proxy/edges.py RUN/waves.raw --vdd 1.8`). record.py adds the Newton iterations, points and iterations per period, the CPU time per period after the first checkpoint and a 4160-period projection to runs.tsv for these runs. The findings are in cells.md.

## Cost of the first proxy at tt

This section and the next two are about dsm2_proxy_half.sp with its wiring resistors. The runs of dsm2_proxy.sp, the settings kept for the sndr bench and the cost at the three CI corners are in doc/system.md (Cost of the sndr bench).


Every figure below is from one ngspice process on one core, CPU time as user plus system from `/usr/bin/time -v`. Other runs of this study ran on the remaining cores for the whole time, so the figures may read some percent high. The SNDR is from benches/fft.py on the full 4160-period run. The full table with the settings and commands is runs.tsv.

| run | tmax | reltol | abstol, vntol, chgtol | CPU | points per period | SNDR | against ref |
|---|---|---|---|---|---|---|---|
| ref_tt | 10 ns | 1e-3 | 1e-12, 1e-6, 1e-14 | 73.4 min | 114 | 43.1 dB | |
| t10r3a_tt | 10 ns | 1e-3 | 1e-10, 1e-5, 1e-13 | 50.4 min | 90 | 38.4 dB | -4.6 dB |
| t20r2a_tt | 20 ns | 2e-3 | 1e-10, 1e-5, 1e-13 | 40.4 min | 63 | fft.py refuses it | |
| loose_tt | 50 ns | 5e-3 | 1e-9, 1e-4, 1e-12 | 33.0 min | 40 | fft.py refuses it | |

- The reference is not tight. At reltol 1e-4 and tmax 1 ns to 5 ns one run would take 3 to 6 hours (2.8 s a period at 5 ns in a 10-period screen, 3.9 s at 1 ns over 300 periods in tight_tt_300 with 661 points a period), which did not fit the time we had. ref_tt is ngspice's default tolerances with tmax 10 ns.
- No setting we tried reached 4 CPU-minutes, and none cheaper than ref_tt stayed within 0.5 dB of it. Loosening abstol, vntol and chgtol by ten read 4.6 dB lower, with the third harmonic up from -46.1 dBc to -42.6 dBc. One pair of readings cannot prove the loss, because the difference of two readings scatters by about 2.7 dB (see Findings), but the harmonic points the same way, so we keep these three tolerances at their defaults. We did not separate them.
- At tmax 20 ns and above the StrongARM latch can sit at its balance point for a whole period in the simulation, so OUT reads between the rails at 0.75 of the period (4 samples at t20r2a, 19 at loose). fft.py rejects such a run, which is the right outcome.
- Gear (order 2) took 44 % more time points and 23 % more CPU than trap in a 10-period screen, and Sparse 1.3 took 57 % more CPU than KLU for the same points. Both were dropped.
- Cost is close to linear in periods. The 10-period screens read 0.65 s and 1.26 s a period for t10r3a and ref, the full runs 0.73 s and 1.06 s.

## What limits the cost of the first proxy

One Newton iteration of the 3059-equation matrix takes 1.85 ms. Of that, 55 % is device evaluation (297 BSIM4 instances), 31 % is the KLU factorisation (24k non-zeros, 56k after fill-in) and 4 % the solve. ref_tt takes 114 time points a period at 4.4 iterations each (14 % of the points rejected). A period holds about a dozen edges (CLK, four phases with their complements, the comparator, the SR latch, the DAC drivers and the noise step), and each edge needs several points.

Four CPU-minutes is 58 ms a period, about 31 iterations at this matrix size. That is under three iterations per edge, so it cannot be reached by tolerances alone. It needs fewer equations (wiring reduced before simulation), fewer device evaluations, or a shorter run.

## Corners of the first proxy

The corners were started with t10r3a before ref_tt had finished, on the guess that looser absolute tolerances would hold the SNDR. They did not (see above), so these are the corner figures of a setting we do not recommend, and no corner was run at the ref settings.

| run | corner | CPU | peak RSS | points per period | SNDR |
|---|---|---|---|---|---|
| t10r3a_tt | tt, 1.8 V, 27 C | 50.4 min | 287 MB | 90 | 38.4 dB |
| t10r3a_ss | ss, 1.62 V, 125 C, R and C high | 48.5 min | 287 MB | 89 | 39.2 dB |
| t10r3a_ff | ff, 1.98 V, -40 C, R and C low | over 121 min, unfinished | 273 MB so far | | not read |

The ff run was stopped at the end of the time we had, after 121 CPU-minutes against 50 at tt and ss, so ff is the slow corner. Peak memory stays under 300 MB in every run, of which about 250 MB is ngspice and the PDK models before the first time point.

With the wiring resistors the first proxy costs about 75 CPU-minutes a run at tt at ref_tt's settings. dsm2_proxy.sp with capacitance-only wiring reads 74 to 83 dB at 27.7 CPU-minutes (doc/system.md).

## Findings

- The proxy's SNDR is about 40 dB, against 80 dB for the ideal loop at the same gains and the same reader. The in-band spectrum shows HD3 at -43 to -46 dBc and a flat floor near -50 dB a bin, so the single-stage OTA is not linear over the integrator swing that gains of 0.5 demand (0.45 V a side). The cost figures stand, but the SNDR comparisons are between readings of a distortion-limited loop.
- The SNDR of one 4096-sample reading scatters by 1.9 dB (one standard deviation, 40 seeds, spread.py) for an ideal loop with these gains when only the noise seed changes, so a 0.5 dB criterion cannot be checked with single runs. Two runs at different settings agree bit for bit only until the first marginal comparator decision (period 139 for t10r3a_tt against ref_tt).
- The summing nodes have no DC path, and without `.ic` and `rshunt` the operating point either converges to a state with the OTA inputs near ground or does not converge.
- Two breakpoints an ulp apart stop ngspice with "Timestep too small" (trrandom stepping exactly at the CLK edge did this at the third period), so the noise steps at 0.7 of the period.
