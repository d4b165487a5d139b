# CO-SIMULATION LIBRARY
# The same steps as ngspice's vlnggen script, written out so the build takes
# a .sv source, a fixed job count and the default optimisation (never
# -march=native, which gcc 12.2 miscompiles on some hosts).

NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
VERILATOR ?= verilator
COSIM_DIR := build/cosim
COSIM_OBJ := $(COSIM_DIR)/clock_arbiter_obj
COSIM_LIB := $(COSIM_DIR)/clock_arbiter.so
COSIM_SHIM := $(NGSPICE_SCRIPTS)/src

.PHONY: cosim cosim-clean
cosim: $(COSIM_LIB)

$(COSIM_LIB): rtl/clock_arbiter.sv rtl/cosim.mk
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	$(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng --top-module clock_arbiter --cc rtl/clock_arbiter.sv

	# port tables for the shim, one VL_DATA line a port
	sed -n 's/.*VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h

	$(VERILATOR) --Mdir $(COSIM_OBJ) --prefix Vlng --top-module clock_arbiter \
	  --CFLAGS -fpic --CFLAGS -I$(COSIM_SHIM) --build-jobs 2 --cc --build --exe \
	  $(COSIM_SHIM)/verilator_main.cpp $(COSIM_SHIM)/verilator_shim.cpp rtl/clock_arbiter.sv
	g++ --shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
	  $(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread -lpthread -o $@

cosim-clean:
	rm -rf $(COSIM_OBJ) $(COSIM_LIB)
