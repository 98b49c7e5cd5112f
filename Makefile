# ============================================================================
# Makefile  -  build, simulate and sign off the epicol column
# ============================================================================

CORNER  ?= tt
SEED    ?= 1
PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES   = $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS = $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist sim test clean

all: netlist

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

clean:
	rm -rf build
