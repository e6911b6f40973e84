#!/bin/sh
# Large-signal study of the sized lo4band
# Run from the project root after make sizes netlist and make size-check.
set -e
lib=$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice
out=build/study/size_vco
mkdir -p "$out"

# Strip the spiral from the schematic netlist
sed -e '/^XSPIRAL /d' -e '/lo4band_spiral_ladder.spice/d' build/size_check/sim/lo4band.spice \
    > build/size_check/sim/lo4band_nospiral.spice

# Run each deck in the study's own folder
for deck in core_drive block_drive; do
    sed "s#SKY130_LIB#$lib#" study/size_vco/$deck.spice > "$out/$deck.spice"
    printf "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n" > "$out/.spiceinit"
    echo "study: running $deck"
    (cd "$out" && ngspice -b $deck.spice > $deck.log 2>&1) || { echo "study: $deck failed, see $out/$deck.log"; exit 1; }
    grep "^$deck " "$out/$deck.log" || { echo "study: $deck printed no figures"; exit 1; }
done
