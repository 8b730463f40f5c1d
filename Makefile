# the environment that scripts/setup.sh makes where python refuses system-wide installs
export PATH := $(CURDIR)/.venv/bin:$(PATH)

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build test check signoff model selftest plots clean

all: build

setup:
	bash scripts/setup.sh

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk

build: logic layout

test: build logic-synth
	$(PYTHON) -m pytest -q tests

# six signoff runs, of which each thermometer or gradient run holds two simulations; one simulation a
# run took 4 minutes longer and no less CPU time
SIGNOFF_JOBS ?= 6
export SERSTEP_JOBS ?= 2

# signoff exits 0 on SIGNOFF OPEN too, so the verdict line is checked as well
signoff: build
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

check: setup test signoff

# the whole self-test on the real-number model at tt, two mismatch seeds, reported for the first
MODEL_RUN := build/signoff/serstep.sim.selftest_model/spec/selftest_model/tt_sample_1
model: setup build
	@SERSTEP_MODEL_JOBS=3 signoff sim -j 2 signoff/serstep.toml selftest_model --corner tt --samples 2 > build/model.log 2>&1 || { cat build/model.log; exit 1; }
	@$(PYTHON) scripts/selftest_report.py $(MODEL_RUN) build/selftest_model.png

selftest: setup build
	bash scripts/selftest_transistors.sh

# datasheet plots from runs at tt
PLOT_RUNS := build/signoff/serstep.sim
plots: setup build
	signoff sim signoff/serstep.toml dac_sweep --corner tt --samples 2
	signoff sim signoff/serstep.toml ico_startup --corner tt
	signoff sim signoff/serstep.toml selftest_model --corner tt --samples 2 --out build/plots.selftest_model
	for corner in tt ss ff; do signoff sim signoff/serstep.toml selftest_model --corner $$corner --samples 0 \
	  --out build/plots.model_$$corner || exit 1; done
	$(PYTHON) scripts/plots.py $(PLOT_RUNS).dac_sweep/spec/dac_sweep/tt_sample_1 $(PLOT_RUNS).ico_startup/spec/ico_startup/tt \
	  build/plots.selftest_model/spec/selftest_model/tt_sample_1 \
	  build/plots.model_tt/spec/selftest_model/tt build/plots.model_ss/spec/selftest_model/ss build/plots.model_ff/spec/selftest_model/ff
	signoff sim signoff/serstep.toml test_exit --corner tt,ss,ff
	$(PYTHON) scripts/plots.py exit $(PLOT_RUNS).test_exit/spec/test_exit/tt $(PLOT_RUNS).test_exit/spec/test_exit/ss \
	  $(PLOT_RUNS).test_exit/spec/test_exit/ff
	$(PYTHON_EXE) scripts/layout_png.py build/gds/serstep_sd.gds doc/layout_sd.png
	$(PYTHON_EXE) scripts/layout_png.py build/gds/serstep_ico.gds doc/layout_ico.png
	$(PYTHON_EXE) scripts/layout_png.py build/gds/serstep_array.gds doc/layout_array.png --width 500 --height 1100

clean:
	rm -rf build
