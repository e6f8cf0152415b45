* cmp_threshold: the least input that flips the comparator after a full-scale
* opposite decision, in both directions, by bisection

.param tclk = 488.28125n   ; 2.048 MHz
.param rout = 9.3k         ; the second integrator's output in its hold phase
.param cout = 0.35p
.param vfirst = -0.48      ; the opposite decision, the second integrator's allowed swing
.param vtest = 0           ; the input under test

Vvdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 250n 0.5n 0.5n {tclk/2 - 7n} {tclk})
Vdif dif 0 pwl(0 {vfirst} {tclk} {vfirst} {tclk + 1n} {vtest})
Bp sp 0 V = {vdd/2} + v(dif)/2
Bn sn 0 V = {vdd/2} - v(dif)/2
Rp sp inp {rout}
Rn sn inn {rout}
Cp inp 0 {cout}
Cn inn 0 {cout}
Xdut inp inn clk d db vdd 0 comparator
Cd d 0 20f
Cdb db 0 20f

* At reltol 1e-4 the two thresholds of one mismatch sample part by up to
* 0.7 mV on numerical error alone, which reads as hysteresis of either sign.
* At 1e-5 they agree to the 12 uV step, as they do at 1e-6.
.options reltol=1e-5

.control
* Each step is one two-period run. Fourteen steps over +-100 mV resolve 12 uV.
* The loop's vectors live in the const plot, because every run opens a plot
* of its own.
let span = 0.1
let steps = 14
let tend = 2*488.28125e-9
let tread = tend - 2e-9
let direction = 0
* full-scale opposite decisions, low then high
foreach first -0.48 0.48
  alterparam vfirst = $first
  * D must end high for a rise after a low decision, low for a fall
  let wanted = direction eq 0
  let lo = -span
  let hi = span

  * a rise flips above its threshold, a fall below it
  let k = 0
  while k lt steps
    let mid = (lo + hi)/2
    alterparam vtest = $&mid
    reset
    tran 1n $&tend 0 5n
    meas tran dnow find v(d) at=$&tread
    let half = v(vdd)[0]/2
    if abs(dnow - half) lt 0.3*half
      echo "error: D is undecided at $&dnow V"
      quit 1
    end
    let ended_high = dnow gt half
    set high = $&ended_high
    setplot const
    let high = $high
    destroy all
    if (high eq wanted) eq (direction eq 0)
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end

  * a bracket still at a far end never met the threshold
  if (lo eq -span) or (hi eq span)
    echo "error: the threshold lies outside +-$&span V"
    quit 1
  end
  if direction eq 0
    let rise_mv = 1000*(lo + hi)/2
  else
    let fall_mv = 1000*(lo + hi)/2
  end
  let direction = direction + 1
end
echo "th_rise_mv = $&rise_mv"
echo "th_fall_mv = $&fall_mv"
.endc
.end
