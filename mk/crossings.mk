.PHONY: crossings

# shortest bench of each block at the crossings of the specification's ranges, outside CI
crossings: build
	$(PYTHON) scripts/crossings.py
