#!/bin/sh
# Run from the repository root after make blocks:
#   taskset -c 6,7 sh study/ota_layout_margin/run.sh
set -e
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
run=/tmp/layout_margin
study=study/ota_layout_margin
magic="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
mkdir -p $run/build

# INSTANCE CELLS, DRAWN AND EXTRACTED
GX_DESIGN=designs/ota.tcl GX_OUT=$run/build $magic guarix/build.tcl </dev/null >$run/build.log 2>&1
GX_OUT=$run/build $magic $study/extract.tcl </dev/null >$run/build/extract.log 2>&1

# CAPACITANCE, PHASE MARGIN, SPREAD
{
    echo "# written by study/ota_layout_margin/run.sh for designs/ota_sizes.tcl of $(sed -n 's/^# Written by //p' designs/ota_sizes.tcl)"
    echo "## capacitance.tcl ff_1v62_m40"
    tclsh $study/capacitance.tcl ff_1v62_m40
    echo "## ac.tcl ff_1v62_m40 ff_1v98_m40 tt ss_1v62_125"
    tclsh $study/ac.tcl ff_1v62_m40 ff_1v98_m40 tt ss_1v62_125
    echo "## mc.tcl ff_1v62_m40 40"
    tclsh $study/mc.tcl ff_1v62_m40 40
} >$study/results.txt
