set design {
    lib_ring_ptap    {gx_ring_ptap {width 4 height 4 device 1}}
    lib_ring_ntap    {gx_ring_ntap {width 4 height 4 device 1}}
    lib_mos_n        {gx_mos {w 2 l 1 nf 4 dummies 1}}
    lib_mos_p        {gx_mos {type pfet w 0.42 l 0.15 nf 3}}
    lib_diffpair     {gx_diffpair {w 1 l 0.5 nf 4}}
    lib_diffpair2    {gx_diffpair {w 1 l 0.5 nf 8 rows 2}}
    lib_diffpair_p   {gx_diffpair {type pfet w 0.42 l 0.15 nf 8}}
    lib_mirror       {gx_mirror {w 1 l 0.5 nf 2 m 1 n 4}}
    lib_mirror_p     {gx_mirror {type pfet w 2 l 1 nf 2 m 1 n 2}}
    lib_mirror_diode {gx_mirror {w 1 l 0.5 nf 2 m 2 n 2 diode 1}}
    lib_shared_n     {gx_shared_ring {w 1 l 0.5 nf 2}}
    lib_shared_p     {gx_shared_ring {type pfet w 1 l 0.5 nf 2}}
    lib_tgate        {gx_tgate {}}
    lib_caparray     {gx_caparray {ratio {1 4} w 5 l 5}}
}

# Drain current of every finger in the benches of the matched cells
set finger_current 5e-6
