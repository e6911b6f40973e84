#!/bin/sh
# Netlist one xschem cell

usage="usage: xschem/netlist.sh CELL|PATH.sch OUTDIR [lvs|sim]"

# Check the arguments
if [ $# -lt 2 ] || [ $# -gt 3 ] || [ -z "$1" ] || [ -z "$2" ]; then
    echo "netlist: $usage" >&2
    exit 2
fi
mode=${3:-lvs}
outdir=$2
case $mode in
    lvs) lvs=1 ;;
    sim) lvs=0; outdir=$outdir/sim ;;
    *) echo "netlist: unknown mode '$mode'; $usage" >&2; exit 2 ;;
esac

# Find the schematic and the project's rc
here=$(cd "$(dirname "$0")" && pwd)
rc=$here/xschemrc
case $1 in
    *.sch) sch=$1 ;;
    *) sch=$here/$1.sch ;;
esac
cell=$(basename "$sch" .sch)
if [ ! -f "$sch" ]; then
    echo "netlist: no schematic $sch" >&2
    exit 1
fi
if ! command -v xschem >/dev/null 2>&1; then
    echo "netlist: xschem is not on PATH" >&2
    exit 1
fi

# Create xschem's start-up folder
# xschem stops without ~/.xschem, which an empty HOME (as in CI) lacks.
mkdir -p "${HOME:?HOME is not set}/.xschem" "$outdir"
out=$outdir/$cell.spice
rm -f "$out"

# Look for symbols next to the schematic first
# xschem runs --tcl before the rc file, which resets the library path, so a
# wrapper rc sources the project's rc and then puts the schematic's folder in
# front. Cells written elsewhere (build/lo4band) then use their own symbols and
# not the copies committed here.
folder=$(cd "$(dirname "$sch")" && pwd)
wrapper=$(mktemp "${TMPDIR:-/tmp}/netlist_rc.XXXXXX") || exit 1
trap 'rm -f "$wrapper"' EXIT
printf 'source {%s}\nset XSCHEM_LIBRARY_PATH [join [list {%s} $XSCHEM_LIBRARY_PATH] :]\n' "$rc" "$folder" >"$wrapper"

# Write the netlist
echo "netlist: $cell ($mode) -> $out"
xschem -n -s -q -x --rcfile "$wrapper" \
    --tcl "set lvs_netlist $lvs; set top_is_subckt 1" \
    -o "$outdir" -N "$cell.spice" "$sch"
status=$?

# Check the result
# xschem exits 0 on an unreadable schematic or a missing symbol, so read what it wrote.
if [ $status -ne 0 ]; then
    echo "netlist: xschem exited with $status on $sch" >&2
    exit 1
fi
if [ ! -s "$out" ]; then
    echo "netlist: xschem wrote no $out" >&2
    exit 1
fi
if ! grep -qi "^\.subckt $cell\( \|$\)" "$out"; then
    echo "netlist: $out holds no .subckt $cell" >&2
    exit 1
fi
if grep -q "IS MISSING" "$out"; then
    echo "netlist: $out names a missing symbol: $(grep -m1 'IS MISSING' "$out")" >&2
    exit 1
fi
devices=$(grep -c '^[XxMmRrCc]' "$out")
if [ "$devices" -eq 0 ]; then
    echo "netlist: $out holds no device lines" >&2
    exit 1
fi
echo "netlist: $devices device lines in .subckt $cell"
