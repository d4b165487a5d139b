# Saiflux build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/saiflux.toml
CORNER ?= tt
CROSSINGS := ss_hot ff_hot_low ss_cold_bcs ff_hot_wcs
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

include rtl/cosim.mk

.PHONY: all sim test measure-test signoff blocks crossings clean

all: cosim

# WHOLE CIRCUIT AT ONE CORNER
sim: cosim
	for bench in efficiency loadstep startup noload; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# CI
test: cosim measure-test signoff

measure-test:
	$(PYTHON) -m pytest -q tests

signoff: cosim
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
