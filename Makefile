# ginkgo-bridge build and tests

SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: setup rtl test-rtl test-python convert bridge comparator bootstrap signoff test cdac

# Install the Python test runner
setup:
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

# Regenerate the DAC netlist
cdac:
	$(PYTHON) scripts/gen_cdac.py

# Compile the controller for d_cosim
rtl:
	@mkdir -p build
	iverilog -g2012 -Wall -o build/ginkgo_cosim.vvp rtl/ginkgo_ctrl.sv benches/cosim/ginkgo_cosim.sv
	iverilog -g2012 -Wall -o build/bridge_cosim.vvp rtl/ginkgo_ctrl.sv benches/cosim/ginkgo_cosim.sv benches/cosim/bridge_cosim.sv

# Run the controller testbench; a failure not listed in signoff/pending fails
test-rtl:
	@mkdir -p build
	@iverilog -g2012 -Wall -o build/test_ctrl.vvp rtl/ginkgo_ctrl.sv tests/test_ctrl.sv
	@vvp -n build/test_ctrl.vvp | tee build/test_ctrl.log
	@$(PYTHON) scripts/listed_misses.py build/test_ctrl.log signoff/pending

# Run the measurement tests
test-python: setup
	$(PYTHON) -m pytest -q tests

# Run one conversion bench at the typical corner
convert: rtl
	$(SIGNOFF) sim signoff/ginkgo.toml convert --corner tt

bridge: rtl
	$(SIGNOFF) sim signoff/ginkgo.toml bridge --corner tt

comparator:
	$(SIGNOFF) sim signoff/ginkgo.toml comparator --corner tt

bootstrap:
	$(SIGNOFF) sim signoff/ginkgo.toml bootstrap --corner tt

# Run every check of the configuration and print what is still open
signoff: rtl
	$(SIGNOFF) run signoff/ginkgo.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: setup rtl test-python test-rtl signoff
