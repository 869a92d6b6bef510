SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all wake unit test signoff datasheet clean

all: wake

include mk/seq.mk
include mk/op.mk
include mk/sweeps.mk
include mk/layout.mk
include mk/model.mk
include mk/logic.mk
include mk/flow.mk

wake: seq layout
	signoff sim signoff/lumba.toml wake --corner tt

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: unit seq-lint logic seq-smoke signoff datasheet

signoff: seq seq-cells layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the table and plots of doc/datasheet.rst, from the last signoff runs
datasheet: layout-png
	python3 scripts/datasheet.py

clean:
	rm -rf build
