# Saiflux build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/saiflux.toml
CORNER ?= tt
CROSSINGS := ss_hot ff_hot_low ss_cold_bcs ff_hot_wcs
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SENSE_CORE_GDS := build/gds/sense_core.gds

include rtl/cosim.mk

.PHONY: all sim test measure-test signoff layout layout-plot blocks crossings clean

all: cosim

# LAYOUT
layout: $(SENSE_CORE_GDS)

$(SENSE_CORE_GDS): layout/sense_core.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/sense_core.py

layout-plot: $(SENSE_CORE_GDS)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py

# WHOLE CIRCUIT AT ONE CORNER
sim: cosim $(SENSE_CORE_GDS)
	for bench in efficiency loadstep startup noload; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# CI
test: cosim measure-test signoff

measure-test:
	$(PYTHON) -m pytest -q tests

signoff: cosim $(SENSE_CORE_GDS)
	$(SIGNOFF) run signoff/sense_core.toml
	$(SIGNOFF) run $(CONFIG)

# BLOCK BENCHES
blocks: cosim
	for deck in $(BLOCK_BENCHES); do tools/blocksim $(CORNER) $$deck || exit 1; done

crossings: cosim
	for corner in $(CROSSINGS); do \
	  for deck in $(BLOCK_BENCHES); do tools/blocksim $$corner $$deck || exit 1; done; \
	done

clean:
	rm -rf build spec
