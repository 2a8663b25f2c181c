# ----------------------------------------------------------------------------
# model.mk   real-number model runs on Icarus and Verilator
# ----------------------------------------------------------------------------
MODEL_DIR     := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
MODEL_BUILD   ?= build/model
MODEL_SOURCES := $(addprefix $(MODEL_DIR)/,nukcore_model_params.sv nukcore_model_random.sv \
                   nukcore_model_ref.sv nukcore_model_bias.sv nukcore_model_pfd.sv nukcore_model_cp.sv \
                   nukcore_model_bbpd.sv nukcore_model_ring.sv nukcore_model_div.sv nukcore_model_outbuf.sv \
                   nukcore_model.sv nukcore_model_tb.sv)
MODEL_LOGIC   ?= $(RTL_SOURCES)

PARAMS     ?= $(MODEL_DIR)/params/tt.params
CFG        ?= 4g0
MODEL_ARGS ?=

# Output frequency to M, the counter's modulus (N = 2M)
MODEL_M_2g0 := 4
MODEL_M_2g5 := 5
MODEL_M_3g0 := 6
MODEL_M_3g5 := 7
MODEL_M_4g0 := 8
MODEL_M     := $(MODEL_M_$(CFG))

MODEL_PLUSARGS = +params=$(PARAMS) +m=$(MODEL_M) $(MODEL_ARGS)

# Run-time delays and waits on constant straps are intended in the model
MODEL_VERILATOR_FLAGS := -Wno-ZERODLY -Wno-WAITCONST

MODEL_VVP := $(MODEL_BUILD)/icarus/nukcore_model_tb.vvp
MODEL_EXE := $(MODEL_BUILD)/verilator/nukcore_model_tb

# ----------------------------------------------------------------------------
# Lock run from reset release
# ----------------------------------------------------------------------------
model: model-icarus model-verilator

model-cfg:
	@test -n "$(MODEL_M)" || { echo "model.mk: CFG must be one of 2g0 2g5 3g0 3g5 4g0"; exit 1; }
	@test -f "$(PARAMS)" || { echo "model.mk: no parameter file $(PARAMS) (make model-params)"; exit 1; }

model-icarus: model-cfg $(MODEL_VVP)
	@echo "model: Icarus, CFG=$(CFG), $(PARAMS)"
	$(VVP) -n $(MODEL_VVP) $(MODEL_PLUSARGS)

model-verilator: model-cfg $(MODEL_EXE)
	@echo "model: Verilator, CFG=$(CFG), $(PARAMS)"
	$(MODEL_EXE) +verilator+quiet $(MODEL_PLUSARGS)

$(MODEL_VVP): $(MODEL_LOGIC) $(MODEL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(MODEL_LOGIC) $(MODEL_SOURCES)

$(MODEL_EXE): $(MODEL_LOGIC) $(MODEL_SOURCES)
	mkdir -p $(@D)
	$(VERILATOR) --binary --timing $(MODEL_VERILATOR_FLAGS) --Mdir $(@D) -o nukcore_model_tb \
	    --top-module nukcore_model_tb $(MODEL_LOGIC) $(MODEL_SOURCES) >$(@D)/build.log

# ----------------------------------------------------------------------------
# Parameters from the block benches at tt
# ----------------------------------------------------------------------------
model-params: venv kit
	$(PYTHON) benches/model.py --corner tt --write-params $(MODEL_DIR)/params/tt.params

.PHONY: model model-cfg model-icarus model-verilator model-params
