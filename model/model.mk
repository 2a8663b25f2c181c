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

# Run-time delays and waits on constant straps are intended in the model.
# -O3 in place of Verilator's -Os runs the model about 15 % faster with the
# same figures and traces, at the same build time.
MODEL_VERILATOR_FLAGS := -Wno-ZERODLY -Wno-WAITCONST -MAKEFLAGS OPT_FAST=-O3

MODEL_VVP := $(MODEL_BUILD)/icarus/nukcore_model_tb.vvp
MODEL_EXE := $(MODEL_BUILD)/verilator/nukcore_model_tb

# ----------------------------------------------------------------------------
# Lock run from reset release
# ----------------------------------------------------------------------------
# Both simulators run even when the first one fails, so both sets of figures show
model: model-cfg $(MODEL_VVP) $(MODEL_EXE)
	@echo "model: Icarus, CFG=$(CFG), $(PARAMS)"; \
	$(VVP) -n $(MODEL_VVP) $(MODEL_PLUSARGS); icarus=$$?; \
	echo "model: Verilator, CFG=$(CFG), $(PARAMS)"; \
	$(MODEL_EXE) +verilator+quiet $(MODEL_PLUSARGS); verilator=$$?; \
	test $$icarus -eq 0 -a $$verilator -eq 0 || { echo "model: failed (Icarus $$icarus, Verilator $$verilator)"; exit 1; }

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

# ----------------------------------------------------------------------------
# Refusal of broken inputs
# ----------------------------------------------------------------------------
# Each broken parameter file or plusarg must stop the run before it simulates,
# and the intact file must get as far as the figures.
MODEL_CHECKS := $(MODEL_BUILD)/checks

model-check: model-cfg $(MODEL_EXE)
	mkdir -p $(MODEL_CHECKS)
	grep -v '^kp_pole_hz' $(PARAMS) >$(MODEL_CHECKS)/missing.params
	sed 's/^vbp_v[[:space:]].*/vbp_v 0.35x/' $(PARAMS) >$(MODEL_CHECKS)/garbled.params
	{ cat $(PARAMS); echo "ring_hz_b16_c0000 1e9"; } >$(MODEL_CHECKS)/unknown.params
	{ cat $(PARAMS); grep '^vdd_v' $(PARAMS); } >$(MODEL_CHECKS)/twice.params
	{ cat $(PARAMS); echo "dac_offset_lsb 0"; \
	  for bit in 0 1 2 3 4 5 6 7 8 9 10; do printf 'dac_bit_lsb_%02d %d\n' $$bit $$((1 << bit)); done; \
	  for unit in 0 1 2 3 4 5 6 7; do echo "dac_unit_lsb_$$unit 1"; done; } >$(MODEL_CHECKS)/ideal.params
	grep -v '^dac_unit_lsb_5' $(MODEL_CHECKS)/ideal.params >$(MODEL_CHECKS)/partial.params
	sed 's/^dac_bit_lsb_03 .*/dac_bit_lsb_03 -8/' $(MODEL_CHECKS)/ideal.params >$(MODEL_CHECKS)/negative.params
	@for args in "+params=$(MODEL_CHECKS)/missing.params" "+params=$(MODEL_CHECKS)/garbled.params" \
	             "+params=$(MODEL_CHECKS)/unknown.params" "+params=$(MODEL_CHECKS)/twice.params" \
	             "+params=$(MODEL_CHECKS)/partial.params" "+params=$(MODEL_CHECKS)/negative.params" \
	             "+params=$(PARAMS) +ring_scale=3" "+params=$(PARAMS) +temp_back=2" \
	             "+params=$(MODEL_CHECKS)/none.params" "+params=$(PARAMS) +m=9" \
	             "+params=$(PARAMS) +phase_ps=1p" "+params=$(PARAMS) +ring_phase_ps=4000" "+m=8"; do \
	    if $(MODEL_EXE) +verilator+quiet $$args +stop_us=0.1 >$(MODEL_CHECKS)/run.log 2>&1 \
	            || grep -q '^lock_time_us' $(MODEL_CHECKS)/run.log; then \
	        echo "model-check: $$args was accepted"; exit 1; \
	    fi; \
	    echo "model-check: $$args refused"; \
	done
	@$(MODEL_EXE) +verilator+quiet +params=$(PARAMS) +stop_us=0.1 >$(MODEL_CHECKS)/run.log 2>&1; \
	    grep -q '^lock_time_us' $(MODEL_CHECKS)/run.log || { echo "model-check: $(PARAMS) was refused"; exit 1; }
	@echo "model-check: $(PARAMS) accepted"
	@# the ideal DAC written out must give the figures of the file without DAC keys
	@$(MODEL_EXE) +verilator+quiet +params=$(PARAMS) +stop_us=4 | grep ' = ' >$(MODEL_CHECKS)/plain.txt; \
	    $(MODEL_EXE) +verilator+quiet +params=$(MODEL_CHECKS)/ideal.params +stop_us=4 | grep ' = ' \
	        >$(MODEL_CHECKS)/ideal.txt; \
	    grep -q '^lock_time_us = [0-9]' $(MODEL_CHECKS)/plain.txt && cmp -s $(MODEL_CHECKS)/plain.txt $(MODEL_CHECKS)/ideal.txt \
	        || { echo "model-check: the ideal DAC keys moved the figures"; exit 1; }
	@echo "model-check: the ideal DAC keys give the same figures"

.PHONY: model model-cfg model-icarus model-verilator model-params model-check
