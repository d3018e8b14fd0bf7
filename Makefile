# ibcel: cells, views and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
ifndef PYTHON_EXE
$(error PYTHON_EXE is not set; it must name a Python with KLayout's klayout module)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC) build.tcl
SIGNOFF := signoff run signoff/ibcel.toml

# the library's cells are those of signoff/ibcel.toml
CELLS := $(shell tclsh models.tcl cells)
TIMED := $(shell tclsh models.tcl timed)
CURRENT_MODE := $(shell tclsh models.tcl clocked)
ifeq ($(strip $(CELLS)),)
$(error no cell list: tclsh models.tcl cells failed)
endif
ifeq ($(strip $(CURRENT_MODE)),)
$(error no current-mode cells: tclsh models.tcl clocked failed)
endif
GENERATOR := build.tcl $(wildcard tcl/ibcel/*.tcl) $(wildcard cells/*.tcl)
CHARACTERISER := $(wildcard char/*.tcl) signoff/ibcel.limits.toml

# one Liberty for each corner of the specification
LIBRARY_tt := ibcel_tt_1p20V_25C
LIBRARY_ss := ibcel_ss_1p08V_125C
LIBRARIES := build/lib/$(LIBRARY_tt).lib build/lib/$(LIBRARY_ss).lib

.PHONY: all cells views lib libs models block picture kit-compare ripple commit-views drc lvs pex wiring test test-unit signoff pending review depth energy-check exit-early exit-pulse block-check block-sim block-spice block-spice-late imbalance block-timing fault-patches sizing clean
.DELETE_ON_ERROR:
.SECONDARY:

all: cells views libs models block

cells: $(CELLS:%=build/gds/%.gds)
views: $(CELLS:%=build/lef/%.lef) build/lef/ibcel_site.lef
libs: $(LIBRARIES)
models: $(CELLS:%=build/verilog/%.v)

# layout, LEF and CDL of one cell, in one Magic run
build/mag/%.gds build/mag/%.bands build/lef/%.lef build/cdl/%.cdl &: $(GENERATOR)
	@mkdir -p build/log
	printf 'ibcel::cell %s\nibcel::views %s\nquit -noprompt\n' $* $* | $(MAGIC) > build/log/magic_$*.txt 2>&1 \
	    || { tail -20 build/log/magic_$*.txt; exit 1; }
	@grep -q "ibcel: $* views written" build/log/magic_$*.txt \
	    || { grep -i "error\|ibcel" build/log/magic_$*.txt; exit 1; }

# the netlist that signoff simulates, and so the one characterised
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl
	signoff extract signoff/ibcel.toml $*

# Without this rule a missing schematic would leave the rules above
# unmatched, and make would keep a stale Liberty without a word.
cdl/%.cdl:
	@echo "make: no committed schematic cdl/$*.cdl; a new cell's is copied from build/cdl/$*.cdl after make views"; exit 1

# Liberty of one corner: make lib CORNER=tt
lib:
	@[ -n "$(LIBRARY_$(CORNER))" ] || { echo "make lib: CORNER must be one of tt, ss, got '$(CORNER)'"; exit 1; }
	$(MAKE) --no-print-directory build/lib/$(LIBRARY_$(CORNER)).lib

build/lib/ibcel_%.lib: $(TIMED:%=build/extracted/%.spice) $(CELLS:%=build/lef/%.lef) $(CHARACTERISER) $(GENERATOR)
	tclsh char/char.tcl $(firstword $(subst _, ,$*)) $@ $(CELLS)

# Verilog models, with delays from the typical Liberty
build/verilog/%.v: build/lib/$(LIBRARY_tt).lib $(GENERATOR) models.tcl char/libread.tcl
	tclsh models.tcl verilog $*

build/lef/ibcel_site.lef: tcl/ibcel/template.tcl tcl/ibcel/views.tcl
	@mkdir -p build/lef
	tclsh models.tcl site

# template bands over Magic's layout
build/gds/%.gds: build/mag/%.gds build/mag/%.bands klayout/template.py
	$(PYTHON_EXE) klayout/template.py build/mag/$*.gds build/mag/$*.bands $@

# routed block: OpenROAD on the committed views, then the cells' layouts
# under the DEF's wiring
BLOCK_INPUTS := block/pnr.tcl block/floorplan.tcl block/pipeline.v platform/ibcel/platform.tcl tcl/ibcel/template.tcl \
    $(CELLS:%=lef/%.lef) lef/ibcel_site.lef lib/$(LIBRARY_tt).lib lib/$(LIBRARY_ss).lib
block: build/block/pipeline.gds

build/block/pipeline.odb build/block/pipeline.def build/block/pipeline_tt.spef &: $(BLOCK_INPUTS) block/depth.tcl char/depth_rule.txt signoff/pending
	tclsh block/depth.tcl block/pipeline.v
	@mkdir -p build/log build/block
	bash -o pipefail -c 'openroad -exit -no_init block/pnr.tcl 2>&1 | tee build/log/pnr.txt | grep --line-buffered -E "^pnr:|Error"' \
	    || { tail -20 build/log/pnr.txt; exit 1; }

build/block/pipeline.gds: build/block/pipeline.def klayout/merge_gds.py $(CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) klayout/merge_gds.py build/block/pipeline.def $@

# picture of the routed block for the README
picture: build/block/pipeline.gds klayout/picture.py
	$(PYTHON_EXE) klayout/picture.py build/block/pipeline.gds doc/block.png

# copy rebuilt views over the committed ones, before a commit
commit-views: views libs models
	cp $(CELLS:%=build/lef/%.lef) build/lef/ibcel_site.lef lef/
	cp $(CELLS:%=build/cdl/%.cdl) cdl/
	cp $(CELLS:%=build/verilog/%.v) verilog/
	cp $(LIBRARIES) lib/

drc lvs pex: cells
	$(SIGNOFF) --only $@ --out build/signoff/$@ -v

# wiring capacitance of each net of the current-mode cells, from the
# netlists that signoff extracts
wiring: cells
	signoff extract signoff/ibcel.toml $(CURRENT_MODE)
	{ printf '# Wiring capacitance\n\nWritten by `make wiring` from the netlists of `signoff extract signoff/ibcel.toml $(CURRENT_MODE)`. Each capacitor between two nets counts for both.\n\n'; \
	    tclsh studies/wiring/wiring.tcl $(CURRENT_MODE:%=build/extracted/%.spice); } > reports/wiring.md.part
	mv reports/wiring.md.part reports/wiring.md

# our inv_1 against the kit's sg13g2_inv_1 at the kit's own index points
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
kit-compare: libs
	{ printf '# inv_1 against the kit\n\nWritten by `make kit-compare` with `char/compare.tcl`, from the Liberty that `make lib` writes and the kit'"'"'s own. Energy is compared as rise plus fall, because the kit splits a cycle'"'"'s internal energy between the two edges otherwise than ours, which gives the rise all of it.\n\n'; \
	    tclsh char/compare.tcl build/lib/$(LIBRARY_tt).lib $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib inv_1 sg13g2_inv_1 tt; echo; \
	    tclsh char/compare.tcl build/lib/$(LIBRARY_ss).lib $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib inv_1 sg13g2_inv_1 ss; } > reports/inv_1_vs_kit.md.part
	mv reports/inv_1_vs_kit.md.part reports/inv_1_vs_kit.md

# current-mode data arcs against extracted chains, reports/ripple.md
ripple: libs $(CURRENT_MODE:%=build/extracted/%.spice)
	tclsh char/ripple.tcl reports/ripple.md

# mixed DCML and LDCML chains of extracted cells, reports/depth.md
depth: $(CURRENT_MODE:%=build/extracted/%.spice)
	studies/depth/run.sh build/depth > reports/depth.md.part
	mv reports/depth.md.part reports/depth.md

# exit bench and early sense at tt and ss, reports/exit_early.md
EXIT_CELLS := dcml_buf_1 ldcml_buf_1 inv_1 dr2cmos_1
exit-early: $(EXIT_CELLS:%=build/extracted/%.spice)
	studies/exit/run.sh build/exit > reports/exit_early.md.part
	mv reports/exit_early.md.part reports/exit_early.md

# least CLK-high pulse of dr2cmos_1 at each Q load of its Liberty, at tt
# and ss, reports/exit_pulse.md
exit-pulse: build/extracted/dr2cmos_1.spice $(LIBRARIES)
	tclsh studies/exit/pulse.tcl reports/exit_pulse.md tt=build/lib/$(LIBRARY_tt).lib ss=build/lib/$(LIBRARY_ss).lib

# depth rule on the block's netlist; breaks pass only as signoff/pending lists them
block-check:
	tclsh block/depth.tcl block/pipeline.v

# the block in Icarus on the cells' models, then with clk_sense in phase,
# which must fail
block-sim:
	tclsh block/sim.tcl

# the block in ngspice on the extracted cells and the routed nets'
# capacitance at tt and ss, reports/block_spice.md and block_energy.md
BLOCK_CELLS := inv_1 dcml_buf_1 ldcml_buf_1 cmos2dr_1 dr2cmos_1
block-spice: $(BLOCK_CELLS:%=build/extracted/%.spice) build/block/pipeline_tt.spef
	tclsh block/spice.tcl

# the same with D 90 ps into evaluate, after make block-spice; a study
block-spice-late: $(BLOCK_CELLS:%=build/extracted/%.spice) build/block/pipeline_tt.spef
	tclsh block/spice.tcl -late

# bound on the routed Y and Y_N imbalance of a current-mode pair, from
# the exit bench at ss, reports/imbalance.md
imbalance: $(EXIT_CELLS:%=build/extracted/%.spice)
	tclsh studies/imbalance/imbalance.tcl reports/imbalance.md

# Static timing of the routed block at tt and ss, reports/block_timing.md.
# The kit's OpenRCX rules are nominal only, so both corners read the one
# SPEF that make block writes.
block-timing: build/block/pipeline_tt.spef
	tclsh block/sta.tcl -spef tt=build/block/pipeline_tt.spef -spef ss=build/block/pipeline_tt.spef

# energy bench against C V squared on stand-in cells
energy-check:
	tclsh benches/energy/check.tcl

# sizing sweep of the current-mode cells, reports/sizing.md
sizing: cells
	tclsh studies/sizing/sweep.tcl reports/sizing.md

# planted faults of tests/faults, written from the sources
fault-patches:
	tclsh tests/faults/write.tcl

# unit tests, sign-off, then the pending list; all three run, and the first failure is the result
test: all
	@start=$$(date +%s); $(MAKE) --no-print-directory test-unit; unit=$$?; \
	    echo "stage unit tests: $$(( $$(date +%s) - start )) s"; \
	    start=$$(date +%s); $(SIGNOFF); signoff=$$?; \
	    echo "stage signoff run: $$(( $$(date +%s) - start )) s"; \
	    $(MAKE) --no-print-directory pending; \
	    [ $$unit -eq 0 ] && exit $$signoff; exit $$unit

test-unit:
	tclsh tests/all.tcl

signoff: all
	$(SIGNOFF)

pending:
	@echo "signoff/pending (open items and parts not built yet):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# schematic runs of the second review's cases, tables in build/review
review:
	studies/review/run.sh build/review

clean:
	rm -rf build
