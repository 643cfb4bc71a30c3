#!/usr/bin/env bash
# Hand run of a bench deck at one corner, outside the sign-off tool.
# usage: benches/handrun.sh DECK CORNER RUNDIR [BLOCK ...]
# Each BLOCK named is taken from benches/behavioural/ instead of cells/.
# VDD and TEMP in the environment move the corner's supply and temperature (crossings).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1 corner=$2 run=$3
shift 3
case $corner in
    tt)   mos=mos_tt res=res_typ cap=cap_typ vdd=1.2  temp=25 ;;
    slow) mos=mos_ss res=res_wcs cap=cap_wcs vdd=1.14 temp=125 ;;
    fast) mos=mos_ff res=res_bcs cap=cap_bcs vdd=1.26 temp=-40 ;;
    *) echo "handrun: unknown corner $corner" >&2; exit 2 ;;
esac
vdd=${VDD:-$vdd} temp=${TEMP:-$temp}

mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
for cell in pulsegen bbpd idac ring div8 outbuf dccdet; do
    source_file=$root/cells/$cell.spice
    for block in "$@"; do
        [ "$block" = "$cell" ] && source_file=$root/benches/behavioural/$cell.spice
    done
    sed "s|\$ROOT|$root|g" "$source_file" > "$run/$cell.spice"
done
cp "$root/cells/nemil_core.spice" "$run/"
sed "s|\$ROOT|$root|g" "$root/benches/ctrl_cosim.inc" > "$run/ctrl_cosim.inc"

{
    echo "* hand run of $(basename "$deck") at $corner"
    echo ".lib cornerMOSlv.lib $mos"
    echo ".lib cornerRES.lib $res"
    echo ".lib cornerCAP.lib $cap"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    sed -e '1d' -e '/^\.lib /d' -e 's|\.\./cells/||' -e "s|\$ROOT|$root|g" "$root/$deck"
} > "$run/run.sp"
cd "$run" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
