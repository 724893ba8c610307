# Real-number model build

MODEL_DIR ?= model
MODEL_BUILD ?= build/model
MODEL_PARAMS ?= $(MODEL_DIR)/params_typical.txt
MODEL_WORDS ?= 64
VERILATOR ?= verilator

MODEL_SOURCES = \
	$(MODEL_DIR)/lane_model_pkg.sv \
	$(MODEL_DIR)/cml_latch.sv \
	$(MODEL_DIR)/gaussian_source.sv \
	$(MODEL_DIR)/photocurrent_source.sv \
	$(MODEL_DIR)/subreceiver_model.sv \
	$(MODEL_DIR)/voter_model.sv \
	$(MODEL_DIR)/demux2_model.sv \
	$(MODEL_DIR)/divider2_model.sv \
	$(MODEL_DIR)/word_divider_model.sv \
	$(MODEL_DIR)/deser16_model.sv \
	$(MODEL_DIR)/lane_model.sv
MODEL_HARNESS = $(MODEL_DIR)/harness/model_main.cpp
MODEL_RUN = $(MODEL_BUILD)/model_run

.PHONY: model model-run model-clean

model: $(MODEL_RUN)

# Build on two threads with the default target flags
$(MODEL_RUN): $(MODEL_SOURCES) $(MODEL_HARNESS)
	mkdir -p $(MODEL_BUILD)
	$(VERILATOR) --cc --exe --build -j 2 -Wall -O3 --top-module lane_model \
	  -CFLAGS -std=c++17 -Mdir $(MODEL_BUILD)/obj -o $(abspath $(MODEL_RUN)) \
	  $(MODEL_SOURCES) $(abspath $(MODEL_HARNESS))

# Run the model at MODEL_PARAMS for MODEL_WORDS words of PRBS7
model-run: $(MODEL_RUN)
	$(MODEL_RUN) --params $(MODEL_PARAMS) --words $(MODEL_WORDS)

model-clean:
	rm -rf $(MODEL_BUILD)
