# Tolas build and test

CELLS := tl_inv_1 tl_nand2_1 tl_xor2_1 tl_tap_1 tl_fill_1

# ngspice links libgomp, whose spinning threads slowed two decks sharing two cores by 30 to 70 times
export OMP_WAIT_POLICY := passive

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH ?= tclsh

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
CDL := $(CELLS:%=build/cdl/%.cdl)
LAYOUTS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).mag)

LOGIC_CELLS := tl_inv_1 tl_nand2_1 tl_xor2_1
EXTRACTED := $(LOGIC_CELLS:%=build/extracted/%.spice)
LIGHT := $(LOGIC_CELLS:%=build/extracted/c/%.spice)
CORNERS := tt ss
LIBERTY := tolas__tt_025C_1v80 tolas__ss_100C_1v80
BUILT_LIB := $(LIBERTY:%=build/lib/%.lib)

BLOCKS := chain
OPENROAD := openroad -exit -no_init -no_splash
FLOW_THREADS ?= 2

.PHONY: all views lib block sdf test signoff template lef-update lib-update specify clean derate bench bench-update proof
.DELETE_ON_ERROR:
.SECONDARY:

all: views lib block derate sdf path bench

views: $(GDS) $(LEF) $(CDL)

# Run one Magic view script for one cell in a run folder of its own
define magic_view
	@rm -f $@
	@mkdir -p build/run/$(1)/$* $(dir $@)
	@echo "magic $(1) $*"
	@cd build/run/$(1)/$* && TOLAS_ROOT=$(CURDIR) TOLAS_CELL=$* \
	    $(MAGIC) $(CURDIR)/magic/$(1).tcl </dev/null >magic.log 2>&1 \
	    || { tail -n 20 magic.log; exit 1; }
	@test -s $@ || { echo "magic $(1) $*: no output"; tail -n 20 build/run/$(1)/$*/magic.log; exit 1; }
endef

.SECONDEXPANSION:

build/gds/%.gds: cells/$$*/$$*.mag magic/gds.tcl magic/common.tcl
	$(call magic_view,gds)

build/lef/%.lef: cells/$$*/$$*.mag magic/lef.tcl magic/common.tcl
	$(call magic_view,lef)

build/cdl/%.cdl: cells/$$*/$$*.mag magic/cdl.tcl magic/common.tcl
	$(call magic_view,cdl)

# Extract each logic cell as signoff does, in a log folder of its own
build/extracted/%.spice: cells/$$*/$$*.mag
	@mkdir -p build/run/extract/$* $(@D)
	@echo "signoff extract $*"
	@signoff extract signoff/tolas.toml $* --to build/extracted --out build/run/extract/$* -j 1 \
	    >build/run/extract/$*.log 2>&1 || { tail -n 20 build/run/extract/$*.log; exit 1; }

# Extract the capacitance-only copy of each logic cell, which the chain decks take as loads for the cells on
# chain::lightLoads
build/extracted/c/%.spice: cells/$$*/$$*.mag
	@mkdir -p build/run/extract_c/$* $(@D)
	@echo "signoff extract $* (capacitance only)"
	@signoff extract signoff/tolas.toml -D parasitics=c $* --to build/extracted/c --out build/run/extract_c/$* -j 1 \
	    >build/run/extract_c/$*.log 2>&1 || { tail -n 20 build/run/extract_c/$*.log; exit 1; }

# Characterise every logic cell at every corner: one ngspice process per deck, then Liberty
lib: $(BUILT_LIB)

CHAR_TCL := char/char.tcl char/setup.tcl char/decks.tcl char/read.tcl char/liberty.tcl

$(BUILT_LIB) &: $(EXTRACTED) $(CHAR_TCL) $(LOGIC_CELLS:%=lef/%.lef) signoff/tolas.toml
	@rm -f $(BUILT_LIB)
	$(TCLSH) char/char.tcl decks
	@$(MAKE) --no-print-directory -f build/char/decks.mk
	$(TCLSH) char/char.tcl liberty build/lib

# Fit the late and early derates on ngspice and OpenSTA chains of each logic cell, then check the unfitted
# chains against them; DERATE_LIB=build/lib times the rebuilt Liberty instead of the committed one
DERATE_LIB ?= lib
DERATE := $(CORNERS:%=build/derate/tolas_derate_%.sdc)

derate: $(DERATE)
	$(TCLSH) char/chain.tcl check $(DERATE_LIB)

$(DERATE) &: $(EXTRACTED) $(LIGHT) char/chain.tcl $(CHAR_TCL) signoff/tolas.toml \
        $(LIBERTY:%=$(DERATE_LIB)/%.lib)
	@rm -f $(DERATE)
	$(TCLSH) char/chain.tcl decks
	@$(MAKE) --no-print-directory -f build/derate/decks.mk
	$(TCLSH) char/chain.tcl fit $(DERATE_LIB)

# Prove the chain decks against the decks they replace: PROOF=step reruns the chains at the 10 ps cap with Gear
# integration, PROOF=loads with resistive loads, and each stage delay must stay within the proof's limit.
# PROOF_CHAINS narrows the chains by a pattern, such as tl_inv_1/*
PROOF ?= step
PROOF_CHAINS ?= *

proof: $(DERATE)
	$(TCLSH) char/chain.tcl proof $(PROOF) '$(PROOF_CHAINS)'
	@$(MAKE) --no-print-directory -f build/proof/$(PROOF)/decks.mk
	$(TCLSH) char/chain.tcl proofcheck $(PROOF) '$(PROOF_CHAINS)'

# Copy rebuilt Liberty over the committed files, write the specify blocks from the tt Liberty,
# then fit the derates on the new Liberty and copy them too
lib-update: $(BUILT_LIB)
	cp $(BUILT_LIB) lib/
	$(MAKE) --no-print-directory specify
	$(MAKE) --no-print-directory derate
	cp $(DERATE) lib/

specify:
	$(TCLSH) char/char.tcl specify lib/tolas__tt_025C_1v80.lib $(foreach cell,$(LOGIC_CELLS),cells/$(cell)/$(cell).v)

# Place and route each block in its run folder, check its taps, and merge its GDS
block: $(foreach block,$(BLOCKS),build/block/$(block)/$(block).gds)

TIMING := flow/timing.tcl $(LIBERTY:%=lib/%.lib) $(CORNERS:%=lib/tolas_derate_%.sdc)

build/block/%.def: flow/flow.tcl flow/pdn.tcl flow/tracks.tcl $(TIMING) $$(wildcard flow/$$(*F)/*) \
        lef/tolas_site.lef $(CELLS:%=lef/%.lef) check/tapgap.tcl
	@rm -f $@ $(@D)/$(*F).odb $(@D)/$(*F).spef
	@mkdir -p $(@D)
	@echo "openroad flow $(*F)"
	@cd $(@D) && TOLAS_ROOT=$(CURDIR) TOLAS_BLOCK=$(*F) TOLAS_OUT=$(CURDIR)/$(@D) TOLAS_THREADS=$(FLOW_THREADS) \
	    $(OPENROAD) $(CURDIR)/flow/flow.tcl </dev/null >flow.log 2>&1 \
	    || { tail -n 20 flow.log; exit 1; }
	@grep '^== flow' $(@D)/flow.log
	$(TCLSH) check/tapgap.tcl $@ lef/tl_tap_1.lef

build/block/%.gds: build/block/%.def magic/merge.tcl magic/common.tcl $(GDS)
	@rm -f $@
	@echo "magic merge $(*F)"
	@cd $(@D) && TOLAS_ROOT=$(CURDIR) TOLAS_CELL=$(*F) TOLAS_DEF=$(CURDIR)/$< TOLAS_GDS=$(CURDIR)/$@ \
	    $(MAGIC) $(CURDIR)/magic/merge.tcl </dev/null >merge.log 2>&1 \
	    || { tail -n 20 merge.log; exit 1; }
	@test -s $@ || { echo "magic merge $(*F): no output"; exit 1; }

# SDF of each block at each corner, from OpenSTA with the derates applied by char/sdf.tcl; the rule serves any
# block folder, so build/block/NAME/NAME_tt.sdf works for a block outside BLOCKS too
SDF := $(foreach block,$(BLOCKS),$(CORNERS:%=build/block/$(block)/$(block)_%.sdf))

sdf: $(SDF)

define sdf_rule
build/block/%_$(1).sdf: build/block/%.def flow/sdf.tcl char/sdf.tcl $(TIMING)
	@echo "openroad sdf $$(*F) $(1)"
	@cd $$(@D) && TOLAS_ROOT=$(CURDIR) TOLAS_BLOCK=$$(*F) TOLAS_OUT=$(CURDIR)/$$(@D) TOLAS_CORNER=$(1) \
	    $(OPENROAD) $(CURDIR)/flow/sdf.tcl </dev/null >sdf_$(1).log 2>&1 \
	    || { tail -n 20 sdf_$(1).log; exit 1; }
	$(TCLSH) char/sdf.tcl $$(@D)/$$(*F)_$(1)_tables.sdf $$(wildcard lib/tolas__$(1)_*.lib) \
	    lib/tolas_derate_$(1).sdc $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call sdf_rule,$(corner))))

# Write the benches afresh and compare them with the committed decks, which signoff runs
BENCHES := static bound
BUILT_BENCHES := $(BENCHES:%=build/benches/%.sp)

bench: $(BUILT_BENCHES)
	@for deck in $(BENCHES); do \
	    cmp -s benches/$$deck.sp build/benches/$$deck.sp \
	    || { echo "benches/$$deck.sp differs from what benches/gen.tcl writes: run make bench-update"; exit 1; }; \
	done
	@echo "bench: $(BENCHES) equal to benches/gen.tcl's"

$(BUILT_BENCHES) &: benches/gen.tcl benches/bound.tcl char/chain.tcl $(CHAR_TCL) signoff/tolas.limits.toml \
        $(foreach cell,$(LOGIC_CELLS),cells/$(cell)/$(cell).spice)
	$(TCLSH) benches/gen.tcl build/benches

bench-update: $(BUILT_BENCHES)
	cp $(BUILT_BENCHES) benches/

# Copy rebuilt LEF over the committed views, for a change that moves them
lef-update: $(LEF)
	cp $(LEF) lef/

template:
	$(TCLSH) check/template.tcl $(LAYOUTS)

test: views
	$(TCLSH) check/template.tcl $(LAYOUTS)
	$(TCLSH) tests/all.tcl
	$(MAKE) --no-print-directory signoff

# Print the pending list, then run sign-off, whose verdict is the last line
signoff:
	@echo "signoff/pending:"; grep -vE '^[[:space:]]*(#|$$)' signoff/pending; echo
	signoff run signoff/tolas.toml

# Time the chain block's longest routed path in ngspice on its SPEF, one deck a corner, then check it against
# OpenSTA's late and early derated delays on the same SPEF
PATH_RUN := build/block/chain/path
PATH_INPUTS := build/block/chain/chain.def $(wildcard flow/chain/*) flow/path.tcl char/chain.tcl $(CHAR_TCL) \
    $(EXTRACTED) signoff/tolas.toml

.PHONY: path

path: $(CORNERS:%=$(PATH_RUN)/%/ngspice.log) $(CORNERS:%=$(PATH_RUN)/%/sta.log)
	$(TCLSH) flow/path.tcl check $(PATH_RUN) $(CORNERS)

$(PATH_RUN)/%/deck.sp: $(PATH_INPUTS)
	$(TCLSH) flow/path.tcl deck $* $(@D)

$(PATH_RUN)/%/ngspice.log: $(PATH_RUN)/%/deck.sp
	@echo "ngspice path $*"
	@cd $(@D) && ngspice -b deck.sp >ngspice.log 2>&1 \
	    || { tail -n 20 ngspice.log; rm -f ngspice.log; exit 1; }

$(PATH_RUN)/%/sta.log: $(PATH_INPUTS) $(TIMING)
	$(TCLSH) flow/path.tcl sta $* $(@D)

clean:
	rm -rf build
