# ----------------------------------------------------------------------------
# Makefile   nukcoreclock build, benches and tests
# ----------------------------------------------------------------------------
CORNER ?= tt
VENV   := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all kit venv test test-python loop loop-whole ring bench model-bench logic plots clean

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
	$(PYTHON) benches/loop.py --corner $(CORNER) --dir build/loop/$(CORNER)

loop-whole: venv kit
	$(PYTHON) benches/loop.py --corner $(CORNER) --form whole --cycles 100 --minutes 600 --dir build/loop-whole/$(CORNER)

ring: venv kit
	$(PYTHON) -m nukmeasure.spicerun benches/ring.sp --corner $(CORNER) --dir build/ring/$(CORNER)

bench: venv kit
	$(PYTHON) -m nukmeasure.spicerun benches/$(BENCH).sp --corner $(CORNER) --dir build/$(BENCH)/$(CORNER)

model-bench: venv kit
	$(PYTHON) benches/model.py --corner $(CORNER) --dir build/model-bench/$(CORNER)

logic: venv
	$(PYTHON) benches/logic.py --dir build/logic

# The PNGs in doc/ are generated here and committed with these scripts
plots: venv
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	mkdir -p build/ring
	$(PYTHON) -m nukmeasure.spicerun benches/ring.sp --corner tt --dir build/ring/tt > build/ring/tt.txt
	$(PYTHON) benches/ring_curves.py build/ring/tt.txt doc/ring_tuning_tt.png
	$(PYTHON) benches/loop_plot.py build/loop/tt/settling/main/wave.dat doc/lock_transient_tt.png \
	    --title "Loop bench settling run at tt (schematic; behavioural ring, dividers, output buffer and kit buffers)"

clean:
	rm -rf build
