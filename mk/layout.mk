# LAYOUT
# gdstk comes from requirements.txt, so the venv's Python draws wherever there is one.
LAYOUT_PYTHON ?= $(PYTHON)
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: build/layout/cdac1.gds build/layout/comparator.merged.spice build/layout/ota1.merged.spice

build/layout/cdac1.gds: layout/cdac1.py | venv
	$(LAYOUT_PYTHON) layout/cdac1.py $@

# The plots are committed for the datasheet; they need KLayout's Python module.
DRAWN := cdac1 comparator ota1

layout-plot: $(DRAWN:%=build/layout/%.gds)
	for cell in $(DRAWN); do $(PLOT_PYTHON) layout/plot.py $$cell || exit 1; done

# DRAWN BLOCKS
# Each Magic script places the kit's device generators and draws its own wires, and writes
# the GDS that $$OUT names.
build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*.draw
	mkdir -p build/layout/$*.draw
	cd build/layout/$*.draw && OUT=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/$*.tcl > draw.log 2>&1 || { tail -n 20 draw.log >&2; exit 1; }
	test -s $@

# MERGED EXTRACTION
# The drawn blocks are simulated from Magic's capacitance-only extraction with parallel
# fingers merged, which signoff reads through each cell's extracted key.

build/layout/%.merged.spice: build/layout/%.gds spice/%.spice layout/extract.tcl layout/merge_fingers.py | venv
	rm -rf build/layout/$*.extract
	mkdir -p build/layout/$*.extract
	cd build/layout/$*.extract && GDS=../$*.gds CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/extract.tcl > extract.log 2>&1 || { tail -n 20 extract.log >&2; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/$*.extract/$*.spice spice/$*.spice $@
