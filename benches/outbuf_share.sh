#!/usr/bin/env bash
# Hand run of the outbuf_match deck with the mismatch of one device group only.
# usage: benches/outbuf_share.sh CORNER GROUP SEED RUNDIR
# GROUP is a regular expression on the cell's instance names (for example
# 'xtrim_n' or 'xdn.*'), "all" or "none". When it names one transistor, the
# run also prints that device's draws in the sixteen buffers for
# benches/outbuf_sens.py. The kit's buf_4 loads keep their mismatch.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1 group=$2 seed=$3 run=$4
case $corner in
    tt)   mos=mos_tt vdd=1.2  temp=25 ;;
    slow) mos=mos_ss vdd=1.14 temp=125 ;;
    fast) mos=mos_ff vdd=1.26 temp=-40 ;;
    *) echo "outbuf_share: unknown corner $corner" >&2; exit 2 ;;
esac

mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

# devices outside the group get mm_ok=0
awk -v group="$group" '
    /^x[a-z_0-9]+ .* sg13_lv_[np]mos / {
        keep = (group == "all") || (group != "none" && $1 ~ ("^(" group ")$"))
        if (!keep) {
            if (index($0, " $ ")) sub(/ \$ /, " mm_ok=0 $ ")
            else $0 = $0 " mm_ok=0"
        }
    }
    { print }
' "$root/cells/outbuf.spice" > "$run/outbuf.spice"

# draws of a single device
model=$(awk -v name="$group" '$1 == name && / sg13_lv_[np]mos / { for (i = 1; i <= NF; i++) if ($i ~ /^sg13_lv_/) print $i }' "$run/outbuf.spice")
shows=""
if [ -n "$model" ]; then
    for k in $(seq 1 16); do
        shows="${shows}show n.xl$k.xbuf.$group.n$model : delvto factuo w l\n"
    done
fi

{
    echo "* outbuf_match at $corner, mismatch on $group only, seed $seed"
    echo ".lib cornerMOSlv.lib ${mos}_mismatch"
    echo ".option seed=$seed"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    sed -e '1d' -e '/^\.lib /d' -e 's|\.\./cells/||' -e "s|^rusage time|${shows}rusage time|" \
        "$root/benches/outbuf_match.sp"
} > "$run/run.sp"
cd "$run" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
