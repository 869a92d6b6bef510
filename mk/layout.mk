LAYOUT_DIR    := build/layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BLOCKS        := lumba_ota lumba_iref lumba_bias lumba_hold
BLOCK_GDS     := $(BLOCKS:%=$(LAYOUT_DIR)/%.gds)
MACRO_GDS     := $(LAYOUT_DIR)/lumba_macro.gds
MACRO_LEF     := $(LAYOUT_DIR)/lumba_macro.lef
SEQUENCER_GDS ?= build/flow/orfs/work/results/sky130hd/lumba_seq/base/6_final.gds
MAGICRC       := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png macro-views

layout: $(BLOCK_GDS) $(MACRO_GDS) $(MACRO_LEF)

$(LAYOUT_DIR)/%.gds: layout/%.py layout/lumba_draw.py
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_PYTHON) $< $@

# the sequencer's routed GDS comes from the flow (mk/flow.mk)
$(MACRO_GDS): layout/lumba_macro.py layout/lumba_draw.py $(BLOCK_GDS)
	@test -f $(SEQUENCER_GDS) || { echo "no routed sequencer at $(SEQUENCER_GDS), run make flow"; exit 1; }
	$(LAYOUT_PYTHON) $< $@ --blocks $(LAYOUT_DIR) --sequencer $(SEQUENCER_GDS)

# the abstract that a chip's place and route reads: the pins on their metal, the rest as obstruction
$(MACRO_LEF): $(MACRO_GDS) layout/lumba_macro_lef.tcl layout/lumba_macro.pins
	LEF_GDS=$< LEF_CELL=lumba_macro LEF_PINS=layout/lumba_macro.pins LEF_OUT=$@ \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/lumba_macro_lef.tcl < /dev/null

# the pins of every view of the macro against its pin table
macro-views: $(MACRO_LEF)
	python3 scripts/macro_views.py

# the plot in the datasheet is drawn from the same GDS, and committed
layout-png: $(BLOCK_GDS) $(MACRO_GDS)
	mkdir -p $(LAYOUT_DIR)/png
	$(LAYOUT_PYTHON) layout/render.py $(LAYOUT_DIR)/png $(BLOCK_GDS) $(MACRO_GDS)
	python3 scripts/layout_plot.py $(LAYOUT_DIR)/png/blocks.json doc/lumba_layout.png \
	  --macro lumba_macro --macro-png doc/lumba_macro_layout.png
