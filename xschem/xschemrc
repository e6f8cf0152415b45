# LIBRARY PATHS
# Paths come from this file's folder and not from HOME, because CI runs xschem
# with an empty HOME.
set guarix_xschem [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH $guarix_xschem
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library/devices

# NETLIST OUTPUT
set netlist_dir [file join [file dirname $guarix_xschem] build spice]
