* mirror_ratio: ratio error of the extracted lib_mirror at equal drain voltages

* OTA TAIL MIRROR BIAS
.param dvout = 0

Iref 0 dref {lib_mirror_iref}
Vratio ratio 0 {lib_mirror_ratio}
Xdut dref dout dref 0 0 lib_mirror
Ehold hold 0 dref 0 1
Vout dout hold {dvout}

.control
op
let ratio = v(ratio)
let iref = @iref[dc]
let iout = -i(vout)

* A figure near zero counts only when the diode carries the reference and the output conducts
if v(dref) < 0.2
  echo "error: DREF at $&v(dref) V does not look like a diode at $&iref A"
  quit 1
end
if v(dref) > 1.5
  echo "error: DREF at $&v(dref) V does not look like a diode at $&iref A"
  quit 1
end
if iout < 0.5*ratio*iref
  echo "error: output carries $&iout A against $&iref A in"
  quit 1
end

let ratio_err_pct = 100*(iout/(ratio*iref) - 1)
print ratio_err_pct
.endc
.end
