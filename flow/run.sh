#!/usr/bin/env bash
# test_ctrl from rtl/ to a routed block in build/flow, then its netlist with every cell
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# Every run starts clean, so that a changed constraint or setting is never mixed with old stages.
rm -rf "$out"
mkdir -p "$out"
cd "$out"

# yosys's abc writes its temporary files under TMPDIR
export TMPDIR=/tmp
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 \
    > flow.log 2>&1; then
  tail -40 flow.log
  echo "flow: the OpenROAD flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# The flow's own 6_final.v leaves out physical cells and power pins; keep both.
results=results/ihp-sg13g2/test_ctrl/base
openroad -exit -no_init -no_splash > netlist.log 2>&1 <<TCL || { cat netlist.log; exit 1; }
read_db $results/6_final.odb
write_verilog -include_pwr_gnd test_ctrl.v
TCL
echo "flow: wall time $(( $(date +%s) - start )) s"
