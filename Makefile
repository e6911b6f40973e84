# DECOR build and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OUT = build/lo4band
CORE_GDS = $(OUT)/layout/lo4band_core.gds
CORE_SPICE = $(OUT)/lo4band_core.spice

.PHONY: all build sizes netlist layout structure core-op core-op-extracted study signoff pending test test-tcl test-tank clean

all: build signoff

build: sizes netlist layout

# Sizes
# The core's first cut stands in for decor size vco until that command exists.
sizes: $(OUT)/sizes.tcl

$(OUT)/sizes.tcl: plans/core_first_cut.tcl
	@mkdir -p $(OUT)
	cp plans/core_first_cut.tcl $@

# Schematic netlists
# The LVS form goes to signoff; the simulation form carries the junction areas.
netlist: $(CORE_SPICE) $(OUT)/sim/lo4band_core.spice

$(CORE_SPICE): xschem/lo4band_core.sch xschem/xschemrc xschem/netlist.sh
	sh xschem/netlist.sh lo4band_core $(OUT)

$(OUT)/sim/lo4band_core.spice: xschem/lo4band_core.sch xschem/xschemrc xschem/netlist.sh
	sh xschem/netlist.sh lo4band_core $(OUT) sim

# Layout
# Always redrawn, so that a planted patch in a copy of the project takes effect.
# Magic goes on after a Tcl error, so the log is read for the written line.
layout: sizes
	@mkdir -p $(OUT)/layout
	@rm -f $(CORE_GDS)
	$(MAGIC) layout/core.tcl < /dev/null > $(OUT)/layout/core.log 2>&1 || { cat $(OUT)/layout/core.log; exit 1; }
	@grep "^core.tcl:" $(OUT)/layout/core.log
	@grep -q "^core.tcl: wrote" $(OUT)/layout/core.log && test -s $(CORE_GDS) || { cat $(OUT)/layout/core.log; echo "layout: no $(CORE_GDS)"; exit 1; }

# Own layout checks
structure: layout
	$(PYTHON_EXE) checks/structure.py $(CORE_GDS)

# Core operating point at the seven corners
core-op: netlist
	tclsh benches/core_op.tcl

# Core operating point on the extracted layout
core-op-extracted: build
	signoff extract signoff/lo4band.toml lo4band_core
	tclsh benches/core_op.tcl -extracted

# Second review studies
study:
	sh study/review2/run.sh

# Sign-off
# signoff exits 1 on SIGNOFF FAIL and 0 on OPEN; the open list is printed after it.
signoff: build
	signoff run signoff/lo4band.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "  none"

test-tcl:
	tclsh tests/all.tcl

# DECOR's tank arithmetic on the reference paper's plan
# The eq1_min fault runs this target and must see "not covered".
PAPER_BANDS = 0.83 0.938 0.943 1.0 1.69 2.21 2.27 3.5

test-tank:
	bin/decor tank -L 2.3n -bands '$(PAPER_BANDS)' -branches 2 2>&1
	tclsh tests/all.tcl units.test tank.test fom.test

test: test-tcl structure core-op core-op-extracted study signoff

clean:
	rm -rf build
