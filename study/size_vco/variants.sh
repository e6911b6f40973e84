#!/bin/sh
# Plan variants of the swing study
# Each variant is plans/lo4band.tcl with one or two keys changed, sized with the device table of make sizes.
# Run from the project root after make sizes.
set -e
out=build/study/size_vco/variants
mkdir -p "$out"

# Size one variant and print its worst swing and loop gain
variant() {
    name=$1
    shift
    sed "$@" plans/lo4band.tcl > "$out/$name.tcl"
    echo "variants: sizing $name"
    if bin/decor size vco -plan "$out/$name.tcl" -out "$out/$name" -devices build/lo4band/devices/devices.tcl \
        -pending signoff/pending > "$out/$name.log" 2>&1; then
        grep -E '^\| (b1_low_edge|b4_high_edge|swing|loop_gain|off_node_high|area) \||^The binding row' "$out/$name/budget.md" | sed "s/^/$name /"
    else
        tail -1 "$out/$name.log" | sed "s/^/$name /"
    fi
}

variant committed -e 's/^x//'
variant bias0.9 -e 's/^set bias .*/set bias 0.9/'
variant bias1.1 -e 's/^set bias .*/set bias 1.1/'
variant spread1 -e 's/^set spread .*/set spread 0.01/'
variant no_area_row -e 's/^set area_max .*/set area_max 1e-6/'
