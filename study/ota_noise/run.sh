#!/bin/sh
# Input-referred noise of the OTA on its bench, 1 Hz to 8 kHz and 500 Hz to
# 8 kHz, at five corners. Run from the project's root after make blocks.
set -e
root=$(pwd)
out=study/ota_noise/results.txt
test -f build/spice/ota.spice || { echo "build/spice/ota.spice is missing: run make blocks" >&2; exit 1; }

# The bench's two AC sources become one differential source into INP, so
# that .noise refers the output noise to the differential input.
{
echo "# written by study/ota_noise/run.sh"
echo "# corner  in_1hz_8khz_uv  in_500hz_8khz_uv  density_at_1khz_nv"
for name in tt ss_1v62_125 ss_1v62_m40 ff_1v98_m40 ff_1v98_125; do
    dir=build/ota_noise/$name
    rm -rf "$dir"
    mkdir -p "$dir"
    printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' >"$dir/.spiceinit"
    {
        sh study/corner_header.sh "$name" || exit 1
        echo ".include $root/build/spice/ota.param"
        echo ".include $root/build/spice/bias.spice"
        echo ".include $root/build/spice/ota.spice"
        sed -n '2,/^\.control/p' benches/ota_ac.sp | sed '$d' \
            | sed 's/^Vacp acp 0 dc 0 ac 0.5/Vacp acp acn dc 0 ac 1/; s/^Vacn acn 0 dc 0 ac -0.5/Vacn acn 0 dc 0/'
        cat <<'DECK'
.control
noise v(outp,outn) vacp dec 50 1 8k
setplot noise2
let wide_uv = 1e6 * inoise_total
print wide_uv
noise v(outp,outn) vacp dec 50 500 8k
setplot noise4
let band_uv = 1e6 * inoise_total
print band_uv
setplot noise1
let density_hz = frequency[150]
let density_1k = inoise_spectrum[150]
print density_hz density_1k
.endc
.end
DECK
    } >"$dir/noise.sp"
    (cd "$dir" && ngspice -b noise.sp >run.log 2>&1)
    wide=$(sed -n 's/^wide_uv = //p' "$dir/run.log")
    band=$(sed -n 's/^band_uv = //p' "$dir/run.log")
    density=$(sed -n 's/^density_1k = //p' "$dir/run.log")
    at=$(sed -n 's/^density_hz = //p' "$dir/run.log")
    if ! awk -v f="$at" 'BEGIN { exit !(f > 999.9 && f < 1000.1) }'; then
        echo "the density at $name is read at $at Hz, not 1 kHz" >&2
        exit 1
    fi
    if [ -z "$wide" ] || [ -z "$band" ] || [ -z "$density" ]; then
        echo "no noise figure at $name, see $dir/run.log" >&2
        exit 1
    fi
    awk -v n="$name" -v w="$wide" -v b="$band" -v d="$density" 'BEGIN { printf "%-14s %8.2f %8.2f %8.1f\n", n, w, b, d * 1e9 }'
done
} >"$out.tmp"
mv "$out.tmp" "$out"
cat "$out"
