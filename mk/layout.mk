LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/pa_core.gds $(LAYOUT_DIR)/jestx_macro.gds build/lvs/jestx_macro.spice

# PA_CORE LAYOUT
# The folder is emptied first, because Magic would load a leftover pa_core.mag.
$(LAYOUT_DIR)/pa_core.gds: layout/pa_core.tcl
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $(abspath layout/pa_core.tcl) < /dev/null
	test -s $@

# HARD MACRO
# The macro reads the routed sequencer from the flow's GDS.
$(LAYOUT_DIR)/jestx_macro.gds $(LAYOUT_DIR)/jestx_macro.lef &: layout/jestx_macro.tcl $(LAYOUT_DIR)/pa_core.gds $(FLOW_DONE)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $(abspath layout/jestx_macro.tcl) < /dev/null
	test -s $(LAYOUT_DIR)/jestx_macro.gds && test -s $(LAYOUT_DIR)/jestx_macro.lef

# the macro's LVS schematic: the core's, the sequencer's CDL and the macro
build/lvs/jestx_macro.spice: build/lvs/pa_core.spice $(SEQ_CDL) spice/jestx_macro.spice
	@mkdir -p $(@D)
	cat $^ > $@

layout-png: $(LAYOUT_DIR)/pa_core.gds $(LAYOUT_DIR)/jestx_macro.gds
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_DIR)/pa_core.gds doc/pa_core_layout.png
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_DIR)/jestx_macro.gds doc/jestx_macro_layout.png

# signoff/pa_core.toml judges the drawn core, signoff/jestx_macro.toml the macro
signoff: layout
