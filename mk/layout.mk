LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
PYTHON_EXE ?= python3

.PHONY: layout layout-png

# PA_CORE LAYOUT
# The folder is emptied first, because Magic would load a leftover pa_core.mag.
layout: $(LAYOUT_DIR)/pa_core.gds

$(LAYOUT_DIR)/pa_core.gds: layout/pa_core.tcl
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) $(abspath layout/pa_core.tcl) < /dev/null
	test -s $@

layout-png: $(LAYOUT_DIR)/pa_core.gds
	$(PYTHON_EXE) layout/picture.py $< doc/pa_core_layout.png

# signoff/pa_core.toml judges the drawn core
signoff: layout
