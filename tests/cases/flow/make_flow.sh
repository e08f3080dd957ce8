#!/bin/sh
# ------------------------------------------------------------------
# make_flow.sh   flow test records from one run of flow/run.sh
# ------------------------------------------------------------------
# Run from the project root after "sh flow/run.sh". known/ is the
# reports folder of that run as written (the router's and the final
# DRC reports, the route counts and the slack reports at both corners),
# and make_flow.tcl adds the records with misses.
set -eu

root=$(pwd)
cases=$root/tests/cases/flow
work=$root/build/flow/orfs
reports=$work/reports/sky130hd/sequencer/base

rm -rf "$cases/known"
mkdir -p "$cases/known"
cp "$reports/5_route_drc.rpt" "$reports"/final_*.rpt "$cases/known/"
rm -f "$cases/known/final_antenna.rpt"

cd "$work"
for corner in slow fast; do
    CASES=$cases CORNER=$corner openroad -exit -no_init "$cases/make_flow.tcl" >"make_flow_$corner.log" 2>&1
done
