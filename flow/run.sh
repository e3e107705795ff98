#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
case "$work/" in
    "$FLOW_HOME"/* | "$root"/rtl/* | "$root"/flow/*) fail "work folder $work lies in the flow or the source tree" ;;
esac

orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"

# STOCK FLOW
# The flow's own 'make lvs' fails as installed on this platform, so it is left out.
flow_make() {
    make -C "$orfs" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$orfs" NUM_CORES=2 "$@"
}
start=$(date +%s)
if ! flow_make synth floorplan place cts route finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped; see $work/flow.log"
fi
echo "flow: stages done in $(( $(date +%s) - start )) s"

results=$orfs/results/ihp-sg13g2/ravik_encoder/base
reports=$orfs/reports/ihp-sg13g2/ravik_encoder/base
logs=$orfs/logs/ihp-sg13g2/ravik_encoder/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
            "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
    [ -f "$file" ] || fail "missing $file"
done

# VIOLATIONS
# The router's last count must agree with its report, and check_antennas runs after
# the last routing pass.
route_count=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
route_logged=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\./\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$route_logged" ] || fail "no violation count in the detailed routing log"
[ "$route_count" -eq "$route_logged" ] || fail "routing report lists $route_count violations, its log $route_logged"
antenna_nets=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\./\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna_pins=$(sed -n 's/.*ANT-0001\] Found \([0-9]*\) pin violations\./\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna_nets" ] && [ -n "$antenna_pins" ] || fail "no antenna count in the detailed routing log"
echo "flow: routing violations $route_count, antenna nets $antenna_nets, antenna pins $antenna_pins"

# TIMING, ONE CORNER A SESSION, 5% DERATE
platform=$FLOW_HOME/platforms/ihp-sg13g2
sta_run() {
    local corner=$1 lib=$2 script=$3
    TIMING_CORNER=$corner TIMING_LIB=$lib RESULTS_DIR=$results SDC_FILE=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/$script" \
        > "$work/$script.$corner.log" 2>&1 || fail "OpenSTA failed at the $corner corner; see $work/$script.$corner.log"
}
sta_run slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" timing.tcl
sta_run fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" timing.tcl
cat "$work"/timing.tcl.{slow,fast}.log > "$work/timing.log"
grep -q 'Error\|\[ERROR' "$work/timing.log" && fail "OpenSTA reported an error; see $work/timing.log"
slacks=$(grep '^slack ' "$work/timing.log") || true
[ "$(wc -l <<< "$slacks")" -eq 2 ] || fail "no slack from one corner; see $work/timing.log"

# An unconstrained design reads a slack near 1e30, so every slack must be a number
# below a microsecond.
read -r setup hold < <(awk '
    $4 !~ /^-?[0-9.]+$/ || $6 !~ /^-?[0-9.]+$/ || $4 > 1000 || $6 > 1000 { bad = 1 }
    NR == 1 || $4 < setup { setup = $4 }
    NR == 1 || $6 < hold { hold = $6 }
    END { if (bad) print "none none"; else print setup, hold }' <<< "$slacks")
[ "$setup" != none ] || fail "a slack is not a number: $slacks"
echo "$slacks" | sed 's/^/flow: /'

# The asynchronous clear pins and their recovery and removal slack at both corners; a corner
# without a timed path to them fails, since the clear from ready_sync must be timed.
asyncs=$(grep '^async ' "$work/timing.log") || true
[ "$(wc -l <<< "$asyncs")" -eq 2 ] || fail "no recovery and removal line from one corner; see $work/timing.log"
read -r pins recovery removal < <(awk '
    $4 !~ /^[0-9]+$/ || $4 == 0 || $6 !~ /^-?[0-9.]+$/ || $8 !~ /^-?[0-9.]+$/ || $6 > 1000 || $8 > 1000 { bad = 1 }
    NR == 1 || $4 < pins { pins = $4 }
    NR == 1 || $6 < recovery { recovery = $6 }
    NR == 1 || $8 < removal { removal = $8 }
    END { if (bad) print "none none none"; else print pins, recovery, removal }' <<< "$asyncs")
[ "$recovery" != none ] || fail "no timed recovery or removal check: $asyncs"
echo "$asyncs" | sed 's/^/flow: /'

# DATASHEET, TYPICAL CORNER AT 100 MHZ
sta_run typical "$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" power.tcl
awk '
    $1 == "cells" { cells = $2 }
    $1 == "Design" && $2 == "area" { area = $3 }
    $1 == "Total" && NF == 6 { power = $5 * 1000 }
    END {
        if (cells == "" || area == "" || power == "") exit 1
        printf "flow: typical, 100 MHz: %d cells, %s um2 of cells, %.3f mW\n", cells, area, power
    }' "$work/power.tcl.typical.log" || fail "no area or power in $work/power.tcl.typical.log"

echo "violations = $(( route_count + antenna_nets + antenna_pins ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "async_pins = $pins"
echo "recovery_slack_ns = $recovery"
echo "removal_slack_ns = $removal"
