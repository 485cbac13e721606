#!/usr/bin/env bash
# ============================================================================
# run.sh                  stock OpenROAD flow and timing of thule_null_cal
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
  echo "run.sh: give a work folder or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT

design=thule_null_cal
logs=$work/logs/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
results=$work/results/sky130hd/$design/base

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# The platform's DRC deck asks KLayout for four threads, so a copy with one
# thread is given to the flow.
sed 's/^threads([0-9]*)/threads(1)/' \
  "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)' "$work/sky130hd.lydrc" || fail "thread count not found in the DRC deck"

# Start clean, or make keeps the steps of an earlier run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

flow=(make -C "$FLOW_HOME"
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work"
  NUM_CORES=2
  KLAYOUT_DRC_FILE="$work/sky130hd.lydrc")

start=$SECONDS
for target in finish drc; do
  if ! "${flow[@]}" "$target" >> "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped in 'make $target', see $work/flow.log"
  fi
done
echo "flow run time: $((SECONDS - start)) s" >&2

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

metric() {
  python3 - "$1" "$2" <<'EOF'
import json, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if not isinstance(value, int) or value < 0:
    sys.exit(f"run.sh: no count {sys.argv[2]} in {sys.argv[1]}")
print(value)
EOF
}

for file in "$logs/5_2_route.json" "$reports/6_drc_count.rpt" \
            "$results/6_final.odb"; do
  [[ -s $file ]] || fail "missing report $file"
done

route=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
[[ $drc =~ ^[0-9]+$ ]] || fail "unreadable DRC count in $reports/6_drc_count.rpt"

# ----------------------------------------------------------------------------
# Timing, one corner a session
# ----------------------------------------------------------------------------

cat > "$work/timing.tcl" <<'EOF'
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

proc worst { delay args } {
  set slack ""
  foreach end [find_timing_paths -path_delay $delay {*}$args] {
    set value [sta::time_sta_ui [$end slack]]
    if { $slack eq "" || $value < $slack } {
      set slack $value
    }
  }
  return $slack
}

set corner $::env(TIMING_CORNER)
set out [open $::env(TIMING_FIGURES) w]
foreach {name delay group} {
  setup    max {}
  hold     min {}
  recovery max asynchronous
  removal  min asynchronous
} {
  set options [expr { $group eq "" ? {} : [list -path_group $group] }]
  set slack [worst $delay {*}$options]
  if { $slack ne "" } {
    puts $out [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
  }
}
close $out

report_checks -path_delay min_max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_group asynchronous -path_delay min_max \
  -format full_clock_expanded -fields {slew cap fanout}
check_setup -verbose
EOF

# Liberty from the design configuration, the kit's RC extremes for extraction
declare -A liberty rcx=([slow]=max [fast]=min)
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty[$corner]=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [[ -s ${liberty[$corner]} ]] || fail "no Liberty file in $variable"
done

for corner in slow fast; do
  TIMING_CORNER=$corner \
  TIMING_ODB=$results/6_final.odb \
  TIMING_LIBERTY=${liberty[$corner]} \
  TIMING_SDC=$root/flow/constraint.sdc \
  TIMING_RCX=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.${rcx[$corner]}.calibre \
  TIMING_SPEF=$work/timing_$corner.spef \
  TIMING_FIGURES=$work/timing_$corner.txt \
    openroad -no_init -no_splash -threads 1 -exit "$work/timing.tcl" \
      > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $work/timing_$corner.log"
done

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

number='^-?[0-9]+(\.[0-9]+)?$'
declare -A slack
for corner in slow fast; do
  for check in setup hold recovery removal; do
    name=${check}_slack_${corner}_ns
    value=$(sed -n "s/^$name = //p" "$work/timing_$corner.txt")
    [[ $value =~ $number ]] || fail "no $name in $work/timing_$corner.txt"
    slack[$name]=$value
  done
done

# The setup and hold figures take in recovery and removal on the
# synchronized reset, each printed on its own line as well.
lower() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
lines=()
for corner in slow fast; do
  lines+=("setup_slack_${corner}_ns = $(lower "${slack[setup_slack_${corner}_ns]}" "${slack[recovery_slack_${corner}_ns]}")")
  lines+=("hold_slack_${corner}_ns = $(lower "${slack[hold_slack_${corner}_ns]}" "${slack[removal_slack_${corner}_ns]}")")
  lines+=("register_setup_slack_${corner}_ns = ${slack[setup_slack_${corner}_ns]}")
  lines+=("register_hold_slack_${corner}_ns = ${slack[hold_slack_${corner}_ns]}")
  lines+=("recovery_slack_${corner}_ns = ${slack[recovery_slack_${corner}_ns]}")
  lines+=("removal_slack_${corner}_ns = ${slack[removal_slack_${corner}_ns]}")
done

echo "route_violations = $route"
echo "antenna_violations = $antenna"
echo "drc_violations = $drc"
echo "violations = $((route + antenna + drc))"
printf '%s\n' "${lines[@]}"
