# milcor

milcor is a resistive-sensor front end for the battery-thermistor input of a PMIC on IHP SG13G2. It reads a 0 to 20 kOhm thermistor with a trimmed 3.125 uA excitation, a capacitive PGA of gain 8, and correlated multiple sampling (CMS) in one up/down switched-capacitor integrator: M samples with the excitation on minus M with it off, each weighted 1/M by the number of sampling units that transfer. The reading is held as vout - vzero, 500 mV at 20 kOhm, for the housekeeping ADC. At every enable and every change of the bandwidth bit, a SystemVerilog controller trims the excitation by a binary search at M = 1 until the reference resistor reads 500 mV at the comparator, and only then raises ready.

The datasheet, with pins, timing, the electrical characteristics at every corner and the noise table, is doc/datasheet.rst.

```
 iref ->[bias]-> mirror gates, vcm (pga reference, sampled in reset), vzero (integrator reference, buffered)
 vdd ->[exc: cascode mirror, 6-bit trim + half step]--steer--> sense | refr | dump
                                                     |  (pin discharge to vss)
 sense/refr --[mux]--Cin--[pga x8, folded cascode]--+--[banks A/B: 2 x 16 units]--[integrator, miller, auto-zeroed]--+-- vout
                                   bw --> cap_cmim load                                                             +--[comparator]<-- vcal
 clk, en, msel[2:0], bw -->[controller: sequencer + search, d_cosim]-->[clkgen: blanking, switch drivers]--> switches
                               ready <------------------------------------------------------------------- cmp
```

## Results

The figures below are on the schematics with estimated wire loads between the blocks. The PGA and the integrator are drawn (layout/pga.tcl, layout/integrator.tcl) and are signed off on their own by `signoff run signoff/pga.toml` and `signoff run signoff/integrator.toml`, with zero DRC errors, an LVS match and their loop rows on the extracted layout. The whole circuit in signoff/milcor.toml still simulates their schematics. With the current sources now drawn in 4.8 um fingers the extraction costs little CPU time, but on the extracted integrator the unit groups' weights differ by over 2 %, because their plate wiring does not scale with the number of units, and the gain error at tt rose to 1.87 % (doc/failures.rst, unit-group weights on the extracted integrator). The noise row is also run on both blocks extracted, in `signoff run signoff/core.toml`, which gave 27.3, 24.9 and 31.8 uV at tt, ss_cold and ff_hot (32.9 uV at ff_hot on the schematics); signoff counts that row as met on the schematic because the bias and excitation cells around the two blocks are not drawn. The channel model's own figures are in doc/model.rst.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical: 10 kOhm reading at M = 8 after trim | 2 % FS | 0.329 % FS | | | met |
| function | 2 % FS | 0.329 % FS | 0.182 % FS | 0.408 % FS | met |
| gain_error: 20 kOhm after trim, M = 8 | 2 % | 0.644 % | 0.578 % | 0.108 % | met |
| gain_error_stretch: the same against the stretch limit | 1 % | 0.644 % | 0.578 % | 0.108 % | met |
| gain_error_mismatch: 5 samples at tt | 2 % | 0.130 % to 0.546 % | | | met |
| supply_current while converting, bench current excluded | 18 uA | 15.42 uA | | | met |
| offset: sense pin shorted, worst of M = 1 and 16, 5 samples | 250 uV | 90.6 to 110.0 uV | 40.8 to 51.9 uV | 153.5 to 199.5 uV | met |
| linearity: 0, 5, 10, 15 and 20 kOhm at M = 8 | 0.5 % FS | 0.123 % FS | 0.079 % FS | 0.462 % FS | met |
| noise: M = 8, high bandwidth, with the offset store's kT/C | 40 uV | 27.94 uV | 25.30 uV | 32.92 uV | met |
| pga_phase_margin, bw = 0 / 1 | 55 deg | 92.8 / 93.1 deg | 101.3 / 103.7 deg | 92.4 / 93.0 deg | met |
| integrator_phase_margin | 55 deg | 70.1 deg | 71.1 deg | 67.4 deg | met |
| pga_settling: 2 pi fC T_CMS at bw = 0 / 1 (project row) | at least 6 | 8.47 / 9.63 | 9.65 / 11.24 | 7.87 / 8.95 | met |
| pga_reset_phase_margin, worse bw (project row) | 55 deg | 63.9 deg | 59.0 deg | 65.4 deg | met |
| vzero_phase_margin (project row) | 55 deg | 90.7 deg | 91.3 deg | 90.7 deg | met |
| exc_span_low / exc_span_high, codes 0 and 63 (project rows) | -15 % / +15 % | -15.44 / 15.53 % | -15.68 / 15.20 % | -15.27 / 15.76 % | met |
| exc_step_max / exc_step_min (project rows) | 0.5 % / 0.476 % | 0.492 / 0.492 % | 0.490 / 0.490 % | 0.493 / 0.492 % | met |
| exc_step_max_mismatch: largest trim step over 5 samples (project row) | 0.5 % | 0.511 % to 0.629 % | | | unmet, listed |
| weights_m: 20 kOhm at M = 2, 4, 8 and 16 against M = 1 (project row) | 1 % | 0.014 % to 0.147 % | | | met |
| weights_bw: 20 kOhm at M = 8, bw = 0, against M = 1 (project row) | 1 % | 0.006 % | | | met |
| open_sense: sense pin open (project row) | above 500 mV | 909.7 mV | | | met |
| comparator_offset: trip point above vcal on the integrator output in hold, mean of both approaches (project row) | within 1.225 mV | 1.535 mV | 1.255 mV | 1.442 mV | unmet, listed |
| comparator_hysteresis: trip point after a low decision less that after a high one (project row) | within 0.61 mV | 0.09 mV | 0.03 mV | -0.03 mV | met |
| comparator_decision: strobe to output at half a trim step past the trip point (project row) | 2500 ns | 74 ns | 67 ns | 97 ns | met |
| comparator_decides: both half-step decisions correct within the strobe (project row) | 1 | 1 | 1 | 1 | met |
| clkgen_open_order: smallest gap between opening zero, summing-node and sampling switches (project row) | above 0 ns | 0.16 ns | 0.13 ns | 0.17 ns | met |
| clkgen_close_order: the same on closing, in the reverse order (project row) | above 0 ns | 0.30 ns | 0.37 ns | 0.26 ns | met |
| clkgen_bank_overlap: the two banks' sampling gates (project row) | above 0 ns | 4.82 ns | 6.60 ns | 4.30 ns | met |
| clkgen_transfer_overlap: outgoing and incoming transfers on the summing node (project row) | above 0 ns | 5.57 ns | 7.54 ns | 4.96 ns | met |
| clkgen_control_margin: phase inputs inside the shortest blank (project row) | above 0 ns | 0.87 ns | 1.28 ns | 0.68 ns | met |
| clkgen_delay: clk to the last switch closed (project row) | 50 ns | 6.86 ns | 9.38 ns | 5.97 ns | met |

Every figure in this table is on the schematics and comes from the `signoff run signoff/milcor.toml` of `.ci/run` in a clean clone of commit 787fa99 with an empty HOME, which printed them into build/signoff/milcor/spec/table.md and values.csv. The offset row meets the specification everywhere and the 125 uV aim at tt and ss_cold but not at ff_hot. The crossings of these rows are in doc/crossings.rst. The comparator bench drives the comparator from the integrator in hold with the ADC on vout, and the clkgen bench drives the clock generator from standard-cell flip-flops on clk_ctrl through a sample, down and up sequence of both banks, with the integrator's switch gates as its load.

The channel model's rows come from the model bench (benches/model.tcl), which simulates the blocks at the corner, runs the model on their parameters and runs the whole circuit on transistors for the comparison. Its figures below come from the same CI run of commit 787fa99 (doc/model.rst has the block figures and the whole noise table).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| model_agreement: calibrated 10 kOhm reading, model against transistors | 1 % FS | 0.273 % FS | 0.054 % FS | 0.360 % FS | met |
| noise_best_m: lowest model noise over M and bw (stretch), at M = 16, bw = 0 | 30 uV | 23.7 uV | 20.9 uV | 27.0 uV | met |
| model_midscale: the model's calibrated 10 kOhm reading (project row) | 2 % FS | 0.601 % FS | 0.127 % FS | 0.767 % FS | met |

The flicker noise of the PGA's .noise spectrum, fitted from a few hundred hertz up to fC/4, has an exponent E of 0.974 +- 0.007 at tt, 0.963 +- 0.002 at ss_cold and 1.005 +- 0.002 at ff_hot in the same CI run. E exceeds 1 only at ff_hot, and there by 0.005, so on this process the PGA's 1/f noise is close to the E = 1 of the plain 1/f law, and the model's noise table has its lowest figure at M = 16 at every corner.

The logic bench around the channel model (tests/logic/tb_logic.sv, run by the logic bench) gives logic.failures = 0 in 26 cases, from `signoff sim signoff/milcor.toml logic`. signoff/pending lists every unmet row and every part that is not built.

The controller is taken from its RTL through the stock OpenROAD flow (ORFS) on the PDK's standard cells by `make flow`, which runs flow/run.tcl with flow/config.mk and flow/constraint.sdc into build/flow. Yosys reads the SystemVerilog through slang, and the flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners together, with the 200 kHz clock and a 5 % derate, early and late. The routed block is a die of 188.5 um square with 491 cells besides fill. The figures below were printed by `signoff sim signoff/milcor.toml flow`, which ran the whole flow in 224 s of wall time and 279 s of CPU time on two threads. The kit's minimal KLayout deck, run once on the routed GDS through the flow's `make drc`, flagged only its 15 density and coverage rules, which are judged on the whole chip with its metal fill.

| Row | Limit | Figure | Status |
|---|---|---|---|
| flow_slack: worst setup and hold slack at the slow and fast corners | 0 ns | 0.117 ns (hold at fast, with 2997.3 ns of setup slack at slow) | met |
| flow_violations: routing DRC errors, antenna violations and unrouted nets | 0 | 0 | met |
| flow_electrical: slew, capacitance and fanout violations (project row) | 0 | 0 | met |

The flow's power report, at its default switching activity, gives the controller 1.98 uW at the slow corner and 2.61 uW at the fast corner (flow.power_uw is the larger), which is 1.8 uA and 2.0 uA from the supply. The supply_current figure above does not contain it, because the controller runs in d_cosim.

## Drawn blocks

| Block | Script | Area | Loop row on the extracted layout, tt / ss_cold / ff_hot |
|---|---|---|---|
| PGA | layout/pga.tcl | 34615 um^2 | phase margin 90.9 / 97.5 / 90.6 deg at bw = 0 and 91.0 / 99.3 / 90.9 deg at bw = 1 |
| integrator | layout/integrator.tcl | 46705 um^2 | phase margin 69.0 / 70.0 / 66.3 deg, worst of transfer at M = 16, hold and auto-zero |

The figures come from `signoff run signoff/pga.toml` and `signoff run signoff/integrator.toml` on the sources of commit 7f522bc.

The PGA's input pair is one row of 18 fingers (dummy, 4 A, 8 B, 4 A, dummy), and Cin and Cf are a 5 x 5 array of 200 fF units with Cf in the centre and a ring of dummies. The integrator's banks and Cf are 48 units of 8.2 um in an 8 x 6 array, each group point-symmetric about the centre and bank B mirrored from bank A, inside a ring of 32 dummy units. Pictures: doc/pga_layout.png and doc/integrator_layout.png (`make doc/pga_layout.png doc/integrator_layout.png`). A planted layout fault (the input pair's drains exchanged) is caught by LVS in signoff/pga.toml.

The current sources are drawn in 4.8 um fingers: the PGA tail as one row of 18 and the integrator's M0 and M6 as rows of 2 and 8. They mirror a diode of the same finger width in the bias cell (M6, fed from vbn), because a 4.8 um finger carries 25 % to 37 % less current per micron than the 0.3 um fingers of the iref diode, which stay as they are for the excitation array. The extracted PGA holds 38 PMOS and 29 NMOS (337 MOS with the 0.3 um tail), and the integrator 28 PMOS and 58 NMOS (236 MOS before). The new diode branch draws 0.49 uA more from the supply, which the supply_current figure above contains.

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), xschem, Magic (the PGA and integrator layouts), ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog, Yosys with read_slang, OpenROAD, tclsh with tcllib and Python 3 with numpy, scipy and pytest (and matplotlib for `make plots`, which CI does not run), the IHP SG13G2 kit under `PDK_ROOT`, and ORFS with its ihp-sg13g2 platform under `FLOW_HOME`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, compiles the controller, and runs the whole circuit at tt: calibration on refr, then readings of 10 kOhm and 20 kOhm, with the trim code and ready |
| `make layout` | runs the PGA's Magic script into build/layout (pga.mag, its subcells and pga.gds) and the integrator's into build/layout/integrator; `make doc/pga_layout.png` and `make doc/integrator_layout.png` redraw their pictures |
| `make flow` | takes the controller through ORFS into build/flow and prints its worst slack, violations and power |
| `make test` | builds everything from source, runs the noise integrator's tests, the controller's Icarus tests with the logic bench around the channel model, the model's tests, the tests of the flow's figure reader and `signoff run` on every configuration in signoff/ (milcor, pga, integrator), and prints `signoff/pending` |
| `make model-noise`, `make model-transfer`, `make model-calibration` | long records of the channel model with tests/cases/model/tt.params: noise against M and bandwidth checked against the noise integrator, readings from 0 to 20 kOhm, and the calibration over a trim spread of -15 % to +15 % (doc/model.rst) |
| `.ci/run` | installs what the tests use and calls `make test` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells in xschem: bias, exc, pga, integrator, comparator, clkgen |
| netlist/ | milcor_core.spice (the analog blocks with estimated wire loads), milcor.spice (core plus the controller through d_cosim) |
| rtl/ | controller: milcor_seq.sv (sequencer), milcor_search.sv (start-up search), milcor_ctrl.sv (top) |
| flow/ | ORFS configuration, constraints and hooks of the controller, and the script that reads its figures |
| model/ | real-number channel model with seeded 1/f^E noise, its Icarus harness and runner (model/run.tcl) |
| noise/ | noise integrator: fits the .noise spectrum and integrates the CMS transfer function |
| layout/ | Magic Tcl scripts of the PGA and integrator layouts, and the scripts that draw their pictures in doc/ |
| benches/ | ngspice decks, one per bench |
| signoff/ | milcor.toml, the locked limits, pga.toml and integrator.toml for the drawn blocks, and the pending list |
| crossings/ | the configuration of the passive-against-transistor crossings |
| tests/ | Icarus tests of the controller, the logic bench around the channel model, tests of the noise integrator and of the model, test inputs |
| doc/ | design review table, design failures, corner crossings and layout pictures |

## CPU time

The whole circuit holds 489 transistors (324 of them in the clock generator, standard cells counted by their transistors), 66 MIM capacitors and 6 poly resistors. A transient of the whole circuit costs about 2 s of CPU per microsecond of circuit time at tt with KLU and gear integration (a one-frame run of 60 us took 124 s). In the CI run named below, a 540 us system run took about 6 minutes of wall time, about 0.7 s per microsecond. In a 30 us start-up at tt, 90 % of the CPU time went into evaluating the devices, and nearly all timepoints lay within 100 ns of a clock edge. The system and linearity benches run with a charge tolerance of 3e-14 C, which cut that start-up's iterations from 12352 to 9171 and moved their figures at tt by under a tenth of their margins. The offset bench keeps the default, because its figures moved by up to 30 uV. With the PGA and the integrator extracted in their earlier 0.3 um fingers, a transient took about twice the CPU time, because the extraction holds one device for every drawn finger. In 4.8 um fingers a system run at tt took 8.4 minutes against 7.2 on the schematics. The profile and the ways tried to cut the time (a toggle-driven delay line, larger charge tolerances, restoring trtol) are in doc/failures.rst.

| Bench | Runs in `signoff run` | Transient | Minutes per run | Minutes in all |
|---|---|---|---|---|
| system | 3 corners + 5 samples | 540 us | 5.7 to 6.4 | 49 |
| offset | 3 corners x 5 samples | 345 us | 5.5 to 6.0 | 87 |
| linearity | 3 corners | 745 us | 9.8 to 10.6 | 31 |
| weights | tt, 5 runs | 195 to 335 us | 3.2 to 5.2 | 20 |
| open | tt | 195 us | 4.4 | 4.4 |
| model | 3 corners | block runs, 460 us whole circuit, model runs | 6.5 to 7.3 | 21 |
| model_reading | 3 corners | block runs, model runs | 2.2 to 2.5 | 7.1 |
| exc, loops, noise, logic | 3 corners (exc with 5 samples at tt, logic once) | ac, noise, dc | under 0.3 | 2.7 |
| comparator, clkgen | 3 corners | 15 runs of 6.4 us; one of 20 us | 0.3 to 0.5 | 2.6 |
| flow | once | ORFS, two threads | 2.5 | 2.5 |
| planted faults | 4 rows rerun on patched copies | as their benches | | 4.7 (wall) |

The minutes are wall time of single-threaded ngspice runs while eight shared the 8 cores, taken from the run folders of the clean-clone `.ci/run` of commit 787fa99. That whole CI run took 36 minutes on 8 cores, against the 30 minutes that CI aims at. Its runs are about three times shorter than in the landed CI of commit a4fdd35 (76 minutes, with system runs of 21 minutes). Only the system and linearity benches changed their options since (the larger charge tolerance), and the cause of the rest was not traced.
