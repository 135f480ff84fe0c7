#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stim_seq through the stock OpenROAD flow on sky130hd
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# Yosys's abc hangs with a long TMPDIR where TERM is unset or dumb
export TMPDIR=/tmp

mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"
rm -rf logs objects reports results

# ----------------------------------------------------------------------------
# Verilog to GDS
# ----------------------------------------------------------------------------

/usr/bin/time -f '%e %U %S' -o flow_time.txt \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1 \
    || { tail -40 flow.log; echo "flow: the OpenROAD flow failed, see $out/flow.log" >&2; exit 1; }

awk '{ printf "flow_wall_s = %.1f\nflow_cpu_s = %.1f\n", $1, $2 + $3 }' flow_time.txt

results=$out/results/sky130hd/stim_seq/base
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Sign-off timing, one corner at a time
# ----------------------------------------------------------------------------

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    RESULTS=$results TIMING_LIB=$lib openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" \
        > "sta_$corner.log" 2>&1 \
        || { tail -20 "sta_$corner.log"; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Worst slack of the two corners, and the detailed router's violations
# ----------------------------------------------------------------------------

python3 "$root/flow/figures.py" "$out"
