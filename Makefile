# ROBEH: the RF-to-DC harvester IP on SKY130.
#   make        set up, run the design script, and run the chain at the typical corner
#               (prints V_L after the switch at -14 dBm into 1 uA)
#   make test   pytest (the design script's and the measurement code's tests), the multiplier's
#               layout, and the whole sign-off of both configurations
#   make layout     the multiplier's layout and extraction, into build/layout/
#   make crossings  outside CI: each block's shortest bench at the crossings, and the inductor's
#                   +/- 2 % edges at the worst corner (doc/crossings.md records them)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/robeh.toml

.PHONY: all setup design chain test pytest signoff clean layout crossings

all: setup design chain

# Python packages that the design script and its tests import.
setup:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q numpy scipy pytest matplotlib

design:
	@echo "design script (a prediction below the budget is a design failure: the script then exits 1)"
	-$(PYTHON) design/robeh_design.py

chain: layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) sense --corner typ --at pav_dbm=-14 --at iload=1e-6 | tee build/chain_typ.txt
	@grep -o 'vload=[^,]*' build/chain_typ.txt | head -n 1 | sed 's/^/V_L after the switch, -14 dBm, 1 uA, typ: /'

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF) run signoff/multiplier.toml
	$(SIGNOFF) run $(CONFIG)

crossings: layout
	@mkdir -p build/crossings
	-$(SIGNOFF) run crossings/robeh_crossings.toml -v | tee build/crossings/blocks.txt
	crossings/inductor_edges.sh slow_cold | tee build/crossings/inductor.txt
	crossings/inductor_edges.sh typ | tee -a build/crossings/inductor.txt

test: pytest signoff

# The multiplier's layout (Magic and the kit's device generators) and its extraction with the
# kit's pocket junction, into build/layout/ (built aside, then moved in). Magic exits 0 after a
# script error, so each step is judged by its log and its output.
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
	rm -rf build/layout && mv build/layout.new build/layout

clean:
	rm -rf build
