#!/bin/sh
# Prints the model header of a sign-off corner: corner_header.sh CORNER, with
# CORNER one of tt, ss_1v62_125, ss_1v62_m40, ff_1v98_m40, ff_1v98_125.
combined=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
case $1 in
    tt)          process=tt vdd=1.8 temp=27 res=nom rescap=typical ;;
    ss_1v62_125) process=ss vdd=1.62 temp=125 res=high rescap=high ;;
    ss_1v62_m40) process=ss vdd=1.62 temp=-40 res=high rescap=high ;;
    ff_1v98_m40) process=ff vdd=1.98 temp=-40 res=low rescap=low ;;
    ff_1v98_125) process=ff vdd=1.98 temp=125 res=low rescap=low ;;
    *) echo "corner_header.sh: no corner $1" >&2; exit 1 ;;
esac

echo "* $1: $process, $vdd V, $temp C, res and cap $res"
for line in "MC_MM_SWITCH=0" "MC_PR_SWITCH=0" "corner_factor=1" "process_mc_factor=1" "mismatch_factor=1"; do
    echo ".param $line"
done
echo ".include $combined/continuous/parameters_fet_$process.spice"
echo ".include $combined/continuous/parameters_res_$res.spice"
echo ".include $combined/continuous/parameters_cap_$res.spice"
for part in global fet bjt diodes resistors capacitors; do
    echo ".include $combined/continuous/models_$part.spice"
done
echo ".include $combined/corners/$process.spice"
echo ".include $combined/corners/$process/specialized_cells.spice"
echo ".include $combined/rescap/res_${rescap}__cap_${rescap}.spice"
echo ".include $combined/rescap/res_${rescap}__cap_${rescap}__lin.spice"
echo ".option seed=1"
echo ".temp $temp"
echo ".param vdd=$vdd"
