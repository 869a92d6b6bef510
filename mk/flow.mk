FLOW_DIR     := build/flow/orfs
FLOW_NETLIST := $(FLOW_DIR)/lumba_seq_final.v
FLOW_SOURCES := rtl/lumba_seq.sv $(wildcard flow/*) scripts/flow.py mk/flow.mk

.PHONY: flow

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	python3 scripts/flow.py $(FLOW_DIR)

# the supply bench simulates the routed cells
$(SEQ_CELLS): $(FLOW_NETLIST)

# the macro places the routed sequencer
$(MACRO_GDS): $(FLOW_NETLIST)
