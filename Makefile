CONFIG := signoff/onadcclock.toml
BUILD := build
VENV := $(BUILD)/venv
CORNER ?= tt

# python3 from build/venv, for the recipes and for the benches that signoff starts
SYSTEM_PATH := $(subst $(abspath $(VENV))/bin:,,$(PATH))
export PATH := $(abspath $(VENV))/bin:$(SYSTEM_PATH)
export MPLCONFIGDIR ?= $(abspath $(BUILD))/matplotlib
PYTHON := $(VENV)/bin/python3

.PHONY: all setup loop osc divider loop-full rtl unit rtl-test synth-check cosim-test dac-check signoff test plots clean

all: setup loop

setup:
	@for tool in ngspice iverilog vvp yosys signoff; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }
	@if ! $(PYTHON) -c "" 2>/dev/null; then \
	  rm -rf $(VENV); export PATH='$(SYSTEM_PATH)'; \
	  if ! python3 -c "import venv, ensurepip" 2>/dev/null; then \
	    command -v apt-get >/dev/null || { echo "$$(command -v python3) has no venv module with ensurepip"; exit 1; }; \
	    apt-get update && apt-get install -y python3-venv || exit 1; fi; \
	  echo "python3 -m venv --system-site-packages $(VENV)"; \
	  python3 -m venv --system-site-packages $(VENV) || exit 1; fi
	@if ! cmp -s requirements.txt $(VENV)/requirements.txt; then \
	  $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt && cp requirements.txt $(VENV)/requirements.txt; fi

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

# every module but the loop bench's co-simulation wrapper
LOGIC := $(filter-out rtl/integrator_cosim.sv,$(wildcard rtl/*.sv))
RTL_TESTS := $(patsubst tests/rtl/%.sv,%,$(wildcard tests/rtl/test_*.sv))

$(BUILD)/rtl/test_%.vvp: tests/rtl/test_%.sv $(LOGIC)
	@mkdir -p $(@D)
	iverilog -g2012 -s test_$* -o $@ $< $(LOGIC)

rtl-test: $(RTL_TESTS:%=$(BUILD)/rtl/%.vvp)
	@status=0; for test in $(RTL_TESTS); do \
	  vvp -n $(BUILD)/rtl/$$test.vvp > $(BUILD)/rtl/$$test.log 2>&1; code=$$?; \
	  echo "$$test: $$(tail -1 $(BUILD)/rtl/$$test.log)"; \
	  if [ $$code -ne 0 ] || ! tail -1 $(BUILD)/rtl/$$test.log | grep -Eq '^[0-9]+ passed, 0 failed$$'; then \
	    echo "$$test failed:"; cat $(BUILD)/rtl/$$test.log; status=1; fi; done; exit $$status

# the whole logic through Yosys: no latch, no unknown module, no driver conflict
synth-check:
	@mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/pll_control.log -p "read_slang $(LOGIC) --top pll_control; synth -top pll_control; \
	  check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_*; stat" \
	  && grep -A30 '=== pll_control ===' $(BUILD)/synth/pll_control.log | grep -E ' cells$$|_DFF'

cosim-test: rtl
	sh tests/rtl/cosim_smoke.sh $(BUILD)/cosim

dac-check: setup
	$(PYTHON) blocks/gen_dac.py --check

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done

test: setup dac-check unit rtl-test synth-check cosim-test signoff
	@echo "signoff/pending:"; cat signoff/pending

plots: setup
	$(PYTHON) doc/plots.py

clean:
	rm -rf $(BUILD)
