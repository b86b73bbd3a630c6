# ============================================================================
# Makefile    Fits, sizes, draws and runs the project's checks
# ============================================================================

PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH     := tclsh
SIGNOFF   := signoff
JOBS      ?= $(shell expr 2 \* $$(nproc))
FIT_JOBS  ?= $(shell nproc)
SIZE_JOBS ?= $(shell nproc)
CHECK_DIR ?= build/check

export PDK_ROOT PDK

.PHONY: all fit order size netlist layout check test check-gradient check-antenna check-margins signoff clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: fit order size netlist layout

# Each generated file is committed as a copy, and signoff's rebuilt check
# compares the copy with the file built here: fit/mismatch.tcl, the
# mismatch.tcl of fit/w1, fit/w2 and fit/w4, fit/widths.tcl,
# design/synapse_dac/order.tcl, sizes.tcl, and the netlists of dac_cell,
# dac_cell_end, lsb_cell, bias_local, bias_global, load and synapse_dac.
FITS := build/fit/mismatch.tcl build/fit/w1/mismatch.tcl build/fit/w2/mismatch.tcl \
	build/fit/w4/mismatch.tcl

fit: $(FITS) build/fit/widths.tcl

build/fit/mismatch.tcl: $(wildcard fit/*.sp fit/*.spice fieldsizer/*.tcl) bin/fieldsizer
	@mkdir -p build/fit
	@start=$$(date +%s); $(TCLSH) bin/fieldsizer fit -decks fit -runs build/fit/runs -jobs $(FIT_JOBS) -out $@; \
	status=$$?; echo "==== stage fit took $$(( $$(date +%s) - start )) s"; exit $$status

build/fit/w2/mismatch.tcl: $(wildcard fit/w2/*.sp fit/*.spice fieldsizer/*.tcl) bin/fieldsizer
	@mkdir -p build/fit/w2
	@start=$$(date +%s); $(TCLSH) bin/fieldsizer fit -decks fit/w2 -runs build/fit/w2/runs -jobs $(FIT_JOBS) -out $@; \
	status=$$?; echo "==== stage fit w2 took $$(( $$(date +%s) - start )) s"; exit $$status

build/fit/w1/mismatch.tcl: $(wildcard fit/w1/*.sp fit/*.spice fieldsizer/*.tcl) bin/fieldsizer
	@mkdir -p build/fit/w1
	@start=$$(date +%s); $(TCLSH) bin/fieldsizer fit -decks fit/w1 -runs build/fit/w1/runs -jobs $(FIT_JOBS) -out $@; \
	status=$$?; echo "==== stage fit w1 took $$(( $$(date +%s) - start )) s"; exit $$status

build/fit/w4/mismatch.tcl: $(wildcard fit/w4/*.sp fit/*.spice fieldsizer/*.tcl) bin/fieldsizer
	@mkdir -p build/fit/w4
	@start=$$(date +%s); $(TCLSH) bin/fieldsizer fit -decks fit/w4 -runs build/fit/w4/runs -jobs $(FIT_JOBS) -out $@; \
	status=$$?; echo "==== stage fit w4 took $$(( $$(date +%s) - start )) s"; exit $$status

build/fit/widths.tcl: $(FITS) $(wildcard fit/widths/*.sp fit/*.spice fieldsizer/*.tcl) bin/fieldsizer
	@mkdir -p build/fit/widths
	@start=$$(date +%s); $(TCLSH) bin/fieldsizer widths -fits "$(FITS)" -decks fit/widths \
		-runs build/fit/widths/runs -jobs $(FIT_JOBS) -out $@; \
	status=$$?; echo "==== stage fit widths took $$(( $$(date +%s) - start )) s"; exit $$status

# The sizing's Monte Carlo reads each element's group from the order, so the
# order comes first and uses no size.
order: build/order/order.tcl

build/order/order.tcl: design/synapse_dac/dac_spec.tcl $(wildcard fieldsizer/*.tcl) bin/fieldsizer
	@mkdir -p build/order
	@start=$$(date +%s); $(TCLSH) bin/fieldsizer order design/synapse_dac/dac_spec.tcl -out $@; \
	status=$$?; echo "==== stage order took $$(( $$(date +%s) - start )) s"; exit $$status

size: build/size/sizes.tcl

build/size/sizes.tcl: design/synapse_dac/dac_spec.tcl signoff/synapse_dac.limits.toml \
		$(FITS) build/fit/widths.tcl build/order/order.tcl $(wildcard fieldsizer/*.tcl) bin/fieldsizer
	@mkdir -p build/size
	@start=$$(date +%s); $(TCLSH) bin/fieldsizer size design/synapse_dac/dac_spec.tcl \
		-runs build/size/runs -jobs $(SIZE_JOBS) -out $@; \
	status=$$?; echo "==== stage size took $$(( $$(date +%s) - start )) s"; exit $$status

# One run writes the cell netlists, the row's and the bench parameters that
# signoff includes, so they are grouped targets.
NETLISTS := build/design/dac_cell.spice build/design/dac_cell_end.spice build/design/lsb_cell.spice \
	build/design/bias_local.spice build/design/bias_global.spice build/design/load.spice \
	build/design/synapse_dac.spice build/design/sizes.spice

netlist: $(NETLISTS)

$(NETLISTS) &: build/size/sizes.tcl build/order/order.tcl design/synapse_dac/dac_spec.tcl \
		design/synapse_dac/netlist.tcl design/synapse_dac/latch.tcl \
		design/synapse_dac/bias.tcl $(wildcard fieldsizer/*.tcl)
	$(TCLSH) design/synapse_dac/netlist.tcl build/size/sizes.tcl build/design build/order/order.tcl

BLOCKS := build/layout/dac_cell.gds build/layout/dac_cell_end.gds build/layout/lsb_cell.gds \
	build/layout/bias_local.gds build/layout/bias_global.gds build/layout/load.gds

layout: $(BLOCKS) build/layout/synapse_dac.gds

# One run draws dac_cell and its group-end variant
build/layout/dac_cell.gds build/layout/dac_cell_end.gds &: layout/dac_cell.tcl layout/draw.tcl design/synapse_dac/latch.tcl build/size/sizes.tcl $(wildcard fieldsizer/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/dac_cell.tcl

build/layout/lsb_cell.gds: layout/lsb_cell.tcl layout/draw.tcl design/synapse_dac/latch.tcl build/size/sizes.tcl $(wildcard fieldsizer/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/lsb_cell.tcl

build/layout/bias_local.gds: layout/bias_local.tcl layout/draw.tcl design/synapse_dac/bias.tcl design/synapse_dac/latch.tcl build/size/sizes.tcl $(wildcard fieldsizer/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/bias_local.tcl

build/layout/bias_global.gds: layout/bias_global.tcl layout/draw.tcl design/synapse_dac/bias.tcl design/synapse_dac/latch.tcl build/size/sizes.tcl $(wildcard fieldsizer/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/bias_global.tcl

build/layout/load.gds: layout/load.tcl layout/draw.tcl design/synapse_dac/bias.tcl design/synapse_dac/latch.tcl build/size/sizes.tcl $(wildcard fieldsizer/*.tcl)
	@mkdir -p build/layout
	$(MAGIC) layout/load.tcl

# The row places the blocks as drawn, in the slots of the order
build/layout/synapse_dac.gds: layout/row.tcl layout/draw.tcl design/synapse_dac/latch.tcl \
		design/synapse_dac/dac_spec.tcl build/order/order.tcl build/size/sizes.tcl \
		$(BLOCKS) $(wildcard fieldsizer/*.tcl)
	@mkdir -p build/layout
	@start=$$(date +%s); $(MAGIC) layout/row.tcl; \
	status=$$?; echo "==== stage row took $$(( $$(date +%s) - start )) s"; exit $$status

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The verdict of the signoff run is printed again after the pending list, so
# that it is the last line of make check. check-antenna runs before signoff,
# which does not check antenna rules, so that a layout that breaks them stops
# make check before the long signoff run. check-margins reads the table of
# the signoff run before it, so it stays after signoff in this list.
check: test check-gradient check-antenna signoff check-margins
	@echo "---- signoff/pending"
	@cat signoff/pending
	@grep '^SIGNOFF ' $(CHECK_DIR)/signoff.txt | tail -n 1 | grep . || \
		{ echo "make check: $(CHECK_DIR)/signoff.txt holds no signoff verdict"; exit 1; }

test:
	@start=$$(date +%s); $(TCLSH) tests/all.tcl; status=$$?; \
	echo "==== stage test took $$(( $$(date +%s) - start )) s"; exit $$status

# The committed order against the specification's gradients
check-gradient:
	$(TCLSH) bin/fieldsizer gradient design/synapse_dac/order.tcl -spec design/synapse_dac/dac_spec.tcl

# Magic's antenna check with the kit's rules on the drawn row
check-antenna: build/layout/synapse_dac.gds
	@start=$$(date +%s); $(TCLSH) bin/antenna build/layout/synapse_dac.gds -cell synapse_dac \
		-runs build/antenna/synapse_dac; \
	status=$$?; echo "==== stage antenna took $$(( $$(date +%s) - start )) s"; exit $$status

# The sizing's margin sigmas against the bias bench's spread in the table
# of the last signoff run
check-margins:
	$(TCLSH) bin/fieldsizer margins design/synapse_dac/dac_spec.tcl -sizes design/synapse_dac/sizes.tcl \
		-table build/signoff/synapse_dac/spec/values.csv

signoff: all
	@mkdir -p $(CHECK_DIR)
	@rm -f $(CHECK_DIR)/signoff.txt $(CHECK_DIR)/signoff.status
	@start=$$(date +%s); \
	{ $(SIGNOFF) run signoff/synapse_dac.toml -j $(JOBS); echo $$? > $(CHECK_DIR)/signoff.status; } \
		| tee $(CHECK_DIR)/signoff.txt; \
	status=$$(cat $(CHECK_DIR)/signoff.status); \
	echo "==== stage signoff took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
