#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/seq_flow
config=$root/flow/seq/config.mk
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# the one number after a label, where the pattern's group holds it
number() {
  local file=$1 pattern=$2 values
  [ -f "$file" ] || fail "no $file"
  values=$(sed -nE "s/^${pattern}$/\1/p" "$file")
  [ -n "$values" ] && [ "$(wc -l <<< "$values")" -eq 1 ] || fail "no single '$pattern' in $file"
  [[ $values =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "'$values' in $file is not a number"
  echo "$values"
}

# netlist, from a clean work folder so that no stale stage is reused
rm -rf "$work"
mkdir -p "$work"
make -C "$root" --no-print-directory build/seq/seq_cells.v > "$work/netlist.log" 2>&1 ||
  fail "synthesis failed, see $work/netlist.log"

# place and route
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" \
  finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
results=$work/results/ihp-sg13g2/seq/base
route_log=$work/logs/ihp-sg13g2/seq/base/5_2_route.log
for file in "$results/6_final.odb" "$results/6_final.spef" "$route_log"; do
  [ -s "$file" ] || fail "no $file"
done

# timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  reports=$work/timing/$corner
  mkdir -p "$reports"
  (cd "$reports" && SEQ_LIBERTY=$liberty SEQ_RESULTS=$results SEQ_REPORTS=$reports SEQ_SDC=$root/flow/seq/constraint.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/seq/report.tcl" > session.log 2>&1) ||
    fail "OpenSTA failed at $corner, see $reports/session.log"
done

# slack, the worse corner
setup=()
hold=()
for corner in slow fast; do
  setup+=("$(number "$work/timing/$corner/setup.rpt" 'worst slack max (\S+)')")
  hold+=("$(number "$work/timing/$corner/hold.rpt" 'worst slack min (\S+)')")
done
setup_slack=$(printf '%s\n' "${setup[@]}" | sort -g | head -n 1)
hold_slack=$(printf '%s\n' "${hold[@]}" | sort -g | head -n 1)

# violations: the router's last count, then each corner's limits and constraints
grep 'DRT-0199' "$route_log" | tail -n 1 > "$work/route_violations.rpt"
violations=$(number "$work/route_violations.rpt" '\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.')
for corner in slow fast; do
  reports=$work/timing/$corner
  for limit in slew capacitance fanout; do
    count=$(number "$reports/electrical.rpt" "max $limit violation count ([0-9]+)")
    violations=$((violations + count))
  done

  # check_setup is silent when clean, and lists each pin under its count
  [ -f "$reports/constraints.rpt" ] || fail "no $reports/constraints.rpt"
  count=$(awk '
    /^Warning: There (is|are) [0-9]+ / { total += $4; next }
    /^ +[^ ]/ || /^$/ { next }
    { print "unread line: " $0 > "/dev/stderr"; bad = 1 }
    END { if (bad) exit 1; print total + 0 }' "$reports/constraints.rpt") ||
    fail "could not read $reports/constraints.rpt"
  violations=$((violations + count))
done

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "violations = $violations"
