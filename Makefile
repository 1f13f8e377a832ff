# ROBEH: the RF-to-DC harvester IP on SKY130.
#   make        set up, draw the cells, run the design script on them, and run the chain at the
#               typical corner
#               (prints V_L after the switch at -14 dBm into 1 uA)
#   make test   pytest (the design script's and the measurement code's tests), the layout, and
#               the whole sign-off of the eight configurations
#   make layout     the multiplier's, the match's, the switch's, the store's, the clamp's and the
#                   detector's layout and extraction, into build/layout/
#   make model      the Verilog-A model compiled by OpenVAF, build/model/robeh.osdi
#   make sweep      the model from -20 to 0 dBm and back at the three corners, parameters from
#                   block runs at each corner (build/sweep/; doc/sweep.md records it)
#   make sensitivity  outside CI: at each corner the least available power that holds 1.0 V into
#                   1 uA, to 0.25 dBm (doc/sensitivity.md records it)
#   make crossings  outside CI: each block's shortest bench at the crossings, the inductor's
#                   +/- 2 % edges at every corner, the clamp bench at +10 dBm at the three
#                   corners, and sense at the nine crossings of ss, tt and ff with -40, 27 and
#                   85 C (doc/crossings.md records them)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/robeh.toml

.PHONY: all setup design chain test pytest signoff clean layout crossings model sweep sensitivity

all: setup layout design chain

# Python packages that the design script and its tests import.
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q numpy scipy pytest matplotlib

# The design script runs on the drawn tile (make layout first): the optimum, the drawn design at
# every corner on the model that the rect bench holds to the transistors, and the map.
design: layout
	@echo "design script (a prediction below the budget is a design failure: the script then exits 1)"
	-$(PYTHON) design/robeh_design.py

chain: layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) sense --corner typ --at pav_dbm=-14 --at iload=1e-6 | tee build/chain_typ.txt
	@grep -o 'vload=[^,]*' build/chain_typ.txt | head -n 1 | sed 's/^/V_L after the switch, -14 dBm, 1 uA, typ: /'

pytest:
	$(PYTHON) -m pytest -q tests

# The chain at ff in the cold (signoff/robeh_cold.toml) and the six block configurations run one
# after another beside the chain's, each into its own log, printed when the chain's run is done;
# any of the eight that fails fails the target.
BLOCK_CONFIGS := robeh_cold multiplier match switch store clamp det
signoff: layout model
	@mkdir -p build/signoff_logs
	@( rc=0; for b in $(BLOCK_CONFIGS); do \
	    $(SIGNOFF) run signoff/$$b.toml > build/signoff_logs/$$b.txt 2>&1 || rc=1; \
	  done; exit $$rc ) & blocks=$$!; \
	$(SIGNOFF) run $(CONFIG); chain=$$?; \
	wait $$blocks; blk=$$?; \
	for b in $(BLOCK_CONFIGS); do echo "== signoff run signoff/$$b.toml"; cat build/signoff_logs/$$b.txt; done; \
	echo "signoff: chain configuration exit $$chain, block configurations exit $$blk"; \
	test $$chain -eq 0 && test $$blk -eq 0

crossings: layout
	@mkdir -p build/crossings
	-$(SIGNOFF) run crossings/robeh_crossings.toml -v | tee build/crossings/blocks.txt
	crossings/inductor_edges.sh slow_cold | tee build/crossings/inductor.txt
	crossings/inductor_edges.sh typ | tee -a build/crossings/inductor.txt
	crossings/inductor_edges.sh fast_hot | tee -a build/crossings/inductor.txt
	-$(SIGNOFF) sim $(CONFIG) clamp --corner typ,slow_cold,fast_hot --at pav_dbm=10 -j 3 --out build/crossings/clamp_p10 | tee build/crossings/clamp_p10.txt
	-$(SIGNOFF) run crossings/robeh_sense_crossings.toml -v --out build/crossings/sense9 | tee build/crossings/sense9.txt

test: pytest signoff

# The multiplier's layout (Magic and the kit's device generators) and its extraction with the
# kit's pocket junction, and the match's, the switch's and the store's layouts and their
# extractions (capacitance only), into build/layout/ (built aside, then moved in). Magic exits 0
# after a script error, so each step is judged by its log and its output. The switch has no VSS
# port, so Magic calls its substrate VSUBS, a node inside the subcircuit that only capacitors reach
# (no operating point); it is the core's VSS, ground in every bench, so its capacitors go to node
# 0, as signoff's own extraction ties an untied substrate to ground. The clamp's two subcells are
# also extracted apart out of robeh_clamp.gds and written beside the whole clamp's extraction as
# the schematic's two subcircuits (pex_ports.py --hier), since the loop bench instantiates them
# apart.
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@test -n "$(PDK_ROOT)" && test -f $(MAGIC_RC) || { echo "layout: no kit Magic set-up at '$(MAGIC_RC)' (PDK_ROOT)"; exit 1; }
	@command -v magic >/dev/null || { echo "layout: magic is missing"; exit 1; }
	@rm -rf build/layout.new && mkdir -p build/layout.new
	OUT=build/layout.new magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_mult.tcl < /dev/null > build/layout.new/draw.log 2>&1; \
	  if grep -q "^Error" build/layout.new/draw.log || ! test -s build/layout.new/robeh_mult.gds; then tail -20 build/layout.new/draw.log; exit 1; fi
	OUT=build/layout.new magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_mult_pex.tcl < /dev/null > build/layout.new/pex.log 2>&1; \
	  if grep -q "^Error" build/layout.new/pex.log || ! test -s build/layout.new/pex/robeh_mult_flat.spice; then tail -20 build/layout.new/pex.log; exit 1; fi
	$(PYTHON) layout/robeh_mult_pockets.py build/layout.new
	OUT=build/layout.new magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_match.tcl < /dev/null > build/layout.new/match_draw.log 2>&1; \
	  if grep -q "^Error" build/layout.new/match_draw.log || ! test -s build/layout.new/robeh_match.gds; then tail -20 build/layout.new/match_draw.log; exit 1; fi
	OUT=build/layout.new CELL=robeh_match PORTS="RF VSS" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_mult_pex.tcl < /dev/null > build/layout.new/match_pex.log 2>&1; \
	  if grep -q "^Error" build/layout.new/match_pex.log || ! test -s build/layout.new/pex/robeh_match_flat.spice; then tail -20 build/layout.new/match_pex.log; exit 1; fi
	$(PYTHON) layout/pex_ports.py build/layout.new robeh_match RF VSS
	OUT=build/layout.new magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_switch.tcl < /dev/null > build/layout.new/switch_draw.log 2>&1; \
	  if grep -q "^Error" build/layout.new/switch_draw.log || ! test -s build/layout.new/robeh_switch.gds; then tail -20 build/layout.new/switch_draw.log; exit 1; fi
	OUT=build/layout.new CELL=robeh_switch PORTS="VOUT GATE VLOAD" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_mult_pex.tcl < /dev/null > build/layout.new/switch_pex.log 2>&1; \
	  if grep -q "^Error" build/layout.new/switch_pex.log || ! test -s build/layout.new/pex/robeh_switch_flat.spice; then tail -20 build/layout.new/switch_pex.log; exit 1; fi
	$(PYTHON) layout/pex_ports.py --merge build/layout.new robeh_switch VOUT GATE VLOAD
	sed -i 's/\bVSUBS\b/0/g' build/layout.new/robeh_switch.pex.spice
	OUT=build/layout.new magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_store.tcl < /dev/null > build/layout.new/store_draw.log 2>&1; \
	  if grep -q "^Error" build/layout.new/store_draw.log || ! test -s build/layout.new/robeh_store.gds; then tail -20 build/layout.new/store_draw.log; exit 1; fi
	OUT=build/layout.new CELL=robeh_store PORTS="VOUT VSS" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_mult_pex.tcl < /dev/null > build/layout.new/store_pex.log 2>&1; \
	  if grep -q "^Error" build/layout.new/store_pex.log || ! test -s build/layout.new/pex/robeh_store_flat.spice; then tail -20 build/layout.new/store_pex.log; exit 1; fi
	$(PYTHON) layout/pex_ports.py build/layout.new robeh_store VOUT VSS
	@if grep -q VSUBS build/layout.new/robeh_store.pex.spice; then echo "layout: robeh_store's substrate is not on VSS"; exit 1; fi
# the detector: its fingers merged, its unit resistors joined a segment each, their lengths times
# the corner's xhigh_tc
	OUT=build/layout.new magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_det.tcl < /dev/null > build/layout.new/det_draw.log 2>&1; \
	  if grep -q "^Error" build/layout.new/det_draw.log || ! test -s build/layout.new/robeh_det.gds; then tail -20 build/layout.new/det_draw.log; exit 1; fi
	OUT=build/layout.new CELL=robeh_det PORTS="VOUT VREF GATE VSS" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_mult_pex.tcl < /dev/null > build/layout.new/det_pex.log 2>&1; \
	  if grep -q "^Error" build/layout.new/det_pex.log || ! test -s build/layout.new/pex/robeh_det_flat.spice; then tail -20 build/layout.new/det_pex.log; exit 1; fi
	$(PYTHON) layout/pex_ports.py --merge --series --xhigh-tc build/layout.new robeh_det VOUT VREF GATE VSS
	@if grep -q VSUBS build/layout.new/robeh_det.pex.spice; then echo "layout: robeh_det's substrate is not on VSS"; exit 1; fi
	OUT=build/layout.new magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_clamp.tcl < /dev/null > build/layout.new/clamp_draw.log 2>&1; \
	  if grep -q "^Error" build/layout.new/clamp_draw.log || ! test -s build/layout.new/robeh_clamp.gds; then tail -20 build/layout.new/clamp_draw.log; exit 1; fi
	for c in robeh_clamp_sense robeh_clamp_shunt; do \
	  OUT=build/layout.new GDS=robeh_clamp CELL=$$c PORTS="VOUT GATE VSS" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_mult_pex.tcl < /dev/null > build/layout.new/$${c}_pex.log 2>&1; \
	  if grep -q "^Error" build/layout.new/$${c}_pex.log || ! test -s build/layout.new/pex/$${c}_flat.spice; then tail -20 build/layout.new/$${c}_pex.log; exit 1; fi; \
	done
	OUT=build/layout.new CELL=robeh_clamp PORTS="VOUT VSS" magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/robeh_mult_pex.tcl < /dev/null > build/layout.new/clamp_pex.log 2>&1; \
	  if grep -q "^Error" build/layout.new/clamp_pex.log || ! test -s build/layout.new/pex/robeh_clamp_flat.spice; then tail -20 build/layout.new/clamp_pex.log; exit 1; fi
	$(PYTHON) layout/pex_ports.py --merge --hier cells/robeh_clamp.spice build/layout.new robeh_clamp VOUT VSS
	@if grep -q VSUBS build/layout.new/robeh_clamp.pex.spice; then echo "layout: robeh_clamp's substrate is not on VSS"; exit 1; fi
	rm -rf build/layout && mv build/layout.new build/layout

# The Verilog-A model (model/robeh.va) for ngspice's OSDI; the model and sweep benches load it.
model: build/model/robeh.osdi
build/model/robeh.osdi: model/robeh.va
	@command -v openvaf >/dev/null || { echo "model: openvaf is missing"; exit 1; }
	@mkdir -p build/model
	openvaf model/robeh.va -o build/model/robeh.osdi.new
	mv build/model/robeh.osdi.new build/model/robeh.osdi

# The sweep bench at each corner (parameters from that corner's blocks, at -14 dBm into 1 uA),
# then doc/sweep.md from the three sweep.csv files (benches/sweep_table.py), with the transistor
# points of a sign-off run's values.csv (SWEEP_VALUES) and SWEEP_SOURCE naming the runs.
SWEEP_CORNERS = typ slow_cold fast_hot
SWEEP_VALUES ?= build/signoff/robeh/spec/values.csv
SWEEP_SOURCE ?= working tree
sweep: layout model
	@mkdir -p build/sweep
	@for c in $(SWEEP_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) sweep --corner $$c --at pav_dbm=-14 --at iload=1e-6 --out build/sweep/run_$$c > build/sweep/$$c.txt 2>&1 & \
	done; wait
	@for c in $(SWEEP_CORNERS); do \
	  f=$$(ls build/sweep/run_$$c/spec/sweep/*/sweep.csv 2>/dev/null | head -n 1); \
	  test -n "$$f" || { echo "sweep: no sweep.csv at $$c"; cat build/sweep/$$c.txt; exit 1; }; \
	  cp $$f build/sweep/$$c.csv; \
	done
	$(PYTHON) benches/sweep_table.py build/sweep $(SWEEP_VALUES) --source "$(SWEEP_SOURCE)" > doc/sweep.md.new
	mv doc/sweep.md.new doc/sweep.md

# Outside CI: the sense bench at each corner from -14 to -15 dBm by 0.25 dB into 1 uA (15 runs of
# about 7 CPU-min), then doc/sensitivity.md (doc/sensitivity_table.py) with SENS_SOURCE naming the
# design. signoff sim exits non-zero when a point misses the row; the table reads every point.
SENS_GRID ?= -14,-14.25,-14.5,-14.75,-15
SENS_JOBS ?= 2
SENS_SOURCE ?= the working tree
sensitivity: layout model
	@rm -rf build/sensitivity && mkdir -p build/sensitivity
	@for c in $(SWEEP_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) sense --corner $$c --at pav_dbm=$(SENS_GRID) --at iload=1e-6 -j $(SENS_JOBS) --out build/sensitivity/$$c > build/sensitivity/$$c.txt 2>&1 & \
	done; wait
	$(PYTHON) doc/sensitivity_table.py build/sensitivity --source "$(SENS_SOURCE)" > doc/sensitivity.md.new
	mv doc/sensitivity.md.new doc/sensitivity.md

clean:
	rm -rf build

# Outside CI: the largest C_L beside the 1 uA load that the switch closes onto once in the
# start-up from empty at -14 dBm, typ and fast_hot (crossings/loadcap.toml, benches/startup_cl.sp;
# doc/datasheet.md, "Load capacitance", records the figures). Rows at the C_L values past the
# largest are expected to miss, so the run's verdict is printed and not taken as make's status.
.PHONY: loadcap
loadcap: layout
	@mkdir -p build/loadcap
	-$(SIGNOFF) run crossings/loadcap.toml -j 4 -v --out build/signoff/loadcap | tee build/loadcap/loadcap.txt
