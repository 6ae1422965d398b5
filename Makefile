PYTHON ?= python3
CONFIG := signoff/onadcclock.toml
BUILD := build
CORNER ?= tt

.PHONY: all setup loop osc divider loop-full rtl unit rtl-test cosim-test dac-check signoff test plots clean

all: setup loop

setup:
	@for tool in ngspice iverilog vvp signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@if ! $(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null; then \
	  if command -v apt-get >/dev/null && ! $(PYTHON) -m pip --version >/dev/null 2>&1; then apt-get update && apt-get install -y python3-pip; fi; \
	  $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt; fi

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

osc: setup
	signoff sim $(CONFIG) osc --corner $(CORNER)

divider: setup
	signoff sim $(CONFIG) divider --corner $(CORNER)

loop-full: setup rtl
	$(PYTHON) benches/loop_full.py --corner $(CORNER)

rtl: $(BUILD)/rtl/integrator.vvp

$(BUILD)/rtl/integrator.vvp: rtl/integrator.sv rtl/integrator_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/integrator_cosim.sv rtl/integrator.sv

$(BUILD)/rtl/test_integrator.vvp: rtl/integrator.sv tests/rtl/test_integrator.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tests/rtl/test_integrator.sv rtl/integrator.sv

rtl-test: $(BUILD)/rtl/test_integrator.vvp
	vvp -n $< | tee $(BUILD)/rtl/test_integrator.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/rtl/test_integrator.log

cosim-test: rtl
	sh tests/rtl/cosim_smoke.sh $(BUILD)/cosim

dac-check:
	$(PYTHON) blocks/gen_dac.py --check

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: setup dac-check unit rtl-test cosim-test signoff
	@echo "signoff/pending:"; cat signoff/pending

plots: setup
	$(PYTHON) doc/plots.py

clean:
	rm -rf $(BUILD)
