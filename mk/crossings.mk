.PHONY: crossings

# shortest bench of each block at the crossings of the specification's ranges, outside CI
crossings: build
	$(PYTHON) scripts/crossings.py --version serstep --jobs 6
	$(PYTHON) scripts/crossings.py --version serstep10 --jobs 6

# the operating-point sweep against a sweep of every code, one mismatch sample a corner, outside CI
.PHONY: sweep-check

sweep-check: build
	$(PYTHON) scripts/sweep_check.py --version serstep
	$(PYTHON) scripts/sweep_check.py --version serstep10
