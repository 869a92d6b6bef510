LAYOUT_DIR    := build/layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BLOCKS        := lumba_ota lumba_iref lumba_bias lumba_hold
BLOCK_GDS     := $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)
MACRO_GDS     := $(LAYOUT_DIR)/lumba_macro.gds
SEQUENCER_GDS ?= build/flow/orfs/work/results/sky130hd/lumba_seq/base/6_final.gds

.PHONY: layout layout-png

layout: $(BLOCK_GDS) $(MACRO_GDS)

$(LAYOUT_DIR)/%.gds: layout/%.py layout/lumba_draw.py
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_PYTHON) $< $@

# the sequencer's routed GDS comes from the flow (mk/flow.mk)
$(MACRO_GDS): layout/lumba_macro.py layout/lumba_draw.py $(BLOCK_GDS)
	@test -f $(SEQUENCER_GDS) || { echo "no routed sequencer at $(SEQUENCER_GDS), run make flow"; exit 1; }
	$(LAYOUT_PYTHON) $< $@ --blocks $(LAYOUT_DIR) --sequencer $(SEQUENCER_GDS)

# the plot in the datasheet is drawn from the same GDS, and committed
layout-png: $(BLOCK_GDS)
	mkdir -p $(LAYOUT_DIR)/png
	$(LAYOUT_PYTHON) layout/render.py $(LAYOUT_DIR)/png $(BLOCK_GDS)
	python3 scripts/layout_plot.py $(LAYOUT_DIR)/png/blocks.json doc/lumba_layout.png
