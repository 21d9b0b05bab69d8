CONFIG := signoff/fringe_shield.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function offset margin noise access retention bump energy
MC_BENCHES := margin offset
CORNER ?= tt
SAMPLES ?= 40
JOBS ?= $(shell nproc)

# process name to the corner of the specification that has it
corner_of = $(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(1)))
at_vdd = $(if $(VDD),--at vdd=$(VDD))

include rtl/rtl.mk

.PHONY: all build stimulus mat tables sim mc bump layout model-check check test

all: build

build: rtl stimulus mat

stimulus:
	python3 scripts/stimulus.py
	python3 scripts/core_stimulus.py

mat:
	python3 scripts/mat_netlist.py

tables:
	python3 scripts/devtables.py

sim: build
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(call corner_of,$(CORNER)) $(at_vdd) -j $(JOBS) || exit 1; \
	done

mc: build
	for bench in $(MC_BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(call corner_of,$(CORNER)) --samples $(SAMPLES) $(at_vdd) -j $(JOBS) || exit 1; \
	done

bump: build
	signoff sim $(CONFIG) bump --corner $(call corner_of,$(CORNER)) -j $(JOBS)

layout:
	@echo "make layout: the mat is not drawn yet (see signoff/pending)"; exit 1

model-check:
	@echo "make model-check: the behavioural model is not built yet (see signoff/pending)"; exit 1

check:
	python3 -m pytest -q tests

test: build check
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
