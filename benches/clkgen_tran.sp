* clkgen_tran: the clock generator's phases on their signed-off loads

.param tclk = 488.28125n   ; 2.048 MHz

Vvdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
Xdut clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb vdd 0 clkgen

* SIGNED-OFF LOADS
* Switch gates of dsm2 at 1.8 fF per um of width with 25 fF of phase line
* each, and the comparator's clock on PHI1EB
Cphi1 phi1 0 250f
Cphi1b phi1b 0 450f
Cphi1e phi1e 0 50f
Cphi1eb phi1eb 0 75f
Cphi2 phi2 0 100f
Cphi2b phi2b 0 100f
Cphi2e phi2e 0 50f
Cphi2eb phi2eb 0 50f

.tran 0.1n {2*tclk + 100n} 0 5n

.control
run
let vhalf = v(vdd)[0]/2
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]
let tclk = 488.28125e-9
let ta = 0.9*tclk
let tb = 1.4*tclk
let tc = 1.9*tclk
let t1 = tclk
let t2 = 2*tclk

* PHASE 2 OFF AND PHASE 1 ON, AFTER CLK RISES AT ONE PERIOD
meas tran m_a_off_phi2 when v(phi2)=$&vhalf fall=1 td=$&ta
meas tran m_a_off_phi2b when v(phi2b)=$&vhalf rise=1 td=$&ta
meas tran m_a_off_phi2e when v(phi2e)=$&vhalf fall=1 td=$&ta
meas tran m_a_off_phi2eb when v(phi2eb)=$&vhalf rise=1 td=$&ta
meas tran m_a_on_phi1 when v(phi1)=$&vhalf rise=1 td=$&ta
meas tran m_a_on_phi1b when v(phi1b)=$&vhalf fall=1 td=$&ta
meas tran m_a_on_phi1e when v(phi1e)=$&vhalf rise=1 td=$&ta
meas tran m_a_on_phi1eb when v(phi1eb)=$&vhalf fall=1 td=$&ta

* PHASE 1 OFF AND PHASE 2 ON, AFTER CLK FALLS
meas tran m_b_off_phi1 when v(phi1)=$&vhalf fall=1 td=$&tb
meas tran m_b_off_phi1b when v(phi1b)=$&vhalf rise=1 td=$&tb
meas tran m_b_off_phi1e when v(phi1e)=$&vhalf fall=1 td=$&tb
meas tran m_b_off_phi1eb when v(phi1eb)=$&vhalf rise=1 td=$&tb
meas tran m_b_on_phi2 when v(phi2)=$&vhalf rise=1 td=$&tb
meas tran m_b_on_phi2b when v(phi2b)=$&vhalf fall=1 td=$&tb
meas tran m_b_on_phi2e when v(phi2e)=$&vhalf rise=1 td=$&tb
meas tran m_b_on_phi2eb when v(phi2eb)=$&vhalf fall=1 td=$&tb

* PHASE 2 OFF AGAIN, AFTER CLK RISES AT TWO PERIODS
meas tran m_c_off_phi2 when v(phi2)=$&vhalf fall=1 td=$&tc
meas tran m_c_off_phi2b when v(phi2b)=$&vhalf rise=1 td=$&tc
meas tran m_c_off_phi2e when v(phi2e)=$&vhalf fall=1 td=$&tc
meas tran m_c_off_phi2eb when v(phi2eb)=$&vhalf rise=1 td=$&tc

* EDGES, 10 TO 90 PERCENT
meas tran m_rise_phi1 trig v(phi1) val=$&vlow rise=1 td=$&ta targ v(phi1) val=$&vhigh rise=1 td=$&ta
meas tran m_fall_phi1 trig v(phi1) val=$&vhigh fall=1 td=$&tb targ v(phi1) val=$&vlow fall=1 td=$&tb
meas tran m_rise_phi1b trig v(phi1b) val=$&vlow rise=1 td=$&tb targ v(phi1b) val=$&vhigh rise=1 td=$&tb
meas tran m_fall_phi1b trig v(phi1b) val=$&vhigh fall=1 td=$&ta targ v(phi1b) val=$&vlow fall=1 td=$&ta
meas tran m_rise_phi1e trig v(phi1e) val=$&vlow rise=1 td=$&ta targ v(phi1e) val=$&vhigh rise=1 td=$&ta
meas tran m_fall_phi1e trig v(phi1e) val=$&vhigh fall=1 td=$&tb targ v(phi1e) val=$&vlow fall=1 td=$&tb
meas tran m_rise_phi1eb trig v(phi1eb) val=$&vlow rise=1 td=$&tb targ v(phi1eb) val=$&vhigh rise=1 td=$&tb
meas tran m_fall_phi1eb trig v(phi1eb) val=$&vhigh fall=1 td=$&ta targ v(phi1eb) val=$&vlow fall=1 td=$&ta
meas tran m_rise_phi2 trig v(phi2) val=$&vlow rise=1 td=$&tb targ v(phi2) val=$&vhigh rise=1 td=$&tb
meas tran m_fall_phi2 trig v(phi2) val=$&vhigh fall=1 td=$&ta targ v(phi2) val=$&vlow fall=1 td=$&ta
meas tran m_rise_phi2b trig v(phi2b) val=$&vlow rise=1 td=$&ta targ v(phi2b) val=$&vhigh rise=1 td=$&ta
meas tran m_fall_phi2b trig v(phi2b) val=$&vhigh fall=1 td=$&tb targ v(phi2b) val=$&vlow fall=1 td=$&tb
meas tran m_rise_phi2e trig v(phi2e) val=$&vlow rise=1 td=$&tb targ v(phi2e) val=$&vhigh rise=1 td=$&tb
meas tran m_fall_phi2e trig v(phi2e) val=$&vhigh fall=1 td=$&ta targ v(phi2e) val=$&vlow fall=1 td=$&ta
meas tran m_rise_phi2eb trig v(phi2eb) val=$&vlow rise=1 td=$&ta targ v(phi2eb) val=$&vhigh rise=1 td=$&ta
meas tran m_fall_phi2eb trig v(phi2eb) val=$&vhigh fall=1 td=$&tb targ v(phi2eb) val=$&vlow fall=1 td=$&tb

* SUPPLY CURRENT OVER ONE PERIOD
meas tran m_idd avg i(vvdd) from=$&t1 to=$&t2

* figures on lines of their own, for the judge
echo "a_off_phi2 = $&m_a_off_phi2"
echo "a_off_phi2b = $&m_a_off_phi2b"
echo "a_off_phi2e = $&m_a_off_phi2e"
echo "a_off_phi2eb = $&m_a_off_phi2eb"
echo "a_on_phi1 = $&m_a_on_phi1"
echo "a_on_phi1b = $&m_a_on_phi1b"
echo "a_on_phi1e = $&m_a_on_phi1e"
echo "a_on_phi1eb = $&m_a_on_phi1eb"
echo "b_off_phi1 = $&m_b_off_phi1"
echo "b_off_phi1b = $&m_b_off_phi1b"
echo "b_off_phi1e = $&m_b_off_phi1e"
echo "b_off_phi1eb = $&m_b_off_phi1eb"
echo "b_on_phi2 = $&m_b_on_phi2"
echo "b_on_phi2b = $&m_b_on_phi2b"
echo "b_on_phi2e = $&m_b_on_phi2e"
echo "b_on_phi2eb = $&m_b_on_phi2eb"
echo "c_off_phi2 = $&m_c_off_phi2"
echo "c_off_phi2b = $&m_c_off_phi2b"
echo "c_off_phi2e = $&m_c_off_phi2e"
echo "c_off_phi2eb = $&m_c_off_phi2eb"
echo "rise_phi1 = $&m_rise_phi1"
echo "fall_phi1 = $&m_fall_phi1"
echo "rise_phi1b = $&m_rise_phi1b"
echo "fall_phi1b = $&m_fall_phi1b"
echo "rise_phi1e = $&m_rise_phi1e"
echo "fall_phi1e = $&m_fall_phi1e"
echo "rise_phi1eb = $&m_rise_phi1eb"
echo "fall_phi1eb = $&m_fall_phi1eb"
echo "rise_phi2 = $&m_rise_phi2"
echo "fall_phi2 = $&m_fall_phi2"
echo "rise_phi2b = $&m_rise_phi2b"
echo "fall_phi2b = $&m_fall_phi2b"
echo "rise_phi2e = $&m_rise_phi2e"
echo "fall_phi2e = $&m_fall_phi2e"
echo "rise_phi2eb = $&m_rise_phi2eb"
echo "fall_phi2eb = $&m_fall_phi2eb"
echo "idd = $&m_idd"
.endc
.end
