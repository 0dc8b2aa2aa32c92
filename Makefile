SIGNOFF_CONFIG := signoff/robsig.toml

.PHONY: all typical test signoff configs blocks tables cpu clean

all: dwa layout model dwa-flow

include mk/setup.mk
include mk/dwa.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk

# MAIN RUN
typical: tools-typical venv dwa layout
	signoff sim $(SIGNOFF_CONFIG) dc --corner tt

test: tools-test venv dwa model
	$(PYTHON) -m pytest -q tests

# SIGNOFF
# The configurations run side by side, each into its own log, which is printed when it ends.
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml))

signoff: configs
	cat signoff/pending

configs: $(patsubst signoff/%.toml,run-%,$(CONFIGS))

# the drawn blocks' own configurations, every one but the modulator's
blocks: $(patsubst signoff/%.toml,run-%,$(filter-out $(SIGNOFF_CONFIG),$(CONFIGS)))

# signoff gives each of the robsig run's three faults a third of its job slots, and with one
# slot a core the fold_bias_slip fault ran its three corners two and then one. One slot more
# than the cores gives each fault three. Half as many again as the cores let the agree runs
# start beside the dc runs, but the shared cores then did less work a CPU second: the robsig
# rows took 1,782 s in place of about 1,500 (design notes, Drawn comparator and OTA1).
JOBS_robsig := $(shell echo $$(( $$(nproc) + 1 )))

run-%: tools-signoff venv dwa layout model
	@mkdir -p build
	@signoff run signoff/$*.toml $(if $(JOBS_$*),-j $(JOBS_$*)) > build/signoff-$*.log 2>&1; status=$$?; cat build/signoff-$*.log; exit $$status

# The robsig run compares the flow's delays with the committed ones before any bench runs;
# the drawn blocks' runs do not need the flow.
run-robsig: dwa-flow

tables:
	$(PYTHON) tables/sweep.py

# CPU TIME OF THE WHOLE RUNS
cpu: tools-typical venv dwa layout model
	signoff sim $(SIGNOFF_CONFIG) dc --corner tt > build/cpu_dc.log
	signoff sim $(SIGNOFF_CONFIG) startup --corner tt > build/cpu_startup.log
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --samples 0 > build/cpu_model.log
	$(PYTHON) -m measure.cpu build/signoff/robsig.sim.dc/spec/dc/tt/run.log build/signoff/robsig.sim.startup/spec/startup/tt/run.log \
		--model build/signoff/robsig.sim.model/spec/model/tt/command.log

clean:
	rm -rf build
