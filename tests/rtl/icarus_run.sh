#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# icarus_run.sh  compile and run one Icarus testbench
# ----------------------------------------------------------------------------
# icarus_run.sh TOP TOTALS SOURCE...  (TOTALS: names the log must end with)
set -euo pipefail

top=$1
totals=$2
shift 2
work=${SIGNOFF_DIR:-$(mktemp -d)}

iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "$@"

# vvp's own status, then every total printed as a whole number
status=0
vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || status=$?
cat "$work/$top.log"
[ "$status" -eq 0 ] || { echo "$top: vvp exited with status $status" >&2; exit 1; }
for name in ${totals//,/ }; do
    grep -Eq "^$name = [0-9]+$" "$work/$top.log" \
        || { echo "$top: the run printed no total $name" >&2; exit 1; }
done
