* rc_corner stand-in: a deck that prints no figure
Iref 0 dref 10u
Xdut dref dout dref 0 0 lib_mirror
Vout dout dref 0

.control
op
.endc
.end
