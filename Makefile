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

# signoff starts runs in the order of the rows with one job slot a core, so the robsig run's
# agree runs waited for its startup runs and then ran on alone at the end, and each of its
# three faults had a third of the cores. With half as many slots again as there are cores, the
# agree runs start beside the dc runs, the processes share the cores, and the faults run their
# corners side by side.
JOBS_robsig := $(shell echo $$(( $$(nproc) * 3 / 2 )))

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
