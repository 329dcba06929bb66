# XSCHEM NETLISTS
CELLS_XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS_SCHEMATICS := $(shell grep -l 'devices/[io]*pin.sym' xschem/*.sch 2>/dev/null)
CELLS_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(CELLS_SCHEMATICS))
CORE_CELLS := driver_pre driver_out switch_stage cascode_bias pd_clamps
CELLS_CORNERS := tt,ss_cold,ff_hot

.PHONY: netlists bench-driver bench-clamps

netlists: $(CELLS_NETLISTS) build/lvs/pa_core.spice

# xschem keeps its user state in $HOME/.xschem, which is created before the first run.
# A parent's netlist takes its port order from the child symbols, so every symbol is a prerequisite.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x --rcfile $(CELLS_XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# The same schematics without the CW wire loads (lvs_ignore), for the drawn core's LVS.
build/xschem/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x --rcfile $(CELLS_XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q '^CW' $@ || { echo "$@: wire load left in the LVS netlist"; rm -f $@; exit 1; }

# pa_core with its children, as the layout's LVS schematic
build/lvs/pa_core.spice: spice/pa_core.spice $(patsubst %,build/xschem/lvs/%.spice,$(CORE_CELLS))
	@mkdir -p $(@D)
	cat $(filter build/%,$^) $< > $@

# BLOCK BENCHES
bench-driver: build/xschem/driver_pre.spice build/xschem/driver_out.spice build/xschem/pd_clamps.spice
	signoff sim signoff/jestx.toml driver_block --corner $(CELLS_CORNERS) -j 1

bench-clamps: build/xschem/driver_pre.spice build/xschem/driver_out.spice build/xschem/pd_clamps.spice
	signoff sim signoff/jestx.toml clamps_block --corner $(CELLS_CORNERS) -j 1
