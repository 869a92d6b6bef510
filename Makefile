SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all wake unit test signoff clean

all: wake

include mk/seq.mk
include mk/op.mk
include mk/sweeps.mk
include mk/layout.mk

wake: seq layout
	signoff sim signoff/lumba.toml wake --corner tt

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: unit seq-lint seq-tb seq-smoke signoff

signoff: seq seq-cells layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
