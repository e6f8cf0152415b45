* bias_out: each OTA reference current of bias against IBIAS

.param vhold = 0.7           ; voltage of the OTA's IBIAS diode

Vdd vdd 0 {vdd}
Iibias ibias 0 {ota_ibias}
Xbias ibias iota1 iota2 vcasn vcasp vcmfb vcmi vdd 0 bias
Vhold1 iota1 0 {vhold}
Vhold2 iota2 0 {vhold}
* design value as a node, so that the control block can read it
Vdesign design 0 {ota_ibias}

.control
op
let iota1_err_pct = 100 * (i(vhold1) / v(design) - 1)
let iota2_err_pct = 100 * (i(vhold2) / v(design) - 1)
print iota1_err_pct iota2_err_pct
.endc
.end
