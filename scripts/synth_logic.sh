#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# synth_logic.sh   qc_logic to gate netlist and SPICE
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd

export LIBERTY=$pdk/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export RTL=$root/rtl/qc_logic.sv
export NETLIST=$root/build/logic/qc_logic.v

mkdir -p "$root/build/logic" "$root/build/netlists"

# abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
if [ "$TERM" = dumb ]; then
    export TERM=xterm
fi

yosys -q -l "$root/build/logic/synth.log" -c "$root/scripts/synth_logic.tcl"

python3 "$root/scripts/verilog_to_spice.py" \
    --cells "$pdk/spice/sky130_fd_sc_hd.spice" \
    --top qc_logic \
    "$NETLIST" "$root/build/netlists/qc_logic.spice"
