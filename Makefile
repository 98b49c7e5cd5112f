# ============================================================================
# Makefile  -  build, simulate and sign off the epicol column
# ============================================================================

CORNER   ?= tt
PYTHON   ?= python3
XSCHEMRC  = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS   = $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES    = $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  = $(LEAVES:%=build/xschem/%.spice)
SIM_DIR   = build/signoff/epicol.sim.ramp/spec/ramp/$(CORNER)
SEED     ?= 1

CORNER_BENCHES   = ramp stability startup noise
CROSSING_BENCHES = sink_dc ota_open gain clock_driver buffer_tran

MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN     = ota sc_switches sc_caps
LAYOUTS   = $(DRAWN:%=build/mag/%.gds)

.PHONY: all netlist rtl layout drc lvs pex sim corners mc crossings model model_linearity model_noise seq datasheet test unit signoff clean

all: netlist rtl layout

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem comments out the top-level .subckt wrapper unless told to write an
# LVS netlist, which drops the junction areas, so the wrapper is restored here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# ----------------------------------------------------------------------------
# Layout of the drawn leaves, Magic in batch
# ----------------------------------------------------------------------------

layout: $(LAYOUTS)

# Each script draws at fixed coordinates and writes CELL.gds, with the kit's
# device subcells in it, into the folder it runs in.
build/mag/%.gds: mag/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@ written"; tail -20 $(@D)/$*.log; exit 1; }

drc: layout netlist
	@for cell in $(DRAWN); do signoff run signoff/epicol_$$cell.toml --only drc || exit 1; done

lvs: layout netlist
	@for cell in $(DRAWN); do signoff run signoff/epicol_$$cell.toml --only lvs || exit 1; done

pex: layout netlist
	@for cell in $(DRAWN); do signoff extract signoff/epicol_$$cell.toml || exit 1; done

# ----------------------------------------------------------------------------
# Ramp at one corner, with its plot
# ----------------------------------------------------------------------------

sim: all
	signoff sim signoff/epicol.toml ramp --corner $(CORNER)
	$(PYTHON) scripts/plot_ramp.py $(SIM_DIR)/ramp.dat build/sim/ramp_$(CORNER).png \
	  --title "9-step ramp at gain 8, $(CORNER), $(DRAWN) extracted"

# ----------------------------------------------------------------------------
# Corner table, mismatch and crossings (outside CI)
# ----------------------------------------------------------------------------

corners: all
	@mkdir -p build/corners
	@for bench in $(CORNER_BENCHES); do \
	  signoff sim signoff/epicol.toml $$bench --out build/corners/$$bench > build/corners/$$bench.log 2>&1 \
	    || { tail -5 build/corners/$$bench.log; exit 1; }; \
	done
	@{ echo "# Corner runs of $$(git rev-parse --short HEAD)"; echo; \
	   echo "Noise is an estimate from .noise plus kT/C terms, not a periodic noise analysis."; \
	   echo "The OTA, switches and array are extracted, the other leaves are schematics;"; \
	   echo "signoff marks a row 'on the schematic' while any leaf of its bench is one."; \
	   for bench in $(CORNER_BENCHES); do \
	     echo; echo "## $$bench"; echo; cat build/corners/$$bench/spec/table.md; \
	   done; } > build/corners/table.md
	@cat build/corners/table.md

mc: all
	signoff sim signoff/epicol.toml offset --samples 30 --seed $(SEED) --out build/mc

crossings: all
	@rm -rf build/crossings
	@echo $(CROSSING_BENCHES) | tr ' ' '\n' | xargs -P 3 -I{} scripts/crossings.sh {}
	@cat $(CROSSING_BENCHES:%=build/crossings/%.txt) > build/crossings/all.txt

# ----------------------------------------------------------------------------
# Real-number model against the transistors at one corner
# ----------------------------------------------------------------------------

MODEL_RUN = build/model/$(CORNER)/spec/model/$(CORNER)

model: all
	signoff sim signoff/epicol.toml model --corner $(CORNER) --out build/model/$(CORNER)
	$(PYTHON) scripts/plot_model.py $(MODEL_RUN)/model_rows.csv build/model/model_$(CORNER).png \
	  --title "Model against the transistors, gain 8, $(CORNER)"

# Records on the model alone, with the parameters of the last make model at
# the same CORNER
model_linearity:
	$(PYTHON) scripts/model_bench.py linearity $(MODEL_RUN) build/model/linearity_$(CORNER)

model_noise:
	$(PYTHON) scripts/model_bench.py noise $(MODEL_RUN) build/model/noise_$(CORNER).png

# ----------------------------------------------------------------------------
# Sequencer bench, reset test and the stock OpenROAD flow
# ----------------------------------------------------------------------------

seq: rtl
	signoff sim signoff/epicol.toml sequencer --out build/seq/bench
	signoff sim signoff/epicol.toml flow --out build/seq/flow

# ----------------------------------------------------------------------------
# Datasheet from the last signoff run
# ----------------------------------------------------------------------------

# With no signoff run in build/, the whole of CI is run first.
datasheet:
	@test -f build/signoff/epicol/report.json || $(MAKE) test
	$(PYTHON) scripts/datasheet.py build/signoff doc/datasheet.md

# ----------------------------------------------------------------------------
# Everything CI runs
# ----------------------------------------------------------------------------

test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
