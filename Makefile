# alncolumntrim build and checks
SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all rtl model synth layout column power sim test unit signoff pending crossings flow plots fpn clean

all: rtl model synth layout

# logic for d_cosim
build/rtl/column_logic.vvp: rtl/column_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/column_logic.vvp

# the column model with the real logic, for the offset and gain benches; the package comes first
build/model/column_model.vvp: model/column_params.sv model/column_model.sv model/column_run.sv rtl/column_logic.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

model: build/model/column_model.vvp

# logic as sg13g2_stdcell cells for the power benches
build/synth/column_logic.spice: rtl/column_logic.sv flow/synth.tcl
	yosys -q -l build/synth.log -c flow/synth.tcl

synth: build/synth/column_logic.spice

# the drawn core from its script, a few seconds
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/cds_core.gds: layout/cds_core.tcl circuit/trim_dac.spice circuit/cds_core.spice
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cds_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@

# its extraction with parallel fingers merged, which the benches of the column simulate
build/extracted/cds_core_merged.spice: build/layout/cds_core.gds flow/merge_fingers.tcl signoff/cds_core.toml
	signoff extract signoff/cds_core.toml cds_core
	tclsh flow/merge_fingers.tcl build/extracted/cds_core.spice $@

layout: build/layout/cds_core.gds build/extracted/cds_core_merged.spice

# picture of the drawn core
doc/cds_core_layout.png: build/layout/cds_core.gds layout/cds_core_png.py
	klayout -zz -r layout/cds_core_png.py -rd gds=build/layout/cds_core.gds -rd png=$@

# main job: the whole column at typical
column: all
	signoff sim signoff/alncolumntrim.toml column --corner tt --samples 0

# active power with the logic on transistors at tt, outside CI (about 70 CPU minutes)
power: all
	signoff sim long/power.toml power --corner tt --samples 0 --out build/power

# one bench at one corner: make sim BENCH=loop CORNER=slow_hot
sim: all
	signoff sim signoff/alncolumntrim.toml $(BENCH) --corner $(CORNER) --samples 0

# own tests of the measurements
unit: model
	tclsh tests/run.tcl

# what CI runs
test: all unit signoff pending

signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# crossings of the specification's ranges, outside CI, into doc/crossings.rst
crossings: all
	tclsh crossings/run.tcl

# the logic through the stock OpenROAD flow, timed at the slow and fast corners (about 2.5 CPU minutes)
flow:
	tclsh flow/openroad.tcl build/flow
	tclsh measure/flow.tcl build/flow

# datasheet plots from one whole-column and one linearity run at tt, outside CI (about 6 CPU minutes)
PLOTS_PYTHON := build/plots/venv/bin/python
$(PLOTS_PYTHON):
	python3 -m venv build/plots/venv
	$(PLOTS_PYTHON) -m pip install --quiet matplotlib==3.11.2

plots: all $(PLOTS_PYTHON)
	rm -rf build/plots/column build/plots/linearity && mkdir -p build/plots
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' + working tree')" > build/plots/commit
	signoff sim signoff/alncolumntrim.toml column --corner tt --samples 0 --out build/plots/column
	signoff sim signoff/alncolumntrim.toml linearity --corner tt --samples 0 --out build/plots/linearity
	$(PLOTS_PYTHON) doc/plots.py build/plots doc

# vertical fixed-pattern noise of 184 columns from the model at tt, outside CI (about 90 CPU minutes)
fpn: all
	tclsh long/fpn.tcl

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
