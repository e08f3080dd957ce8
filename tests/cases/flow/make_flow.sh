#!/bin/sh
# ------------------------------------------------------------------
# make_flow.sh   flow test records from one run of flow/run.sh
# ------------------------------------------------------------------
# Run from the project root after "sh flow/run.sh". known/ is the
# reports folder of that run as written (the router's, the final and
# the KLayout DRC reports, the route counts and the slack reports at
# both corners). make_flow.tcl adds the records with misses, and
# narrow_metal.py a layout that the KLayout deck flags, narrow_drc.lyrdb.
set -eu

root=$(pwd)
cases=$root/tests/cases/flow
work=$root/build/flow/orfs
reports=$work/reports/sky130hd/sequencer/base

rm -rf "$cases/known"
mkdir -p "$cases/known"
cp "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb" "$reports"/final_*.rpt "$cases/known/"
rm -f "$cases/known/final_antenna.rpt"

cd "$work"
for corner in slow fast; do
    CASES=$cases CORNER=$corner openroad -exit -no_init "$cases/make_flow.tcl" >"make_flow_$corner.log" 2>&1
done

IN_GDS=$work/results/sky130hd/sequencer/base/6_final.gds OUT_GDS=$work/narrow.gds \
    python3 "$cases/narrow_metal.py"
klayout -zz -rd in_gds="$work/narrow.gds" -rd report_file="$cases/narrow_drc.lyrdb" \
    -r "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" >make_flow_drc.log 2>&1
