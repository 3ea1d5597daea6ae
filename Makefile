# easbridge build, tests and sign-off

PYTHON ?= python3
# Python with the klayout module
PYTHON_EXE ?= python3
RATIO ?= 5
SPAN ?= 10
BUILD := build/logic

.PHONY: all build deps test convert crossings signoff layout picture clean

all: build

# compile the controller, its co-simulation wrapper and the model, and synthesise the controller
build:
	mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/eb_cosim.vvp rtl/eb_controller.sv benches/logic/eb_cosim.sv
	iverilog -g2012 -o $(BUILD)/eb_model.vvp rtl/eb_controller.sv model/eb_model.sv benches/logic/eb_conversion_tb.sv
	yosys -q -l $(BUILD)/synth.log -p "read_slang rtl/eb_controller.sv; synth -top eb_controller; check -assert"

# install the Python packages that the scripts and tests import
deps:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

test: deps build
	$(PYTHON) -m pytest -q tests
	cd scripts && $(PYTHON) logic_bench.py

convert: layout
	signoff sim signoff/easbridge.toml conversion --corner tt --at ratio_mvv=$(RATIO) --at span_mvv=$(SPAN)

# each block's shortest bench and one conversion at the corner crossings, into doc/crossings.md
crossings: build
	$(PYTHON) scripts/crossings.py $(BENCHES)

signoff: layout
	signoff run signoff/easbridge.toml

# draw the front end into build/gds/eb_frontend.gds
layout:
	$(PYTHON_EXE) layout/eb_frontend.py

# picture of the drawn front end for the documents
picture: layout
	klayout -zz -r layout/plot_layout.py

clean:
	rm -rf build

# long sweeps outside CI, recorded in doc/sweeps.md; JOBS is signoff sim -j
JOBS ?= 3
.PHONY: offset_sweep agreement_sweep

# offset over 30 mismatch samples at every corner
offset_sweep: layout
	$(PYTHON) scripts/sweeps.py offset --jobs $(JOBS) $(if $(REFERENCE),--reference $(REFERENCE))

# 32-cycle conversions against the model over both spans at every corner
agreement_sweep: layout
	$(PYTHON) scripts/sweeps.py model_agreement --jobs $(JOBS)
