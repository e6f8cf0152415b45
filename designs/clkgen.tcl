# Clock generator: two cross-coupled NOR gates make the non-overlapping
# phases from CLK, and each side's inverter chain gives the early phase, its
# complement, then after a skew pair the late phase's complement and the late
# phase, in that order.
set design [dict create]

# CLK INVERTER
dict set design clkgen_clkn [list gx_mos {w 1 l 0.15 nf 1}]
dict set design clkgen_clkp [list gx_mos {type pfet w 2 l 0.15 nf 1}]

# NOR GATES AND NON-OVERLAP DELAY
# The long-channel pair sets most of the non-overlap gap, so that the gap
# follows the process like the edges it must cover.
dict set design clkgen_norn [list gx_shared_ring {w 1 l 0.15 nf 1}]
dict set design clkgen_norp [list gx_shared_ring {type pfet w 2 l 0.15 nf 1}]
dict set design clkgen_dlyn [list gx_shared_ring {w 0.42 l 1 nf 1}]
dict set design clkgen_dlyp [list gx_shared_ring {type pfet w 0.84 l 1 nf 1}]

# PHASE DRIVERS
# The skew pair holds the late phase back from the early one, so that the
# top-plate switches are off before the bottom-plate switches start to open.
dict set design clkgen_earlyn [list gx_shared_ring {w 1 l 0.15 nf 2}]
dict set design clkgen_earlyp [list gx_shared_ring {type pfet w 2 l 0.15 nf 2}]
dict set design clkgen_skewn [list gx_shared_ring {w 1 l 1 nf 1}]
dict set design clkgen_skewp [list gx_shared_ring {type pfet w 2 l 1 nf 1}]
dict set design clkgen_laten [list gx_shared_ring {w 1 l 0.15 nf 6}]
dict set design clkgen_latep [list gx_shared_ring {type pfet w 2 l 0.15 nf 6}]
