# DAWRA build, benches and sign-off

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
CROSSINGS := ss_hot_high,ff_cold_low,ss_bcs,ff_wcs

.PHONY: all build stimuli layout layout-picture generated test signoff check wiring resistor-sweep pattern leakage power-split blocks crossings model-table logic clean

all: check

# regenerate the committed stimuli from their source
build: stimuli

stimuli: tools/pattern.py
	mkdir -p benches/stimuli
	python3 tools/pattern.py stimuli benches/stimuli

# draw the column and its cells into build/layout
layout:
	python3 layout/column.py build/layout

# picture of the column for the README
layout-picture: layout
	python3 layout/render.py build/layout/column.gds doc/figures/column.png

# fail when a committed generated file differs from a fresh build
generated: build
	git diff --exit-code -- benches/stimuli

test:
	python3 -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run -j $(JOBS) $$config || exit 1; \
	done
	@echo "open items (signoff/pending):"; cat signoff/pending

check: generated test signoff

# wiring of the drawn column against its budget, from the last sign-off run of signoff/column.toml
wiring:
	python3 tools/wiring.py build/signoff/column/netlists/column.spice

# critical charge at 125 C and write time at -40 C against the drawn resistor length, outside CI
LENGTHS ?= 28 32 36 40 44
resistor-sweep:
	python3 tools/resistor_sweep.py -j $(JOBS) $(LENGTHS)

# main job: the whole-macro pattern at the typical corner
pattern: layout
	signoff sim signoff/dawra.toml pattern --corner tt

# standby current of each block alone at the standby corner
leakage: layout
	signoff sim offline/blocks.toml leakage --corner ff

# average power with the supply split by block
power-split: layout
	signoff sim offline/blocks.toml power_split --corner tt

# model parameters at every corner, written into the committed table
model-table: layout
	-signoff sim -j $(JOBS) --out build/model signoff/dawra.toml model --corner tt,ss,ff,sf,fs
	python3 tools/model.py table build/model

# benches of the interface block around the model
logic:
	sh rtl/tb/run.sh build/logic

# benches of single blocks, outside CI
blocks: layout
	signoff sim -j $(JOBS) --out build/blocks/timing offline/blocks.toml control_latch timing row_decoder sense_amp --corner tt,ss,ff
	signoff sim -j $(JOBS) --out build/blocks/leakage offline/blocks.toml control_latch_leakage row_decoder_leakage leakage --corner ff

# shortest benches at the crossings of the specification's ranges, outside CI
# The write margin bench sets the wcs sheet resistance itself, so it runs at the wcs crossings only.
crossings: layout
	signoff sim -j $(JOBS) --out build/crossings/hardness offline/crossings.toml qcrit snm access standby --corner $(CROSSINGS)
	signoff sim -j $(JOBS) --out build/crossings/write offline/crossings.toml write_margin --corner ss_hot_high,ff_wcs

clean:
	rm -rf build
