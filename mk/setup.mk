# PYTHON AND TOOLS
# Every rule runs the venv's Python, and the venv's bin leads the PATH, so the scripts that
# signoff starts as python3 find numpy and gdstk there too.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

TOOLS_typical := python3 ngspice verilator magic netgen signoff
TOOLS_test := python3 ngspice verilator
TOOLS_signoff := $(TOOLS_typical) iverilog klayout yosys openroad

.PHONY: venv tools-%

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt | tools-venv
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

TOOLS_venv := python3

# A missing program stops make with one line that names it.
tools-%:
	$(foreach tool,$(TOOLS_$*),$(if $(shell command -v $(tool)),,$(error $(tool) is not installed or not on the PATH)))
