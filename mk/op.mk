OP_DIR  := build/op
OP_JOBS ?= 2

.PHONY: op op-deck

# the deck follows the netlists, so it is written again on every run
op-deck:
	python3 scripts/op_table.py deck --out benches/op.sp

op: op-deck
	python3 scripts/op_table.py table --build $(OP_DIR) --jobs $(OP_JOBS) --out doc/op_table.rst
