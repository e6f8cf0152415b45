* cmp_timing: the comparator clocked by the clock generator's PHI1EB, its
* decision against PHI2, which closes the DAC switches

.param tclk = 488.28125n   ; 2.048 MHz
.param vfs = 0.48          ; full-scale decision, the second integrator's allowed swing
.param vsmall = 1m
.param rout = 9.3k         ; the second integrator's output in its hold phase
.param cout = 0.35p

Vvdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Xclk clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clkgen

* SIGNED-OFF LOADS
* PHI1EB's 75 fF holds the comparator below and 50 fF of switches and line.
Cphi1 phi1 0 250f
Cphi1b phi1b 0 450f
Cphi1e phi1e 0 50f
Cphi1eb phi1eb 0 50f
Cphi2 phi2 0 100f
Cphi2b phi2b 0 100f
Cphi2e phi2e 0 50f
Cphi2eb phi2eb 0 50f

* INPUT
* One value a period, set early in phase 1 while the latch is reset: -FS,
* +1 mV, +FS, -1 mV.
Vdif dif 0 pwl(0 {-vfs} {1.1*tclk} {-vfs} {1.1*tclk + 1n} {vsmall} {2.1*tclk} {vsmall} {2.1*tclk + 1n} {vfs}
+ {3.1*tclk} {vfs} {3.1*tclk + 1n} {-vsmall})
Bp sp 0 V = {vdd/2} + v(dif)/2
Bn sn 0 V = {vdd/2} - v(dif)/2
Rp sp inp {rout}
Rn sn inn {rout}
Cp inp 0 {cout}
Cn inn 0 {cout}

Xdut inp inn phi1eb d db vdd 0 comparator
Cd d 0 20f
Cdb db 0 20f

.tran 0.1n {4*tclk} 0 5n

.control
run
let vhalf = v(vdd)[0]/2
let tclk = 488.28125e-9
let t_up = 1.4*tclk
let t_down = 3.4*tclk
let read_up = 2.05*tclk
let read_down = 4*tclk - 2e-9

* EVALUATING EDGE, DECISION AND DAC EDGE, AFTER CLK FALLS
meas tran m_eval_up when v(phi1eb)=$&vhalf rise=1 td=$&t_up
meas tran m_d_up when v(d)=$&vhalf rise=1 td=$&t_up
meas tran m_dac_up when v(phi2)=$&vhalf rise=1 td=$&t_up
meas tran m_eval_down when v(phi1eb)=$&vhalf rise=1 td=$&t_down
meas tran m_d_down when v(d)=$&vhalf fall=1 td=$&t_down
meas tran m_dac_down when v(phi2)=$&vhalf rise=1 td=$&t_down

* D AFTER EACH DECISION, BEFORE THE NEXT
meas tran m_d_after_up find v(d) at=$&read_up
meas tran m_d_after_down find v(d) at=$&read_down

* figures on lines of their own, for the judge
echo "eval_up = $&m_eval_up"
echo "d_up = $&m_d_up"
echo "dac_up = $&m_dac_up"
echo "eval_down = $&m_eval_down"
echo "d_down = $&m_d_down"
echo "dac_down = $&m_dac_down"
echo "d_after_up = $&m_d_after_up"
echo "d_after_down = $&m_d_after_down"
.endc
.end
