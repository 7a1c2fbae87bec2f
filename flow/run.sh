#!/usr/bin/env bash
# dervish_logic through the stock OpenROAD flow, then OpenSTA on the routed result at slow and fast.
# --timing times the routed result of an earlier run again without running the flow.
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

root="$PWD"
work="$root/build/flow"
results="$work/results/ihp-sg13g2/dervish_logic/base"
reports="$work/reports/ihp-sg13g2/dervish_logic/base"
logs="$work/logs/ihp-sg13g2/dervish_logic/base"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# flow
if [ "${1:-}" != "--timing" ]; then
    rm -rf "$work"
    mkdir -p "$work"
    # a make above this script would hand its command-line variables down to the flow
    if ! env -u MAKEFLAGS -u MFLAGS make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
        exit 1
    fi
fi

# timing, one Liberty corner a session
mkdir -p "$work/sta"
for corner in slow fast; do
    case $corner in
        slow) lib="$liberty/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    cat > "$work/sta/$corner.tcl" <<EOF
read_liberty $lib
read_db $results/6_final.odb
read_sdc $root/flow/dervish_logic.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
EOF
    if ! openroad -no_init -exit -threads 1 "$work/sta/$corner.tcl" > "$work/sta/$corner.log" 2>&1; then
        tail -n 20 "$work/sta/$corner.log" >&2
        echo "flow: OpenSTA failed at $corner, see $work/sta/$corner.log" >&2
        exit 1
    fi
done

python3 tools/flow_report.py \
    --drc "$reports/5_route_drc.rpt" \
    --antenna "$reports/drt_antennas.log" \
    --route-json "$logs/5_2_route.json" \
    --final-json "$logs/6_report.json" \
    --sta slow="$work/sta/slow.log" \
    --sta fast="$work/sta/fast.log"
