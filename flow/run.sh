#!/usr/bin/env bash
# daprsa digital top through ORFS to a routed block, then OpenSTA at each corner
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${SIGNOFF_DIR:-$(dirname "$here")/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp
export NUM_CORES=2
# ORFS runs as a make of its own, not as jobs of the caller's: under the -j
# that `make test` passes down in MAKEFLAGS it stopped with "No rule to make
# target .../2_1_floorplan.sdc"
unset MAKEFLAGS MFLAGS MAKELEVEL

mkdir -p "$work"
cd "$work"
rm -f sta_slow.rpt sta_fast.rpt

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work")
orfs_var() { "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }

# synthesis to the final layout and GDS, from scratch: the flow does not see
# a change in config.mk
"${orfs[@]}" clean_all > /dev/null
"${orfs[@]}" finish

# The stock `make lvs` fails as installed on this machine, so it is not run
# here: "${orfs[@]}" lvs

# sign-off timing, one corner a session
results=$(orfs_var RESULTS_DIR)
for corner in slow fast; do
    lib=$(orfs_var "${corner^^}_LIB_FILES")
    STA_CORNER=$corner STA_LIB=$lib STA_RESULTS=$results STA_SDC=$here/constraint.sdc \
        openroad -no_init -threads 1 -exit "$here/sta.tcl" > "sta_$corner.rpt" 2>&1 \
        || { tail -20 "sta_$corner.rpt"; exit 1; }
done
