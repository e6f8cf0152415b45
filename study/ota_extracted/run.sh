#!/bin/sh
# Run from the project's root after make blocks and the layouts.
set -e
root=$(pwd)
here=study/ota_extracted
work=build/ota_extracted
config=signoff/checks_work.toml
out=$here/results.txt
export OMP_NUM_THREADS=1

for file in build/mag/ota.mag build/mag/bias.mag build/spice/ota.spice build/spice/bias.spice build/spice/ota.param; do
    test -f "$file" || { echo "$file is missing: run make blocks and draw the layouts" >&2; exit 1; }
done
for tool in ngspice signoff python3; do
    command -v $tool >/dev/null || { echo "$tool is not on the PATH" >&2; exit 1; }
done

# PRIVATE CONFIGURATION
cells='"ota", "bias"' includes='"build/spice/ota.param"' bias=extracted
trap 'rm -f $config' EXIT
cat >$config <<TOML
include = "signoff/ota.limits.toml"
name = "checks_work"
[library]
cells = [$cells]
layout = "build/mag/{cell}.mag"
mag_path = ["build/mag"]
schematic = "build/spice/{cell}.spice"
[spice]
include = [$includes]
[[cell]]
name = "ota"
parasitics = "rc"
[[bench]]
name = "ota_ac"
deck = "benches/ota_ac.sp"
post = "tclsh benches/ota_judge.tcl figures"
may_fail = ["ugf_i1p1_hz", "ugf_i1p2_hz", "ugf_i2p1_hz", "ugf_i2p2_hz", "phase_i1p1_deg", "phase_i1p2_deg", "phase_i2p1_deg", "phase_i2p2_deg"]
TOML
signoff validate $config >/dev/null

rm -rf $work
mkdir -p $work/X1
times=$work/times.txt

# X1: THE BENCH ON THE EXTRACTED NETLISTS
begin=$(date +%s)
signoff sim $config ota_ac --corner tt >$work/X1/sim.txt 2>&1 || { cat $work/X1/sim.txt; exit 1; }
echo "X1 $(( $(date +%s) - begin ))" >>$times
bench=build/signoff/checks_work.sim.ota_ac
cp $bench/spec/ota_ac/tt/run.log $bench/spec/ota_ac/tt/run.sp $bench/spec/ota_ac/tt/cells.spice $work/X1/
md5sum build/mag/ota.mag build/mag/bias.mag 2>/dev/null >$work/layouts.txt || true

# RUN FOLDERS
# Every deck gets signoff's corner header, its includes and the cells that X1
# simulated, so the decks below run the netlist that the bench judged.
# Arguments: run, deck, then the lines that follow the header.
folder() {
    dir=$work/$1 deck=$2
    shift 2
    mkdir -p $dir
    cp $work/X1/cells.spice $dir/
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' >$dir/.spiceinit
    {
        head -n 1 $deck
        sed -n '2,/^\.include cells\.spice/p' $work/X1/run.sp
        for line in "$@"; do
            echo "$line"
        done
    } >$dir/run.sp
}

ngspice_in() {
    begin=$(date +%s)
    # stderr goes apart, because its notes break into the lines that print writes
    (cd $work/$1 && ngspice -b run.sp >run.log 2>run.err) || { echo "ngspice failed in $work/$1, see its run.log" >&2; return 1; }
    if grep -q -i -E '^error|failed!' $work/$1/run.log $work/$1/run.err; then
        echo "ngspice reported an error in $work/$1, see its run.log and run.err" >&2
        return 1
    fi
    echo "$1 $(( $(date +%s) - begin ))" >>$times
}

# Two runs at once, one core each; either failing stops the script
side_by_side() {
    ngspice_in $1 &
    first=$!
    ngspice_in $2 &
    second=$!
    status=0
    wait $first || status=1
    wait $second || status=1
    [ $status -eq 0 ] || exit 1
}

# X2: BENCH OPERATING POINT AND DEVICE FIGURES
python3 $here/analyse.py probes $work/X1/cells.spice >$work/probes.txt
folder X2 $here/bench_op.sp
sed -n '2,/^\.control/p' benches/ota_ac.sp | sed '$d' >>$work/X2/run.sp
sed -n '2,$p' $here/bench_op.sp | sed "/^\* DEVICE FIGURES/r $work/probes.txt" >>$work/X2/run.sp

# X3: LOOP GAIN
folder X3 $here/loop_gain.sp
sed -n '2,$p' $here/loop_gain.sp | sed "s#^\.include integrator\.cir#.include \"$root/$here/integrator.cir\"#" >>$work/X3/run.sp

side_by_side X2 X3

# X4 AND X5: STEP RESPONSE, AND AGAIN WITH HALF THE TIME STEP
leaks=$(python3 $here/analyse.py leaks $work/X3/run.log)
for run in X4 X5; do
    tmax=10p
    [ $run = X5 ] && tmax=5p
    folder $run $here/step.sp
    sed -n '2,$p' $here/step.sp | sed "s#^\.include integrator\.cir#.include \"$root/$here/integrator.cir\"#" \
        | sed "s/^\.param leak_cmc = 0 leak_sump = 0 leak_sumn = 0/.param $leaks/" \
        | sed "s/ tmax = 10p$/ tmax = $tmax/" >>$work/$run/run.sp
done
side_by_side X4 X5

# RESULTS
{
    echo "# Written by $here/run.sh on the design of $(sed -n 's/^# Written by //p' designs/ota_sizes.tcl)"
    echo "# tt, extracted ota (rc) and $bias bias, from signoff/checks_work.toml"
    sed 's/^/# layout /' $work/layouts.txt
    echo
    python3 $here/analyse.py results $work/X1/cells.spice $work/X1/run.log $work/X2 $work/X3 $work/X4 $work/X5
    echo "RUNS"
    echo "run  wall s"
    sort $times | awk '{printf "%-4s %6d\n", $1, $2}'
} >$out
cat $out
