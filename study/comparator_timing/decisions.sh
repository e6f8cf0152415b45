#!/bin/sh
# Usage: study/comparator_timing/decisions.sh COMPARATOR_NETLIST [OPTIONS [TMAX]]
# The comparator alone as dsm2 drives it (study/proxy/cell.py, 64 periods at
# tt), with each period's decision checked against the sign of its input.
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
netlist=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
options=${2:-reltol=1e-3}
tmax=${3:-1e-08}
dir=$root/build/study/comparator_decisions
rm -rf "$dir"
cd "$root/study/proxy"
python3 cell.py --cell comparator --netlist "$netlist" --corner tt --periods 64 \
    --signoff "$root/build/study/proxy/signoff_study" --out "$dir" > /dev/null
cd "$dir"
python3 - "$options" "$tmax" <<'PY'
import re, sys
options, tmax = sys.argv[1:]
deck = open("run.sp").read()
deck = re.sub(r"^\.options reltol=\S+", f".options {options}", deck, flags=re.M)
head = deck[:deck.index(".control")]
control = f""".control
tran 4.8828125e-07 3.125e-05 0 {tmax}
let k = 1
while k lt 64
  let t_in = k*4.8828125e-07 - 1e-10
  let t_d = k*4.8828125e-07 + 1e-07
  meas tran vp find v(inp) at=$&t_in
  meas tran vn find v(inn) at=$&t_in
  meas tran vd find v(d) at=$&t_d
  let input_mv = 1000*(vp - vn)
  let right = (input_mv gt 0) eq (vd gt 0.9)
  echo "period $&k input_mv $&input_mv d $&vd right $&right"
  let k = k + 1
end
.endc
.end
"""
open("decisions.sp", "w").write(head + control)
PY
ngspice -b decisions.sp > decisions.log 2>&1
wrong=$(grep -c "right 0" decisions.log || true)
echo "options $options, tmax $tmax: $wrong of 63 decisions wrong"
grep "right 0" decisions.log || true
