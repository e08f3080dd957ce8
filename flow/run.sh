#!/bin/sh
# ------------------------------------------------------------------
# run.sh   sequencer through the stock flow, with its figures
# ------------------------------------------------------------------
set -u

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base

fail() {
    echo "flow: $1" >&2
    exit 1
}

# Under make test the outer make's -j and jobserver reach the flow through
# MAKEFLAGS, and the stock flow, run in parallel, stops on a floorplan
# file that no rule makes. It is run serially, as installed.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

orfs() {
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------
test -f "$FLOW_HOME/Makefile" || fail "FLOW_HOME does not hold the flow's Makefile"
rm -rf "$work"
mkdir -p "$work"
cd "$work" || fail "cannot enter $work"

orfs >flow.log 2>&1 || { tail -n 30 flow.log >&2; fail "the flow stopped, see $work/flow.log"; }
test -s "$results/6_final.odb" || fail "the flow wrote no 6_final.odb"

orfs drc >drc.log 2>&1 || { tail -n 30 drc.log >&2; fail "the KLayout DRC stopped, see $work/drc.log"; }

# ------------------------------------------------------------------
# Final reports, one corner a session
# ------------------------------------------------------------------
for corner in slow fast; do
    name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(orfs -s "print-$name" 2>/dev/null | sed -n "s/^$name: //p")
    test -f "$liberty" || fail "config.mk gives no single Liberty file in $name"
    RESULTS=$results REPORTS=$reports CORNER=$corner LIBERTY=$liberty \
        openroad -exit -no_init -threads 2 "$root/flow/report.tcl" >"report_$corner.log" 2>&1 \
        || { tail -n 20 "report_$corner.log" >&2; fail "the $corner report stopped, see $work/report_$corner.log"; }
done

tclsh "$root/flow/figures.tcl" "$reports"
