#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
    echo "usage: flow/run.sh WORK_FOLDER, or set SIGNOFF_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc hangs with TERM unset or a long TMPDIR
export TMPDIR=/tmp TERM=${TERM:-xterm}

# Yosys, KLayout and OpenROAD's image writer keep their own files under HOME and XDG_RUNTIME_DIR, both kept
# inside the work folder
export HOME=$work/home XDG_RUNTIME_DIR=$work/home/runtime
mkdir -p "$HOME"
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

orfs() {
    (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@")
}

# whole flow, from an empty tree every time
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
orfs >"$work/flow.log" 2>&1 || fail "the OpenROAD flow failed, see $work/flow.log"

results=$work/results/sky130hd/col_cal/base
reports=$work/reports/sky130hd/col_cal/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    [[ -f $file ]] || fail "$file is missing"
done

number() {
    [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "can't read a number from '$1' in $2"
    echo "$1"
}

field() {
    local value
    value=$(sed -n "s/^$1 = //p" "$2" | tail -n 1)
    number "$value" "$2"
}

openroad_step() {
    local log=$1 script=$2
    env COL_CAL_ODB="$results/6_final.odb" COL_CAL_SPEF="$results/6_final.spef" COL_CAL_SDC="$root/flow/col_cal.sdc" \
        "${@:3}" openroad -exit -no_init -threads 1 "$root/flow/$script" >"$log" 2>&1 \
        || fail "$script failed, see $log"
}

# routing violations: TritonRoute's report holds one 'violation type' line for each
drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
if [[ $drc == 0 && -s $reports/5_route_drc.rpt ]]; then
    fail "can't read $reports/5_route_drc.rpt"
fi
openroad_step "$work/antennas.log" antennas.tcl
antennas=$(field antenna_nets "$work/antennas.log")

# each corner alone, with its own Liberty on the routed design and its SPEF
declare -A slack
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    [[ -f $liberty ]] || fail "no Liberty file for the $corner corner: '$liberty'"
    log=$work/timing_$corner.log
    openroad_step "$log" timing.tcl COL_CAL_LIBERTY="$liberty"
    setup=$(field setup_slack_ns "$log")
    hold=$(field hold_slack_ns "$log")
    slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')
done

echo "violations = $((drc + antennas))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
