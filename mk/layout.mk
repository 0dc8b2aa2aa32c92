# CDAC1 LAYOUT
# gdstk comes from requirements.txt, so the venv's Python draws wherever there is one.
LAYOUT_PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,python3)
PLOT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot

layout: build/layout/cdac1.gds

build/layout/cdac1.gds: layout/cdac1.py
	$(LAYOUT_PYTHON) layout/cdac1.py $@

# The plot is committed for the datasheet; it needs KLayout's Python module.
layout-plot: build/layout/cdac1.gds
	$(PLOT_PYTHON) layout/plot.py $< doc/cdac1_layout.png
