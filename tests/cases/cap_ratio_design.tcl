set design {
    lib_caparray {gx_caparray {ratio {1 4} w 5 l 5}}
    trio         {gx_caparray {ratio {2 2 4} w 5 l 5}}
    lib_mirror   {gx_mirror {w 1 l 0.5 nf 2 m 1 n 4}}
}
