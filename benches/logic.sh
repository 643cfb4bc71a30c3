#!/usr/bin/env bash
# Reset test of the controller in Icarus, for the sign-off tool's logic bench.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
cd "$work"
iverilog -g2012 -Wall -s tb_reset -o tb_reset.vvp "$root"/rtl/*.sv "$root/tests/rtl/tb_reset.sv"
TIMEFORMAT='%U %S'
{ time vvp -n tb_reset.vvp > tb_reset.log; } 2> cpu.txt
awk '{ printf "cpu_s = %.2f\n", $1 + $2 }' cpu.txt
grep -E '^reset_unknown_outputs = [0-9]+$' tb_reset.log
