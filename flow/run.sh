#!/bin/bash
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow")
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
design=ihp-sg13g2/letra_trim_search/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

# whole flow from a clean start, each step on two threads at most
mkdir -p "$work"
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
if ! { "${orfs[@]}" clean_all && "${orfs[@]}"; } > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

# one corner per session, with the committed SDC and the routed parasitics
cat > "$work/timing.tcl" <<'TCL'
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_RESULTS)/6_final.spef

check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
puts "max fanout violations [sta::max_fanout_violation_count]"

report_cell_usage
report_design_area
puts "core area [ord::get_core_area]"
check_antennas
TCL

declare -A lib=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
for corner in slow fast; do
  if ! TIMING_LIB=$libs/${lib[$corner]} TIMING_RESULTS=$work/results/$design TIMING_SDC=$flow/constraint.sdc \
      openroad -no_init -exit -threads 2 "$work/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
    tail -n 30 "$work/timing_$corner.log" >&2
    echo "timing at $corner failed, log in $work/timing_$corner.log" >&2
    exit 1
  fi
done

cd "$root"
python3 -m letra.flow "$work/logs/$design/5_2_route.log" slow="$work/timing_slow.log" fast="$work/timing_fast.log"
