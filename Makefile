# DECOR build and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OUT = build/lo4band
CORE_GDS = $(OUT)/layout/lo4band_core.gds
CORE_SPICE = $(OUT)/lo4band_core.spice
VARACTOR_GDS = $(OUT)/layout/lo4band_varactor.gds
BANK_GDS = $(OUT)/layout/lo4band_bank.gds
SPIRAL_GDS = $(OUT)/layout/lo4band_spiral.gds
TANK_CELLS = lo4band_varactor lo4band_bank lo4band_spiral
TANK_SPICE = $(foreach cell,$(TANK_CELLS),$(OUT)/$(cell).spice)
LAYOUT_PARTS = core varactor bank spiral
LAYOUT_GDS = $(foreach part,$(LAYOUT_PARTS),$(OUT)/layout/lo4band_$(part).gds)

.PHONY: levers all build sizes schematics update-schematics netlist layout structure magic-drc spiral-extracted bank-off core-op core-op-extracted calibrate-check size-check study signoff pending test test-tcl test-tank bank-op clean

all: build signoff

build: sizes schematics netlist $(LAYOUT_GDS)

# Sizes, budget, spiral model and schematics from the band plan
# Rows that stand open in signoff/pending are reported as unmet without stopping the build.
DECOR_SOURCES = $(wildcard lib/decor/*.tcl) bin/decor
CELLS = lo4band lo4band_core lo4band_varactor lo4band_bank
SCHEMATICS = $(foreach cell,$(CELLS),$(cell).sch $(cell).sym) lo4band_spiral.sch lo4band_spiral.sym lo4band_dut.sym lo4band_cap_var.sym

sizes: $(OUT)/sizes.tcl

$(OUT)/sizes.tcl: plans/lo4band.tcl plans/lo4band_parasitics.tcl signoff/pending $(DECOR_SOURCES)
	bin/decor size vco -plan plans/lo4band.tcl -parasitics plans/lo4band_parasitics.tcl -out $(OUT) -pending signoff/pending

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
netlist: $(CORE_SPICE) $(OUT)/sim/lo4band_core.spice $(TANK_SPICE)

$(CORE_SPICE): xschem/lo4band_core.sch xschem/xschemrc xschem/netlist.sh
	sh xschem/netlist.sh lo4band_core $(OUT)

$(OUT)/sim/lo4band_core.spice: xschem/lo4band_core.sch xschem/xschemrc xschem/netlist.sh
	sh xschem/netlist.sh lo4band_core $(OUT) sim

$(TANK_SPICE): $(OUT)/%.spice: xschem/%.sch xschem/xschemrc xschem/netlist.sh
	sh xschem/netlist.sh $* $(OUT)

# Layout
# make layout always redraws, so that a planted patch in a copy of the project
# takes effect. The checks below depend on the drawn files, which are redrawn
# only when a script or the sizes change.
# Magic goes on after a Tcl error, so each log is read for the written line.
DRAW = \
	mkdir -p $(OUT)/layout; \
	gds=$(OUT)/layout/lo4band_$$part.gds; log=$(OUT)/layout/$$part.log; \
	rm -f $$gds; \
	echo "layout: drawing lo4band_$$part"; \
	$(MAGIC) layout/$$part.tcl < /dev/null > $$log 2>&1 || { cat $$log; exit 1; }; \
	grep "^$$part.tcl:" $$log; \
	grep -q "^$$part.tcl: wrote" $$log && test -s $$gds || { cat $$log; echo "layout: no $$gds"; exit 1; }

layout: sizes
	@for part in $(LAYOUT_PARTS); do $(DRAW); done

$(OUT)/layout/lo4band_%.gds: layout/%.tcl layout/draw.tcl layout/draw_spiral.tcl $(OUT)/sizes.tcl
	@part=$*; $(DRAW)

# Own layout checks
# The bank's switch and driver have guard rings too, so its rings are checked with its dummies.
structure: $(LAYOUT_GDS)
	$(PYTHON_EXE) checks/structure.py --check rings $(CORE_GDS)
	$(PYTHON_EXE) checks/structure.py --check rings --check dummies $(BANK_GDS)
	$(PYTHON_EXE) checks/structure.py --check marker $(SPIRAL_GDS)

# Magic's full rules on the cell with varactors
# Stands in for signoff's drc on licon.16, which Magic flags on every varactor gate (signoff/pending).
magic-drc: $(VARACTOR_GDS)
	sh checks/magic_drc.sh $(VARACTOR_GDS) lo4band_varactor

# Spiral's own extraction for its second methods
# The plate check in tests/spiral_layout.test reads it, so test-tcl runs after it.
spiral-extracted: $(SPIRAL_GDS) netlist
	signoff extract signoff/lo4band.toml lo4band_spiral

# Bank off state on the extracted bank at ff_hot, against the solve's off bank
bank-off: $(BANK_GDS) $(OUT)/lo4band_bank.spice
	signoff extract signoff/lo4band.toml lo4band_bank
	tclsh benches/bank_off.tcl -netlist build/extracted/lo4band_bank.spice -predicted $(OUT)/predicted.tcl

# Decoder lines and switch-node bias of the sized block at the seven corners
bank-op: sizes schematics
	tclsh benches/bank_op.tcl

# Core operating point at the seven corners
core-op: netlist
	tclsh benches/core_op.tcl

# Core operating point on the extracted layout
core-op-extracted: build
	signoff extract signoff/lo4band.toml lo4band_core
	tclsh benches/core_op.tcl -extracted

# Parasitic table against the extracted cells
# An extraction newer than its layout is taken as it is, since bank-off and
# core-op-extracted leave the bank's and the core's just before this target.
CALIBRATE_CELLS = lo4band_core lo4band_varactor lo4band_bank

calibrate-check: build
	@for cell in $(CALIBRATE_CELLS); do \
	    if [ build/extracted/$$cell.spice -nt $(OUT)/layout/$$cell.gds ]; then \
	        echo "calibrate-check: build/extracted/$$cell.spice is newer than its layout"; \
	    else \
	        echo "calibrate-check: extracting $$cell"; \
	        signoff extract signoff/lo4band.toml $$cell || exit 1; \
	    fi; \
	done
	bin/decor calibrate build/extracted -out $(OUT)/parasitics_refit.tcl -sizes $(OUT)/sizes.tcl -check plans/lo4band_parasitics.tcl

# Sized lo4band at tt, against the solve's frequencies
size-check: sizes schematics
	tclsh benches/size_check.tcl -misses tests/known_misses.txt

# Studies: the second review, and the sized block's large-signal admittance
study: netlist size-check
	sh study/review2/run.sh
	sh study/size_vco/run.sh

# Lever study of the large-signal solve, outside CI
# It tries each lever of the architecture's table in the solve and takes
# about 20 minutes, most of it in describing-function tables of its variants.
levers: sizes
	tclsh study/levers/levers.tcl -parasitics plans/lo4band_parasitics.tcl

# Sign-off
# signoff exits 1 on SIGNOFF FAIL and 0 on OPEN; the open list is printed after it.
signoff: build
	signoff run signoff/lo4band.toml
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "  none"

test-tcl: spiral-extracted
	tclsh tests/all.tcl

# DECOR's tank arithmetic on the reference paper's plan
# The eq1_min fault runs this target and must see "not covered".
PAPER_BANDS = 0.83 0.938 0.943 1.0 1.69 2.21 2.27 3.5

test-tank:
	bin/decor tank -L 2.3n -bands '$(PAPER_BANDS)' -branches 2 2>&1
	tclsh tests/all.tcl units.test tank.test fom.test

# Each step is timed, so that CI's log gives the budget of doc/ci_budget.md.
TEST_STEPS = build spiral-extracted calibrate-check test-tcl structure magic-drc bank-op bank-off core-op core-op-extracted size-check study signoff

test:
	@for step in $(TEST_STEPS); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || { echo "make test: $$step failed"; exit 1; }; \
	    echo "make test: $$step took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
