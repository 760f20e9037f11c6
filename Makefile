PYTHON ?= python3
BUILD := build

# the cell that check-resistors, wiring and floorplan read, and its signoff configuration; the TIA's signal path
# takes CONFIG=tia CELL=tarps_tia_signal NETS="in n1 n2 n3 fsrc out"
CONFIG ?= primitives
CELL ?= tarps_tia_stage
NETS ?= in out

.PHONY: all gds sym lef views check-rings check-files check-centroids extract check-resistors wiring floorplan \
	sizing signoff test clean

all: gds lef check-files check-rings check-centroids check-resistors wiring signoff

gds:
	$(PYTHON) -m tarps.build --build $(BUILD)

# symbols of the sheets that a block's top sheet places (every sheet but blocks/NAME/NAME.sch)
SHEETS := $(filter-out $(foreach block,$(wildcard blocks/*),$(block)/$(notdir $(block)).sch),$(wildcard blocks/*/*.sch))

sym:
	$(PYTHON) -m tarps.symbol $(SHEETS)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# LEF abstracts by Magic, from the built GDS
lef: gds
	mkdir -p $(BUILD)/lef
	for cell in $$(cat $(BUILD)/tops.list); do \
	  CELL=$$cell GDS=$(BUILD)/gds/$$cell.gds LEF=$(BUILD)/lef/$$cell.lef $(MAGIC) scripts/lef.tcl \
	    > $(BUILD)/lef/$$cell.log 2>&1 || exit 1; \
	  test -s $(BUILD)/lef/$$cell.lef || { echo "no LEF for $$cell"; exit 1; }; \
	done

# the committed views, renewed from the build
views: lef
	mkdir -p lef
	cp $(BUILD)/lef/*.lef lef/

# the checks read what is built and never rebuild it, so a damaged build stays damaged
check-files:
	$(PYTHON) -m tarps.check_files --list $(BUILD)/cells.list $(BUILD)/cells

check-rings:
	$(PYTHON) -m tarps.check_rings --list $(BUILD)/tops.list $(BUILD)/gds

check-centroids:
	$(PYTHON) -m tarps.check_centroids --list $(BUILD)/pairs.list $(BUILD)/gds

# Magic's flat netlist of CELL, build/extracted/CELL.spice
extract:
	signoff extract signoff/$(CONFIG).toml $(CELL)

check-resistors: extract
	$(PYTHON) -m tarps.check_resistors --cell $(CELL) $(BUILD)/schematic/$(CELL).spice $(BUILD)/extracted/$(CELL).spice

wiring: extract
	$(PYTHON) -m tarps.wiring --cell $(CELL) $(BUILD)/extracted/$(CELL).spice $(NETS)

floorplan:
	$(PYTHON) scripts/floorplan.py $(BUILD)/gds/$(CELL).gds $(CELL) $(BUILD)/floorplan/$(CELL).png

# rewrites blocks/tia/params.toml and prints each sizing check; exits 1 while one fails
sizing:
	$(PYTHON) -m tarps.sizing --work $(BUILD)/sizing

signoff: gds
	signoff run signoff/primitives.toml
	signoff run signoff/tia.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
