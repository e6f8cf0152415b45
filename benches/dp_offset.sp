* dp_offset: systematic input offset of the extracted lib_diffpair and lib_diffpair2

* OTA INPUT PAIR BIAS
.param vmid = {vdd/2}
.param vtail = 0.25   ; tail mirror Vdsat plus 70 mV, rounded up
.param vplant = 0     ; known offset in series with GA
.param kloop = 1e7    ; V/A, a loop gain near 2400 at 0.24 mS

Vda da 0 {vmid}
Vdb db 0 {vmid}
Itail s 0 {lib_diffpair_itail}
Vplant gadut ga {vplant}
Xdut da db gadut gb s 0 lib_diffpair

* TWO-ROW PAIR, TWICE THE FINGERS
Vda2 da2 0 {vmid}
Vdb2 db2 0 {vmid}
Itail2 s2 0 {lib_diffpair2_itail}
Xdut2 da2 db2 ga2 gb2 s2 0 lib_diffpair2

* COMMON-MODE SERVO
* The input common mode is bounded to the supply, because an unbounded servo also
* settles with the common source below ground and the gates at kilovolts.
Vtail st 0 {vtail}
Bcm cm 0 V = {vmid}*(1 + tanh(1e3*(v(st) - v(s))/{vmid}))
Bcm2 cm2 0 V = {vmid}*(1 + tanh(1e3*(v(st) - v(s2))/{vmid}))

* Both servos start near their answer, because at fs and 1.62 V the two loops
* together defeat gmin and source stepping from a cold start.
.nodeset v(s)=0.25 v(s2)=0.25 v(cm)=1.05 v(cm2)=1.05

* BALANCING LOOP
* A source current is its drain current negated, so GA falls when DA carries more
Bloop nd 0 V = 0.2*tanh({kloop}*(i(Vda) - i(Vdb))/0.2)
Ega ga cm nd 0 0.5
Egb gb cm nd 0 -0.5
Bloop2 nd2 0 V = 0.2*tanh({kloop}*(i(Vda2) - i(Vdb2))/0.4)
Ega2 ga2 cm2 nd2 0 0.5
Egb2 gb2 cm2 nd2 0 -0.5

.control
op
let ia = -i(vda)
let ib = -i(vdb)
let itail = @itail[dc]
let ia2 = -i(vda2)
let ib2 = -i(vdb2)
let itail2 = @itail2[dc]

* A figure near zero counts only when each pair carries its tail at its bias and its loop has balanced it
if abs(ia + ib - itail) > 0.01*itail
  echo "error: drains carry $&ia and $&ib A, not the tail of $&itail A"
  quit 1
end
if abs(ia2 + ib2 - itail2) > 0.01*itail2
  echo "error: two-row drains carry $&ia2 and $&ib2 A, not the tail of $&itail2 A"
  quit 1
end
if abs(v(s) - v(st)) > 0.005
  echo "error: common source at $&v(s) V, the servo did not reach its bias"
  quit 1
end
if abs(v(s2) - v(st)) > 0.005
  echo "error: two-row common source at $&v(s2) V, the servo did not reach its bias"
  quit 1
end
if abs(ia - ib) > 1e-4*itail
  echo "error: loop left $&ia and $&ib A unbalanced"
  quit 1
end
if abs(ia2 - ib2) > 1e-4*itail2
  echo "error: two-row loop left $&ia2 and $&ib2 A unbalanced"
  quit 1
end

let vicm_mv = 1e3*v(cm)
let vos_uv = 1e6*(v(ga) - v(gb))
let vos2_uv = 1e6*(v(ga2) - v(gb2))
print vicm_mv
print vos_uv
print vos2_uv
.endc
.end
