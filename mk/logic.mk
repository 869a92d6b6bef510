LOGIC_DIR := build/logic

.PHONY: logic

logic:
	mkdir -p $(LOGIC_DIR)
	SIGNOFF_DIR=$(LOGIC_DIR) sh scripts/logic_bench.sh > $(LOGIC_DIR)/figures.txt
	@cat $(LOGIC_DIR)/figures.txt
	@grep -qx 'failures = 0' $(LOGIC_DIR)/figures.txt || { echo "logic: the sequencer bench has failures"; exit 1; }
	@grep -qx 'unknown_outputs = 0' $(LOGIC_DIR)/figures.txt || { echo "logic: unknown outputs after reset"; exit 1; }
