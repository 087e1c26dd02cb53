#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# netlist_xschem.sh   xschem leaf cell to SPICE subcircuit
# ------------------------------------------------------------------------------
set -euo pipefail

schematic=$1
output=$2
cell=$(basename "$schematic" .sch)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# xschem exits 1 with no netlist when HOME has no .xschem folder
mkdir -p "${HOME:-/tmp}/.xschem"

xschem -n -s -q -x \
    --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl 'set top_subckt 1; set undo_type memory' \
    -o "$work" "$schematic" >"$work/xschem.log" 2>&1 || {
        cat "$work/xschem.log" >&2
        echo "netlist_xschem: xschem failed on $schematic" >&2
        exit 1
    }

netlist="$work/$cell.spice"
if [ ! -s "$netlist" ] || ! grep -q "^\*\*\.subckt $cell " "$netlist"; then
    echo "netlist_xschem: no subcircuit $cell in the netlist of $schematic" >&2
    exit 1
fi

# top_subckt leaves the wrapper commented out
mkdir -p "$(dirname "$output")"
sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' \
    "$netlist" >"$output"
