* step: ota closed as an integrator with ideal capacitors, differential step at the sampling capacitors
* load, beta, cf and phase2 are set ahead of this text by run.sh.

.param cs = 0.1p               ; replaced once the OTA's input capacitance is known
.param cl = {load - (1 - beta) * cf}
.param start = 10n
.param swing = 10m
.csparam beta = {beta}
.csparam cf = {cf}
.csparam load = {load}
.csparam start = {start}

* SUPPLY, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iibias ibias 0 {ota_ibias}
Xbias ibias iota1 iota2 vcasn vcasp vcmfb vcmi vdd 0 bias
Biota2 iota2 0 V=v(ibo)

* OTA
* The sense sources carry the current into the OTA's inputs.
Vddota vdd vddo 0
Viota iota1 ibo 0
Vsensep inp inpg 0
Vsensen inn inng 0
Xota inpg inng outp outn ibo vcasn vcasp vcmfb vcm cmc p1 p1b p2 p2b vddo 0 ota

* CLOCK PHASE OF THE LOAD
Vp1 p1 0 {vdd * (1 - phase2)}
Vp1b p1b 0 {vdd * phase2}
Vp2 p2 0 {vdd * phase2}
Vp2b p2b 0 {vdd * (1 - phase2)}

* COMMON-MODE LOOP AT DC
Bcmfb cmx 0 V=v(vcmfb) + (v(outp) + v(outn)) / 2 - v(vcm)
Lcmfb cmx cmc 1G

* INPUT BIAS AT DC
Lbiasp vcmi inp 1G
Lbiasn vcmi inn 1G

* INTEGRATOR
Vstepp stepp vcm dc 0 ac 0.5 pulse(0 {swing / 2} {start} 1n 1n 1 2)
Vstepn stepn vcm dc 0 ac -0.5 pulse(0 {-swing / 2} {start} 1n 1n 1 2)
Csp stepp inp {cs}
Csn stepn inn {cs}
Cfp inp outn {cf}
Cfn inn outp {cf}
Cloadp outp 0 {cl}
Cloadn outn 0 {cl}

.options reltol=1e-6 abstol=1e-15 vntol=1e-10

.control
* INPUT CAPACITANCE IN THE LOOP
op
ac lin 1 10Meg 10Meg
let admittance = i(vsensep) / v(inpg)
let cin = imag(admittance) / (2 * pi * 10e6)
let csv = cf * (1 / beta - 1) - cin
echo cin_f = $&cin
echo cs_f = $&csv
alterparam cs = $&csv
reset

* STEP
save outp outn
tran 0.05n 500n 0 0.05n
let vod = v(outp) - v(outn)
wrdata step.txt vod
echo start_s = $&start
echo cf_f = $&cf
echo load_f = $&load
echo beta = $&beta
.endc
.end
