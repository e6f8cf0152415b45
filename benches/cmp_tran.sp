* cmp_tran: the comparator's decision time, kickback and supply current

.param tclk = 488.28125n   ; 2.048 MHz
.param vfs = 0.48          ; full-scale decision, the second integrator's allowed swing
.param vsmall = 1m
.param rout = 9.3k         ; the second integrator's output in its hold phase
.param cout = 0.35p

Vvdd vdd 0 {vdd}

* CLOCK
* An ideal clock in place of PHI1EB: the latch evaluates from 250 ns into
* each period for the rest of the half period.
Vclk clk 0 pulse(0 {vdd} 250n 0.5n 0.5n {tclk/2 - 7n} {tclk})

* INPUT
* One value a period, changed while the latch is reset: -FS, +1 mV, +FS,
* -1 mV, then +FS and -FS to flip it in each of two periods.
Vdif dif 0 pwl(0 {-vfs} {tclk} {-vfs} {tclk + 1n} {vsmall} {2*tclk} {vsmall} {2*tclk + 1n} {vfs}
+ {3*tclk} {vfs} {3*tclk + 1n} {-vsmall} {4*tclk} {-vsmall} {4*tclk + 1n} {vfs}
+ {5*tclk} {vfs} {5*tclk + 1n} {-vfs})
Bp sp 0 V = {vdd/2} + v(dif)/2
Bn sn 0 V = {vdd/2} - v(dif)/2
Rp sp inp {rout}
Rn sn inn {rout}
Cp inp 0 {cout}
Cn inn 0 {cout}

* The same networks without the comparator, for the kickback
Rp0 sp inp0 {rout}
Rn0 sn inn0 {rout}
Cp0 inp0 0 {cout}
Cn0 inn0 0 {cout}

Xdut inp inn clk d db vdd 0 comparator
Cd d 0 20f
Cdb db 0 20f

.tran 0.1n {6*tclk} 0 5n

.control
run
let vhalf = v(vdd)[0]/2
let tclk = 488.28125e-9
let t1 = tclk
let t2 = 2*tclk
let t3 = 3*tclk
let t4 = 4*tclk
let t6 = 6*tclk
let t2end = t2 - 2e-9
let t4end = t4 - 2e-9

* DECISION TIME, CLOCK EDGE TO D AT MID-SUPPLY
meas tran m_clock_up when v(clk)=$&vhalf rise=1 td=$&t1
meas tran m_d_up when v(d)=$&vhalf rise=1 td=$&t1
meas tran m_clock_down when v(clk)=$&vhalf rise=1 td=$&t3
meas tran m_d_down when v(d)=$&vhalf fall=1 td=$&t3

* D AT THE END OF EACH DECIDING PERIOD
meas tran m_d_after_up find v(d) at=$&t2end
meas tran m_d_after_down find v(d) at=$&t4end

* KICKBACK, DIFFERENTIAL, AGAINST THE UNLOADED NETWORKS
let kick = v(inp) - v(inn) - v(inp0) + v(inn0)
meas tran m_kick_max max kick from=$&t1 to=$&t6
meas tran m_kick_min min kick from=$&t1 to=$&t6

* SUPPLY CURRENT OVER TWO PERIODS THAT EACH FLIP D
meas tran m_idd avg i(vvdd) from=$&t4 to=$&t6

* figures on lines of their own, for the judge
echo "clock_up = $&m_clock_up"
echo "d_up = $&m_d_up"
echo "clock_down = $&m_clock_down"
echo "d_down = $&m_d_down"
echo "d_after_up = $&m_d_after_up"
echo "d_after_down = $&m_d_after_down"
echo "kick_max = $&m_kick_max"
echo "kick_min = $&m_kick_min"
echo "idd = $&m_idd"
.endc
.end
