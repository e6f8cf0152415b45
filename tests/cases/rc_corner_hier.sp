* rc_corner stand-in: output current of lib_mirror placed in rc_corner_hier, DOUT on a strap of the top cell and held at DREF
Iref 0 dref 10u
Xdut dref dout dref 0 0 rc_corner_hier
Ehold hold 0 dref 0 1
Vout dout hold 0

.control
op
let iout_ua = -1e6*i(vout)
print iout_ua
.endc
.end
