SIGNOFF_CONFIG := signoff/robsig.toml
PYTHON ?= python3

.PHONY: all typical test signoff tables cpu clean

all: dwa layout model dwa-flow

include mk/dwa.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk

# MAIN RUN
typical: dwa layout
	signoff sim $(SIGNOFF_CONFIG) dc --corner tt

test: dwa model
	$(PYTHON) -m pytest -q tests

signoff: dwa layout model dwa-flow
	signoff run signoff/cdac1.toml
	signoff run $(SIGNOFF_CONFIG)
	cat signoff/pending

tables:
	$(PYTHON) tables/sweep.py

# CPU TIME OF THE WHOLE RUNS
cpu: dwa layout model
	signoff sim $(SIGNOFF_CONFIG) dc --corner tt > build/cpu_dc.log
	signoff sim $(SIGNOFF_CONFIG) startup --corner tt > build/cpu_startup.log
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 > build/cpu_model.log
	$(PYTHON) -m measure.cpu build/signoff/robsig.sim.dc/spec/dc/tt/run.log build/signoff/robsig.sim.startup/spec/startup/tt/run.log \
		--model build/signoff/robsig.sim.model/spec/model/tt/command.log

clean:
	rm -rf build
