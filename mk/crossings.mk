# CORNER CROSSINGS
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BUILD := build/crossings
CROSSINGS_CORES ?= 4

.PHONY: crossings

# A failing row (exit 1) is a result and is kept in the log, so only a configuration or tool
# error (exit 2 and above) stops make.
crossings: dwa layout
	mkdir -p $(CROSSINGS_BUILD)
	signoff run $(CROSSINGS_CONFIG) -v -j $(CROSSINGS_CORES) --out $(CROSSINGS_BUILD)/signoff \
		> $(CROSSINGS_BUILD)/crossings.log 2>&1; \
	status=$$?; \
	tail -n 5 $(CROSSINGS_BUILD)/crossings.log; \
	test $$status -le 1
