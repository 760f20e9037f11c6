PYTHON ?= python3
BUILD := build

# the cell that extract, wiring and floorplan read, its signoff configuration and the nets the wiring report names
CONFIG ?= tia
CELL ?= tarps_tia
NETS ?= in n1 n2 n3 fsrc out
# every drawn cell that holds a block's resistors, as configuration:cell
RESISTOR_CELLS := primitives:tarps_tia_stage tia:tarps_tia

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

check-resistors:
	for entry in $(RESISTOR_CELLS); do \
	  config=$${entry%%:*}; cell=$${entry#*:}; \
	  signoff extract signoff/$$config.toml $$cell || exit 1; \
	  $(PYTHON) -m tarps.check_resistors --cell $$cell $(BUILD)/schematic/$$cell.spice $(BUILD)/extracted/$$cell.spice \
	    || exit 1; \
	done

wiring: extract
	$(PYTHON) -m tarps.wiring --cell $(CELL) $(BUILD)/extracted/$(CELL).spice $(NETS)

floorplan:
	$(PYTHON) scripts/floorplan.py $(BUILD)/gds/$(CELL).gds $(CELL) $(BUILD)/floorplan/$(CELL).png

# the design note's picture of the TIA, its regions named by the layout scripts
doc/tia_layout.png: $(BUILD)/gds/tarps_tia.gds blocks/tia/layout.py blocks/tia/control.py scripts/floorplan.py
	eval $(PYTHON) scripts/floorplan.py $< tarps_tia $@ $$(PYTHONPATH=. $(PYTHON) blocks/tia/layout.py)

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
