#!/bin/sh
# Usage: study/comparator_timing/run.sh SCHEMATIC_DIR EXTRACTED_DIR
# (build/spice and build/signoff/comparator/netlists)
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
dir=$root/build/study/comparator_timing
rm -rf "$dir"
mkdir -p "$dir"
schematic=$(cd "$1" && pwd)
extracted=$(cd "$2" && pwd)
cp "$schematic/comparator.spice" "$dir/cells.spice"
sh "$root/study/corner_header.sh" tt > "$dir/header.sp"
printf "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n" > "$dir/.spiceinit"
cp "$here/balance.sp" "$here/ion.sp" "$dir/"
cd "$dir"

# REGENERATION TIME CONSTANT
ngspice -b balance.sp > balance.log 2>&1
tclsh "$here/hand.tcl" tau balance.log "$extracted/comparator.spice"

# NON-OVERLAP GAP
ngspice -b ion.sp > ion.log 2>&1
tclsh "$here/hand.tcl" gap ion.log "$extracted/clkgen.spice"
