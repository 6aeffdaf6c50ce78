PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK = ihp-sg13g2
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS = bias exc pga integrator comparator clkgen
NETLISTS = $(CELLS:%=build/xschem/%.spice)
RTL = rtl/milcor_seq.sv rtl/milcor_search.sv rtl/milcor_ctrl.sv

.PHONY: all run netlists rtl layout test test-noise test-rtl test-flow test-model flow signoff pending transfer crossings \
	model-noise model-transfer model-calibration plots clean

all: run

# whole circuit at tt: start-up trim on refr, then readings of 10 kohm and 20 kohm
run: netlists rtl layout
	signoff sim signoff/milcor.toml system --corner tt --samples 0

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

build/layout/pga.mag: layout/pga.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pga.tcl </dev/null
	@test -f build/layout/pga.gds || { echo "magic wrote no pga.gds"; exit 1; }

# the integrator writes into its own folder, since each script clears its folder's .mag files
build/layout/integrator/integrator.mag: layout/integrator.tcl layout/draw.tcl layout/extblock.py
	PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator.tcl </dev/null
	@test -f build/layout/integrator/integrator.gds || { echo "magic wrote no integrator.gds"; exit 1; }

doc/integrator_layout.png: build/layout/integrator/integrator.mag layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py build/layout/integrator/integrator.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@ 1400 820

doc/pga_layout.png: build/layout/pga.mag layout/layout_png.py
	$(PYTHON_EXE) layout/layout_png.py build/layout/pga.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@ 1000 900

test: netlists rtl layout test-noise test-rtl test-flow test-model signoff pending

test-noise:
	$(PYTHON) -m pytest -q tests/noise

test-rtl:
	tclsh tests/rtl/run.tcl

test-flow:
	tclsh tests/flow/run.tcl

# controller through ORFS into build/flow, then its slack, violations and power
flow:
	tclsh flow/run.tcl

test-model:
	$(PYTHON) -m pytest -q tests/model

# long records of the channel model with tests/cases/model/tt.params, recorded in doc/model.rst
model-noise:
	tclsh model/tables.tcl noise

model-transfer:
	tclsh model/tables.tcl transfer

model-calibration:
	tclsh model/tables.tcl calibration

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs, and any verdict other than pass or open fails the target
signoff: netlists rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# one frame with the sense pin shorted at m = 1 and 16, vout - vzero logged every cycle
transfer: netlists rtl layout
	@mkdir -p build/transfer
	for corner in tt ff_hot ss_cold; do \
		signoff sim signoff/milcor.toml transfer --corner $$corner --at msel=0,4 > build/transfer/$$corner.log 2>&1 || exit 1; \
	done
	@grep -h "^transfer\|^Not" build/transfer/*.log

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES = exc pga_loop pga_reset_loop vzero_loop int_loop noise comparator clkgen

crossings: netlists rtl layout
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/milcor.toml $$bench --corner ss_cold > build/crossings/$$bench.ss_cold.log 2>&1; \
		signoff sim signoff/milcor.toml $$bench --corner ff_hot --at vdd=1.08 > build/crossings/$$bench.ff_hot_1v08.log 2>&1; \
		signoff sim crossings/milcor.toml $$bench --corner ss_bcs > build/crossings/$$bench.ss_bcs.log 2>&1; \
		signoff sim crossings/milcor.toml $$bench --corner ff_wcs > build/crossings/$$bench.ff_wcs.log 2>&1; \
	done
	@grep -h "^row" build/crossings/*.log

# datasheet plots, each from a named run; the linearity log comes from a signoff run of milcor
PLOTS = doc/transfer.png doc/noise.png doc/pga_loop.png
LINEARITY_LOG ?= build/signoff/milcor/spec/linearity/tt/run.log
LINEARITY_RUN ?= signoff run of signoff/milcor.toml in this tree ($(LINEARITY_LOG))
PGA_LOOP = build/signoff/pga.sim.pga_loop/spec/pga_loop

plots: $(PLOTS)

build/plots/model_transfer.txt: model/milcor_channel.sv model/tb_reading.sv model/tables.tcl tests/cases/model/tt.params $(RTL)
	@mkdir -p build/plots
	tclsh model/tables.tcl transfer > $@.part && mv $@.part $@

build/plots/model_noise.txt: model/milcor_channel.sv model/milcor_noise.sv model/tb_reading.sv model/tables.tcl tests/cases/model/tt.params $(RTL)
	@mkdir -p build/plots
	tclsh model/tables.tcl noise > $@.part && mv $@.part $@

doc/transfer.png: build/plots/model_transfer.txt doc/plots/transfer.py
	$(PYTHON) doc/plots/transfer.py --model $< --model-run "make model-transfer, tests/cases/model/tt.params, noise-free" \
		--bench $(LINEARITY_LOG) --bench-run "$(LINEARITY_RUN)" $@

doc/noise.png: build/plots/model_noise.txt doc/plots/noise.py
	$(PYTHON) doc/plots/noise.py --model $< --model-run "make model-noise, tests/cases/model/tt.params, seed 1" $@

doc/pga_loop.png: doc/plots/pga_loop.py benches/pga_cell_loop.sp netlists layout
	signoff sim signoff/pga.toml pga_loop --corner tt
	$(PYTHON) doc/plots/pga_loop.py --bw0 $(PGA_LOOP)/tt_bw_0/pga_loop_gain.txt --bw1 $(PGA_LOOP)/tt_bw_1/pga_loop_gain.txt \
		--run "signoff sim signoff/pga.toml pga_loop --corner tt, extracted PGA" $@

pending:
	@echo "signoff/pending, the rows, cells and faults not yet met or built:"
	@cat signoff/pending

clean:
	rm -rf build
