# Run in Magic: extracts every OTA instance cell of $GX_OUT/mag with its
# parasitic capacitance into $GX_OUT/ext/CELL.spice
crashbackups stop
drc off
units microns
set out [file normalize $env(GX_OUT)]
set cells {ota_pair ota_tail ota_casn ota_casp ota_load ota_cmfb_caps ota_switch}
file mkdir [file join $out ext]
cd [file join $out ext]

foreach cell $cells {
    load [file join $out mag $cell]
    select top cell
    expand
    puts "bbox $cell [box values]"

    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}
quit -noprompt
