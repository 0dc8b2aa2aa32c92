# DWA LOGIC
DWA_BUILD := build/dwa
DWA_LIBRARY := $(DWA_BUILD)/dwa_cosim.so

.PHONY: dwa delays

dwa: $(DWA_LIBRARY)

# vlnggen names its output after the first .v source, so for .sv sources it writes a bare
# .so and _obj_dir, which are cleared before and renamed after.
$(DWA_LIBRARY): rtl/dwa.sv rtl/dwa_cosim.sv
	rm -rf $(DWA_BUILD)/.so $(DWA_BUILD)/_obj_dir
	mkdir -p $(DWA_BUILD)
	cd $(DWA_BUILD) && ngspice vlnggen -- --top-module dwa_cosim ../../rtl/dwa_cosim.sv ../../rtl/dwa.sv > vlnggen.log 2>&1
	mv $(DWA_BUILD)/.so $@

delays:
	python3 flow/dwa_delays.py
