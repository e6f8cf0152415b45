#!/bin/sh
# Usage: [PROXY=dsm2_proxy] [WIRING=c] [SAMPLE_AT=0.45] [CORES=2-5] [CELL=clkgen|comparator] [OPTIONS="..."]
#        run.sh NAME CORNER SETTINGS [PERIODS] [SEED]
set -e
name=$1
corner=$2
settings=$3
periods=${4:-4160}
seed=${5:-1}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
dir=$root/build/study/proxy/$name

rm -rf "$dir"
if [ -n "$CELL" ]; then
    python3 "$here/cell.py" --out "$dir" --cell "$CELL" --corner "$corner" --settings "$settings" --periods "$periods" \
        $OPTIONS > /dev/null
else
    python3 "$here/proxy.py" --out "$dir" --corner "$corner" --settings "$settings" --periods "$periods" --seed "$seed" \
        --proxy "${PROXY:-dsm2_proxy}" --wiring "${WIRING:-c}" --sample-at "${SAMPLE_AT:-0.45}" $OPTIONS > /dev/null
fi
cd "$dir"

# One thread a run, on the cores set aside for this study
status=0
OMP_NUM_THREADS=1 taskset -c "${CORES:-2-5}" /usr/bin/time -v -o time.txt ngspice -b run.sp > run.log 2>&1 || status=$?

if [ "$periods" -eq 4160 ] && [ -s bitstream.txt ]; then
    vdd=$(sed -n 's/^\.param vdd=//p' run.sp)
    "$root/.venv/bin/python" "$root/benches/fft.py" "$dir" --vdd "$vdd" > fft.txt 2>&1 || true
fi
if [ -n "$CELL" ]; then
    prefix="CELL=$CELL"
else
    prefix="PROXY=${PROXY:-dsm2_proxy} WIRING=${WIRING:-c} SAMPLE_AT=${SAMPLE_AT:-0.45}"
fi
[ -n "$OPTIONS" ] && prefix="$prefix OPTIONS=\"$OPTIONS\""
python3 "$here/record.py" "$dir" --command "$prefix study/proxy/run.sh $*"
exit $status
