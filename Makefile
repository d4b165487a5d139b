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

.PHONY: all sim loadstep startup noload test measure-test signoff layout layout-plot blocks crossings noise logic flow datasheet clean \
        model-curve model-loadstep

all: cosim

# LAYOUT
layout: $(SENSE_CORE_GDS)

$(SENSE_CORE_GDS): layout/sense_core.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/sense_core.py

layout-plot: $(SENSE_CORE_GDS)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py

# WHOLE CIRCUIT AT ONE CORNER
# The efficiency bench at 10 and 100 uA shows the converter working in a few minutes. The
# longer benches have targets of their own.
sim: cosim $(SENSE_CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) efficiency --corner $(CORNER)
	$(PYTHON) tools/plot_vout build/sim/efficiency_$(CORNER).png build/signoff/saiflux.sim.efficiency/spec/efficiency/$(CORNER)*/

loadstep startup noload: cosim $(SENSE_CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)
	$(PYTHON) tools/plot_vout build/sim/$@_$(CORNER).png build/signoff/saiflux.sim.$@/spec/$@/$(CORNER)*/

# LOGIC
# The logic bench needs the real-number model, rtl/saiflux_model.sv (LOGIC_MODEL names another copy).
logic:
	$(PYTHON) benches/logic.py

flow:
	flow/run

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

# NOISE ESTIMATE
# ngspice reports an error in a control section and goes on, so the log is searched for one.
NOISE_CORNERS := tt ss_cold ff_hot
NOISE_BENCHES := benches/blocks/rhigh_noise.sp benches/blocks/comp2_noise.sp

noise:
	for corner in $(NOISE_CORNERS); do \
	  for deck in $(NOISE_BENCHES); do \
	    tools/blocksim $$corner $$deck || exit 1; \
	    if grep -i error build/blocksim/$$(basename $$deck .sp).$$corner/run.log; then exit 1; fi; \
	  done; \
	done

# MODEL
# Both targets rerun the real-number model from the parameters that the model bench fitted at
# tt, ss_cold and ff_hot, and write a table and a plot into doc/. Each corner's record is kept in
# build/model_runs/CORNER, since every `signoff sim` run clears the bench's other corners, and
# a missing record is made by running the bench at that corner.
MODEL_RUNS := build/model_runs
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RECORDS := $(foreach corner,$(MODEL_CORNERS),$(MODEL_RUNS)/$(corner)/model_parameters.txt)

$(MODEL_RUNS)/%/model_parameters.txt: | cosim $(SENSE_CORE_GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner $*
	mkdir -p $(@D)
	cp build/signoff/saiflux.sim.model/spec/model/$*/model_run.txt \
	   build/signoff/saiflux.sim.model/spec/model/$*/model_parameters.txt \
	   build/signoff/saiflux.sim.model/spec/model/$*/command.log $(@D)/

model-curve: $(MODEL_RECORDS)
	$(PYTHON) tools/model_sweep.py curve $(MODEL_RUNS) doc

model-loadstep: $(MODEL_RECORDS)
	$(PYTHON) tools/model_sweep.py loadstep $(MODEL_RUNS) doc

# DATASHEET
# The characteristics table and the transistor plots come from a finished sign-off run: SIGNOFF_RUN
# is the folder that `signoff run signoff/saiflux.toml` fills, and RUN names that run in the table.
# `make model-curve MODEL_RUNS=$(SIGNOFF_RUN)/spec/model` takes the model's records from it too.
SIGNOFF_RUN ?= build/signoff/saiflux
RUN ?= the sign-off run in $(SIGNOFF_RUN)

datasheet:
	$(PYTHON) tools/datasheet_table $(SIGNOFF_RUN)/spec/values.csv "$(RUN)" doc/characteristics.rst
	$(PYTHON) tools/plot_vout doc/loadstep_tt.png $(SIGNOFF_RUN)/spec/loadstep/tt_*/
	$(PYTHON) tools/plot_vout doc/startup.png $(SIGNOFF_RUN)/spec/startup/*/

clean:
	rm -rf build spec
