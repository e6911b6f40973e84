#!/bin/sh
# Plan cases of tests/size_vco.test
# Each case is plans/lo4band.tcl with one change. Run from the project root after the plan changes.
set -e
plan=plans/lo4band.tcl
out=tests/cases/size_vco

# Write one case from a sed script
make_case() {
    name=$1
    shift
    {
        echo "# lo4band plan test case $name, written by $out/make_plans.sh from $plan"
        tail -n +2 "$plan" | sed "$@"
    }  > "$out/$name.tcl"
    echo "make_plans: $out/$name.tcl"
}

make_case plan_command -e 's/^set vdd 1.8$/set vdd 1.8\nputs "a plan may not print"/'
make_case plan_substitution -e 's/^set ibias 100u$/set ibias [expr {100e-6}]/'
make_case plan_missing_key -e '/^set tank_wiring/d'
make_case plan_unknown_key -e 's/^set bias \(.*\)$/set bias \1\nset colour red/'
make_case plan_malformed -e 's/^set load_max 40f$/set load_max 40ff/'
make_case plan_odd_bands -e 's/^set bands .*/set bands {1.60 1.70 1.88 1.98 2.10 2.20 2.40}/'
make_case plan_overlap -e 's/^set bands .*/set bands {1.60 1.70 1.65 1.98 2.10 2.20 2.40 2.50}/'
make_case plan_reversed -e 's/^set bands .*/set bands {2.40 2.50 1.60 1.70 2.10 2.20 1.88 1.98}/'
make_case plan_tt -e 's/^set corners .*/set corners {tt 27}/'
make_case plan_tt_unmet -e 's/^set corners .*/set corners {tt 27}/' -e 's/^set swing_min .*/set swing_min 1.5/'
make_case plan_unplaceable -e 's/^set bands .*/set bands {1.60 1.70 1.88 1.98 2.10 2.20 2.40 3.60}/' -e 's/^set corners .*/set corners {tt 27}/'
make_case plan_additive -e 's/^set bands .*/set bands {1.72 1.82 1.88 1.98 2.10 2.20 2.40 2.50}/' -e 's/^set corners .*/set corners {tt 27}/'
make_case plan_small_area -e 's/^set area_max .*/set area_max 0.075e-6/' -e 's/^set corners .*/set corners {tt 27}/'
