# DAWRA build, benches and sign-off

PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all build ctrl decoder stimuli generated test signoff check pattern measure clean

all: check

# regenerate the committed netlist and stimuli from their sources
build: ctrl decoder stimuli

ctrl: cells/dawra_ctrl.sp

cells/dawra_ctrl.sp: rtl/dawra_ctrl.sv tools/ctrl_synth.ys tools/verilog_to_spice.py
	mkdir -p build/ctrl
	cp $(KIT_LIB) build/ctrl/typ.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -s tools/ctrl_synth.ys
	python3 tools/verilog_to_spice.py build/ctrl/dawra_ctrl.v $(KIT_SPICE) $@

decoder: tools/row_decoder.py
	python3 tools/row_decoder.py

stimuli: tools/pattern.py
	mkdir -p benches/stimuli
	python3 tools/pattern.py stimuli benches/stimuli

# fail when a committed generated file differs from a fresh build
generated: build
	git diff --exit-code -- cells/dawra_ctrl.sp cells/row_decoder.sp benches/row_decoder.sp benches/row_decoder_leakage.sp benches/stimuli

test:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"; cat signoff/pending

check: generated test signoff

# main job: the whole-macro pattern at the typical corner
pattern:
	signoff sim signoff/dawra.toml pattern --corner tt

# first measurements: leakage, pull-up current, CPU time of a column
measure:
	signoff sim signoff/dawra.toml cell_leakage --corner ff
	signoff sim signoff/dawra.toml pullup_current --corner ss --at temp=125
	signoff sim signoff/dawra.toml column_cpu --corner tt

qcrit-registers:
	signoff sim signoff/dawra.toml qcrit_registers --corner tt

clean:
	rm -rf build
