* rc_corner stand-in: a measure that finds nothing
Iref 0 dref 10u
Xdut dref dout dref 0 0 lib_mirror
Vout dout dref 0

.control
dc Iref 9u 11u 1u
meas dc vdref find v(dref) at=10u
meas dc never when v(dref)=5
.endc
.end
