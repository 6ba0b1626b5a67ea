#!/bin/sh
# Writes build/netlist/CELL.spice from xschem/CELL.sch, as a .subckt in the symbol's port order.
# usage: scripts/netlist.sh [CELL ...]   (default: every schematic under xschem/)
set -eu

cd "$(dirname "$0")/.."
root=$(pwd)
rcfile="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc"

# xschem stops without its user folder, even in batch mode
mkdir -p "${HOME:?HOME is not set}/.xschem"
mkdir -p build/netlist

if [ $# -eq 0 ]; then
    set -- $(ls xschem/*.sch | sed 's|xschem/||; s|\.sch$||')
fi

for cell in "$@"; do
    output="build/netlist/$cell.spice"
    rm -f "$output"

    # undo in memory, so that runs side by side do not share files under ~/.xschem
    xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$root/build/netlist" -N "$cell.spice" "xschem/$cell.sch" \
        > "build/netlist/$cell.log" 2>&1

    # xschem exits 0 on most errors, so look at what it wrote
    if ! grep -qi "^\.subckt $cell " "$output" 2>/dev/null; then
        echo "netlist.sh: no .subckt $cell in $output (see build/netlist/$cell.log)" >&2
        exit 1
    fi
    echo "$output"
done
