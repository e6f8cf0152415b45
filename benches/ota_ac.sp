* ota_ac: open-loop differential gain of ota fed by bias, on the four integrator loads

.param vplant = 0            ; input offset planted in series with INP
.param cload = 0.647p
.param phase2 = 1

* SUPPLY, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Iibias ibias 0 {ota_ibias}
Xbias ibias iota1 iota2 vcasn vcasp vcmfb vcmi vdd 0 bias
* The second OTA's output is held where the first OTA's IBIAS diode sits.
Biota2 iota2 0 V=v(ibo)

* OTA, ITS SUPPLY AND REFERENCE CURRENT MEASURED APART
Vddota vdd vddo 0
Viota iota1 ibo 0
Xota inp inn outp outn ibo vcasn vcasp vcmfb vcm cmc p1 p1b p2 p2b vddo 0 ota

* CLOCK PHASE OF THE LOAD
Vp1 p1 0 {vdd * (1 - phase2)}
Vp1b p1b 0 {vdd * phase2}
Vp2 p2 0 {vdd * phase2}
Vp2b p2b 0 {vdd * (1 - phase2)}

* COMMON-MODE LOOP AT DC
* The switched-capacitor CMFB settles where CMC equals VCMFB plus the output
* common mode less VCM; the inductor keeps that relation at DC only.
Bcmfb cmx 0 V=v(vcmfb) + (v(outp) + v(outn)) / 2 - v(vcm)
Lcmfb cmx cmc 1G

* DIFFERENTIAL LOOP AT DC, DRIVE AT AC
* The inputs sit at the bias cell's VCMI, as the integrator's switches set
* them, and the output difference is fed back to them at DC only.
Bfbp fbp 0 V=v(vcmi) - (v(outp) - v(outn)) / 2
Bfbn fbn 0 V=v(vcmi) + (v(outp) - v(outn)) / 2
Lfbp fbp inpp 1G
Lfbn fbn inn 1G
Vplant inp inpp {vplant}
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Cacp acp inpp 1m
Cacn acn inn 1m

* LOAD OF ONE INTEGRATOR IN ONE PHASE
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

.control
op
let vocm_mv = 1000 * (v(outp) + v(outn)) / 2
let idd_ua = 1e6 * (i(vddota) + i(viota))
print vocm_mv idd_ua

* A reset rebuilds the circuit from its parameters, which costs about a
* second on the extracted netlists, so the two loads of each phase run back
* to back: the phase change resets, and the second load of a phase alters
* the load capacitors in place. The sweep's points lie on the grid of
* dec 40 from 1 Hz.

* integrator 2 integrating, the heaviest integrating load
alterparam cload = 0.647p
alterparam phase2 = 1
ac dec 40 10 1G
let vod = v(outp) - v(outn)
let phase = 180 / pi * cph(vod)
meas ac gain_db find vdb(vod) at=10
meas ac ugf_i2p2_hz when vdb(vod)=0
meas ac phase_i2p2_deg find phase when vdb(vod)=0
echo cload_i2p2_pf = 0.647

* integrator 1 integrating
alterparam cload = 0.531p
alterparam phase2 = 1
alter cloadp = 0.531p
alter cloadn = 0.531p
ac dec 40 10 1G
let vod = v(outp) - v(outn)
let phase = 180 / pi * cph(vod)
meas ac ugf_i1p2_hz when vdb(vod)=0
meas ac phase_i1p2_deg find phase when vdb(vod)=0
echo cload_i1p2_pf = 0.531

* integrator 1 sampled by Cs2
alterparam cload = 0.776p
alterparam phase2 = 0
reset
ac dec 40 10 1G
let vod = v(outp) - v(outn)
let phase = 180 / pi * cph(vod)
meas ac ugf_i1p1_hz when vdb(vod)=0
meas ac phase_i1p1_deg find phase when vdb(vod)=0
echo cload_i1p1_pf = 0.776

* integrator 2 driving the comparator, the lightest load
alterparam cload = 0.354p
alterparam phase2 = 0
alter cloadp = 0.354p
alter cloadn = 0.354p
ac dec 40 10 1G
let vod = v(outp) - v(outn)
let phase = 180 / pi * cph(vod)
meas ac ugf_i2p1_hz when vdb(vod)=0
meas ac phase_i2p1_deg find phase when vdb(vod)=0
echo cload_i2p1_pf = 0.354
.endc
.end
