SPEC    ?= spec/rxfe.tcl
CELLS   := ampdet
SARTRIM := ./sartrim
CONFIG  := signoff/rxfe.toml

.PHONY: all sizes engine schematic layout views extract diodes signoff test update-views clean

all: views engine diodes signoff

sizes:
	$(foreach cell,$(CELLS),$(SARTRIM) sizes $(SPEC) $(cell) &&) true

# Predicted figures of each cell, after the kit fit.
engine:
	$(SARTRIM) engine $(SPEC) ampdet

schematic: sizes
	$(foreach cell,$(CELLS),$(SARTRIM) schematic $(cell) &&) true

# The layout takes its port order from the schematic netlist.
layout: schematic
	$(foreach cell,$(CELLS),$(SARTRIM) layout $(cell) &&) true

views: schematic layout

# After make views.
extract:
	signoff extract $(CONFIG) $(CELLS)

# Forward current of each extracted diode against its schematic twin.
diodes: extract
	$(foreach cell,$(CELLS),$(SARTRIM) diodes $(cell) &&) true

signoff:
	signoff run $(CONFIG)
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

test:
	tclsh tests/all.tcl

# Copies the views just built over the committed ones, after a design change.
update-views: views
	$(foreach cell,$(CELLS),cp build/xschem/$(cell).sch build/xschem/$(cell).sym xschem/ && cp build/lef/$(cell).lef lef/ &&) true

clean:
	rm -rf build
