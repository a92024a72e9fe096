KIT ?= sky130A
MAGIC ?= magic
BUILD := build

# The generated include below brings a rule of its own, which would
# otherwise become the default goal.
.DEFAULT_GOAL := all

include layout/sizes/primitives.mk

# The amplifier's cells come from its size table, so a change there redraws
# them and renetlists the schematic.
LA_CELLS_MK := $(BUILD)/limiting_amp_cells.mk
include $(LA_CELLS_MK)

$(LA_CELLS_MK): layout/sizes/limiting_amp.tcl layout/sizes/limiting_amp_cells.tcl
	@mkdir -p $(BUILD)
	tclsh layout/sizes/limiting_amp_cells.tcl $@

GDS := $(PRIMITIVES:%=$(BUILD)/gds/%.gds)
LA_GDS := $(LA_CELLS:%=$(BUILD)/gds/%.gds)
LA_SPICE := $(LA_CELLS:%=$(BUILD)/spice/%.spice)
SCHEMATICS := $(wildcard schematic/*.sch schematic/*.sym) schematic/xschemrc

.PHONY: all test clean gds mc300

comma := ,

all: gds $(BUILD)/spice/limiting_amp.spice $(BUILD)/spice/limiting_amp_parts.spice

gds: $(GDS) $(LA_GDS)

$(LA_GDS): $(LA_CELLS_MK)

$(BUILD)/spice/limiting_amp.spice: $(SCHEMATICS) schematic/netlist.tcl $(LA_GDS)
	tclsh schematic/netlist.tcl $@

# A cell's netlist is written by the rule of its GDS.
$(LA_SPICE): $(BUILD)/spice/%.spice: $(BUILD)/gds/%.gds
	@test -s $@ || { echo "$@: the generator wrote no netlist" >&2; exit 1; }

# The parts view stands until the block's own extraction replaces it.
# The old extractions are removed first, so a cell that signoff does not
# write again cannot pass as current.
$(BUILD)/spice/limiting_amp_parts.spice: $(LA_GDS) $(LA_SPICE) $(SCHEMATICS) schematic/netlist.tcl signoff/limiting_amp_cells.toml
	@rm -f $@ $(LA_CELLS:%=$(BUILD)/extracted/%.spice)
	signoff extract signoff/limiting_amp_cells.toml $(LA_CELLS)
	tclsh schematic/netlist.tcl --parts $(BUILD)/extracted $@

.SECONDEXPANSION:

# Each cell gets its own run folder, so parallel make never shares one.
# Magic exits 0 after a Tcl error outside a generator's catch, so the
# outputs are removed first and must exist afterwards.
$(BUILD)/gds/%.gds: layout/$$(GEN_$$*).tcl layout/common.tcl layout/junctions.tcl layout/finger_widths.tcl layout/sizes/primitives.mk
	@rm -rf $(BUILD)/run/$* $@ $(BUILD)/spice/$*.spice
	@mkdir -p $(BUILD)/run/$* $(BUILD)/gds $(BUILD)/spice
	@echo "magic $(GEN_$*) $*"
	@cd $(BUILD)/run/$* && $(MAGIC) -dnull -noconsole -norcfile $(CURDIR)/layout/$(GEN_$*).tcl \
	    -- kit $(KIT) cell $* out $(CURDIR)/$(BUILD) $(PARAMS_$*) </dev/null >magic.log 2>&1 \
	    && test -s $(CURDIR)/$@ && test -s $(CURDIR)/$(BUILD)/spice/$*.spice \
	    || { tail -n 20 magic.log; echo "$*: the generator failed or wrote no GDS and netlist" >&2; exit 1; }

# The library's cells whose names begin with the stem, so a fault build
# redraws only what its patch touches (make lib-guard_ring_dnw). The filter
# pattern's % is held in a variable because make would replace a bare one
# in the prerequisites with the stem.
percent := %
lib-%: $$(addprefix $(BUILD)/gds/,$$(addsuffix .gds,$$(filter $$*_$$(percent),$$(PRIMITIVES))))
	@test -n "$^" || { echo "no cell of the library begins with $*_" >&2; exit 1; }

# The items of make test share the cores, each in its own run folders, and
# make prints each item's output whole once it ends. Every item runs, so one
# failure does not hide the others' results.
TEST_JOBS ?= 2
TEST_ITEMS := parts tcltest block primitives cells
TEST_STATUS := $(BUILD)/test_status

test: all
	@rm -rf $(TEST_STATUS) && mkdir -p $(TEST_STATUS)
	@$(MAKE) --no-print-directory -j$(TEST_JOBS) --output-sync=target $(TEST_ITEMS:%=test-%)
	@status=0; \
	for item in $(TEST_ITEMS); do \
	    if read code seconds < $(TEST_STATUS)/$$item; then \
	        echo "make test: $$item exited $$code after $$seconds s"; \
	        [ "$$code" = 0 ] || status=1; \
	    else \
	        echo "make test: $$item left no status"; status=1; \
	    fi; \
	done; \
	exit $$status

# item name, then its command
define test_item
@mkdir -p $(TEST_STATUS); start=$$(date +%s); echo "== $(1): $(2)"; \
$(2); code=$$?; \
echo "$$code $$(( $$(date +%s) - start ))" > $(TEST_STATUS)/$(1)
endef

.PHONY: $(TEST_ITEMS:%=test-%)
test-tcltest:
	$(call test_item,tcltest,tclsh tests/all.tcl)
test-primitives:
	$(call test_item,primitives,signoff run signoff/primitives.toml)
test-cells:
	$(call test_item,cells,signoff run signoff/limiting_amp_cells.toml --only drc$(comma)lvs$(comma)pex)
test-block:
	$(call test_item,block,signoff run signoff/limiting_amp.toml)
test-parts:
	$(call test_item,parts,signoff run signoff/limiting_amp_parts.toml)

# 300 mismatch samples of the primitive benches, outside CI
mc300: all
	@status=0; \
	for bench in pair res mirror mim; do \
	    signoff sim signoff/primitives.toml $$bench --samples 300 || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
