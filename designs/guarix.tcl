set design {
    lib_ring_ptap  {gx_ring_ptap {width 4 height 4 device 1}}
    lib_ring_ntap  {gx_ring_ntap {width 4 height 4 device 1}}
    lib_diffpair   {gx_diffpair {w 1 l 0.5 nf 4}}
    lib_diffpair2  {gx_diffpair {w 1 l 0.5 nf 8 rows 2}}
    lib_mirror     {gx_mirror {w 1 l 0.5 nf 2 m 1 n 4}}
    lib_mirror_p   {gx_mirror {type pfet w 2 l 1 nf 2 m 1 n 2}}
}
