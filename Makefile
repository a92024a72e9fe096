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

# Every step runs, so one failure does not hide the others' results.
test: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/limiting_amp_cells.toml --only drc,lvs,pex || status=1; \
	signoff run signoff/limiting_amp.toml || status=1; \
	signoff run signoff/limiting_amp_parts.toml || status=1; \
	exit $$status

# 300 mismatch samples of the primitive benches, outside CI
mc300: all
	@status=0; \
	for bench in pair res mirror mim; do \
	    signoff sim signoff/primitives.toml $$bench --samples 300 || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
