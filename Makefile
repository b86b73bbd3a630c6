# ============================================================================
# Makefile    Fits, builds the layouts and runs the project's checks
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    := tclsh
SIGNOFF  := signoff
JOBS     ?= $(shell expr 2 \* $$(nproc))
FIT_JOBS ?= $(shell nproc)

export PDK_ROOT PDK

.PHONY: all fit layout check test signoff clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------

all: fit layout

# The committed fit/mismatch.tcl is a copy of build/fit/mismatch.tcl, and
# signoff's rebuilt check compares the two.
fit: build/fit/mismatch.tcl

build/fit/mismatch.tcl: $(wildcard fit/*.sp fit/*.spice fieldsizer/*.tcl) bin/fieldsizer
	@mkdir -p build/fit
	@start=$$(date +%s); $(TCLSH) bin/fieldsizer fit -decks fit -runs build/fit/runs -jobs $(FIT_JOBS) -out $@; \
	status=$$?; echo "==== stage fit took $$(( $$(date +%s) - start )) s"; exit $$status

layout: build/layout/dac_cell.gds

build/layout/dac_cell.gds: layout/dac_cell.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/dac_cell.tcl

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

check: test signoff
	@echo "---- signoff/pending"
	@cat signoff/pending

test:
	@start=$$(date +%s); $(TCLSH) tests/all.tcl; status=$$?; \
	echo "==== stage test took $$(( $$(date +%s) - start )) s"; exit $$status

signoff: fit layout
	@start=$$(date +%s); $(SIGNOFF) run signoff/synapse_dac.toml -j $(JOBS); status=$$?; \
	echo "==== stage signoff took $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
