# OTA and bias cell: a telescopic cascode with an NMOS input pair, PMOS loads
# driven by switched-capacitor CMFB, and a bias cell of replica stacks.
source [file join [file dirname [info script]] ota_sizes.tcl]

set tail_ratio {1 4}   ;# M:N, IBIAS diode to tail
set ibias 6e-6         ;# IBIAS pin current, and each OTA's reference from the bias cell

# REPLICAS AT HALF THE FINGERS
# Each replica branch of the bias cell carries IBIAS, half of the current in
# one side of the OTA, so a replica takes half the fingers of its device.
proc half {size what} {
    set nf [dict get $size nf]
    if {$nf % 2} {
        error "ota_sizes: $what needs an even finger count for its half-size replica: $nf"
    }
    dict set size nf [expr {$nf / 2}]
    return $size
}
lassign $tail_ratio tail_m tail_n
foreach count $tail_ratio {
    if {![string is integer -strict $count] || $count < 1} {
        error "ota: tail ratio must be two positive counts: $tail_ratio"
    }
}

set design [dict create]

# OTA
dict set design ota_pair [list gx_diffpair [dict merge [dict get $sizes pair] {rows 2}]]
dict set design ota_tail [list gx_mirror [dict merge [dict get $sizes tail] [list m $tail_m n $tail_n diode 1]]]
dict set design ota_casn [list gx_shared_ring [dict get $sizes casn]]
dict set design ota_casp [list gx_shared_ring [dict merge [dict get $sizes casp] {type pfet}]]
dict set design ota_load [list gx_diffpair [dict merge [dict get $sizes load] {type pfet}]]
dict set design ota_cmfb_caps [list gx_caparray [dict merge [dict get $sizes cmfb_cap] {ratio {2 2 2 2}}]]
dict set design ota_switch [list gx_tgate [dict get $sizes cmfb_switch]]

# BIAS CELL
dict set design bias_mirror_pd [list gx_mirror [dict merge [dict get $sizes mirror_p] {type pfet m 2 n 2 diode 1}]]
dict set design bias_mirror_p [list gx_mirror [dict merge [dict get $sizes mirror_p] {type pfet m 2 n 2}]]
dict set design bias_mirror_nd [list gx_mirror [dict merge [dict get $sizes mirror_n] {m 2 n 2 diode 1}]]
dict set design bias_sink [list gx_mos [dict merge [dict get $sizes mirror_n] {nf 4}]]
dict set design bias_pair_rep [list gx_mos [half [dict get $sizes pair] pair]]
dict set design bias_tail_drop [list gx_mos [dict get $sizes tail_drop]]
dict set design bias_casn_rep [list gx_mos [half [dict get $sizes casn] casn]]
dict set design bias_casn_drop [list gx_mos [dict get $sizes casn_drop]]
dict set design bias_casp_rep [list gx_mos [dict merge [half [dict get $sizes casp] casp] {type pfet}]]
dict set design bias_load_drop [list gx_mos [dict merge [dict get $sizes load_drop] {type pfet}]]
dict set design bias_load_rep [list gx_mos [dict merge [half [dict get $sizes load] load] {type pfet}]]

# Parameters of the OTA benches
set params [list ota_ibias $ibias ota_tail_m $tail_m ota_tail_n $tail_n]
