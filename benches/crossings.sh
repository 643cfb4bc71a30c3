#!/usr/bin/env bash
# Hand runs of one deck at every crossing of tt, slow and fast transistors (each with its
# corner's passives) with 1.14, 1.2 and 1.26 V and -40, 25, 85 and 125 C, JOBS at a time
# (default 4, one thread each), then a table of the figures NAME ... of every run.
# A run that fails or prints no figure shows "failed" in its cells, and the script exits 1.
# usage: benches/crossings.sh DECK OUTDIR NAME [NAME ...]
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$1 out=$2
shift 2
names=("$@")
mkdir -p "$out"
run_one() {
    local corner=$1 vdd=$2 temp=$3
    VDD=$vdd TEMP=$temp "$root/benches/handrun.sh" "$deck" "$corner" "$out/${corner}_${vdd}_${temp}" \
        || echo "crossings: $corner, $vdd V, $temp C: ngspice failed" >&2
}
export -f run_one
export root deck out
for corner in tt slow fast; do
    for vdd in 1.14 1.2 1.26; do
        for temp in -40 25 85 125; do
            echo "$corner $vdd $temp"
        done
    done
done | xargs -P "${JOBS:-4}" -L 1 bash -c 'run_one "$@"' _

status=0
printf '| corner | vdd | temp |'; printf ' %s |' "${names[@]}"; echo
printf '|---|---|---|'; printf -- '---|%.0s' "${names[@]}"; echo
for corner in tt slow fast; do
    for vdd in 1.14 1.2 1.26; do
        for temp in -40 25 85 125; do
            log=$out/${corner}_${vdd}_${temp}/run.log
            printf '| %s | %s | %s |' "$corner" "$vdd" "$temp"
            for name in "${names[@]}"; do
                value=$(sed -n "s/^$name = //p" "$log" 2>/dev/null | tail -1)
                if [ -z "$value" ]; then value=failed; status=1; fi
                printf ' %s |' "$value"
            done
            echo
        done
    done
done
exit $status
