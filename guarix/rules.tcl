# sky130 layout numbers, in nm

namespace eval gx::rule {
    # GRID AND DEVICE LIMITS
    variable grid 5
    variable w_min 420            ;# nfet_01v8 and pfet_01v8
    variable l_min 150

    # DIFFUSION AND POLY
    variable sd 280               ;# contacted source or drain between two gates
    variable diff_space 270
    variable poly_space 210
    variable poly_endcap 130

    # LICON AND LI
    variable licon 170
    variable licon_gate 55
    variable licon_diff_end 60    ;# diffusion past a licon column, at its ends
    variable licon_poly 50
    variable licon_poly_end 80
    variable li_end 80
    variable li_space 170

    # MCON AND MET1
    variable mcon 170
    variable m1_mcon 30
    variable m1_mcon_end 60
    variable m1_width 140
    variable m1_space 140

    # VIA1 AND MET2 (via1 is drawn as Magic's contact, border included)
    variable via1 260
    variable m1_via1_end 30
    variable m2_space 140

    # VIA2 AND MET3
    variable via2 280
    variable m2_via2_pad 400
    variable m3_width 420
    variable m3_space 300

    # VIA3 AND MET4
    variable via3 400             ;# drawn, one 200 nm cut with its border
    variable m4_via3 5
    variable m3_via3_pad 520      ;# met3 square under a lone via3 of a via stack
    variable m4_space 300
    variable m4_wide_space 400    ;# beside met4 wider than 3 um
    variable m4_area 240000       ;# nm2
    variable track 400            ;# met3 track in a channel of the capacitor array
    variable track_space 300

    # MIM CAPACITOR
    variable capm_min 2000        ;# unit side that leaves room for the bottom-plate via
    variable capm_max 20000
    variable capm_m3 140          ;# met3 around capm
    variable capm_far 1340        ;# capm to met3 of another plate
    variable capm_via3 400        ;# capm to the bottom-plate via3
    variable capm_mimcc 200       ;# capm around its contact

    # TAPS AND WELLS
    variable tap_width 410
    variable tap_licon 120
    variable ring_li 330
    variable ring_m1 290
    variable ring_clear 500       ;# from the ring's inner edge to anything inside
    variable nwell_pdiff 180
    variable nwell_ntap 180
}
