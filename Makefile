# easbridge build, tests and sign-off

PYTHON ?= python3
# Python with the klayout module
PYTHON_EXE ?= python3
RATIO ?= 5
SPAN ?= 10
BUILD := build/logic
RTL := rtl/eb_clock_gate.sv rtl/eb_controller.sv
# typical Liberty, for the kit's clock-gating cell
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all build deps test convert crossings offset_crossings signoff layout picture flow clean model-sweeps model-transfer model-dense table-check

all: build

# compile the controller, its co-simulation wrapper and the model, and synthesise the controller
build:
	mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/eb_cosim.vvp $(RTL) benches/logic/eb_cosim.sv
	iverilog -g2012 -o $(BUILD)/eb_model.vvp $(RTL) model/eb_model.sv benches/logic/eb_conversion_tb.sv
	yosys -q -l $(BUILD)/synth.log -p "read_liberty -lib $(LIBERTY); read_slang $(RTL); synth -top eb_controller; check -assert"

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

# offset over the sign-off's samples at each process, supply end and temperature end
offset_crossings: layout
	$(PYTHON) scripts/crossings.py offset --jobs $(JOBS)

signoff: layout
	signoff run signoff/easbridge.toml

# Long model sweeps at tt with parameters from block runs, outside CI, summarised in
# doc/model_sweeps.md. The inl bench prints no inl_pct in these runs, so signoff's
# verdict is ignored and the summary requires the sweep's own result instead.
model-sweeps: model-transfer model-dense table-check

model-transfer: layout
	rm -f build/model_sweeps/transfer.json
	-signoff sim signoff/easbridge.toml inl --corner tt --at transfer_points=4001
	$(PYTHON) scripts/sweep_summary.py transfer

model-dense: layout
	rm -f build/model_sweeps/dense.json
	-signoff sim signoff/easbridge.toml inl --corner tt --at dense_points=1001
	$(PYTHON) scripts/sweep_summary.py dense

# the stepped front-end table against separate runs of two of its ratios
table-check: layout
	rm -f build/model_sweeps/table_check.json
	-signoff sim signoff/easbridge.toml inl --corner tt --at table_check_mvv=10
	$(PYTHON) scripts/sweep_summary.py table_check

# draw the front end into build/gds/eb_frontend.gds
layout:
	$(PYTHON_EXE) layout/eb_frontend.py

# route the controller with the stock flow into build/flow
flow:
	$(PYTHON) flow/run_flow.py build/flow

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
