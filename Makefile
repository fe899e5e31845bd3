# stackcap column: build, tests and sign-off

SHELL := /bin/bash
TCLSH ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists cases generated layout test signoff check sweep leakage crossings mismatch model-records clean

all: logic

include rtl/logic.mk

# generated netlists and stimuli are committed; these targets remake them
netlists:
	$(TCLSH) spice/write_netlists.tcl

cases:
	$(TCLSH) tools/make_cases.tcl

# fresh copies in build/, which signoff's [[rebuilt]] entries compare with the committed ones
generated:
	rm -rf build/generated
	$(TCLSH) spice/write_netlists.tcl build/generated/spice
	$(TCLSH) tools/make_cases.tcl build/generated/cases
	$(TCLSH) tests/cases/meas/generate.tcl build/generated/cases/meas

# the drawn unit array; KLayout runs the script with the kit's PCells
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/cap_array.gds

build/layout/cap_array.gds: layout/cap_array.py
	klayout -zz -r layout/cap_array.py

doc/plots/cap_array.png: build/layout/cap_array.gds layout/plot_cap_array.py
	klayout -zz -r layout/plot_cap_array.py

test: logic layout
	$(TCLSH) tests/all.tcl

signoff: logic generated layout
	@if [ -z "$(CONFIGS)" ]; then echo "no configuration in signoff/" >&2; exit 1; fi
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'; \
	echo "== time of each bench run"; \
	$(TCLSH) tools/bench_times.tcl $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) || status=1; \
	exit $$status

check: test signoff

# main job: one transistor-level sweep at tt, code against popcount; signoff's rows follow the table,
# and its whole output stays in build/sweep_tt.log. The build steps run in a silent make so that
# nothing but the table and the rows is printed.
SWEEP_OUT := build/sweep_tt
SWEEP_RUN := $(SWEEP_OUT)/spec/conversion_500k/tt

sweep:
	@$(MAKE) -s --no-print-directory logic layout
	@signoff sim signoff/column.toml conversion_500k --corner tt -j 1 --out $(SWEEP_OUT) > $(SWEEP_OUT).log 2>&1 \
	  || { cat $(SWEEP_OUT).log; exit 1; }
	@$(TCLSH) meas/code_error.tcl --vdd 1.2 --wave $(SWEEP_RUN)/conversion.txt \
	  --levels tests/cases/conversion_500k/levels.txt --level-table $(SWEEP_OUT).csv > /dev/null
	@echo "code against popcount: conversion_500k at tt, whole column with the extracted array"
	@column -s, -t $(SWEEP_OUT).csv
	@grep '^row ' $(SWEEP_OUT).log

# off-current against channel length, a recorded run
leakage:
	for corner in ff_hot tt ss_cold; do signoff sim signoff/column.toml leakage --corner $$corner | head -1; done

# outside CI: each block's shortest bench where the specification's ranges cross
CROSSING_BENCHES := comparator_timing droop memory conversion_500k
CROSSING_CORNERS := ff_hot_low,ff_hot_wcs,ss_cold_bcs

crossings: logic layout
	mkdir -p build/crossings
	awk '/^\[\[spec\]\]/ || /^\[\[(fault|rebuilt)\]\]/ {skip = 1} /^\[\[(bench|cell)\]\]/ || /^\[library\]/ {skip = 0} !skip' \
	  signoff/column.toml | sed '1s|.*|include = "tools/crossing_corners.toml"|' > build/crossings/column.toml
	signoff sim build/crossings/column.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings/runs

# outside CI: fixed-seed mismatch samples of the level sweep, and the memory read with every offset sample
mismatch: logic layout
	status=0; \
	signoff sim signoff/column.toml conversion_500k --corner tt,ss_cold --samples 10 --out build/mismatch/sweep || status=1; \
	signoff sim signoff/column.toml memory --corner tt --samples 30 --out build/mismatch/memory || status=1; \
	exit $$status

# outside CI: the model's transfer curve and code histogram over fixed-seed random vectors, with
# parameters from the block runs of model_budget at tt
MODEL_VECTORS := 100000

model-records: logic layout
	signoff sim signoff/column.toml model_budget --corner tt --out build/model_records/blocks -j 1
	$(TCLSH) bench/model.tcl records --params build/model_records/blocks/spec/model_budget/tt/model_params.txt \
	  --out build/model_records --count $(MODEL_VECTORS)
	column -t build/model_records/transfer.txt
	column -t build/model_records/histogram.txt

clean:
	rm -rf build
