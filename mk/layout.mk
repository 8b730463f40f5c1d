PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/serstep_*.tcl layout/serstep_*.py)))
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)

.PHONY: layout

layout: $(LAYOUT_GDS)

# magic's device generators, run in batch from the build folder
build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.magic.log 2>&1 || { tail -n 30 $*.magic.log; exit 1; }
	test -s $@

# klayout.db scripts
build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@
	test -s $@

# serstep_sd and serstep_array are simulated from their extractions with parallel fingers merged,
# which cuts the device counts from 124 to 34 and from 1165 to 153
MERGED := build/extracted/merged/serstep_sd.spice build/extracted/merged/serstep_array.spice

.PHONY: merged

merged: $(MERGED)

build: merged

# extracted through the block's own configuration, because signoff/serstep.toml names the
# merged file as its extraction and would read that back, or fail before it exists; the array's
# configuration names it too, so its extraction is emptied for this run
EXTRACT_FLAGS_serstep_array := -D extraction=

build/extracted/merged/%.spice: build/gds/%.gds cells/%.spice scripts/merge_fingers.py serstep/fingers.py serstep/spice.py
	signoff extract $(EXTRACT_FLAGS_$*) signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@
