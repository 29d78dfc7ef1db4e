# Kelmag channel

export PDK ?= sky130A
export PDK_ROOT ?= /opt/pdk

CELLS := bias core refgen comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all convert netlists test clean

# Convert +25 mT at tt and print the code
all: convert

convert: netlists rtl
	signoff sim signoff/kelmag.toml convert_pos --corner tt

netlists: $(NETLISTS)

# Netlist each cell with its sub-blocks
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s $@

# Run the whole sign-off, as CI does
test: netlists rtl
	@echo "test: signoff run signoff/kelmag.toml"
	@status=0; signoff run signoff/kelmag.toml || status=$$?; \
	echo "test: open items in signoff/pending"; cat signoff/pending; exit $$status

.PHONY: rtl

rtl: build/rtl/kelmag_seq.vvp

# Compile the sequencer image for d_cosim
build/rtl/kelmag_seq.vvp: rtl/kelmag_seq_cosim.sv rtl/kelmag_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s kelmag_seq_cosim -o $@ $^

clean:
	rm -rf build

.PHONY: layout layout-png

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/core.gds build/xschem/core_drawn.spice

# Draw the core from the kit's devices
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/core.tcl < /dev/null
	@test -s $@

# Compare the drawing without the estimated wire loads, which the extraction replaces
build/xschem/core_drawn.spice: build/xschem/core.spice
	sed '/^xwires /d' $< > $@

# Picture of the drawn core
layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core_layout.png 1200
