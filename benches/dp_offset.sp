* dp_offset: systematic input offset of the extracted lib_diffpair

* OTA INPUT PAIR BIAS
.param vmid = {vdd/2}
.param itail = 40u
.param vtail = 0.25   ; tail mirror Vdsat plus 70 mV, rounded up
.param vplant = 0     ; known offset in series with GA
.param kloop = 1e7    ; V/A, a loop gain near 2400 at 0.24 mS

Vda da 0 {vmid}
Vdb db 0 {vmid}
Itail s 0 {itail}
Vplant gadut ga {vplant}
Xdut da db gadut gb s 0 lib_diffpair

* COMMON-MODE SERVO
* The input common mode is bounded to the supply, because an unbounded servo also
* settles with the common source below ground and the gates at kilovolts.
Vtail st 0 {vtail}
Bcm cm 0 V = {vmid}*(1 + tanh(1e3*(v(st) - v(s))/{vmid}))

* BALANCING LOOP
* A source current is its drain current negated, so GA falls when DA carries more
Bloop nd 0 V = 0.2*tanh({kloop}*(i(Vda) - i(Vdb))/0.2)
Ega ga cm nd 0 0.5
Egb gb cm nd 0 -0.5

.control
op
let ia = -i(vda)
let ib = -i(vdb)
let itail = @itail[dc]

* A figure near zero counts only when the pair carries the tail at its bias and the loop has balanced it
if abs(ia + ib - itail) > 0.01*itail
  echo "error: drains carry $&ia and $&ib A, not the tail of $&itail A"
  quit 1
end
if abs(v(s) - v(st)) > 0.005
  echo "error: common source at $&v(s) V, the servo did not reach its bias"
  quit 1
end
if abs(ia - ib) > 1e-4*itail
  echo "error: loop left $&ia and $&ib A unbalanced"
  quit 1
end

let vicm_mv = 1e3*v(cm)
let vos_uv = 1e6*(v(ga) - v(gb))
print vicm_mv
print vos_uv
.endc
.end
