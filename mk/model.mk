# REAL-NUMBER MODEL
MODEL_BUILD := build/model
MODEL_BINARY := $(MODEL_BUILD)/robsig_model
MODEL_SOURCES := model/robsig_tb.sv model/robsig_model.sv rtl/dwa.sv

.PHONY: model

model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing -O2 -Wall --top-module robsig_tb \
		-Mdir $(MODEL_BUILD)/obj -o ../robsig_model -j 2 $(MODEL_SOURCES) > $(MODEL_BUILD)/verilator.log 2>&1 \
		|| { cat $(MODEL_BUILD)/verilator.log; exit 1; }
