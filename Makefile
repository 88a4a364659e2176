# =============================================================================
# Makefile : builds the test cells and runs the tests and signoff
# =============================================================================

PDK_ROOT     ?= $(error PDK_ROOT is not set)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON       ?= python3
export PDK_ROOT KLAYOUT_PATH

PAIRS      := pair_n_abba pair_n_cross pair_n_short pair_p_abba
RINGS      := ring_p_small ring_p_large ring_n_small ring_n_large
MIRRORS    := mirror_n_1to4 mirror_p_1to4 mirror_p_trim mirror_n_switch
RESISTORS  := res_series2 res_series4 res_parallel2
CAPACITORS := cap_2x2 cap_4x4
CELLS      := $(PAIRS) $(RINGS) $(MIRRORS) $(RESISTORS) $(CAPACITORS)
MATCHED    := $(PAIRS) $(MIRRORS) $(RESISTORS) $(CAPACITORS)
LIBRARY    := $(wildcard gmcells/*.py)
SCHEMATIC  := blocks/gmr_amp/gmr_amp.sch
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM     := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC)

# -----------------------------------------------------------------------------
# Layouts and views
# -----------------------------------------------------------------------------

all: cells block

cells: $(CELLS:%=build/gds/%.gds)

block: build/gmr_amp/gmr_amp.spice build/gmr_amp/gmr_amp.cdl

# The kit's PCell library writes its preprocessed modules under one fixed name
# in the temporary folder, so each klayout run is given a folder of its own.
build/gds/%.gds: cells/%.py $(LIBRARY)
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* KLAYOUT_PYTHONPATH=$(CURDIR) klayout -zz -rd out=build -r $<

# xschem keeps its undo buffer in memory, so that two netlists can be written
# at once, and a netlist without the block's subcircuit is removed
build/gmr_amp/gmr_amp.cdl: LVS := ; set lvs_netlist 1

build/gmr_amp/gmr_amp.spice build/gmr_amp/gmr_amp.cdl: $(SCHEMATIC)
	mkdir -p $(HOME)/.xschem $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1$(LVS)' -o $(@D) -N $(@F) $<
	grep -q '^\.subckt gmr_amp ' $@ || { rm -f $@; exit 1; }

print-cells:
	@echo $(CELLS)

print-matched:
	@echo $(MATCHED)

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

# the centroid check on cells with matched groups, the ring check on every cell
verify: cells
	for cell in $(MATCHED); do \
	  $(PYTHON) -m gmcells.verify centroid build/gds/$$cell.gds build/json/$$cell.json || exit 1; \
	done
	for cell in $(CELLS); do \
	  $(PYTHON) -m gmcells.verify ring build/gds/$$cell.gds build/json/$$cell.json || exit 1; \
	done

test: cells
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/gmcells.toml
	signoff run signoff/gmr_amp.toml

# -----------------------------------------------------------------------------
# Sizing study
# -----------------------------------------------------------------------------

sizing:
	PDK=ihp-sg13g2 $(PYTHON) -m gmcells.sizing --folder build/sizing --out doc/sizing.rst

sizing-reduced:
	PDK=ihp-sg13g2 $(PYTHON) -m gmcells.sizing --reduced --folder build/sizing-reduced \
	  --out build/sizing-reduced/sizing.rst

clean:
	rm -rf build

.PHONY: all cells block print-cells print-matched verify test signoff sizing sizing-reduced clean
