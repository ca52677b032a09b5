# moucam

PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
CONFIG := signoff/moucam.toml
CORE_CONFIG := signoff/moucam_core.toml
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
EXTRACT_OUT ?= build/run/layout_extract

CORNER ?= tt
TEMP ?=
VDD ?=

# corner of each process in the configuration
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_sf := sf_cold
corner_fs := fs_cold
SIM_CORNER := $(or $(corner_$(CORNER)),$(CORNER))
SIM_AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# refuse a supply or temperature outside the specification's ranges before anything runs
# out_of_range prints the value when it is not a number between the two limits.
out_of_range = $(shell awk -v value='$(1)' 'BEGIN { if (value !~ /^-?[0-9]+([.][0-9]+)?$$/ || value + 0 < $(2) || value + 0 > $(3)) print value }')
ifneq ($(filter sim mc,$(MAKECMDGOALS)),)
ifneq ($(VDD),)
ifneq ($(call out_of_range,$(VDD),1.0,1.32),)
$(error VDD=$(VDD) is outside the supply range of 1.0 to 1.32 V)
endif
endif
ifneq ($(TEMP),)
ifneq ($(call out_of_range,$(TEMP),-20,85),)
$(error TEMP=$(TEMP) is outside the temperature range of -20 to 85 C)
endif
endif
endif

.PHONY: all test unit signoff pending sim mc crossings decks layout extract picture clean

all: encoder

include rtl/encoder.mk
include rtl/logic.mk
include moucam/model.mk
include doc/datasheet.mk

# run the unit tests, the whole sign-off and the open list
# Each step runs even when an earlier one fails, so a CI log always shows all three.
test: encoder
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit: model-packages
	@echo "unit tests"
	$(PYTHON) -m unittest discover -s tests -v

# Each configuration runs even when the other fails.
signoff: encoder layout
	@status=0; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	$(SIGNOFF) run $(CORE_CONFIG) -j $(JOBS) || status=1; \
	exit $$status

pending:
	@echo "open items (signoff/pending)"
	@cat signoff/pending

# write, read and search the whole macro at one process, supply and temperature
sim: encoder
	$(SIGNOFF) sim $(CONFIG) macro --corner $(SIM_CORNER) --samples 0 $(SIM_AT) -j $(JOBS)

# fixed-seed mismatch on the sense amplifier and cell benches
mc: encoder
	$(SIGNOFF) sim $(CONFIG) core --corner ss_cold $(if $(VDD),--at vdd=$(VDD)) -j $(JOBS)
	$(SIGNOFF) sim $(CONFIG) cell_write --corner ss_cold,sf_cold $(if $(VDD),--at vdd=$(VDD)) -j $(JOBS)

# run cell_write, periph, core and startup once at each crossing of the ranges, outside CI
crossings: encoder
	$(PYTHON) scripts/run_crossings.py --jobs 2 --out build/run/crossings

# rewrite the generated macro netlist and its testbenches
decks: encoder
	$(PYTHON) scripts/write_macro_cell.py
	$(PYTHON) scripts/write_macro_bench.py
	$(PYTHON) scripts/write_energy_bench.py
	$(PYTHON) scripts/write_energy_bench.py --split

# draw the core from the cell netlists with the kit's transistor generators
layout:
	@mkdir -p build/layout
	@echo "layout: drawing the core with Magic"
	@PDK=ihp-sg13g2 $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/moucam_core.tcl > build/layout/magic.log 2>&1; \
	status=$$?; grep -E '^(layout|drc):' build/layout/magic.log; exit $$status

# extract the core and the cell alone, capacitance only, and print their wire loads
extract: layout
	$(SIGNOFF) extract $(CORE_CONFIG) moucam_core --out $(EXTRACT_OUT)/core -j 1
	$(SIGNOFF) extract layout/moucam_cell.toml moucam_cell --out $(EXTRACT_OUT)/cell -j 1
	$(PYTHON) scripts/core_wires.py build/extracted/moucam_core.spice build/extracted/moucam_cell.spice

# draw the picture of the core in the documents
picture: layout
	$(KLAYOUT) -zz -r scripts/core_picture.py -rd gds=build/layout/moucam_core.gds -rd png=doc/moucam_core.png

clean:
	rm -rf build
