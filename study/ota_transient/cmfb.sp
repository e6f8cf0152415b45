* cmfb settling: ota with its switched-capacitor CMFB clocked at 2.048 MHz, differential loop closed at DC

.param cload = 0.647p
.param period = {1 / 2.048e6}
.param gap = 5n                ; non-overlap between the phases
.param edge = 1n
.param width = {period / 2 - gap - 2 * edge}
.param delay = {gap / 2}
.param periods = 200
.param cmc_start = 0           ; replaced from VCMFB before the transient
.csparam period = {period}
.csparam width = {width}
.csparam delay = {delay}
.csparam edge = {edge}
.csparam periods = {periods}

* SUPPLY, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iibias ibias 0 {ota_ibias}
Xbias ibias iota1 iota2 vcasn vcasp vcmfb vcmi vdd 0 bias
Biota2 iota2 0 V=v(ibo)

* OTA
Vddota vdd vddo 0
Viota iota1 ibo 0
Xota inp inn outp outn ibo vcasn vcasp vcmfb vcm cmc p1 p1b p2 p2b vddo 0 ota

* CLOCKS
Vp1 p1 0 pulse(0 {vdd} {delay} {edge} {edge} {width} {period})
Vp1b p1b 0 pulse({vdd} 0 {delay} {edge} {edge} {width} {period})
Vp2 p2 0 pulse(0 {vdd} {delay + period / 2} {edge} {edge} {width} {period})
Vp2b p2b 0 pulse({vdd} 0 {delay + period / 2} {edge} {edge} {width} {period})

* DIFFERENTIAL LOOP AT DC
Bfbp fbp 0 V=v(vcmi) - (v(outp) - v(outn)) / 2
Bfbn fbn 0 V=v(vcmi) + (v(outp) - v(outn)) / 2
Lfbp fbp inp 1G
Lfbn fbn inn 1G

* LOAD
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* PROBES
Bvocm vocm 0 V=(v(outp) + v(outn)) / 2
Bcmref cmref 0 V=v(vcmfb) + v(vocm) - v(vcm)

* CMC has no DC path once the clocks run, so the transient starts from a
* value 100 mV above VCMFB and the operating point holds CMC there.
.ic v(cmc)={cmc_start}
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

.control
op
let start = v(vcmfb) + 0.1
echo cmc_start = $&start
alterparam cmc_start = $&start
reset
save outp outn vocm cmc cmref vcmfb vcm
let stop = periods * period
tran 0.5n $&stop 0 1n
meas tran cmc_at_start find v(cmc) at=0
meas tran vocm_at_start find v(vocm) at=0

* END OF EACH PHASE
* Each phase is read where its falling edge begins.
let k = 0
while k < periods
  let at = k * period + delay + edge + width
  meas tran vocm1 find v(vocm) at=$&at
  meas tran cmc1 find v(cmc) at=$&at
  meas tran ref1 find v(cmref) at=$&at
  let at = at + period / 2
  meas tran vocm2 find v(vocm) at=$&at
  meas tran cmc2 find v(cmc) at=$&at
  meas tran ref2 find v(cmref) at=$&at
  echo sample $&k $&vocm1 $&cmc1 $&ref1 $&vocm2 $&cmc2 $&ref2
  let k = k + 1
end
echo period_s = $&period
.endc
.end
