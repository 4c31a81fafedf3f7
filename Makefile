# ginkgo-bridge build and tests

SIGNOFF ?= signoff
PYTHON ?= python3
VERILATOR ?= verilator

.PHONY: setup rtl model-build test-python convert bridge comparator bootstrap array sweep model model-balance model-compare agreement logic reset flow plots signoff test cdac layout layout-plot

# Install the Python test runner
setup:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

# Regenerate the DAC netlist
cdac:
	$(PYTHON) scripts/gen_cdac.py

# Draw the DAC array into build/layout/cdac.gds with KLayout's Python
layout:
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/cdac.py

# Plot the DAC array into doc/cdac_layout.png
layout-plot: layout
	$${PYTHON_EXE:-/opt/eda/bin/python3} layout/plot_cdac.py

# Compile the controller for d_cosim
rtl:
	@mkdir -p build
	iverilog -g2012 -Wall -o build/ginkgo_cosim.vvp rtl/ginkgo_ctrl.sv benches/cosim/ginkgo_cosim.sv
	iverilog -g2012 -Wall -o build/bridge_cosim.vvp rtl/ginkgo_ctrl.sv benches/cosim/ginkgo_cosim.sv benches/cosim/bridge_cosim.sv

# Compile the model testbench with Verilator into build/model
model-build: build/model/model_bench

# The stamp lists the sources of a build, and the scripts refuse a binary built from other
# ones. -O1 builds faster than Verilator's default -Os and runs faster too. The object folder
# holds 160 MB of precompiled headers, and is removed so that the fault runs' copies of build/
# stay small.
build/model/model_bench build/model/agreement: build/model/%: rtl/ginkgo_ctrl.sv model/ginkgo_model.sv benches/model/%.sv
	@mkdir -p build/model
	@rm -f $@.sha256
	$(VERILATOR) --binary --timing -Wno-fatal --build-jobs 3 --top-module $* \
	  -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1" --Mdir $@.obj -o ../$* \
	  $^ > $@.log 2>&1 || { tail -n 40 $@.log; exit 1; }
	@grep -E '^%Warning' $@.log || true
	@rm -rf $@.obj
	sha256sum $^ > $@.sha256

build/model/model_bench: benches/model/transitions.sv

# Run the measurement tests
test-python: setup
	$(PYTHON) -m pytest -q tests

# Run one conversion bench at the typical corner
convert: rtl layout
	$(SIGNOFF) sim signoff/ginkgo.toml convert --corner tt

bridge: rtl layout
	$(SIGNOFF) sim signoff/ginkgo.toml bridge --corner tt --samples 2

# Step the C_C codes of the drawn array at the typical corner
array: layout
	$(SIGNOFF) sim signoff/cdac.toml cdac --corner tt

# Sweep the input over the whole range at tt and ff_hot, too long for CI
sweep: rtl layout
	$(SIGNOFF) sim benches/long.toml sweep --corner tt
	$(SIGNOFF) sim benches/long.toml sweep --corner ff_hot

comparator:
	$(SIGNOFF) sim signoff/ginkgo.toml comparator --corner tt

# Run the real-number model on two mismatch seeds at the typical corner
model: layout model-build
	$(SIGNOFF) sim signoff/ginkgo.toml model --corner tt --samples 2

# Run the model testbench with the transfer at the noiseless balance, outside CI, on two mismatch
# seeds at one corner
BALANCE_CORNER ?= tt

model-balance: layout model-build
	$(SIGNOFF) sim benches/long.toml model --corner $(BALANCE_CORNER) --samples 2

# Run the model in Icarus and in Verilator on the parameters of the last make model, and
# compare every record
COMPARE_PARAMETERS ?= build/signoff/ginkgo.sim.model/spec/model/tt/model_parameters.txt

model-compare: build/model/model_bench build/model/agreement
	$(PYTHON) scripts/model_compare.py $(COMPARE_PARAMETERS)

# Convert five inputs on the transistors and on the model at the typical corner
agreement: rtl layout
	$(SIGNOFF) sim signoff/ginkgo.toml agreement --corner tt

# Run the logic and reset testbenches of the controller in Icarus
logic:
	bash benches/logic/logic.sh

reset:
	bash benches/logic/reset.sh

# Take the controller through the stock OpenROAD flow into build/flow
flow:
	bash flow/run.sh

# Draw the datasheet plots from the model and the layout, outside CI
plots: layout
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/plots.py

bootstrap:
	$(SIGNOFF) sim signoff/ginkgo.toml bootstrap --corner tt

# Run every check of both configurations and print what is still open
signoff: rtl layout model-build
	$(SIGNOFF) run signoff/cdac.toml
	$(SIGNOFF) run signoff/ginkgo.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: setup rtl layout test-python signoff
