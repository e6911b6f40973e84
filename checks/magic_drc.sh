#!/bin/sh
# Magic DRC with varactor gates accepted, for callers
#
# Usage: checks/magic_drc.sh GDS CELL
#
# Runs checks/magic_drc.tcl under Magic with a time-out of DRC_TIMEOUT
# seconds (600 unless set) and prints its magic_drc lines. The verdict is the
# last magic_drc line, and it must match the line the script wrote to its
# verdict file.
#
#   exit 0   magic_drc: PASS
#   exit 1   magic_drc: FAIL (reason)
#   exit 2   no verdict: bad arguments, missing tool or kit, crash, time-out

# Say why there is no verdict and stop
no_verdict() {
    echo "magic_drc.sh: no verdict, $1"
    exit 2
}

if [ $# -ne 2 ]; then
    echo "magic_drc.sh: usage: checks/magic_drc.sh GDS CELL"
    exit 2
fi

# Find the script, the kit and the tools
here=$(cd "$(dirname "$0")" && pwd)
script=$here/magic_drc.tcl
seconds=${DRC_TIMEOUT:-600}
[ -f "$script" ] || no_verdict "$script is missing"
[ -n "$PDK_ROOT" ] || no_verdict "PDK_ROOT is not set"
rcfile=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$rcfile" ] || no_verdict "no Magic start-up file at $rcfile"
command -v magic >/dev/null 2>&1 || no_verdict "magic is not on PATH"
command -v timeout >/dev/null 2>&1 || no_verdict "timeout is not on PATH"

# Run Magic
work=$(mktemp -d "${TMPDIR:-/tmp}/magic_drc.XXXXXX") || no_verdict "cannot make a scratch folder"
trap 'rm -rf "$work"' EXIT
echo "magic_drc.sh: running Magic on cell $2 of $1, time-out $seconds s"
DRC_GDS=$1 DRC_CELL=$2 DRC_VERDICT=$work/verdict \
    timeout -k 10 "$seconds" magic -dnull -noconsole -rcfile "$rcfile" "$script" \
    < /dev/null > "$work/log" 2>&1
status=$?
grep '^magic_drc:' "$work/log"

# Treat a time-out as no verdict, even if a line came out before it.
if [ $status -eq 124 ] || [ $status -eq 137 ]; then
    no_verdict "Magic timed out after $seconds s"
fi

# Read the verdict
printed=$(grep '^magic_drc:' "$work/log" | tail -n 1)
stored=$(cat "$work/verdict" 2>/dev/null)
if [ -n "$stored" ] && [ "$printed" = "$stored" ]; then
    case $stored in
        "magic_drc: PASS") exit 0 ;;
        "magic_drc: FAIL ("*")") exit 1 ;;
    esac
fi
echo "magic_drc.sh: Magic exited with status $status, its last lines follow"
tail -n 20 "$work/log" | sed 's/^/    /'
no_verdict "Magic gave no verdict line"
