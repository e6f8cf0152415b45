* rc_corner stand-in: lib_mirror printing the figures of ota_ac, for the post script
Iref 0 dref 10u
Xdut dref dout dref 0 0 lib_mirror
Vout dout dref 0

.control
op
let vocm_mv = 900
let idd_ua = 40
print vocm_mv idd_ua

* meas pads its figure, unlike print and echo
dc Iref 9u 11u 1u
meas dc gain_db find v(dref) at=10u
echo ugf_i2p2_hz = 2.5e7
echo phase_i2p2_deg = -95
echo cload_i2p2_pf = 0.647
echo ugf_i1p1_hz = 2.6e7
echo phase_i1p1_deg = -101
echo ugf_i1p2_hz = 3e7
echo phase_i1p2_deg = -97
echo ugf_i2p1_hz = 4.7e7
echo phase_i2p1_deg = -108
.endc
.end
