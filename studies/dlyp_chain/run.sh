#!/usr/bin/env bash
# Schematic-level study of a three-stage DLYP_X1 chain: chain delay per code at tt and ss.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/studies/dlyp_chain}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2

for corner in "tt mos_tt 1.20 27" "ss mos_ss 1.08 125"; do
    set -- $corner
    run="$out/$1"
    mkdir -p "$run"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
    echo "set num_threads=1" >> "$run/.spiceinit"
    cp "$here/dlyp_x1.sp" "$run/"
    sed -e "s/CORNER/$1/g" -e "s/MOSLIB/$2/" -e "s/VDDV/$3/g" -e "s/TEMPC/$4/g" "$here/chain.sp" > "$run/chain.sp"
    (cd "$run" && ngspice -b chain.sp > chain.log 2>&1) || { echo "ngspice failed at $1, see $run/chain.log" >&2; exit 1; }
    found=$(grep -cE '^RESULT [a-z]+ code [01]{2} inrise_ps [0-9.]+ infall_ps [0-9.]+$' "$run/chain.log" || true)
    [ "$found" = 4 ] || { echo "$found of 4 codes measured at $1, see $run/chain.log" >&2; exit 1; }
    grep '^RESULT' "$run/chain.log"
done
