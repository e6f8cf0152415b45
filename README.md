# Guarix

Guarix is a Magic Tcl library of analog layout primitives for the sky130 PDK, and the second-order switched-capacitor delta-sigma modulator (dsm2) that it was built to carry. Each primitive is a Tcl generator that takes a parameter dict, draws its layout in Magic and writes its SPICE subcircuit from the same dict, and has an xschem symbol. The plan of the modulator, its OTA and the yield flow that sizes the OTA is in the architecture notes that come with the project.

| cell | contents | ports |
|---|---|---|
| gx_mos | one nfet_01v8 or pfet_01v8 finger row with shared diffusion | D G S B |
| gx_diffpair | common-centroid pair, A B B A in one row or A B B A over B A A B in two rows, dummies at both ends, A and B wired alike | DA DB GA GB S B |
| gx_mirror | ratioed mirror of M:N units placed symmetrically in one row, dummies at both ends | DREF DOUT G S B |
| gx_tgate | transmission gate, an nfet_01v8 in a ptap ring and a pfet_01v8 in an ntap ring in parallel from A to Z | A Z EN ENB VDD VSS |
| gx_caparray | cap_mim_m3_1 units in integer ratios, placed common-centroid inside a ring of dummy units | TOP1 BOT1 TOP2 BOT2 ... B |
| gx_ring_ptap, gx_ring_ntap | closed ring of p+ tap in the substrate or n+ tap in an n-well, strapped in li and met1 | the ring's net |
| gx_shared_ring | test arrangement of two `ring 0` transistors in one tap ring, as a block places them, without a symbol | D1 G1 S1 D2 G2 S2 B |

Every transistor primitive carries its own guard ring unless `ring 0` is given. Without a ring the body is the p-well or n-well drawn under the row and labelled B, which LVS sees as the port and a block's own ring reaches. Such a cell fails the latch-up and well-tap rules on its own, so it is placed only inside a ring. A ring test cell can hold a minimum transistor whose body is the ring's net (`device 1`), so that LVS sees the ring tap the substrate or the well. A mirror drawn with `diode 1` has its gate on DREF and the ports DREF DOUT S B. A capacitor array takes its unit counts as `ratio` (for example `{1 4}`) and its unit size as `w` and `l` from 2 to 20 um. At most one count may be odd, because only one capacitor can take the centre, so 1:1:2 is drawn as 2:2:4. The dummy units tie both plates to B, and the array sits in a ptap ring on B unless `ring 0` is given. The symbols are in xschem/, one per primitive, with a second ring symbol for a ring that holds its transistor, a second mirror symbol for the diode-connected mirror, and array symbols for two, three and four capacitors (written by xschem/gx_caparray_symbols.py).

## Use

    make          # builds every library test cell into build/mag and build/spice, and the netlists and layouts of the blocks
    make test     # pytest, the yield flow's smoke run, the ring and centroid checks, signoff on every configuration, then signoff/pending

The library's test cells are named in designs/guarix.tcl. Two checks of our own run on the drawn layouts (`make checks`): checks/ringcheck.tcl fails unless every guard ring is one closed loop of tap, li and met1 and every transistor sits inside a ring of its kind, and checks/centroid.tcl fails unless the centroids of the matched devices coincide within one 5 nm grid step (the gates of a pair or mirror, the capm plates of each capacitor of an array). Both run in Magic and take their files from `GX_MAGS`. The library's sign-off configuration is signoff/guarix.toml, and signoff/pending lists every item that is unmet or not built yet.

The benches of the matched cells take their bias from designs/guarix.tcl, whose drain current per finger the build turns into build/spice/bench.param (the tail of each pair, and the reference and ratio of each mirror). doc/primitives.md gives the limits of the primitives and the runs behind every figure. benches/rc_corner.tcl extracts a cell again with the wiring of a corner, because signoff extracts once with nominal values, and benches/match_cap.tcl reads the capacitance difference between the A and B nets of a pair, or between the matched nets of the OTA. study/pair_wiring/ holds the study that chose the wiring of the one-row pair.

## OTA and bias cell

The OTA is a fully differential telescopic cascode with an NMOS input pair, PMOS loads on the switched-capacitor CMFB's control node, and an NMOS tail mirrored M:N from its IBIAS input. The bias cell takes the IBIAS pin, gives each OTA its reference current from a mirror output, and makes the cascode voltages, the CMFB reference and the OTA's input common mode from replicas of the OTA's devices. designs/ota.tcl holds the topology and the tail ratio, and designs/ota_sizes.tcl the sizes, which the yield flow's run Y2 chose. The schematics xschem/ota.sch and xschem/bias.sch place only gx_ symbols and are typed out from connection tables by xschem/blocks.tcl, which also writes their symbols. `make blocks` writes every instance cell with guarix, netlists both schematics with xschem and puts each block's cells ahead of it in build/spice/ota.spice and build/spice/bias.spice. `make layout` runs layout/ota.tcl and layout/bias.tcl in Magic. Each draws its block's instance cells from the same design dict into build/mag, places them and wires them with the helpers of layout/block.tcl, and saves build/mag/ota.mag and build/mag/bias.mag.

signoff/ota.toml runs benches/ota_ac.sp (open-loop gain on the four integrator loads, both loops closed at DC only, bias from the bias cell) at all 29 corners, the same deck as ota_mc on 40 mismatch samples at the yield row's corners, and benches/bias_out.sp (each reference current against IBIAS). benches/ota_judge.tcl is the post script of both OTA benches: it derives ugf_mhz, pm_deg and fom from the deck's figures, and for ota_mc prints pass from the limits in signoff/ota.limits.toml. Every row runs on both layouts, extracted with wiring resistance. Rows of our own run ota_ac again on ota and bias extracted at each corner's wiring (benches/rc_corner.tcl), read the capacitance difference of the OTA's matched nets at each corner (benches/match_cap.tcl) and hold the area of each cell. The tail fault (tests/faults/tail_mirror_half.patch) rebuilds the layout with the tail ratio halved and must fail the ugf row. doc/ota.md gives the design, the layout, the figures at every corner and the checks against hand calculations.

## Comparator and clock generator

The comparator is a StrongARM latch on a gx_diffpair whose latch nodes drive, through one inverter each, a NOR SR latch that holds D and DB for the whole period. It evaluates while its CLK input, the clock generator's PHI1EB, is high, so it decides at the end of phase 1. The clock generator makes two non-overlapping phases from CLK with two cross-coupled NOR gates, and each side gives an early phase, its complement, and after a skew pair the late phase and its complement. designs/comparator.tcl and designs/clkgen.tcl hold the sizes, xschem/blocks.tcl their connection tables, and layout/comparator.tcl and layout/clkgen.tcl their layouts, built by `make blocks layout` like the OTA's.

signoff/comparator.toml signs off both cells after extraction at all 29 corners. benches/cmp_timing.sp clocks the comparator from the clock generator and measures how long before PHI2 closes the DAC switches a 1 mV decision that follows a full-scale opposite one is settled. benches/cmp_tran.sp measures the kickback onto inputs driven through the second integrator's output impedance and the supply current. benches/cmp_threshold.sp finds, by a 14-step bisection, the least input that flips the comparator after a full-scale opposite decision in each direction, and its mean is the offset row over 40 mismatch samples. benches/clkgen_tran.sp measures the phases on the loads that dsm2 will put on them. benches/timing_judge.tcl is the post script of all four and picks the worst of each figure. The fault tests/faults/clkgen_delay_short.patch shortens the non-overlap delay and must fail the gap row. doc/comparator.md gives the design, the timing plan of one clock period, the limits and the figures.

## Yield flow

sizing/ sizes the OTA with a multi-objective genetic search on ngspice, with yield as one objective and Monte Carlo spent only on a few representatives of each generation, in Tcl with tcllib. deck.tcl turns benches/ota_ac.sp into one fixture per candidate (the OTA and its bias cell, both DC loops closed), gives each candidate's subcircuits a prefix of their own and reads the figures back. workers.tcl runs one single-threaded ngspice per worker, each in its own folder, and reruns a failing deck in halves until the failing candidate stands alone. nsga.tcl is the search, fcm.tcl, select.tcl and estimate.tcl cluster the feasible candidates, pick representatives and weight their yields, and flow.tcl runs the generations:

    tclsh sizing/flow.tcl run DIR [-population 64 -generations 30 -samples 40 -corners LIST -seed 1 -j CORES -batch 8
                                   -check "tt ff_1v62_m40 ss_1v62_125" -margin 4.0 -start "designs/ota_sizes.tcl ..."]
    tclsh sizing/flow.tcl full DIR GENERATION     # full Monte Carlo of one generation, FUZYE against k-means
    tclsh sizing/flow.tcl choose DIR              # the chosen design, written to designs/ota_sizes.tcl if it beats it
    tclsh sizing/flow.tcl noise DIR CORNER...     # the design's noise at the modulator input

Every candidate is checked without mismatch at the corners of `-check`, where the corner sweep puts each binding row's least figure, and its phase margin must keep `-margin` degrees over the pm row for the capacitance that the layout adds (study/ota_layout_margin/). Representatives take their samples at each corner of the yield row in signoff/ota.limits.toml, and their yield is the least over those corners. The first generation holds the sizes files of `-start` and random candidates. `make sizing` runs the search, the full Monte Carlo and the choice as run Y2 outside CI, starting from designs/ota_sizes.tcl and the hand design (study/yield_ota/hand_sizes.tcl), and copies the reports to study/yield_ota/. A stopped run resumes from its last finished generation and refuses changed settings. `make test` runs a smoke run (8 candidates, one generation, 8 samples at ss_1v62_125), and `make sizing-test` the tests of the flow's arithmetic alone. `tclsh sizing/independence.tcl` compares 40 mismatch samples in one deck with 40 separately seeded runs. doc/yield.md gives the rules, the search and its result, the comparison with full Monte Carlo and the cost, with the synthetic population of the first measurement (`make yield-synthetic`).

## System study

doc/system.md fixes the modulator's loop, coefficients, capacitors, amplitude, OTA requirements and current budget, and measures what one run of the sndr bench costs. The behavioural model and its scripts are in study/ (`make study` rewrites study/results in about a minute, not in CI), and the transistor-level cost proxy is in study/proxy/. benches/fft.py is the sndr bench's reader: it takes bitstream.txt and run.log from a run folder and prints sndr_db and idd_ua.

## Sign-off

The project needs the `signoff` command on the PATH, which is the project's sign-off. It runs DRC in the PDK's KLayout deck and Magic's full rules, LVS, extraction, the specification's benches over corners and the planted faults. A design is signed off only where the last line of `signoff run` reads SIGNOFF PASS.

## Tools and packages

The machine must provide Magic, Netgen, ngspice, KLayout, xschem, `signoff` and the sky130A PDK under `PDK_ROOT` (default /opt/pdk). `.ci/run` installs the rest:

| package | from | why |
|---|---|---|
| tcl, tcllib | Debian | tclsh and tcllib for the library and its checks outside Magic |
| python3-venv | Debian | the virtual environment that holds the test packages |
| time | Debian | /usr/bin/time, which records the core time and peak memory of each ngspice run of the yield flow |
| pytest, numpy | PyPI, pinned in requirements.txt | the test runner, the numeric cross-checks, fft.py and the behavioural model |
