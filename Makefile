PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTEST := $(if $(wildcard .venv/bin/pytest),.venv/bin/pytest,python3 -m pytest)
CONFIGS := signoff/guarix.toml signoff/ota.toml signoff/comparator.toml
LIBRARY := $(wildcard guarix/*.tcl) designs/guarix.tcl

export PDK_ROOT

.PHONY: all lib blocks layout test pytest sizing-test sizing-smoke sizing noise-budget yield-synthetic checks ringcheck centroid signoff pending study clean

all: lib blocks layout

# LIBRARY TEST CELLS
lib: build/guarix.stamp

build/guarix.stamp: $(LIBRARY)
	@mkdir -p build
	GX_DESIGN=designs/guarix.tcl GX_OUT=build $(MAGIC) guarix/build.tcl </dev/null >build/guarix.log 2>&1 \
		|| { cat build/guarix.log; exit 1; }
	touch $@

# BLOCKS
# Each block's netlist holds its instance cells, written by guarix from the
# design dict, ahead of the block subcircuit that xschem writes.
BLOCKS := ota bias comparator clkgen
BLOCK_DESIGN := designs/ota.tcl designs/ota_sizes.tcl designs/comparator.tcl designs/clkgen.tcl
HAND_SIZES := study/yield_ota/hand_sizes.tcl   # the hand design, a start of the yield flow
XSCHEM := xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl "set top_is_subckt 1"

blocks: $(BLOCKS:%=build/spice/%.spice)

build/blocks.stamp: $(BLOCK_DESIGN) $(wildcard guarix/*.tcl)
	@mkdir -p build/spice
	tclsh guarix/netlists.tcl designs/ota.tcl build
	tclsh guarix/netlists.tcl designs/comparator.tcl build
	tclsh guarix/netlists.tcl designs/clkgen.tcl build
	touch $@

build/spice/%.spice: xschem/%.sch build/blocks.stamp $(wildcard xschem/*.sym)
	@mkdir -p build/xschem
	$(XSCHEM) -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@if grep -i -E 'error|warning|not found' build/xschem/$*.log; then exit 1; fi
	cat $(filter-out build/spice/$*.spice,$(wildcard build/spice/$*_*.spice)) build/xschem/$*.spice >$@

# BLOCK LAYOUTS
# Each script draws its block's instance cells from the design dict and
# places and wires them into build/mag/BLOCK.mag.
LAYOUTS := ota bias comparator clkgen

layout: $(LAYOUTS:%=build/mag/%.mag)

build/mag/%.mag: layout/%.tcl layout/block.tcl $(BLOCK_DESIGN) $(wildcard guarix/*.tcl)
	@mkdir -p build/mag
	GX_OUT=build/mag $(MAGIC) $< </dev/null >build/mag/$*.log 2>&1 || { cat build/mag/$*.log; exit 1; }

# TESTS AND SIGN-OFF
test: lib blocks layout
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory sizing-smoke || status=1; \
	$(MAKE) --no-print-directory checks || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest:
	@start=$$(date +%s); $(PYTEST) -q tests; status=$$?; \
	echo "pytest took $$(( $$(date +%s) - start )) s"; exit $$status

# Yield flow tests alone, for the faults planted in sizing/
sizing-test:
	$(PYTEST) -q tests/test_fcm.py tests/test_select.py tests/test_estimate.py tests/test_nsga.py

# One generation of 8 candidates with 8 mismatch samples at one locked corner
sizing-smoke: blocks
	rm -rf build/sizing/smoke
	@start=$$(date +%s); \
	tclsh sizing/flow.tcl run build/sizing/smoke -population 8 -generations 1 -samples 8 -corners ss_1v62_125 \
		-start "designs/ota_sizes.tcl $(HAND_SIZES)"; \
	status=$$?; echo "sizing-smoke took $$(( $$(date +%s) - start )) s"; exit $$status

# OWN LAYOUT CHECKS
CENTROID_CELLS := lib_diffpair lib_diffpair2 lib_diffpair_p lib_mirror lib_mirror_p lib_mirror_diode lib_caparray

checks: lib ringcheck centroid

ringcheck: lib
	GX_MAGS="$(wildcard build/mag/lib_*.mag)" $(MAGIC) checks/ringcheck.tcl </dev/null

centroid: lib
	GX_MAGS="$(CENTROID_CELLS:%=build/mag/%.mag)" $(MAGIC) checks/centroid.tcl </dev/null

signoff: lib blocks layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$' || echo "(empty)"

# YIELD FLOW ON NGSPICE, NOT RUN IN CI
# The search, the full Monte Carlo of its last generation and the choice,
# which rewrites designs/ota_sizes.tcl when the search beats it. A stopped
# run resumes from its last finished generation.
SIZING_RUN ?= Y2
SIZING_GENERATIONS ?= 16
SIZING_OUT := study/yield_ota

sizing: blocks
	tclsh sizing/flow.tcl run build/sizing/$(SIZING_RUN) -generations $(SIZING_GENERATIONS) \
		-start "designs/ota_sizes.tcl $(HAND_SIZES)"
	tclsh sizing/flow.tcl full build/sizing/$(SIZING_RUN) $(SIZING_GENERATIONS)
	tclsh sizing/flow.tcl choose build/sizing/$(SIZING_RUN)
	@mkdir -p $(SIZING_OUT)
	for file in progress.txt full$(SIZING_GENERATIONS).txt choice.txt; do \
		{ echo "# written by sizing/flow.tcl in build/sizing/$(SIZING_RUN), copied by make sizing"; \
		  cat build/sizing/$(SIZING_RUN)/$$file; } >$(SIZING_OUT)/$(SIZING_RUN)_$$file; \
	done
	tclsh sizing/history.tcl build/sizing/$(SIZING_RUN) >$(SIZING_OUT)/$(SIZING_RUN)_cost.txt
	tclsh study/yield_ota/full_table.tcl build/sizing/$(SIZING_RUN) $(SIZING_GENERATIONS) \
		>$(SIZING_OUT)/$(SIZING_RUN)_full$(SIZING_GENERATIONS)_candidates.txt

# The design's noise at the five noise corners, and its check on the behavioural model
noise-budget: blocks
	tclsh sizing/flow.tcl noise build/sizing/noise tt ss_1v62_125 ss_1v62_m40 ff_1v98_m40 ff_1v98_125 >study/ota_noise/referred.txt
	$(PYTHON) study/ota_noise/budget.py

# YIELD FLOW ON A SYNTHETIC POPULATION, NOT RUN IN CI
yield-synthetic:
	tclsh study/yield_synthetic/synthetic.tcl >study/yield_synthetic/results.txt
	tclsh study/yield_synthetic/fuzziness.tcl >study/yield_synthetic/fuzziness.txt

# SYSTEM STUDY, NOT RUN IN CI
STUDY := loop capacitors references ota settling spread amplitude current
PYTHON := $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)

study:
	@for script in $(STUDY); do echo "study/$$script.py"; $(PYTHON) study/$$script.py || exit 1; done

clean:
	rm -rf build
