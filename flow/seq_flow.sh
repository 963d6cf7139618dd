#!/usr/bin/env bash
# Wake-up sequencer through the stock OpenROAD flow on sky130hd, then timed one corner at a time.
# Usage: flow/seq_flow.sh [RUN_FOLDER]   (default $SIGNOFF_DIR, else build/flow)

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
for tool in make openroad yosys tclsh; do
    command -v $tool >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# abc hangs on a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

export PROJECT_ROOT=$root
export SEQUENCER_DIR=$root/flow/sequencer

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$SEQUENCER_DIR/config.mk" WORK_HOME="$work" "$@"
}

# Stock flow through final reports
rm -rf "$work"
mkdir -p "$work"
if ! orfs NUM_CORES=2 finish > "$run/flow.log" 2>&1; then
    tail -30 "$run/flow.log"
    echo "the flow failed, see $run/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base

# Sign-off timing, one corner a session
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(orfs -s print-$variable | sed -n "s/^$variable: //p")
    if [ -z "$liberty" ] || [ ! -f "$liberty" ]; then
        echo "no Liberty for the $corner corner in the flow's configuration" >&2
        exit 1
    fi
    if ! CORNER_LIBERTY=$liberty \
            ODB_FILE=$results/6_final.odb \
            SPEF_FILE=$results/6_final.spef \
            SDC_PATH=$SEQUENCER_DIR/constraint.sdc \
            REPORT_FILE=$run/timing_$corner.rpt \
            openroad -exit -no_init -no_splash "$root/flow/seq_timing.tcl" > "$run/timing_$corner.log" 2>&1; then
        tail -20 "$run/timing_$corner.log"
        echo "timing at the $corner corner failed" >&2
        exit 1
    fi
done

tclsh "$root/flow/seq_reports.tcl" \
    -timing "$run/timing_slow.rpt" "$run/timing_fast.rpt" \
    -drc "$reports/5_route_drc.rpt" \
    -metrics "$logs/5_2_route.json"
