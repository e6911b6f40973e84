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
        grep -E '^\| (swing|loop_gain|off_node_high|area) \|' "$out/$name/budget.md" | sed "s/^/$name /"
    else
        tail -1 "$out/$name.log" | sed "s/^/$name /"
    fi
}

variant committed -e 's/^x//'
variant coupling4_bias1.1 -e 's/^set coupling_ratio .*/set coupling_ratio 4/' -e 's/^set bias .*/set bias 1.1/'
variant coupling3_bias1.1 -e 's/^set bias .*/set bias 1.1/'
variant no_area_row -e 's/^set area_max .*/set area_max 1e-6/'
