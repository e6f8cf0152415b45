#!/bin/sh
# OTA transients against the figures of benches/ota_ac.sp. Run from the
# project's root after make blocks. At most two ngspice runs go at once.
set -e
root=$(pwd)
here=study/ota_transient
work=build/ota_transient
out=$here/results.txt
for file in build/spice/ota.spice build/spice/bias.spice build/spice/ota.param; do
    test -f "$file" || { echo "$file is missing: run make blocks" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "ngspice is not on the PATH" >&2; exit 1; }

tclsh $here/waveform.tcl test

# CORNER HEADER
# Arguments: corner name. The sign-off corner's models, then the cells.
header() {
    sh study/corner_header.sh "$1" || exit 1
    echo ".include $root/build/spice/ota.param"
    echo ".include $root/build/spice/ota.spice"
    echo ".include $root/build/spice/bias.spice"
}

# RUN FOLDER
# Arguments: folder, corner, deck body, then .param lines put ahead of the body.
# The body's first line stays the deck's title line.
folder() {
    dir=$work/$1 corner=$2 body=$3
    shift 3
    rm -rf "$dir"
    mkdir -p "$dir"
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' >"$dir/.spiceinit"
    {
        head -n 1 "$body"
        header "$corner"
        for param in "$@"; do
            echo ".param $param"
        done
        tail -n +2 "$body"
    } >"$dir/run.sp"
    echo "$dir"
}

# A lane runs its folders one after the other and stops at the first failure.
lane() {
    for dir in "$@"; do
        (cd "$dir" && ngspice -b run.sp >run.log 2>&1) || { echo "ngspice failed in $dir, see $dir/run.log" >&2; return 1; }
    done
}

# RUNS
# Bench: benches/ota_ac.sp as it stands. cmfb: check A. step: check B at the
# comparator load (0.354 pF, beta 0.896, phase 1) and at the heaviest integrating
# load (0.647 pF, beta 0.671, phase 2). With Ci2 = 1.296 pF the OTA's own input
# already sets the comparator load's beta, so Cf is raised there to leave room
# for Cs, and a second Cf shows that the split does not move tau.
rm -rf "$work"
mkdir -p "$work"
corners="tt ss_1v62_125 ss_1v62_m40"
first="" second=""
for corner in $corners; do
    first="$first $(folder cmfb_$corner $corner $here/cmfb.sp)"
    second="$second $(folder ac_$corner $corner benches/ota_ac.sp)"
done
for corner in tt ss_1v62_125; do
    second="$second $(folder step_i2p1_$corner $corner $here/step.sp "load = 0.354p" "beta = 0.896" "cf = 2p" "phase2 = 0")"
    second="$second $(folder step_i2p2_$corner $corner $here/step.sp "load = 0.647p" "beta = 0.671" "cf = 1.296p" "phase2 = 1")"
done
second="$second $(folder step_i2p1_cf3_tt tt $here/step.sp "load = 0.354p" "beta = 0.896" "cf = 3p" "phase2 = 0")"

lane $first &
first_pid=$!
lane $second &
second_pid=$!
status=0
wait $first_pid || status=1
wait $second_pid || status=1
[ $status -eq 0 ] || exit 1

for corner in $corners; do
    SIGNOFF_DIR=$work/ac_$corner tclsh benches/ota_judge.tcl figures >$work/ac_$corner/figures.txt
done

{
    echo "# written by $here/run.sh"
    tclsh $here/results.tcl "$work" $corners
} >"$out.tmp"
mv "$out.tmp" "$out"
cat "$out"
