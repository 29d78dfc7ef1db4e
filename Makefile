# Kelmag channel

export PDK ?= sky130A
export PDK_ROOT ?= /opt/pdk

CELLS := bias core steer dcm_amp refgen comparator magfet returns ota cmfb intcap
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all convert netlists fixtures test clean

# Convert +25 mT at tt and print the code
all: convert

convert: netlists rtl layout
	signoff sim signoff/kelmag.toml convert_pos --corner tt

netlists: $(NETLISTS)

# Netlist each cell with its sub-blocks
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

# Netlist the schematic cells that the drawn core's bench holds as its own subcircuits
FIXTURES := bias steer dcm_amp

fixtures: $(FIXTURES:%=build/fixtures/%.spice)

build/fixtures/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/fixtures $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/fixtures -N $*.spice $<
	@test -s $@

# Run the whole sign-off, as CI does: the drawn core and the crossings beside the channel
test: netlists rtl layout fixtures
	@status=0; \
	echo "test: scripts"; $(MAKE) --no-print-directory check-scripts || status=1; \
	rm -f build/core_signoff.status build/crossings_signoff.status; \
	echo "test: signoff run signoff/core.toml and signoff/crossings.toml, beside kelmag"; \
	(signoff run signoff/core.toml > build/core_signoff.log 2>&1; echo $$? > build/core_signoff.status) & \
	(signoff run signoff/crossings.toml > build/crossings_signoff.log 2>&1; echo $$? > build/crossings_signoff.status) & \
	echo "test: signoff run signoff/kelmag.toml"; signoff run signoff/kelmag.toml || status=1; \
	wait; \
	for name in core crossings; do \
	  echo "test: signoff run signoff/$$name.toml"; cat build/$${name}_signoff.log; \
	  [ "$$(cat build/$${name}_signoff.status 2>/dev/null)" = 0 ] || { echo "test: signoff run signoff/$$name.toml failed"; status=1; }; \
	done; \
	echo "test: open items in signoff/pending"; cat signoff/pending; exit $$status

.PHONY: rtl

rtl: build/rtl/kelmag_seq.vvp

# Compile the sequencer image for d_cosim
build/rtl/kelmag_seq.vvp: rtl/kelmag_seq_cosim.sv rtl/kelmag_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s kelmag_seq_cosim -o $@ $^

# Compile the real-number model with the sequencer and its conversion testbench
.PHONY: model

MODEL_SOURCES := $(shell cat rtl/model/model.f)

model: build/model/model_tb.vvp

build/model/model_tb.vvp: rtl/model/model.f $(MODEL_SOURCES) rtl/kelmag_seq.sv benches/model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -s model_tb -o $@ $(MODEL_SOURCES) rtl/kelmag_seq.sv benches/model_tb.sv

clean:
	rm -rf build

.PHONY: crossings

CROSSINGS_CONFIG := signoff/crossings.toml
CROSSINGS_ALL = $(shell python3 -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('$(CROSSINGS_CONFIG)', 'rb'))['corner']))")
CROSSINGS_BENCHES = $(shell python3 -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('$(CROSSINGS_CONFIG)', 'rb'))['bench']))")
CROSSINGS ?= $(CROSSINGS_ALL)

# Run the block benches at the crossings and record them, outside CI
crossings: netlists rtl layout
	@echo "crossings: $(CROSSINGS_BENCHES) at $(CROSSINGS)"
	@status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS) -j 2 --out build/signoff/crossings || status=$$?; \
	python3 scripts/crossings_record.py $(CROSSINGS_CONFIG) build/signoff/crossings $(CROSSINGS) doc/crossings.md || status=$$?; \
	exit $$status

.PHONY: linearity check-scripts

LINEARITY_CORNERS ?= slow_cold,fast_hot
LINEARITY_FIELDS ?= -0.05,-0.0375,-0.025,-0.0125,0,0.0125,0.025,0.0375,0.05

# Convert nine fields at 512 clocks on transistors and record the INL, outside CI
linearity: netlists rtl layout
	@echo "linearity: fields $(LINEARITY_FIELDS) T at $(LINEARITY_CORNERS)"
	@status=0; \
	signoff sim linearity/linearity.toml linearity --corner $(LINEARITY_CORNERS) --at field=$(LINEARITY_FIELDS) -j 2 --out build/signoff/linearity || status=$$?; \
	python3 scripts/linearity_record.py build/signoff/linearity $(LINEARITY_CORNERS) $(LINEARITY_FIELDS) doc/linearity.md || status=$$?; \
	exit $$status

# Test the project's own scripts
check-scripts:
	@status=0; \
	python3 tests/test_inl.py || status=1; \
	python3 tests/test_agreement.py || status=1; \
	python3 tests/test_model_params.py || status=1; \
	python3 tests/test_netlist_compare.py || status=1; \
	exit $$status

.PHONY: compare-netlists

COMPARE_REF ?= HEAD
COMPARE_CELLS ?= $(CELLS)

# Compare each cell's netlist with the one at COMPARE_REF, device for device
compare-netlists:
	python3 scripts/netlist_compare.py --ref $(COMPARE_REF) $(COMPARE_CELLS)

.PHONY: logic flow

# Check the sequencer around the model, and its reset
logic:
	benches/logic.sh

# Place and route the sequencer and time its corners
flow:
	flow/run.sh

.PHONY: layout layout-png

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/core.gds

# Draw the core from the kit's devices
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/core.tcl < /dev/null
	@test -s $@

# Picture of the drawn core
layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core_layout.png 1200

.PHONY: datasheet

VENV := build/venv
MATPLOTLIB := matplotlib==3.11.2

# Install the plotting library into the project's own environment
$(VENV)/.ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $(MATPLOTLIB)
	@touch $@

# Write doc/datasheet.md and its plots from the outputs of the last make test
datasheet: $(VENV)/.ready
	$(VENV)/bin/python scripts/datasheet.py $(if $(DATASHEET_RUN),--run "$(DATASHEET_RUN)")
