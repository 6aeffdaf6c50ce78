PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS = bias exc pga integrator comparator clkgen
NETLISTS = $(CELLS:%=build/xschem/%.spice)
RTL = rtl/milcor_seq.sv rtl/milcor_search.sv rtl/milcor_ctrl.sv

.PHONY: all run netlists rtl layout test test-noise test-rtl signoff pending clean

all: run

# whole circuit at tt: start-up trim on refr, then readings of 10 kohm, 20 kohm and an open pin
run: netlists rtl
	signoff sim signoff/milcor.toml system --corner tt

netlists: $(NETLISTS)

# xschem can exit 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

rtl: build/rtl/milcor_ctrl.vvp build/rtl/milcor_seq.vvp

build/rtl/milcor_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s milcor_ctrl $(RTL)

build/rtl/milcor_seq.vvp: rtl/milcor_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s milcor_seq rtl/milcor_seq.sv

# pga and integrator layouts from their Magic scripts, and pictures of them in doc/
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/pga.mag build/layout/integrator/integrator.mag

build/layout/pga.mag: layout/pga.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pga.tcl </dev/null
	@test -f build/layout/pga.gds || { echo "magic wrote no pga.gds"; exit 1; }

# the integrator writes into its own folder, since each script clears its folder's .mag files
build/layout/integrator/integrator.mag: layout/integrator.tcl layout/extblock.py
	PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl </dev/null
	@test -f build/layout/integrator/integrator.gds || { echo "magic wrote no integrator.gds"; exit 1; }

doc/integrator_layout.png: build/layout/integrator/integrator.mag layout/integrator_png.py
	$(PYTHON_EXE) layout/integrator_png.py build/layout/integrator/integrator.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@

doc/pga_layout.png: build/layout/pga.mag layout/pga_png.py
	$(PYTHON_EXE) layout/pga_png.py build/layout/pga.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@

test: netlists rtl layout test-noise test-rtl signoff pending

test-noise:
	$(PYTHON) -m pytest -q tests/noise

test-rtl:
	tclsh tests/rtl/run.tcl

signoff: netlists rtl layout
	signoff run signoff/milcor.toml
	signoff run signoff/pga.toml
	signoff run signoff/integrator.toml

pending:
	@echo "signoff/pending, the rows, cells and faults not yet met or built:"
	@cat signoff/pending

clean:
	rm -rf build
