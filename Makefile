# ==============================================================================
# Makefile    Benches, tests and sign-off of the UWB receiver
# ==============================================================================

CONFIG       := signoff/receiver.toml
CORNER       ?= typical
BENCH        ?= pattern
PYTHON       ?= python3
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: pattern bench crossings ber linearity layout pex pictures model-test pytest signoff test clean

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------

# Every bench of the receiver simulates the drawn core from its extraction.
pattern: pex
	signoff sim $(CONFIG) pattern --corner $(CORNER)

bench: pex
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block benches and the whole-receiver pattern at the corner crossings, into doc/crossings.rst
crossings: pex
	$(PYTHON) tools/crossings.py 4

# 1 dB compression of the transistors at typical and slow_hot
linearity: pex
	$(PYTHON) tools/linearity.py doc/linearity.csv doc/compression.csv

# bit error rate of the model at typical and slow_hot, into doc/ber.csv and doc/ber.png
ber: pex
	$(PYTHON) -c "import matplotlib" 2> /dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/ber.py doc/ber.csv doc/ber.png

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: build/gds/multiplier.gds build/gds/integrator.gds build/lvs/multiplier.sp build/lvs/integrator.sp

build/gds/%.gds: layout/%.py layout/cell.py circuits/%.sp
	@mkdir -p build/gds
	klayout -zz -r $<

# The drawn cells are compared with their schematics less the estimated wire
# capacitors (Cw...), which stand in for the wiring that the layout draws.
build/lvs/%.sp: circuits/%.sp
	@mkdir -p build/lvs
	sed '/^Cw/d' $< > $@

# Magic's netlist through signoff extract, each device's fingers merged into one
# instance; the receiver simulates these, the block configurations Magic's own
pex: build/pex/multiplier.spice build/pex/integrator.spice

build/pex/%.spice: build/gds/%.gds build/lvs/%.sp circuits/%.sp tools/pex.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/pex.py build/extracted/$*.spice circuits/$*.sp $@

pictures: layout
	klayout -zz -r layout/picture.py

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

MODEL_SOURCES := model/receiver_parameters.sv model/frontend.sv model/template.sv \
                 model/multiplier.sv model/integrate_dump.sv model/output_stage.sv \
                 model/receiver_model.sv model/symbol_driver.sv

build/model/run_model: $(MODEL_SOURCES) model/run_model.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

build/model/receiver_model_tb: $(MODEL_SOURCES) model/receiver_model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

model-test: build/model/receiver_model_tb build/model/run_model
	vvp -n build/model/receiver_model_tb +params=tests/cases/model_typical.par
	tests/model_harness.sh

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout pex
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

test: pytest model-test signoff

clean:
	rm -rf build
