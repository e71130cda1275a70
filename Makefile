SPEC    ?= spec/rxfe.tcl
SARTRIM := ./sartrim
CELLS   := $(shell $(SARTRIM) cells)
DIODE_CELLS := $(shell $(SARTRIM) cells diodes)
ifeq ($(CELLS),)
$(error ./sartrim cells listed no cell)
endif
CONFIG  := signoff/rxfe.toml
N       ?= 300

.PHONY: all sizes engine schematic layout views rings extract diodes trim update-trim decision mc transfer-check signoff test update-views clean

all: views rings engine diodes trim decision signoff

sizes:
	$(foreach cell,$(CELLS),$(SARTRIM) sizes $(SPEC) $(cell) &&) true

# Predicted figures of each cell that the engine covers, after the kit fit.
engine:
	$(SARTRIM) engine $(SPEC)

schematic: sizes
	$(foreach cell,$(CELLS),$(SARTRIM) schematic $(cell) &&) true

# The layout takes its port order from the schematic netlist.
layout: schematic
	$(foreach cell,$(CELLS),$(SARTRIM) layout $(cell) &&) true

views: schematic layout

# Guard rings of each cell with pw2nd diodes, after make views.
rings:
	$(foreach cell,$(DIODE_CELLS),$(SARTRIM) rings $(cell) &&) true

# After make views.
extract:
	signoff extract $(CONFIG) $(CELLS)

# Forward current of each extracted diode against its schematic twin.
diodes: extract
	$(foreach cell,$(DIODE_CELLS),$(SARTRIM) diodes $(cell) &&) true

# TD code of each corner at 27 C, nominal and for each sample, and the
# slicer's nominal TS code, on the extracted netlists.
trim: extract
	$(SARTRIM) trim $(CONFIG)

# Copies the table just built over the committed one, after a design change.
update-trim: trim
	cp build/trim/rxfe_codes.csv trim/

# The slicer's own bench at the three corners. No row of the specification
# names it, so signoff run leaves it out and it runs here.
decision:
	signoff sim $(CONFIG) decision --corner tt,ss_cold,ff_hot --out build/decision

# Monte Carlo of the held zero-input Vo over N samples, into build/mc; not
# part of all or CI.
mc:
	@$(foreach cell,$(CELLS),[ -f build/extracted/$(cell).spice ] &&) true || $(MAKE) views extract
	$(SARTRIM) mc $(CONFIG) $(N)

# Order of the detector's transient method at every corner, its
# extrapolation against a finer pair and a plain transient from rest, and
# the levers of the benches, into build/transfer_check; not part of all or
# CI (about 50 minutes on eight cores, most of it the plain transient).
transfer-check:
	@$(foreach cell,$(CELLS),[ -f build/extracted/$(cell).spice ] &&) true || $(MAKE) views extract
	@[ -f build/kit/tt/fit.tcl ] || $(MAKE) engine
	$(SARTRIM) transfer-check

signoff:
	signoff run $(CONFIG)
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

# Some tests simulate the extracted netlists; they are built first on a fresh clone.
test:
	@$(foreach cell,$(CELLS),[ -f build/extracted/$(cell).spice ] &&) true || $(MAKE) views extract
	tclsh tests/all.tcl

# Copies the views just built over the committed ones, after a design change.
update-views: views
	$(foreach cell,$(CELLS),cp build/xschem/$(cell).sch build/xschem/$(cell).sym xschem/ && cp build/lef/$(cell).lef lef/ &&) true

clean:
	rm -rf build
