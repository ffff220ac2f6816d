# swaldo build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot
BLOCK_BENCHES := bias pass ota dac calsw strongarm

.PHONY: all startup check test blocks accuracy-100 crossings

# Build the controller's library, draw the blocks and power the regulator up at tt
all: startup

startup: logic layout
	signoff sim signoff/swaldo.toml startup --corner tt

# Test the figure extractor
check:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Run every sign-off configuration, whole
test: logic layout check
	@for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

# Run each block bench at each corner, outside CI
blocks: logic layout
	@for bench in $(BLOCK_BENCHES); do \
	  for corner in $(CORNERS); do \
	    echo "blocks: $$bench at $$corner"; \
	    signoff sim signoff/swaldo.toml $$bench --corner $$corner --samples 0 --out build/signoff/blocks.$$bench.$$corner || exit $$?; \
	  done; \
	done

# Drawn blocks, one Magic script each
LAYOUTS := $(basename $(notdir $(wildcard layout/swaldo_*.tcl)))
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout plots

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@echo "layout: drawing $*"
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) layout/$*.tcl > build/gds/$*.log 2>&1 || (tail -20 build/gds/$*.log; exit 1)
	test -s $@

# Plot each drawn block for the docs
plots: layout
	@for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/plot.py build/gds/$$cell.gds doc/layout_$$cell.png || exit $$?; \
	done

# Record 100 mismatch samples of the accuracy bench at ss_cold and ff_hot, outside CI
accuracy-100: logic layout
	python3 benches/record_accuracy.py

# Record the benches at the crossings of the corners, outside CI
crossings: logic layout
	python3 benches/record_crossings.py

# Draw the datasheet's curves and the figures outside the rated range, outside CI
.PHONY: curves
curves: logic layout
	python3 doc/plots/curves.py
	python3 doc/plots/out_of_range.py

# ngspice's own shim between d_cosim and a Verilated model
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

LOGIC_SOURCES := logic/swaldo_ctrl.sv logic/swaldo_ctrl_cosim.sv
COSIM_TOP := swaldo_ctrl_cosim
COSIM_DIR := build/logic/$(COSIM_TOP)_obj
COSIM_LIB := build/logic/$(COSIM_TOP).so
VERILATOR_FLAGS := --cc -Wall --Mdir $(COSIM_DIR) --prefix Vlng --top-module $(COSIM_TOP)

.PHONY: logic clean-logic

logic: $(COSIM_LIB)

# Build the d_cosim library as ngspice's vlnggen does. vlnggen names its
# output only after a .v source, so the steps are spelled out here.
$(COSIM_LIB): $(LOGIC_SOURCES)
	@echo "logic: verilating $(COSIM_TOP)"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	verilator $(VERILATOR_FLAGS) $(LOGIC_SOURCES)
	@echo "logic: writing the shim's port tables"
	sed -n 's/.*VL_IN\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\(.*\);.*/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/inouts.h
	@echo "logic: compiling"
	verilator $(VERILATOR_FLAGS) --build --build-jobs 1 --exe -CFLAGS "-fpic -I$(NGSPICE_SHIM)" \
	  $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/verilator_shim.cpp $(LOGIC_SOURCES) > $(COSIM_DIR)/build.log
	g++ -shared $(COSIM_DIR)/verilator_shim.o $(COSIM_DIR)/verilated.o $(COSIM_DIR)/verilated_threads.o \
	  $(COSIM_DIR)/Vlng__ALL.a -pthread -o $@
	@echo "logic: wrote $@"

clean-logic:
	rm -rf build/logic

# Run the controller through the OpenROAD flow and print its figures
.PHONY: flow
flow:
	logic/flow/run.sh build/flow
