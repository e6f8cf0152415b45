* step: differential step into the first integrator in its integrating phase, extracted ota and bias

.param cs1 = 216f ci1 = 3.456p cload = 0.2p
.param swing = 5m start = 5n edge = 20p stop = 80n tmax = 10p
.param vinject = 0 iinject = 0 vdrive = 0
.param leak_cmc = 0 leak_sump = 0 leak_sumn = 0
.include integrator.cir

* DC LOOPS
* ngspice cannot take a transient step with the 1 GH inductors of the loop
* gain deck, so each loop closes through 1 Gohm instead. The sources carry
* the leakage that the inductors carried in the loop gain deck's op, so each
* resistor holds no voltage and the op stays that of the bench.
Rcmfb cmx cmc 1G
Rfbp fbp sump 1G
Rfbn fbn sumn 1G
Icmfb cmx cmc {leak_cmc}
Ifbp fbp sump {leak_sump}
Ifbn fbn sumn {leak_sumn}

.options reltol=1e-6 vntol=1e-10 abstol=1e-15
.csparam stop = {stop}
.csparam tmax = {tmax}

.control
op
let vocm_mv = 1000 * (v(outp) + v(outn)) / 2
let vod_uv = 1e6 * (v(outp) - v(outn))
let vsum_mv = 1000 * (v(sump) + v(sumn)) / 2
print vocm_mv vod_uv vsum_mv

save outp outn sump sumn
tran $&tmax $&stop 0 $&tmax
let vout = v(outp) - v(outn)
let vsum = v(sump) - v(sumn)
wrdata step.txt vout vsum
.endc
.end
