#!/bin/sh
# Usage: study/proxy/clkgen_variants.sh [CORNER] [PERIODS]
# The project's clkgen in the proxy, from the schematic of designs/clkgen.tcl
# and of variants of its sizes, each a row of runs.tsv (cv_NAME_CORNER).
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
corner=${1:-ff_1v98_m40}
periods=${2:-130}
out=$root/build/study/clkgen_variants
mkdir -p "$out"

variant() {
    name=$1
    expr=$2
    dir=$out/$name
    rm -rf "$dir"
    mkdir -p "$dir/design" "$dir/build/spice"
    sed "$expr" "$root/designs/clkgen.tcl" > "$dir/design/clkgen.tcl"
    tclsh "$root/guarix/netlists.tcl" "$dir/design/clkgen.tcl" "$dir/build" > /dev/null
    cat "$dir"/build/spice/clkgen_*.spice "$root/build/xschem/clkgen.spice" > "$dir/clkgen.spice"
    OPTIONS="--signoff build/study/proxy/signoff_study --clkgen $dir/clkgen.spice --comparator build/study/cells_final/comparator.spice" \
        CORES=${CORES:-1} "$here/run.sh" "cv_${name}_$corner" "$corner" t10r3a "$periods"
}

# SIZES
late='s/clkgen_laten \[list gx_shared_ring {w 1 l 0.15 nf 6}\]/clkgen_laten [list gx_shared_ring {w 1 l 0.15 nf NF}]/; s/clkgen_latep \[list gx_shared_ring {type pfet w 2 l 0.15 nf 6}\]/clkgen_latep [list gx_shared_ring {type pfet w 2 l 0.15 nf NF}]/'
channels='s/{w 0.42 l 1 nf 1}/{w 0.42 l L nf 1}/; s/{type pfet w 0.84 l 1 nf 1}/{type pfet w 0.84 l L nf 1}/; s/{w 1 l 1 nf 1}/{w 1 l L nf 1}/; s/{type pfet w 2 l 1 nf 1}/{type pfet w 2 l L nf 1}/'

variant design 's/^//'
variant late_nf2 "$(echo "$late" | sed 's/NF/2/g')"
variant late_nf1 "$(echo "$late" | sed 's/NF/1/g')"
variant delay_l015 "$(echo "$channels" | sed 's/ L / 0.15 /g')"
variant delay_l2 "$(echo "$channels" | sed 's/ L / 2 /g')"
