#!/bin/sh
set -e
test -f benches/ota_ac.sp || { echo "run.sh: run from the project root" >&2; exit 1; }
out=build/ota_op
script=study/ota_op/ota_op.tcl

tclsh $script selftest
corners=$(tclsh $script corners)
probes=$(tclsh $script probes)

# The cells are copied first, so every corner runs the same netlist even if
# make blocks rewrites build/spice meanwhile.
rm -rf $out
mkdir -p $out/cells
for file in ota.param bias.spice ota.spice; do
    test -s build/spice/$file || { echo "run.sh: build/spice/$file missing, run make blocks" >&2; exit 1; }
    cp build/spice/$file $out/cells/
done

# RUNS
for corner in $corners; do
    tclsh $script deck "$corner" "$out/$corner" "$out/cells"
    (cd "$out/$corner" && ngspice -b run.sp >run.log 2>run.err) &
    main=$!
    (cd "$out/$corner" && ngspice -b split.sp >split.log 2>split.err) &
    split=$!
    failed=""
    wait $main || failed="run.sp"
    wait $split || failed="$failed split.sp"
    test -z "$failed" || { echo "run.sh: ngspice failed at $corner on $failed" >&2; exit 1; }
done
for corner in $probes; do
    tclsh $script probe "$corner" "$out/probe_$corner"
    (cd "$out/probe_$corner" && ngspice -b probe.sp >run.log 2>run.err) || { echo "run.sh: probe failed at $corner" >&2; exit 1; }
done

# REPORT
tclsh $script report $out >$out/results.txt
mv $out/results.txt study/ota_op/results.txt
echo "wrote study/ota_op/results.txt"
