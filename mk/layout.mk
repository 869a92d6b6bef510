LAYOUT_DIR    := build/layout
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/lumba_ota.gds

$(LAYOUT_DIR)/lumba_ota.gds: layout/lumba_ota.py
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_PYTHON) layout/lumba_ota.py $@

# the plot in the datasheet is made from the same script, and committed
layout-png:
	mkdir -p $(LAYOUT_DIR)
	$(LAYOUT_PYTHON) layout/lumba_ota.py $(LAYOUT_DIR)/lumba_ota.gds --png doc/lumba_ota_layout.png
