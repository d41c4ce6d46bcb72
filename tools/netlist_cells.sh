#!/bin/sh
# Netlists the leaf cells' xschem schematics, one SPICE subcircuit a file.
#
# Usage: tools/netlist_cells.sh OUTDIR [CELL ...]     (default: every cells/*.sch)
#
# Each cells/CELL.sch is netlisted by xschem with the kit's xschemrc as the subcircuit of
# its symbol cells/CELL.sym, which sets the port order and the parameters with their
# defaults (ls_buf's NNO NPO NPB NNB NPD). Netlisting a schematic as the top cell
# (top_is_subckt) keeps the port order but drops the parameters, so xschem netlists a
# generated sheet holding one instance of each symbol instead, and each cell's block
# (.subckt CELL ... .ends) is cut out into OUTDIR/CELL.spice. Run from the project's root.
set -eu

[ $# -ge 1 ] || { echo "usage: $0 OUTDIR [CELL ...]" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
out=$1
shift
root=$(pwd)
rc="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
[ -f "$rc" ] || { echo "$0: no kit xschemrc at $rc" >&2; exit 1; }
if [ $# -eq 0 ]; then
    set -- $(for f in cells/*.sch; do basename "$f" .sch; done)
fi
mkdir -p "$out"
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# the sheet: one instance of each cell's symbol, a pin of the sheet on each of its pins (an
# input pin drives each of the symbol's inputs, else xschem reports them undriven)
{
    echo "v {xschem version=3.4.7 file_version=1.2}"
    printf 'G {}\nK {}\nV {}\nS {}\nE {}\n'
    x=0
    for cell in "$@"; do
        for f in "cells/$cell.sch" "cells/$cell.sym"; do
            [ -f "$f" ] || { echo "$0: $f is missing" >&2; exit 1; }
        done
        echo "C {$root/cells/$cell.sym} $x 0 0 0 {name=x_$cell}"
        awk -v x="$x" -v cell="$cell" '
            /^B 5 / && match($0, /name=[^ }]+/) {
                pin = substr($0, RSTART + 5, RLENGTH - 5)
                sym = "iopin"
                if ($0 ~ /dir=in[ }]/) sym = "ipin"
                if ($0 ~ /dir=out[ }]/) sym = "opin"
                printf "C {%s.sym} %g %g 0 0 {name=p_%s_%s lab=%s_%s}\n",
                    sym, x + ($3 + $5) / 2, ($4 + $6) / 2, cell, pin, cell, pin
            }' "cells/$cell.sym"
        x=$((x + 1000))
    done
} > "$tmp/cells.sch"

# xschem exits 10 on an error of its checks (undriven nodes, symbol and schematic pins that
# differ). DISPLAY is dropped (xschem may wait on an unreachable X server), and PDK is set,
# since the kit's xschemrc takes its folder from it.
if ! (cd "$tmp" && env -u DISPLAY PDK=ihp-sg13g2 xschem -n -s -q -x -r --rcfile "$rc" -o "$tmp" \
        -N cells.spice "$tmp/cells.sch" </dev/null >"$tmp/xschem.log" 2>&1); then
    cat "$tmp/xschem.log" >&2
    echo "$0: xschem failed" >&2
    exit 1
fi
if grep -q "IS MISSING" "$tmp/cells.spice"; then
    grep "IS MISSING" "$tmp/cells.spice" >&2
    echo "$0: xschem could not find a symbol" >&2
    exit 1
fi

for cell in "$@"; do
    awk -v cell="$cell" '
        $1 == ".subckt" && $2 == cell {
            print "* " cell ": netlisted by xschem from cells/" cell ".sch (tools/netlist_cells.sh)"
            keep = 1
        }
        keep { print }
        keep && $1 == ".ends" { exit }' "$tmp/cells.spice" > "$out/$cell.spice"
    grep -q "^\.ends" "$out/$cell.spice" || {
        echo "$0: no .subckt $cell in xschem's netlist" >&2
        exit 1
    }
done
echo "netlisted $# cells into $out"
