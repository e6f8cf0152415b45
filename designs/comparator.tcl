# Comparator: a StrongARM latch on a common-centroid pair, buffered into a
# NOR SR latch that holds D and DB through the reset half of the clock.
set design [dict create]

# STRONGARM LATCH
dict set design comparator_tail [list gx_mos {w 1 l 0.5 nf 1}]
dict set design comparator_pair [list gx_diffpair {w 1 l 0.5 nf 4}]
dict set design comparator_latn [list gx_shared_ring {w 1 l 0.15 nf 2}]
dict set design comparator_latp [list gx_diffpair {type pfet w 1 l 0.15 nf 4}]
dict set design comparator_reset [list gx_shared_ring {type pfet w 1 l 0.15 nf 1}]

# BUFFERS AND SR LATCH
# The SR latch's gates load the latch nodes differently in its two states,
# which read as 5 to 10 mV of hysteresis, so an inverter that only the latch
# node drives stands between them.
dict set design comparator_bufn [list gx_shared_ring {w 0.5 l 0.15 nf 1}]
dict set design comparator_bufp [list gx_shared_ring {type pfet w 1 l 0.15 nf 1}]
dict set design comparator_norn [list gx_shared_ring {w 0.5 l 0.15 nf 1}]
dict set design comparator_norp [list gx_shared_ring {type pfet w 2 l 0.15 nf 1}]
