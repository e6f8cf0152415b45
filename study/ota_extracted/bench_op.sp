* bench_op: operating point and ugf of benches/ota_ac.sp on its i2p2 load, extracted ota and bias

.control
op
let vocm_mv = 1000 * (v(outp) + v(outn)) / 2
let idd_ua = 1e6 * (i(vddota) + i(viota))
print vocm_mv idd_ua

* DEVICE FIGURES

* UGF ON I2P2
ac dec 40 1 2G
let vod = v(outp) - v(outn)
let phase = 180 / pi * cph(vod)
meas ac ugf_i2p2_hz when vdb(vod)=0
meas ac phase_i2p2_deg find phase when vdb(vod)=0
.endc
.end
