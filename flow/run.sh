#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work=$out/orfs
export TMPDIR=/tmp

# ORFS runs in the work folder, because final_report.tcl writes a scratch file into the current directory.
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      FLOW_VARIANT=base NUM_CORES=2)
fail() { tail -n 30 "$1" >&2; echo "error: $2, see $1" >&2; exit 1; }

# STOCK FLOW
# The work folder is cleared first, because make would keep results that predate a change of config.mk.
rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" finish > "$out/flow.log" 2>&1 || fail "$out/flow.log" "the flow failed"

# ROUTING DRC
# Violations left by the last detailed_route pass, from the metrics of the route step.
drc=$(jq -e '.["detailedroute__route__drc_errors"]' "$work/logs/sky130hd/roval_seq/base/5_2_route.json")
[[ $drc =~ ^[0-9]+$ ]] || { echo "error: no routing DRC count in 5_2_route.json" >&2; exit 1; }

# TIMING AND ANTENNAS
# Each corner is timed in a session of its own with that corner's Liberty alone, on the final odb with the flow's RCX
# parasitics. The SDC is read before the SPEF, because a load set after the SPEF is timed wrongly.
# check_antennas counts the nets that break the antenna rule on the same routed design.
cat > "$out/signoff.tcl" <<'TCL'
set corner $env(ROVAL_CORNER)
read_db $env(RESULTS_DIR)/6_final.odb
foreach lib $env([string toupper $corner]_LIB_FILES) { read_liberty $lib }
set ::clock_tree_built 1
source $env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS_DIR)/6_final.spef

foreach {check side} {setup max hold min} {
  set slack [worst_slack -$side]
  if {abs($slack) > 1e6} { error "no $check path is timed at the $corner corner" }
  puts [format "figure %s_%s_ns = %.4f" $check $corner $slack]
}
puts "figure antennas_$corner = [check_antennas]"
TCL

declare -A figure
for corner in slow fast; do
  log=$out/signoff_$corner.log
  ROVAL_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$out/signoff.tcl" RUN_LOG_NAME_STEM=signoff_$corner \
    > "$log" 2>&1 || fail "$log" "timing at the $corner corner failed"
  while read -r name value; do
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$log" "can't parse '$name = $value'"
    figure[$name]=$value
  done < <(sed -n 's/^figure \(\S*\) = /\1 /p' "$log")
done

slacks=(setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns)
for name in "${slacks[@]}" antennas_slow; do
  [[ -n ${figure[$name]:-} ]] || { echo "error: no $name in the timing logs" >&2; exit 1; }
done

# FIGURES
# The antenna count is taken once, from the slow session.
echo "violations = $((drc + figure[antennas_slow]))"
for name in "${slacks[@]}"; do echo "${figure[$name]}"; done | sort -g | head -n 1 | sed 's/^/slack_ns = /'
for name in "${slacks[@]}"; do echo "$name = ${figure[$name]}"; done
