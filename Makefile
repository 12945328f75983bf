VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
BLOCKS := input_buffer gain_cell output_stage bias_dac
CORNER ?= tt
RUNS ?= build/signoff/faiga/spec
NOISE_RUN ?= $(RUNS)/noise/$(CORNER)
CROSSINGS := slow_cold_vmax fast_hot_vmin slow_rbcs_cold slow_rbcs_hot fast_rwcs_cold fast_rwcs_hot

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PARAMS ?= model/faiga_tt.params

.PHONY: all typical test model-check model-params eye signoff blocks corners crossings pattern plots codestep datasheet layout clean

all: test signoff

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

pattern: tests/cases/pam4_prbs7.spice

tests/cases/pam4_prbs7.spice: tests/cases/make_pam4.py
	python3 $< --output $@

typical: $(VENV)/done tests/cases/pam4_prbs7.spice build/gds/faiga_core.gds
	signoff sim signoff/faiga.toml function --corner tt

test: $(VENV)/done model-check
	$(PYTHON) -m pytest -q tests

build/model/check.vvp: model/faiga.sv model/check.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

# vvp exits non-zero on a fatal error, and the PASS line guards against a bench that stops early
model-check: build/model/check.vvp
	vvp -n $< +params=tests/cases/model.params > build/model/check.log; status=$$?; \
	cat build/model/check.log; [ $$status -eq 0 ] && grep -qx PASS build/model/check.log

# the committed typical parameters are copied from the last signoff run's model bench
model-params: $(RUNS)/model/tt/faiga.params
	{ echo "# copied by make model-params from the model bench at tt of the signoff run of $$(date -r $< +%F), extracted core"; cat $<; } > model/faiga_tt.params

eye: $(VENV)/done
	$(PYTHON) -m measure.eye $(PARAMS) --build build/model/eye --plot doc/plots/eye.png

layout: build/gds/faiga_core.gds

build/gds/faiga_core.gds: layout/faiga_core.py
	$(KLAYOUT_PYTHON) layout/faiga_core.py $@

signoff: $(VENV)/done tests/cases/pam4_prbs7.spice build/gds/faiga_core.gds
	signoff run signoff/faiga_core.toml
	signoff run signoff/faiga.toml

blocks:
	for block in $(BLOCKS); do scripts/run_block.sh benches/blocks/$$block.sp tt || exit 1; done

corners:
	for corner in $(CORNERS); do for block in $(BLOCKS); do \
	  echo "$$block $$corner"; scripts/run_block.sh benches/blocks/$$block.sp $$corner || exit 1; done; done

crossings: $(VENV)/done
	failed=; for corner in $(CROSSINGS); do \
	  for block in $(BLOCKS); do echo "$$block $$corner"; \
	    scripts/run_block.sh benches/blocks/$$block.sp $$corner || failed="$$failed $$block/$$corner"; done; \
	  for bench in ac thd; do echo "$$bench $$corner"; \
	    scripts/run_block.sh benches/$$bench.sp $$corner measure.$$bench || failed="$$failed $$bench/$$corner"; done; done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

plots: $(VENV)/done build/gds/faiga_core.gds
	$(PYTHON) -m measure.plots doc/plots --ac $(RUNS)/ac/$(CORNER) --model $(RUNS)/model/$(CORNER) --wakeup $(RUNS)/wakeup/$(CORNER)
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/faiga_core.gds doc/plots/core_layout.png

codestep: $(VENV)/done
	scripts/run_block.sh benches/codestep.sp $(CORNER) measure.codestep
	$(PYTHON) -m measure.plots doc/plots --codestep build/blocks/codestep/$(CORNER)

datasheet: plots eye
	$(PYTHON) -m measure.plots doc/plots --return-loss $(RUNS)/sp/$(CORNER) --noise $(NOISE_RUN) \
	  --codestep build/blocks/codestep/$(CORNER)

clean:
	rm -rf build
