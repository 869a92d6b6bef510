SEQ_DIR      := build/seq
SEQ_RTL      := rtl/lumba_seq.sv rtl/lumba_seq_cosim.sv
SEQ_SO       := $(SEQ_DIR)/lumba_seq_cosim.so
SEQ_CELLS    := $(SEQ_DIR)/lumba_seq_cells.spice
SEQ_SMOKE    := tests/cases/seq_cosim_smoke.sp
SEQ_JOBS     ?= 2

SEQ_HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_BOXES    := $(SEQ_HD)/verilog/sky130_fd_sc_hd__blackbox.v
SEQ_KIT      := $(SEQ_HD)/spice/sky130_fd_sc_hd.spice

.PHONY: seq seq-lint seq-smoke seq-cells

seq: $(SEQ_SO)

seq-cells: $(SEQ_CELLS)

seq-lint:
	verilator --lint-only -Wall --top-module lumba_seq_cosim $(SEQ_RTL)
	mkdir -p $(SEQ_DIR)
	yosys -q -l $(SEQ_DIR)/yosys.log -p "read_slang rtl/lumba_seq.sv; synth -top lumba_seq"

# vlnggen builds in its working directory and names the library after the
# first .v argument, so it runs in a scratch folder on a .v link to the wrapper
$(SEQ_SO): $(SEQ_RTL) mk/seq.mk
	rm -rf $(SEQ_DIR)/vlnggen $@
	mkdir -p $(SEQ_DIR)/vlnggen
	ln -s $(abspath rtl/lumba_seq_cosim.sv) $(SEQ_DIR)/vlnggen/lumba_seq_cosim.v
	cd $(SEQ_DIR)/vlnggen && ngspice vlnggen -- -Wall -j $(SEQ_JOBS) \
	  --top-module lumba_seq_cosim lumba_seq_cosim.v $(abspath rtl/lumba_seq.sv) \
	  > ../vlnggen.log 2>&1 || { tail -n 30 ../vlnggen.log; exit 1; }
	@test -f $(SEQ_DIR)/vlnggen/lumba_seq_cosim.so || { tail -n 30 $(SEQ_DIR)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(SEQ_DIR)/vlnggen/lumba_seq_cosim.so $@

# The flow's routed netlist (a prerequisite named in mk/flow.mk) is read onto
# the kit's cell boxes, since the liberty has no tap or fill cells and the
# boxes give the direction of a pin that the flow leaves open.
$(SEQ_CELLS): scripts/seq_cells.py mk/seq.mk
	@test -f $(SEQ_BOXES) || { echo "no cell boxes at $(SEQ_BOXES)"; exit 1; }
	@test -f $(SEQ_KIT) || { echo "no cell netlist at $(SEQ_KIT)"; exit 1; }
	@test -f $(FLOW_NETLIST) || { echo "no flow netlist at $(FLOW_NETLIST)"; exit 1; }
	mkdir -p $(SEQ_DIR)
	rm -f $@ $(SEQ_DIR)/lumba_seq_cells.json
	yosys -q -l $(SEQ_DIR)/cells.log -p "read_verilog -lib $(SEQ_BOXES); \
	  read_verilog $(FLOW_NETLIST); \
	  hierarchy -check -purge_lib -top lumba_seq; \
	  write_json $(SEQ_DIR)/lumba_seq_cells.json"
	python3 scripts/seq_cells.py $(SEQ_DIR)/lumba_seq_cells.json $(SEQ_KIT) $@

# the deck quits with a non-zero status on a failed check, and a missing
# verdict line counts as a failure too
seq-smoke: $(SEQ_SO)
	ngspice -b $(SEQ_SMOKE) > $(SEQ_DIR)/smoke.log 2>&1 || { cat $(SEQ_DIR)/smoke.log; exit 1; }
	@grep -E '^(seq_|smoke)' $(SEQ_DIR)/smoke.log
	@grep -q '^smoke = pass' $(SEQ_DIR)/smoke.log || { echo "seq-smoke: no pass verdict"; exit 1; }
