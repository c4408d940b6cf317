# ----------------------------------------------------------------
# Makefile   build, characterise and check the hustl library
# ----------------------------------------------------------------
SHELL   := /bin/bash
ROOT    := $(CURDIR)
CELLS   := hustl_tinv hustl_ginv hustl_latch hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux
# the slice cells are painted and extracted but not characterised
SLICE_CELLS := hustl_slice hustl_slice_x3
CORNERS := tt ss ff
WIDTHS  ?= widths/default.tcl
TCLSH   ?= tclsh
HUSTL   := $(TCLSH) bin/hustl
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lib_tt := hustl__tt_025C_1v80
lib_ss := hustl__ss_100C_1v60
lib_ff := hustl__ff_n40C_1v95

SCHEMATICS := $(CELLS:%=build/schematic/%.spice) $(SLICE_CELLS:%=build/schematic/%.spice)
GDS        := $(CELLS:%=build/gds/%.gds) $(SLICE_CELLS:%=build/gds/%.gds)
LEFS       := $(CELLS:%=build/lef/%.lef)
SLICE_LEFS := $(SLICE_CELLS:%=build/lef/%.lef)
EXTRACTED  := $(CELLS:%=build/extracted/%.spice) $(SLICE_CELLS:%=build/extracted/%.spice)
CHARS      := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/char/$(corner)/$(cell)/$(cell).char))
LIBS       := $(foreach corner,$(CORNERS),build/lib/$(lib_$(corner)).lib)
SLICE_VERILOG := $(SLICE_CELLS:%=build/verilog/%.v)
VERILOG    := $(CELLS:%=build/verilog/%.v) $(SLICE_VERILOG)
BASE       := tcl/hustl/hustl.tcl tcl/hustl/widths.tcl tcl/hustl/slice.tcl bin/hustl
NETLIST_TCL:= $(BASE) tcl/hustl/netlist.tcl
CHAR_TCL   := $(BASE) tcl/hustl/characterise.tcl tcl/hustl/sequential.tcl tcl/hustl/gang.tcl tcl/hustl/session.tcl tcl/hustl/cells.tcl
LIB_TCL    := $(BASE) tcl/hustl/liberty.tcl tcl/hustl/gang.tcl tcl/hustl/cells.tcl
VERILOG_TCL:= $(BASE) tcl/hustl/verilog.tcl tcl/hustl/gang.tcl tcl/hustl/cells.tcl
SLICE_TCL  := $(BASE) tcl/hustl/slice.tcl tcl/hustl/slicemodel.tcl tcl/hustl/cells.tcl

KIT_CELLS     := sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dlxtn_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_CHARS     := $(foreach cell,$(KIT_CELLS),build/char/kit/tt/$(cell)/$(cell).char)

.PHONY: all netlist paint extract characterise views install-views lvs-distinct test signoff kit-compare study-pitch clean tools FORCE
.DELETE_ON_ERROR:
.SECONDARY:

# ----------------------------------------------------------------
# Main job
# ----------------------------------------------------------------
all: views

tools:
	@for tool in $(TCLSH) xschem magic netgen ngspice iverilog vvp python3 signoff; do \
	  command -v $$tool > /dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; done
	@python3 -c 'import klayout.db' 2> /dev/null || { echo "make: python3 has no klayout module" >&2; exit 1; }
	@test -n "$(PDK_ROOT)" && test -f "$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc" || \
	  { echo "make: sky130A is not installed under PDK_ROOT ('$(PDK_ROOT)')" >&2; exit 1; }

views: $(LEFS) $(SLICE_LEFS) $(LIBS) $(VERILOG)

netlist: $(SCHEMATICS)
paint: $(GDS) $(LEFS) $(SLICE_LEFS)
extract: $(EXTRACTED)
characterise: $(CHARS)

# The vector in use is copied only when it differs, so that naming
# another WIDTHS remakes what depends on it and nothing else does.
VECTOR := build/widths.tcl
$(VECTOR): FORCE
	@mkdir -p build
	@cmp -s $(WIDTHS) $@ || cp $(WIDTHS) $@
FORCE:

# A gang's schematic holds its own tri-state and output inverter copies,
# and the slices hold the gangs, so every netlist depends on every
# schematic and symbol.
build/schematic/%.spice: $(wildcard xschem/*.sch xschem/*.sym) $(VECTOR) $(NETLIST_TCL) | tools
	$(HUSTL) netlist -widths $(VECTOR) -out build/schematic $*

build/gds/%.gds build/paint/%.lef: $(wildcard paint/*.tcl) $(VECTOR) $(BASE) | tools
	@mkdir -p build/paint
	HUSTL_CELL=$* HUSTL_WIDTHS=$(ROOT)/$(VECTOR) HUSTL_OUT=$(ROOT)/build \
	  $(MAGIC) paint/build.tcl > build/paint/$*.log 2>&1 || { tail -20 build/paint/$*.log; exit 1; }
	@grep '^paint:' build/paint/$*.log

build/lef/%.lef: build/paint/%.lef bin/hustl
	@mkdir -p build/lef
	$(HUSTL) lef $< $@

# the slice cells keep an abstract of their Magic LEF
$(SLICE_LEFS): build/lef/%.lef: build/paint/%.lef bin/hustl tcl/hustl/lef.tcl
	@mkdir -p build/lef
	$(HUSTL) lef -abstract $* $< $@

# signoff extract runs once for every cell, because parallel runs share its folder.
$(EXTRACTED) &: $(GDS) $(SCHEMATICS) signoff/hustl.toml
	signoff extract signoff/hustl.toml $(CELLS) $(SLICE_CELLS)

# One characterisation for each cell and corner, in its own folder; the
# kit cells go under build/char/kit.
define char_rule
build/char/$(3)$(1)/$(2)/$(2).char: build/extracted/$(2).spice $(CHAR_TCL)
	@mkdir -p build/char/$(3)$(1)/$(2)
	$(HUSTL) characterise $(2) $(1) build/extracted/$(2).spice build/char/$(3)$(1)/$(2)
endef
# Make starts the characterisations in the order of these prerequisites,
# so the slowest cells come first and the last jobs on two cores are short.
CHAR_ORDER := hustl_latch hustl_mux5 hustl_mux4 hustl_mux3 hustl_tagmux hustl_tinv hustl_ginv
ifneq ($(sort $(CELLS)),$(sort $(CHAR_ORDER)))
$(error CHAR_ORDER must list exactly the cells of CELLS)
endif

define lib_rule
build/lib/$(lib_$(1)).lib: $(foreach cell,$(CHAR_ORDER),build/char/$(1)/$(cell)/$(cell).char) $(LEFS) $(LIB_TCL)
	@mkdir -p build/lib
	$(HUSTL) liberty $(1) $$@ $(foreach cell,$(CELLS),build/char/$(1)/$(cell)/$(cell).char)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call char_rule,$(corner),$(cell)))))
$(foreach corner,$(CORNERS),$(eval $(call lib_rule,$(corner))))

build/verilog/%.v: build/lib/$(lib_tt).lib $(VERILOG_TCL)
	@mkdir -p build/verilog
	$(HUSTL) verilog $* $< $@

# The slice models come from the slice description, not from Liberty.
$(SLICE_VERILOG): build/verilog/%.v: $(SLICE_TCL) benches/race_window.txt
	@mkdir -p build/verilog
	$(HUSTL) slicemodel $* $@

# Copy the built views over the committed ones, before a commit.
install-views: views
	cp $(LEFS) $(SLICE_LEFS) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# ----------------------------------------------------------------
# Layout against schematic at the distinct vector
# ----------------------------------------------------------------
# Every device of every cell has its own width there, so a painter or a
# schematic that takes the width of another device fails the match. The
# build runs in a copy so that it leaves build/ at the vector in use.
DISTINCT := build/distinct

lvs-distinct: | tools
	rm -rf $(DISTINCT)
	mkdir -p $(DISTINCT)
	tar -c --exclude=./build --exclude=./.git . | tar -x -C $(DISTINCT)
	$(MAKE) -C $(DISTINCT) netlist paint extract WIDTHS=tests/cases/widths_distinct.tcl

# ----------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------
# Not part of make or make test, because the kit latch takes minutes.
# The kit cells are extracted only once the hustl cells are, because
# signoff extract runs share a folder.
$(KIT_EXTRACTED) &: signoff/hustl.toml | $(EXTRACTED)
	signoff extract signoff/hustl.toml $(KIT_CELLS)

$(foreach cell,$(KIT_CELLS),$(eval $(call char_rule,tt,$(cell),kit/)))

# The report reads the .char files of the paired cells only, and the gang
# figures from the committed benches/gang_compare.csv, which
# tclsh benches/select.tcl compare writes.
PAIRED := hustl_tinv hustl_ginv hustl_latch

kit-compare: $(KIT_CHARS) $(foreach cell,$(PAIRED),build/char/tt/$(cell)/$(cell).char) $(LEFS) paint/tiles.tcl \
             benches/gang_compare.csv | tools
	$(HUSTL) compare

# ----------------------------------------------------------------
# Kit build
# ----------------------------------------------------------------
# The slice from sky130_fd_sc_hd cells, placed and routed by the flow in
# $(FLOW_HOME) at the utilisation that kit/utilisation.csv chose, each
# utilisation in its own variant folder.
KIT          := build/kit
KIT_TABLE    := kit/utilisation.csv
KIT_CORES    ?= 2
KIT_STEPS    := 40 45 50 55 60 65 70 75 80
KIT_UTIL     := $(shell $(TCLSH) bin/hustl kit chosen $(KIT_TABLE) 2> /dev/null || echo none)
KIT_RUN      := $(KIT)/results/sky130hd/hustl_kit_slice/u$(KIT_UTIL)
KIT_NETLIST  := $(KIT)/extracted/hustl_kit_slice.spice
KIT_BENCHES  := $(CORNERS:%=$(KIT)/bench_%.txt)
KIT_TCL      := $(BASE) tcl/hustl/kit.tcl
KIT_GDS      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
KIT_SPICE    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
SLICE_BENCH  := benches/slice.tcl benches/slicedeck.tcl $(KIT_TCL)

.PHONY: kit kit-search kit-bound kit-drift kit-chosen kit-agreement study-resistance

$(KIT)/hustl_kit_slice.v: $(KIT_TCL) | tools
	$(HUSTL) kit verilog $@

$(KIT)/hustl_kit_slice.spice: $(KIT_TCL) | tools
	$(HUSTL) kit spice $@

kit-chosen:
	@$(HUSTL) kit chosen $(KIT_TABLE) > /dev/null

# A failed run still writes its outcome, which the search tabulates.
$(KIT)/u%.outcome: $(KIT)/hustl_kit_slice.v kit/config.mk kit/constraint.sdc kit/pdn.tcl $(KIT_TCL)
	@mkdir -p $(@D)
	$(HUSTL) kit flow $(KIT) $* $(KIT_CORES) || test -n "$(KIT_SEARCH)"

kit-search: | tools
	rm -f $(KIT_STEPS:%=$(KIT)/u%.outcome)
	$(MAKE) KIT_SEARCH=1 $(KIT_STEPS:%=$(KIT)/u%.outcome)
	$(HUSTL) kit table $(KIT_TABLE) $(KIT_STEPS:%=$(KIT)/u%.outcome)
	$(HUSTL) kit chosen $(KIT_TABLE)

# Flat extraction of the routed block with the kit's cell GDS, named
# nets, and its match against the structural netlist.
$(KIT_NETLIST): $(KIT)/u$(KIT_UTIL).outcome $(KIT)/hustl_kit_slice.spice kit/label_nets.py kit/extract.tcl | kit-chosen
	python3 kit/label_nets.py $(KIT_RUN)/6_final.gds $(KIT_RUN)/6_final.def hustl_kit_slice $(KIT)/labelled.gds
	HUSTL_GDS=$(KIT)/labelled.gds HUSTL_TOP=hustl_kit_slice HUSTL_KIT_GDS=$(KIT_GDS) HUSTL_OUT=$(ROOT)/$@ \
	  $(MAGIC) kit/extract.tcl > $(KIT)/extract.log 2>&1 || { tail -20 $(KIT)/extract.log; exit 1; }
	cat $(KIT_SPICE) $(KIT)/hustl_kit_slice.spice > $(KIT)/reference.spice
	netgen -batch lvs "$(KIT)/extracted/hustl_kit_slice.lvs.spice hustl_kit_slice" \
	  "$(KIT)/reference.spice hustl_kit_slice" $(NETGEN_SETUP) $(KIT)/lvs.rpt > $(KIT)/lvs.log 2>&1
	$(HUSTL) kit lvs $(KIT)/lvs.log

$(KIT)/bench_%.txt: $(KIT_NETLIST) $(SLICE_BENCH) $(KIT_EXTRACTED)
	@mkdir -p $(@D)
	$(TCLSH) benches/slice.tcl kit $* $(KIT_NETLIST) $(KIT_RUN)/6_final.def $(KIT)/bench_$* > $@.part
	mv $@.part $@

# The hustl slice through the same extraction script, against signoff
# extract on the fo5 part of the slice bench at tt.
AGREE := $(KIT)/agreement

$(AGREE)/hustl_slice.spice: build/gds/hustl_slice.gds kit/extract.tcl $(BASE)
	@mkdir -p $(AGREE)
	HUSTL_GDS=build/gds/hustl_slice.gds HUSTL_TOP=hustl_slice HUSTL_OUT=$(ROOT)/$@ \
	  HUSTL_PORTS="$$($(HUSTL) kit ports)" $(MAGIC) kit/extract.tcl > $(AGREE).log 2>&1 || { tail -20 $(AGREE).log; exit 1; }

$(AGREE)/own.txt: $(AGREE)/hustl_slice.spice $(SLICE_BENCH) $(KIT_EXTRACTED)
	@mkdir -p $(@D)
	$(TCLSH) benches/slice.tcl fo5 tt $< $(AGREE)/own > $@.part
	mv $@.part $@

$(AGREE)/signoff.txt: build/extracted/hustl_slice.spice $(SLICE_BENCH) $(KIT_EXTRACTED)
	@mkdir -p $(@D)
	$(TCLSH) benches/slice.tcl fo5 tt $< $(AGREE)/signoff > $@.part
	mv $@.part $@

kit-agreement: $(AGREE)/own.txt $(AGREE)/signoff.txt
	$(HUSTL) kit agreement $^

kit: $(KIT_BENCHES)

# Outside CI: fo5_cascade_ps of both builds at tt with wire resistance.
study-resistance: $(KIT_NETLIST) $(EXTRACTED) $(KIT_EXTRACTED)
	$(TCLSH) study/resistance.tcl $(KIT)/labelled.gds $(KIT_RUN)/6_final.def $(KIT_NETLIST)

# Outside CI: the slice at the default widths and each pitch, painted,
# extracted and measured at tt by the slice bench in a copy of the tree.
PITCHES := 10 11 12
study-pitch: $(PITCHES:%=build/pitch%/bench_tt.txt)
	@for pitch in $(PITCHES); do echo "pitch $$pitch"; grep -E '^(fo5_cascade_ps|energy_select_fj|area_um2|area_saved_pct) ' build/pitch$$pitch/bench_tt.txt; done

build/pitch%/bench_tt.txt: $(wildcard paint/*.tcl xschem/*.sch xschem/*.sym) widths/default.tcl \
                           benches/slice.tcl benches/slicedeck.tcl kit/bound.csv $(BASE) | tools
	rm -rf build/pitch$*
	mkdir -p build/pitch$*
	tar -c --exclude=./build --exclude=./.git . | tar -x -C build/pitch$*
	sed 's/^pitch .*/pitch      $*/' widths/default.tcl > build/pitch$*/widths/pitch.tcl
	$(MAKE) -C build/pitch$* netlist paint extract build/extracted/sky130_fd_sc_hd__inv_1.spice WIDTHS=widths/pitch.tcl
	cd build/pitch$* && $(TCLSH) benches/slice.tcl local tt build/extracted/hustl_slice.spice build/bench_tt > bench.tmp && mv bench.tmp bench_tt.txt

# The bound is written outside CI from a clean work tree, and CI holds
# the rebuilt kit build to it.
kit-bound: $(KIT_BENCHES)
	$(HUSTL) kit bound kit/bound.csv $(KIT_UTIL) $(KIT_BENCHES)

kit-drift: $(KIT_BENCHES)
	$(HUSTL) kit drift kit/bound.csv $(KIT_BENCHES)

# ----------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------
# The gang comparison test runs a deck of the extracted kit cells, and
# the kit tests read the slice bench on the kit build and the
# extraction agreement runs.
test: views $(EXTRACTED) $(KIT_EXTRACTED) $(KIT)/bench_tt.txt $(AGREE)/own.txt $(AGREE)/signoff.txt | tools
	$(TCLSH) tests/all.tcl -jobs 2

signoff: views
	signoff run signoff/hustl.toml

clean:
	rm -rf build
