CONFIG := signoff/fringe_shield.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function offset margin noise access retention bump energy idle
MC_BENCHES := margin offset
CORNER ?= tt
SAMPLES ?= 40
JOBS ?= $(shell nproc)

# process name to the corner of the specification that has it
corner_of = $(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(1)))
at_vdd = $(if $(VDD),--at vdd=$(VDD))

include rtl/rtl.mk

.PHONY: all packages build stimulus mat tables sim mc bump crossings layout plots flow model-check logic check test

all: build

# pinned python packages: gdstk draws the mat, pytest runs the cases, matplotlib plots the datasheet
packages:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: packages rtl stimulus mat layout

stimulus:
	python3 scripts/stimulus.py
	python3 scripts/core_stimulus.py

mat:
	python3 scripts/mat_netlist.py

tables:
	python3 scripts/devtables.py

sim: build
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(call corner_of,$(CORNER)) --samples 0 $(at_vdd) -j $(JOBS) || exit 1; \
	done

mc: build
	for bench in $(MC_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(call corner_of,$(CORNER)) --samples $(SAMPLES) $(at_vdd) -j $(JOBS) || exit 1; \
	done

bump: build
	signoff sim $(CONFIG) bump --corner $(call corner_of,$(CORNER)) -j $(JOBS)

# each block's shortest bench once at the crossings of the ranges, outside CI
CROSSINGS := ss_cold ff_hot_low fs_cold ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := offset margin noise access retention bump
crossings: build
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j $(JOBS) \
	    > build/crossings/$$corner.$$bench.log 2>&1 || echo "$$corner $$bench: signoff sim exited with $$?"; \
	done; done
	grep -h "^[a-z_]* [a-z_]*:" build/crossings/*.log

layout: packages
	python3 layout/mat.py

# the datasheet's plots, from the last signoff run of signoff/fringe_shield.toml and the drawn mat
plots:
	python3 scripts/plots.py build/signoff/fringe_shield/spec doc
	$(PYTHON_EXE) layout/plot.py

# the sequencer through the stock OpenROAD flow, about 4 CPU-minutes; results in build/flow
flow:
	python3 scripts/sequencer_flow.py

# the model bench at one corner: parameters from the blocks, the model in Icarus, the transistor read beside it
model-check: build
	signoff sim $(CONFIG) model_check --corner $(call corner_of,$(CORNER)) $(at_vdd) -j 1

# the sequencer's Icarus benches around the model, in build/logic
logic:
	python3 scripts/logic_bench.py

check: packages
	python3 -m pytest -q tests

test: build check
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
