* loop_gain: loop gain of the first integrator in its integrating phase, extracted ota and bias

.param cs1 = 216f ci1 = 3.456p cload = 0.2p
.param swing = 0 start = 5n edge = 20p
.param vinject = 0 iinject = 0 vdrive = 0
.include integrator.cir

* DC LOOPS
Lcmfb cmx cmc 1G
Lfbp fbp sump 1G
Lfbn fbn sumn 1G

.control
op
let vocm_mv = 1000 * (v(outp) + v(outn)) / 2
let vod_uv = 1e6 * (v(outp) - v(outn))
let vsum_mv = 1000 * (v(sump) + v(sumn)) / 2
let vcmi_mv = 1000 * v(vcmi)
let idd_ua = 1e6 * (i(vddota) + i(viota))
let leak_cmc = i(lcmfb)
let leak_sump = i(lfbp)
let leak_sumn = i(lfbn)
print vocm_mv vod_uv vsum_mv vcmi_mv idd_ua
print leak_cmc leak_sump leak_sumn

* VOLTAGE INJECTION
alterparam vinject = 1
reset
ac dec 100 1k 1G
let tv = -(v(breakp) - v(breakn)) / (v(fp) - v(fn))
let yin = -(i(vinjectp) - i(vinjectn)) / (v(fp) - v(fn))

* CURRENT INJECTION
alterparam vinject = 0
alterparam iinject = 1
reset
ac dec 100 1k 1G
let ti = (i(vsensep) - i(vsensen)) / (-(i(vinjectp) - i(vinjectn)))
let tv = ac1.tv
let yin = ac1.yin
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let tv_db = db(tv)
let tv_deg = 180 / pi * cph(tv)
meas ac fc_hz when t_db=0
meas ac phase_deg find t_deg when t_db=0
meas ac fc_tv_hz when tv_db=0
meas ac phase_tv_deg find tv_deg when tv_db=0
wrdata loop.txt real(t) imag(t) real(tv) imag(tv) real(ti) imag(ti) real(yin) imag(yin)

* DRIVE AT THE SAMPLING CAPACITORS
alterparam iinject = 0
alterparam vdrive = 1
reset
ac dec 100 1k 1G
let hsum = v(sump) - v(sumn)
let hout = v(outp) - v(outn)
wrdata drive.txt real(hsum) imag(hsum) real(hout) imag(hout)
.endc
.end
