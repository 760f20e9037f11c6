PYTHON ?= python3
BUILD := build

# the cell that extract, wiring and floorplan read, its signoff configuration and the nets the wiring report names
CONFIG ?= tia
CELL ?= tarps_tia
NETS ?= in n1 n2 n3 fsrc out
# every drawn cell that holds a block's resistors, as configuration:cell
RESISTOR_CELLS := primitives:tarps_tia_stage tia:tarps_tia

.PHONY: all gds sym lef views check-rings check-files check-centroids extract check-resistors wiring floorplan \
	sizing postamp-sizing postamp-eyecost signoff eye crossing va model compare datasheet bench-sheet crossing-check test clean

all: gds lef check-files check-rings check-centroids check-resistors wiring bench-sheet va compare crossing-check signoff

gds:
	$(PYTHON) -m tarps.build --build $(BUILD)

# symbols of every sheet: those that a block's top sheet places, and each block's own (blocks/NAME/NAME.sym), which
# names tarps_NAME and is netlisted without descending, for users' benches
sym:
	$(PYTHON) -m tarps.symbol $(wildcard blocks/*/*.sch)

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

# rewrites blocks/postamp/params.toml and prints each of the post-amplifier's sizing checks on its schematic at every
# point, with the hand figures beside the benches'; exits 1 while one fails
postamp-sizing:
	$(PYTHON) -m blocks.postamp.sizing --work $(BUILD)/sizing/postamp --jobs $(JOBS)

# the CPU time of one PRBS7 eye run (two periods, 40 steps a UI) of the post-amplifier's schematic at tt
postamp-eyecost: gds
	$(PYTHON) -m blocks.postamp.eyecost $(BUILD)/schematic/tarps_postamp.spice --work $(BUILD)/eyecost

# studies on the extracted block, outside CI (make gds extract first); JOBS ngspice runs at a time
JOBS ?= 4
BLOCK := $(BUILD)/extracted/tarps_tia.spice

eye:
	$(PYTHON) -m tarps.eye --netlist $(BLOCK) --work $(BUILD)/eye --jobs $(JOBS)

# the folded eyes of the 1 mA runs that make eye leaves, at tt and at the pwd row's worst point
doc/tia_eye_tt.png: $(BUILD)/eye/point0/eye1000ua/tran/pwd.txt scripts/eyeplot.py
	$(PYTHON) scripts/eyeplot.py $< $@ --title "tt, 1.5 V, 27 C, 1 mA"

doc/tia_eye_ff_rhigh.png: $(BUILD)/eye/point1/eye1000ua/tran/pwd.txt scripts/eyeplot.py
	$(PYTHON) scripts/eyeplot.py $< $@ --title "ff_rhigh, 1.35 V, 85 C, 1 mA"

# the last period of the attack run at tt, the state that the data settle to
doc/tia_eye_tt_settled.png: $(BUILD)/eye/point0/attack/tran/attack.txt scripts/eyeplot.py
	$(PYTHON) scripts/eyeplot.py $< $@ --attack 50 --title "tt, 1 mA, settled from the dark"

# the points that the locked grid leaves out: pwd with the coefficient restored at the four worst pwd points,
# resistor and MIM corners crossed at every process and end, the slow corners cold and the fast ones hot, and those
# last two sets again with the coefficient restored
STUDY := $(PYTHON) -m tarps.study --netlist $(BLOCK) --jobs $(JOBS)

crossing:
	status=0; \
	$(STUDY) --work $(BUILD)/crossing/tc --rst $(BUILD)/crossing/tc.rst --benches tc_pwd -- \
	  "ff_rhigh,sf_rhigh,fs_rhigh,ss_rhigh temp=85 vdd=1.35" || status=1; \
	$(STUDY) --work $(BUILD)/crossing/passives --rst $(BUILD)/crossing/passives.rst --benches ac stb pwd -- \
	  "ss,ff,sf,fs res=high cap=low temp=0,85 vdd=1.35,1.65" "ss,ff,sf,fs res=low cap=high temp=0,85 vdd=1.35,1.65" \
	  || status=1; \
	$(STUDY) --work $(BUILD)/crossing/wide --rst $(BUILD)/crossing/wide.rst --benches stb pwd -- \
	  "ss_rhigh,ss_rlow,fs_rhigh,fs_rlow temp=-40 vdd=1.35,1.65" "ff_rhigh,ff_rlow,sf_rhigh,sf_rlow temp=125 vdd=1.35" \
	  || status=1; \
	$(STUDY) --work $(BUILD)/crossing/restored --rst $(BUILD)/crossing/restored.rst --benches tc_stb tc_pwd -- \
	  "ss,ff,sf,fs res=high cap=low temp=0,85 vdd=1.35,1.65" "ss,ff,sf,fs res=low cap=high temp=0,85 vdd=1.35,1.65" \
	  "ss_rhigh,ss_rlow,fs_rhigh,fs_rlow temp=-40 vdd=1.35,1.65" "ff_rhigh,ff_rlow,sf_rhigh,sf_rlow temp=125 vdd=1.35" \
	  || status=1; \
	exit $$status

# the weakest points of the crossing study of a793135 and c1cae3a, in CI: the slow corners at 1.65 V with high resistors
# and low capacitors at 0 C, where a figure under 45 deg fails, and the stretch points at -40 C, which are printed
CROSSING_BINDING := "ss,sf,fs res=high cap=low temp=0 vdd=1.65"
CROSSING_COLD := "ss_rhigh,ss_rlow,fs_rhigh temp=-40 vdd=1.65"

crossing-check: extract
	$(STUDY) --work $(BUILD)/crossing-check/binding --strict --benches stb tc_stb -- $(CROSSING_BINDING)
	$(STUDY) --work $(BUILD)/crossing-check/cold --benches stb tc_stb -- $(CROSSING_COLD)

signoff: gds
	signoff run signoff/primitives.toml
	signoff run signoff/tia.toml
	signoff run signoff/postamp.toml

# the TIA's ac bench drawn in xschem around its symbol, against the plain ac deck, on the extracted block
bench-sheet: extract
	$(PYTHON) -m tarps.benchsheet --netlist $(BLOCK) --work $(BUILD)/bench-sheet

# the TIA's Verilog-A model, compiled for ngspice
va: $(BUILD)/va/tia.osdi

$(BUILD)/va/tia.osdi: blocks/tia/tia.va blocks/tia/tia_model.vams
	mkdir -p $(@D)
	openvaf blocks/tia/tia.va -o $@

# the curves of the extracted block and of the model at tt, 1.5 V, 27 C (the block's also at each corner)
CURVES := $(BUILD)/characterise

$(BLOCK):
	signoff extract signoff/tia.toml tarps_tia

$(CURVES)/tia/figures.json: $(BLOCK) blocks/tia/characterise.py
	$(PYTHON) -m blocks.tia.characterise $(BLOCK) --work $(CURVES)/tia --jobs $(JOBS)

$(CURVES)/model/figures.json: $(BUILD)/va/tia.osdi blocks/tia/tia_model.spice blocks/tia/characterise.py
	$(PYTHON) -m blocks.tia.characterise blocks/tia/tia_model.spice --model $(BUILD)/va/tia.osdi \
	  --work $(CURVES)/model --jobs $(JOBS)

# the model beside the extracted block; exits 1 while a figure is out of its tolerance
compare: $(CURVES)/tia/figures.json $(CURVES)/model/figures.json
	$(PYTHON) -m blocks.tia.compare $(CURVES)/tia $(CURVES)/model --rst $(CURVES)/compare.rst

# rewrites blocks/tia/tia_model.vams from the last sign-off run and the block's curves
model: $(CURVES)/tia/figures.json
	$(PYTHON) -m blocks.tia.model --signoff $(BUILD)/signoff/tia --work $(CURVES)/tia

$(BUILD)/signoff/tia/report.json:
	signoff run signoff/tia.toml

# doc/datasheet/tarps_tia.rst and its plots, from the last sign-off run and the curves
datasheet: compare $(BUILD)/signoff/tia/report.json
	$(PYTHON) scripts/eyeplot.py $(CURVES)/tia/agc/eye/tran/pwd.txt doc/datasheet/tarps_tia_eye.png \
	  --title "tt, 1.5 V, 27 C, 1 mA"
	eval $(PYTHON) scripts/floorplan.py $(BUILD)/gds/tarps_tia.gds tarps_tia doc/datasheet/tarps_tia_layout.png \
	  $$(PYTHONPATH=. $(PYTHON) blocks/tia/layout.py)
	$(PYTHON) -m blocks.tia.datasheet --signoff $(BUILD)/signoff/tia --curves $(CURVES) \
	  --output doc/datasheet/tarps_tia.rst

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
