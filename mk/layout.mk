LAYOUT_DIR    := build/layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BLOCKS        := lumba_ota lumba_iref lumba_bias lumba_hold
BLOCK_GDS     := $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)
MACRO_LEF     := $(LAYOUT_DIR)/lumba_macro.lef
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png macro-views

layout: $(BLOCK_GDS)
layout: $(MACRO_LEF)

$(LAYOUT_DIR)/%.gds: layout/%.py layout/lumba_draw.py
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_PYTHON) $< $@

# the abstract that a chip's place and route reads: the pins on their metal, the rest as obstruction
$(MACRO_LEF): $(LAYOUT_DIR)/lumba_macro.gds layout/lumba_macro_lef.tcl layout/lumba_macro.pins
	LEF_GDS=$< LEF_CELL=lumba_macro LEF_PINS=layout/lumba_macro.pins LEF_OUT=$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/lumba_macro_lef.tcl < /dev/null

# the pins of every view of the macro against its pin table
macro-views: $(MACRO_LEF)
	python3 scripts/macro_views.py

# the plot in the datasheet is drawn from the same GDS, and committed
layout-png: $(BLOCK_GDS)
	mkdir -p $(LAYOUT_DIR)/png
	$(LAYOUT_PYTHON) layout/render.py $(LAYOUT_DIR)/png $(BLOCK_GDS)
	python3 scripts/layout_plot.py $(LAYOUT_DIR)/png/blocks.json doc/lumba_layout.png
