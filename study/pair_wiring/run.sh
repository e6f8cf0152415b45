#!/bin/sh
# One-row pair wiring study: build the variants, check them, extract them and
# print the capacitance differences. Run from the project's root.
set -e
echo "# written by study/pair_wiring/run.sh"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
GX_OUT=build/pair_wiring magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    study/pair_wiring/variants.tcl </dev/null >/dev/null 2>&1
signoff run study/pair_wiring/variants.toml --only drc,lvs
cells="pair_n_a pair_n_b pair_n_c pair_n_d pair_n_e pair_n_f pair_n_g pair_n_h pair_n_i pair_n_j pair_n_k pair_n_l pair_p_a pair_p_b pair_p_c pair_p_d pair_p_e pair_p_f pair_p_g pair_p_h pair_p_i pair_p_j pair_p_k pair_p_l"
signoff extract study/pair_wiring/variants.toml $cells
for cell in $cells; do
    echo "$cell"
    SIGNOFF_NETLIST=build/extracted/$cell.spice tclsh benches/match_cap.tcl "$cell" | sed 's/^/  /'
done

# The largest difference of each variant at the typical corner and the two cap corners
for cell in $cells; do
    line=$cell
    for corner in "typ typ 27" "high high 125" "low low -40"; do
        set -- $corner
        dir=build/pair_wiring/corner/$cell/$1
        rm -rf "$dir"
        mkdir -p "$dir"
        worst=$(GX_LAYOUT=build/pair_wiring/mag SIGNOFF_RES=$1 SIGNOFF_CAP=$2 SIGNOFF_TEMP=$3 SIGNOFF_DIR=$dir \
            tclsh benches/rc_corner.tcl match "$cell" | sed -n 's/^worst_af = //p')
        line="$line $1=$worst"
    done
    echo "$line"
done
