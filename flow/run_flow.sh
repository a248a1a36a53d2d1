#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the stock OpenROAD-flow-scripts flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
python=${PYTHON:-python3}
results=$work/results/sky130hd/ophlna_seq/base
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# STOCK FLOW
# Run from the work folder with every ORFS output under it, since FLOW_HOME is shared and
# stays untouched. The calling make's flags are kept out of ORFS's own make, and TMPDIR is
# short because abc in Yosys hangs when it is long.
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/ophlna_seq_routed.* "$work"/flow.log
mkdir -p "$work"
cd "$work"
if ! TMPDIR=/tmp env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        OPENROAD_EXE="$(command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "run_flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# ROUTED NETLIST FOR THE SLEEP BENCH
FLOW_RESULTS=$results KIT_SPICE=$kit_spice CDL_OUT=$work/ophlna_seq_routed.cdl \
    openroad -exit -no_init -threads 2 "$root/flow/routed_netlist.tcl" > "$work/routed_netlist.log"
PYTHONPATH=$root/python "$python" -m ophlna.routed_netlist "$work/ophlna_seq_routed.cdl" \
    "$results/6_final.spef" -o "$work/ophlna_seq_routed.spice" \
    --ports clk rst_n en 'hold_cycles[0]' 'hold_cycles[1]' bias_en bypass ready VDD VSS \
    --supply VDD --ground VSS
