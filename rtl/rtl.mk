# ----------------------------------------------------------------------------
# rtl.mk   loop logic tests, lint and co-simulation library
# ----------------------------------------------------------------------------
RTL_DIR       := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
RTL_ROOT      := $(abspath $(RTL_DIR))
RTL_BUILD     ?= build/rtl
RTL_SOURCES   := $(addprefix $(RTL_ROOT)/,nukcore_map.sv nukcore_deltasigma.sv nukcore_segment.sv nukcore_integral.sv \
                   nukcore_lockdet.sv nukcore_fbcount.sv nukcore_divider.sv nukcore_sequencer.sv nukcore_logic.sv)
RTL_TESTBENCH := $(RTL_ROOT)/tb/nukcore_logic_tb.sv
RTL_COSIM     := $(RTL_ROOT)/nukcore_cosim.sv

VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys
NGSPICE   ?= ngspice

# ----------------------------------------------------------------------------
# Testbench on Icarus and Verilator
# ----------------------------------------------------------------------------
rtl-test: rtl-test-icarus rtl-test-verilator

rtl-test-icarus: $(RTL_SOURCES) $(RTL_COSIM) $(RTL_TESTBENCH)
	mkdir -p $(RTL_BUILD)/icarus
	$(IVERILOG) -g2012 -o $(RTL_BUILD)/icarus/nukcore_logic_tb.vvp $(RTL_SOURCES) $(RTL_COSIM) $(RTL_TESTBENCH)
	$(VVP) -n $(RTL_BUILD)/icarus/nukcore_logic_tb.vvp

rtl-test-verilator: $(RTL_SOURCES) $(RTL_COSIM) $(RTL_TESTBENCH)
	mkdir -p $(RTL_BUILD)/verilator
	$(VERILATOR) --binary --timing --no-sched-zero-delay --Mdir $(RTL_BUILD)/verilator -o nukcore_logic_tb \
	    --top-module nukcore_logic_tb $(RTL_SOURCES) $(RTL_COSIM) $(RTL_TESTBENCH) >$(RTL_BUILD)/verilator/build.log
	$(RTL_BUILD)/verilator/nukcore_logic_tb +verilator+quiet

# ----------------------------------------------------------------------------
# Lint and generic synthesis
# ----------------------------------------------------------------------------
rtl-lint: $(RTL_SOURCES) $(RTL_COSIM)
	$(VERILATOR) --lint-only -Wall --top-module nukcore_logic $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module nukcore_cosim $(RTL_SOURCES) $(RTL_COSIM)
	mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/yosys.log \
	    -p "read_slang $(RTL_SOURCES); synth -top nukcore_logic; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH* t:\$$_SR_*"

# ----------------------------------------------------------------------------
# Co-simulation library for d_cosim
# ----------------------------------------------------------------------------
# make -f rtl/rtl.mk cosim COSIM_DIR=/run/folder leaves /run/folder/nukcore_cosim.so.
# The presets are build-time parameters, so each set needs its own folder or rebuild.
COSIM_BAND     ?= 8
COSIM_CODE     ?= 1024
COSIM_FRACTION ?= 0
COSIM_ICP      ?= 10
COSIM_M        ?= 7
COSIM_GEAR     ?= 16
COSIM_EN       ?= 1

# Each preset is checked against its range before a build, so a bad value
# stops with one line instead of a library that loads the wrong state.
define cosim_range
	@case "$(COSIM_$(1))" in ''|*[!0-9]*) \
	    echo "rtl.mk: COSIM_$(1) must be a whole number from $(2) to $(3), not '$(COSIM_$(1))'"; exit 1;; esac; \
	test "$(COSIM_$(1))" -ge $(2) -a "$(COSIM_$(1))" -le $(3) || \
	    { echo "rtl.mk: COSIM_$(1) must be a whole number from $(2) to $(3), not '$(COSIM_$(1))'"; exit 1; }
endef

COSIM_FLAGS = --top-module nukcore_cosim -GPRESET_BAND=$(COSIM_BAND) -GPRESET_CODE=$(COSIM_CODE) \
              -GPRESET_FRACTION=$(COSIM_FRACTION) -GPRESET_ICP=$(COSIM_ICP) -GPRESET_M=$(COSIM_M) \
              -GPRESET_GEAR=$(COSIM_GEAR) -GPRESET_EN=$(COSIM_EN)

ifdef COSIM_DIR
COSIM_PATH := $(abspath $(COSIM_DIR))

cosim: $(COSIM_PATH)/nukcore_cosim.so

# vlnggen names its library after the first .v file, so with .sv sources it
# writes ".so" and the rule renames it. It can quit with status 0 on an error,
# so the rule checks that the library exists, and that it lists the wrapper's
# two output vectors in the order that the decks expect.
$(COSIM_PATH)/nukcore_cosim.so: $(RTL_SOURCES) $(RTL_COSIM) $(COSIM_PATH)/nukcore_cosim.presets
	rm -rf $(COSIM_PATH)/_obj_dir $(COSIM_PATH)/.so $@
	cd $(COSIM_PATH) && $(NGSPICE) vlnggen -- $(COSIM_FLAGS) $(RTL_SOURCES) $(RTL_COSIM) >vlnggen.log 2>&1
	@test -f $(COSIM_PATH)/.so || { echo "rtl.mk: vlnggen failed, see $(COSIM_PATH)/vlnggen.log"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(COSIM_PATH)/_obj_dir/outputs.h | tr '\n' ' ')" = \
	    "fine_out digital_out " || { echo "rtl.mk: the library lists its outputs in another order"; exit 1; }
	mv $(COSIM_PATH)/.so $@

# Rewritten only when the presets change, so the library is rebuilt only then
$(COSIM_PATH)/nukcore_cosim.presets: rtl-force
	$(call cosim_range,BAND,0,15)
	$(call cosim_range,CODE,0,2047)
	$(call cosim_range,FRACTION,0,1023)
	$(call cosim_range,ICP,0,31)
	$(call cosim_range,M,3,7)
	$(call cosim_range,GEAR,0,16)
	$(call cosim_range,EN,0,1)
	@mkdir -p $(COSIM_PATH)
	@echo "$(COSIM_FLAGS)" | cmp -s - $@ || echo "$(COSIM_FLAGS)" >$@
else
cosim:
	@echo "rtl.mk: cosim needs COSIM_DIR=/run/folder"; exit 1
endif

rtl-force:

.PHONY: rtl-test rtl-test-icarus rtl-test-verilator rtl-lint cosim rtl-force
