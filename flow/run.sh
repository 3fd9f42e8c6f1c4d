#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the kit}"
for tool in make openroad yosys sta python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$work/results/sky130hd/cutoff_counter/base"
reports="$work/reports/sky130hd/cutoff_counter/base"
start=$SECONDS

# stock flow, from scratch
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

# sign-off timing, one corner per session
for corner in slow fast; do
    case "$corner" in
        slow) corner_lib="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" ;;
        fast) corner_lib="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    if ! CORNER_LIB="$corner_lib" FINAL_NETLIST="$results/6_final.v" FINAL_SPEF="$results/6_final.spef" \
            COUNTER_SDC="$root/flow/constraint.sdc" \
            sta -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# antennas on the final layout
if ! FINAL_ODB="$results/6_final.odb" ANTENNA_REPORT="$work/antenna.rpt" \
        openroad -no_init -exit "$root/flow/antenna.tcl" > "$work/antenna.log" 2>&1; then
    tail -n 20 "$work/antenna.log" >&2
    echo "flow: the antenna check failed" >&2
    exit 1
fi

python3 -m robfilt.flowreport "$work/sta_slow.log" "$work/sta_fast.log" \
    "$reports/5_route_drc.rpt" "$work/antenna.log"

echo "flow: finished in $((SECONDS - start)) s"
