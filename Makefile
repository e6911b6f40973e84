# DECOR build and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OUT = build/lo4band
CORE_GDS = $(OUT)/layout/lo4band_core.gds
CORE_SPICE = $(OUT)/lo4band_core.spice

.PHONY: all build sizes schematics update-schematics netlist layout structure core-op core-op-extracted size-check study signoff pending test test-tcl test-tank clean

all: build signoff

build: sizes schematics netlist layout

# Sizes, budget, spiral model and schematics from the band plan
# Rows that stand open in signoff/pending are reported as unmet without stopping the build.
DECOR_SOURCES = $(wildcard lib/decor/*.tcl) bin/decor
CELLS = lo4band lo4band_core lo4band_varactor lo4band_bank
SCHEMATICS = $(foreach cell,$(CELLS),$(cell).sch $(cell).sym) lo4band_spiral.sym lo4band_dut.sym lo4band_cap_var.sym

sizes: $(OUT)/sizes.tcl

$(OUT)/sizes.tcl: plans/lo4band.tcl signoff/pending $(DECOR_SOURCES)
	bin/decor size vco -plan plans/lo4band.tcl -out $(OUT) -pending signoff/pending

# Committed schematics
# The copies under xschem/ must equal what DECOR just wrote; update-schematics copies them over.
schematics: sizes
	@status=0; for file in $(SCHEMATICS); do \
	    if ! cmp -s $(OUT)/xschem/$$file xschem/$$file; then \
	        echo "schematics: xschem/$$file differs from DECOR's $(OUT)/xschem/$$file (run make update-schematics)"; status=1; \
	    fi; \
	done; \
	if [ $$status -eq 0 ]; then echo "schematics: xschem/ matches DECOR's output"; fi; exit $$status

update-schematics: sizes
	for file in $(SCHEMATICS); do cp $(OUT)/xschem/$$file xschem/$$file; done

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

# Sized lo4band at tt, against the solve's frequencies
size-check: sizes schematics
	tclsh benches/size_check.tcl -misses tests/known_misses.txt

# Studies: the second review, and the sized block's large-signal admittance
study: netlist size-check
	sh study/review2/run.sh
	sh study/size_vco/run.sh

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

test: test-tcl structure core-op core-op-extracted size-check study signoff

clean:
	rm -rf build
