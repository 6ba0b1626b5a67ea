#!/bin/sh
# Writes build/netlist/CELL.spice from xschem/CELL.sch, as a .subckt in the symbol's port order.
# usage: scripts/netlist.sh [CELL ...]   (default: every schematic under xschem/)
set -eu

cd "$(dirname "$0")/.."
root=$(pwd)

fail() {
    echo "netlist.sh: $*" >&2
    exit 1
}

# the kit's xschemrc, which finds the device symbols
if [ -z "${PDK_ROOT:-}" ]; then
    fail "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
fi
kit="$PDK_ROOT/ihp-sg13g2"
rcfile="$kit/libs.tech/xschem/xschemrc"
[ -d "$kit" ] || fail "no IHP SG13G2 kit at $kit (PDK_ROOT is $PDK_ROOT)"
[ -f "$rcfile" ] || fail "the kit at $kit has no xschemrc at $rcfile"
command -v xschem >/dev/null || fail "xschem is not on the path ($PATH)"

# xschem stops without its user folder, even in batch mode
mkdir -p "${HOME:?HOME is not set}/.xschem"
mkdir -p build/netlist

if [ $# -eq 0 ]; then
    set -- $(ls xschem/*.sch | sed 's|xschem/||; s|\.sch$||')
fi

for cell in "$@"; do
    schematic="xschem/$cell.sch"
    output="build/netlist/$cell.spice"
    log="build/netlist/$cell.log"
    [ -f "$schematic" ] || fail "no schematic $schematic in $root"
    rm -f "$output"

    # undo in memory, so that runs side by side do not share files under ~/.xschem
    status=0
    xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$root/build/netlist" -N "$cell.spice" "$schematic" \
        > "$log" 2>&1 || status=$?

    # xschem exits 0 on most errors and netlists an unknown symbol as a comment, so look at what it wrote
    problem=
    missing=
    if [ "$status" -ne 0 ]; then
        problem="xschem exited with $status"
    elif ! grep -qi "^\.subckt $cell " "$output" 2>/dev/null; then
        problem="no .subckt $cell in $output"
    elif grep -q "IS MISSING" "$output"; then
        problem="xschem found no symbol for $(grep -c "IS MISSING" "$output") instances (rcfile $rcfile)"
        missing=$(grep "IS MISSING" "$output" | head -n 5)
    fi
    if [ -n "$problem" ]; then
        rm -f "$output"
        echo "netlist.sh: $problem" >&2
        [ -z "$missing" ] || echo "$missing" | sed 's/^/  /' >&2
        echo "netlist.sh: last lines of $log:" >&2
        if [ -s "$log" ]; then
            tail -n 20 "$log" | sed 's/^/  /' >&2
        else
            echo "  (xschem printed nothing)" >&2
        fi
        exit 1
    fi
    echo "$output"
done
