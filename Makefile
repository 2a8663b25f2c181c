# ----------------------------------------------------------------------------
# Makefile   nukcoreclock build, benches and tests
# ----------------------------------------------------------------------------
CORNER ?= tt
VENV   := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all kit venv test test-python loop loop-two-run ring ring-temp bench model-bench logic plots clean

all: kit venv

include rtl/rtl.mk
include model/model.mk

# ----------------------------------------------------------------------------
# Kit cells and Python
# ----------------------------------------------------------------------------
build/kit/cells.spice: tools/kitcells.py $(wildcard circuits/*.spice)
	python3 tools/kitcells.py --circuits circuits $@

kit: build/kit/cells.spice

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: venv kit rtl-lint rtl-test test-python

test-python: venv kit
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ----------------------------------------------------------------------------
# Benches outside signoff
# ----------------------------------------------------------------------------
loop: venv kit
	$(PYTHON) benches/loop.py --corner $(CORNER) --form whole --cycles 100 --minutes 600 --dir build/loop/$(CORNER)

loop-two-run: venv kit
	$(PYTHON) benches/loop.py --corner $(CORNER) --dir build/loop-two-run/$(CORNER)

ring: venv kit
	$(PYTHON) -m nukmeasure.spicerun benches/ring.sp --corner $(CORNER) --dir build/ring/$(CORNER)

ring-temp: venv kit
	$(PYTHON) benches/ring_temp.py --jobs 2

bench: venv kit
	$(PYTHON) -m nukmeasure.spicerun benches/$(BENCH).sp --corner $(CORNER) --dir build/$(BENCH)/$(CORNER)

model-bench: venv kit
	$(PYTHON) benches/model.py --corner $(CORNER) --dir build/model-bench/$(CORNER)

logic: venv
	$(PYTHON) benches/logic.py --dir build/logic

# The PNGs in doc/ are generated here, with these scripts, from the run folder of one whole
# signoff run (RUN) whose name (RUN_NAME, for example "CI run of commit 1234abc") goes in
# each title. No simulation is made here.
RUN      ?= build/signoff/nukcoreclock/spec
RUN_NAME ?=

plots: venv
	@test -n "$(RUN_NAME)" || { echo "plots: name the run, RUN_NAME=..."; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) benches/ring_curves.py $(RUN)/ring/tt/run.log doc/ring_tuning_tt.png \
	    --title "Ring bench at tt, $(RUN_NAME) (schematic)"
	$(PYTHON) benches/loop_plot.py $(RUN)/loop/tt/settling/main/wave.dat doc/lock_transient_tt.png \
	    --title "Loop bench settling run at tt, $(RUN_NAME) (schematic, stand-in ring and dividers)"
	$(PYTHON) benches/model_plot.py $(RUN)/model/tt/runs/lock_m8_r0_quiet/trace.txt doc/model_start_tt.png \
	    --title "Model bench, start from reset release at N = 16, tt, $(RUN_NAME) (model, parameters of that run)"

clean:
	rm -rf build
