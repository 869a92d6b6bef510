LAYOUT_DIR    := build/layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BLOCKS        := lumba_ota lumba_hold
BLOCK_GDS     := $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)

.PHONY: layout layout-png

layout: $(BLOCK_GDS)

$(LAYOUT_DIR)/%.gds: layout/%.py layout/lumba_draw.py
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_PYTHON) $< $@

# the plot in the datasheet is drawn from the same GDS, and committed
layout-png: $(BLOCK_GDS)
	mkdir -p $(LAYOUT_DIR)/png
	$(LAYOUT_PYTHON) layout/render.py $(LAYOUT_DIR)/png $(BLOCK_GDS)
	python3 scripts/layout_plot.py $(LAYOUT_DIR)/png/blocks.json doc/lumba_layout.png
