OP_DIR  := build/op
OP_JOBS ?= 2

.PHONY: op

op:
	python3 scripts/op_table.py --build $(OP_DIR) --jobs $(OP_JOBS) --out doc/op_table.rst
