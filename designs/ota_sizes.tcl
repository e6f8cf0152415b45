# OTA and bias cell sizes: finger width and length in um, fingers per side or unit
# Written by run Y2 of sizing/flow.tcl (choose), candidate g16c39
set sizes {
    pair        {w 1.39 l 2.1 nf 16}
    tail        {w 1.4 l 1.15 nf 2}
    casn        {w 1.01 l 0.5 nf 4}
    casp        {w 2.51 l 1.0 nf 4}
    load        {w 2.01 l 0.93 nf 4}
    cmfb_cap    {w 4 l 4}
    cmfb_switch {wn 0.5 ln 0.15 nfn 2 wp 1 lp 0.15 nfp 2}
    mirror_p    {w 2 l 2 nf 2}
    mirror_n    {w 2 l 2 nf 2}
    tail_drop   {w 1.7 l 4 nf 1}
    casn_drop   {w 0.5 l 3.5 nf 1}
    load_drop   {w 1.2 l 3 nf 1}
}
