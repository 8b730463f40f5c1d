PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build test check signoff selftest clean

all: build

setup:
	bash scripts/setup.sh

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk

build: logic layout

test: build logic-synth
	$(PYTHON) -m pytest -q tests

# signoff exits 0 on SIGNOFF OPEN too, so the verdict line is checked as well
signoff: build
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check: setup test signoff

selftest: setup build
	signoff sim signoff/serstep.toml chain --corner tt

clean:
	rm -rf build
