# milcor

milcor is a resistive-sensor front end for the battery-thermistor input of a PMIC on IHP SG13G2. It reads a 0 to 20 kOhm thermistor with a trimmed 3.125 uA excitation, a capacitive PGA of gain 8, and correlated multiple sampling (CMS) in one up/down switched-capacitor integrator: M samples with the excitation on minus M with it off, each weighted 1/M by the number of sampling units that transfer. The reading is held as vout - vzero, 500 mV at 20 kOhm, for the housekeeping ADC. At every enable and every change of the bandwidth bit, a SystemVerilog controller trims the excitation by a binary search at M = 1 until the reference resistor reads 500 mV at the comparator, and only then raises ready.

The datasheet, with pins, timing, the electrical characteristics at every corner and the noise table, is doc/datasheet.rst.

```
 iref ->[bias]-> mirror gates, vcm -> low-pass -> vzero (buffered reference of the integrator, and of the pga, sampled in reset)
 vdd ->[exc: cascode mirror, 6-bit trim + half step]--steer--> sense | refr | dump
                                                     |  (pin discharge to vss)
 sense/refr --[mux]--Cin--[pga x8, folded cascode]--+--[banks A/B: 2 x 16 units]--[integrator, miller, auto-zeroed]--+-- vout
                                   bw --> cap_cmim load                                                             +--[comparator]<-- vcal
 clk, en, msel[2:0], bw -->[controller: sequencer + search, d_cosim]-->[clkgen: blanking, switch drivers]--> switches
                               ready <------------------------------------------------------------------- cmp
```

## Results

The whole circuit in signoff/milcor.toml runs the PGA and the integrator from their extracted layouts (layout/pga.tcl and layout/integrator.tcl, extracted by Magic with their wiring capacitance), and the bias, excitation, comparator and clock generator cells from their xschem netlists with estimated wire loads between the blocks. signoff prints these whole-circuit figures as "on the schematic", because part of the netlist is schematic, and its note names the cells that are. The drawn blocks are also signed off on their own by `signoff run signoff/pga.toml` and `signoff run signoff/integrator.toml`, with zero DRC errors, an LVS match and their loop rows on the extraction.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical: 10 kOhm reading at M = 8 after trim | 2 % FS | 0.089 % FS | | | met |
| function | 2 % FS | 0.089 % FS | 0.125 % FS | 0.279 % FS | met |
| gain_error: 20 kOhm after trim, M = 8 | 2 % | 0.129 % | 0.013 % | 0.833 % | met |
| gain_error_stretch: the same against the stretch limit | 1 % | 0.129 % | 0.013 % | 0.833 % | met, gates nothing |
| gain_error_mismatch: 5 samples at tt | 2 % | 0.010 % to 0.682 % | | | met |
| held_function: 10 kOhm at M = 8, worst single instant while ready is high (project row) | 2 % FS | 0.139 % FS | 0.168 % FS | 0.343 % FS | met |
| held_gain_error: 20 kOhm at M = 8, worst single instant while ready is high (project row) | 2 % | 0.137 % | 0.020 % | 0.898 % | met |
| held_gain_error_mismatch: the same, 5 samples at tt (project row) | 2 % | 0.056 % to 0.691 % | | | met |
| supply_current while converting, bench current excluded | 18 uA | 15.21 uA | | | met |
| offset: sense pin shorted, worst single instant while ready is high, worst of M = 1 and 16, 5 samples | 250 uV | 60.3 to 74.3 uV | 71.3 to 109.1 uV | 34.0 to 62.3 uV | met |
| linearity: 0, 5, 10, 15 and 20 kOhm at M = 8 | 0.5 % FS | 0.111 % FS | 0.169 % FS | 0.266 % FS | met |
| noise: M = 8, high bandwidth, every term counted | 40 uV | 55.2 uV | 49.0 uV | 64.4 uV | unmet, listed |
| pga_phase_margin, bw = 0 / 1 | 55 deg | 92.3 / 92.5 deg | 100.6 / 102.8 deg | 92.2 / 92.7 deg | met |
| integrator_phase_margin, worst of transfer, hold and auto-zero | 55 deg | 67.7 deg | 68.3 deg | 65.5 deg | met |
| pga_settling: 2 pi fC T_CMS at bw = 0 / 1 (project row) | at least 6 | 7.27 / 8.16 | 8.42 / 9.66 | 6.55 / 7.33 | met |
| pga_hold_phase_margin: no bank, reset open, as in LAST and HOLD, bw = 0 / 1 (project row) | 55 deg | 89.9 / 89.8 deg | 90.0 / 90.0 deg | 90.1 / 90.4 deg | met |
| pga_reset_phase_margin, worse bw (project row) | 55 deg | 59.4 deg | 55.2 deg | 60.3 deg | met |
| vzero_phase_margin (project row) | 55 deg | 91.2 deg | 91.6 deg | 91.2 deg | met |
| exc_span_low / exc_span_high, codes 0 and 63 (project rows) | -15 % / +15 % | -15.44 / 15.53 % | -15.68 / 15.20 % | -15.27 / 15.76 % | met |
| exc_step_max / exc_step_min (project rows) | 0.5 % / 0.476 % | 0.492 / 0.492 % | 0.490 / 0.490 % | 0.493 / 0.492 % | met |
| exc_step_max_mismatch: largest trim step over 5 samples (project row) | 0.5 % | 0.525 % to 0.593 % | | | unmet, listed |
| integrator_unit_weights: every M against M = 1 from the up weights, integrator cell alone (project row) | 0.25 % | 0.137 % | 0.109 % | 0.191 % | met |
| weights_m: 20 kOhm at M = 2, 4, 8 and 16 against M = 1 (project row) | 1 % | 0.277 % to 0.469 % | | | met |
| weights_bw: 20 kOhm at M = 8, bw = 0, against M = 1 (project row) | 1 % | 0.275 % | | | met |
| held_weights_m / held_weights_bw: the same at the worst single instant while ready is high (project rows, see below) | 1 % | 0.324 % to 0.516 % / 0.322 % | | | met |
| open_sense: sense pin open (project row) | above 500 mV | 925.8 mV | | | met |
| comparator_offset: trip point above vcal on the integrator output in hold, mean of both approaches (project row) | within 1.225 mV | 1.261 mV | 0.997 mV | 1.256 mV | unmet, listed |
| comparator_hysteresis: trip point after a low decision less that after a high one (project row) | within 0.61 mV | -0.03 mV | 0.03 mV | 0.03 mV | met |
| comparator_decision: strobe to output at half a trim step past the trip point (project row) | 2500 ns | 74 ns | 67 ns | 88 ns | met |
| comparator_decides: both half-step decisions correct within the strobe (project row) | 1 | 1 | 1 | 1 | met |
| clkgen_open_order: smallest gap between opening zero, summing-node and sampling switches (project row) | above 0 ns | 0.23 ns | 0.27 ns | 0.28 ns | met |
| clkgen_close_order: the same on closing, in the reverse order (project row) | above 0 ns | 0.95 ns | 1.07 ns | 1.17 ns | met |
| clkgen_bank_overlap: the two banks' sampling gates (project row) | above 0 ns | 6.09 ns | 8.18 ns | 5.52 ns | met |
| clkgen_transfer_overlap: outgoing and incoming transfers on the summing node (project row) | above 0 ns | 8.28 ns | 10.97 ns | 7.56 ns | met |
| clkgen_control_margin: phase inputs inside the shortest blank (project row) | above 0 ns | 1.66 ns | 2.22 ns | 1.47 ns | met |
| clkgen_delay: clk to the last switch closed (project row) | 50 ns | 10.44 ns | 13.74 ns | 9.75 ns | met |

Every figure in this table comes from the `signoff run signoff/milcor.toml` of `.ci/run` in a clean clone of commit e48e244 with an empty HOME, which printed them into build/signoff/milcor/spec/table.md and values.csv. Every bench that instantiates the PGA or the integrator simulated its extraction. The ADC may sample the held reading at any instant while ready is high, so the system bench prints the worst single instant over that time (the held rows) beside its mean over 10 to 30 us after ready rises, and the offset bench takes its figure at the worst single instant. The rows held_weights_m and held_weights_bw were added after that run, and their figures come from `signoff sim signoff/milcor.toml weights --corner tt` on commit f4256a3, whose weights_m and weights_bw figures equal the CI run's. The offset row meets the 125 uV aim at every corner, and linearity holds 0.25 % FS at tt and ss_cold but reads 0.266 % FS at ff_hot. The crossings in doc/crossings.rst were run on the schematics before the core was drawn and have not been run again.

The noise row counts every source that the reading samples, each printed by the noise bench at the corner (uV at the input, .noise estimates, since ngspice has no periodic noise analysis):

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| PGA through the CMS weighting (cms) | 18.9 | 17.4 | 22.8 |
| excitation on the pin (exc) | 7.8 | 7.9 | 7.7 |
| kT/C of the sampling bank (ktc) | 10.3 | 9.1 | 11.9 |
| vzero, sampled by every unit (vzero) | 7.6 | 7.3 | 7.9 |
| integrator noise across the moving units at the end of each transfer (transfer) | 10.3 | 9.7 | 11.8 |
| integrator noise in hold, as the ADC samples it through 1 kOhm and 2 pF (hold) | 17.3 | 17.6 | 19.9 |
| integrator noise frozen on the offset store at the end of auto-zero (store) | 45.3 | 38.7 | 53.1 |
| total | 55.2 | 49.0 | 64.4 |

The store's term dominates. The auto-zero opens with the OTA as a follower, so the 2 pF store freezes the OTA's own noise up to the follower's bandwidth, and that error reaches vout three times. The vcm low-pass, a Miller capacitor switched in for hold and auto-zero, and a set of integrator variants were tried (doc/failures.rst), and the best of them reads 58.8 uV at ff_hot on the schematic. The row is listed in signoff/pending.

The channel model's rows come from the model bench (benches/model.tcl), which simulates the blocks at the corner, runs the model on their parameters and runs the whole circuit on transistors for the comparison. Its figures below come from the same CI run of commit e48e244 (doc/model.rst has the block figures). The model now takes the noise bench's vzero, transfer, hold and store terms, so its noise table holds the whole count.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| model_agreement: calibrated 10 kOhm reading, model against transistors | 1 % FS | 0.524 % FS | 0.069 % FS | 0.501 % FS | met |
| noise_best_m: lowest model noise over M and bw (stretch), at M = 8, bw = 0 | 30 uV | 51.1 uV | 45.2 uV | 58.6 uV | missed, gates nothing |
| model_midscale: the model's calibrated 10 kOhm reading (project row) | 2 % FS | 0.435 % FS | 0.194 % FS | 0.222 % FS | met |

The flicker noise of the PGA's .noise spectrum, fitted from a few hundred hertz up to fC/4, has an exponent E of 0.942 +- 0.004 at tt, 0.925 +- 0.006 at ss_cold and 0.965 +- 0.003 at ff_hot in the same CI run, so E does not exceed 1 at any corner. The kit's PSP models set the flicker exponent to 1.0.

The logic bench around the channel model (tests/logic/tb_logic.sv, run by the logic bench) gives logic.failures = 0 in 26 cases in the same CI run. signoff/pending lists every unmet row and every part that is not built.

The controller is taken from its RTL through the stock OpenROAD flow (ORFS) on the PDK's standard cells by `make flow`, which runs flow/run.tcl with flow/config.mk and flow/constraint.sdc into build/flow. Yosys reads the SystemVerilog through slang, and the flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners together, with the 200 kHz clock and a 5 % derate, early and late. The routed block is a die of 188.2 um square with 484 cells besides fill. The figures below were printed by `signoff sim signoff/milcor.toml flow` on commit 2d95ad7, which ran the whole flow in 107 s of wall time and 151 s of CPU time on two threads. The kit's minimal KLayout deck, run once on the routed GDS through the flow's `make drc`, flagged only its 15 density and coverage rules, which are judged on the whole chip with its metal fill.

| Row | Limit | Figure | Status |
|---|---|---|---|
| flow_slack: worst setup and hold slack at the slow and fast corners | 0 ns | 0.0977 ns (hold at fast, with 2997.0 ns of setup slack at slow) | met |
| flow_violations: routing DRC errors, antenna violations and unrouted nets | 0 | 0 | met |
| flow_electrical: slew, capacitance and fanout violations (project row) | 0 | 0 | met |

The flow's power report, at its default switching activity, gives the controller 1.98 uW at the slow corner and 2.60 uW at the fast corner (flow.power_uw is the larger), which is 1.8 uA and 2.0 uA from the supply. The supply_current figure above does not contain it, because the controller runs in d_cosim.

## Drawn blocks

| Block | Script | Area | Loop row on the extracted layout, tt / ss_cold / ff_hot |
|---|---|---|---|
| PGA | layout/pga.tcl | 34615 um^2 | phase margin 90.9 / 97.5 / 90.6 deg at bw = 0 and 91.0 / 99.3 / 90.9 deg at bw = 1 |
| integrator | layout/integrator.tcl | 45712 um^2 | phase margin 69.1 / 70.1 / 66.5 deg, worst of transfer at M = 16, hold and auto-zero |

The figures come from `signoff run signoff/pga.toml` and `signoff run signoff/integrator.toml` in the same CI run of commit e48e244, both SIGNOFF PASS.

The PGA's input pair is one row of 18 fingers (dummy, 4 A, 8 B, 4 A, dummy), and Cin and Cf are a 5 x 5 array of 200 fF units with Cf in the centre and a ring of dummies. The integrator's banks and Cf are 48 units of 8.2 um in an 8 x 6 array, each group point-symmetric about the centre and bank B mirrored from bank A, inside a ring of 32 dummy units. Every unit is wired alike, so that each group's wiring scales with its units: each right plate drops straight to a metal4 track under its column and leaves by a band below the array, each left plate drops through the same via stack beside its unit to a metal2 track and leaves by a band above, and a vss metal3 plane, vss metal5 strips between the units and vss lines between the two banks' left-plate tracks keep one group's plates off another's. The cell-only int_weights bench reads the up weights of all ten groups within 0.09 %, 0.09 % and 0.11 % of each other at tt, ss_cold and ff_hot (the integrator_unit_weights row above). Pictures: doc/pga_layout.png and doc/integrator_layout.png (`make doc/pga_layout.png doc/integrator_layout.png`). A planted layout fault (the input pair's drains exchanged) is caught by LVS in signoff/pga.toml.

The current sources are drawn in 4.8 um fingers: the PGA tail as one row of 18 and the integrator's M0 and M6 as rows of 2 and 8. They mirror a diode of the same finger width in the bias cell (M6, fed from vbn), because a 4.8 um finger carries 25 % to 37 % less current per micron than the 0.3 um fingers of the iref diode, which stay as they are for the excitation array. The extracted PGA holds 38 PMOS and 29 NMOS (337 MOS with the 0.3 um tail), and the integrator 28 PMOS and 58 NMOS (236 MOS before). The new diode branch draws 0.49 uA more from the supply, which the supply_current figure above contains.

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), xschem, Magic (the PGA and integrator layouts), ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog, Yosys with read_slang, OpenROAD, tclsh with tcllib and Python 3 with numpy, scipy and pytest (and matplotlib for `make plots`, which CI does not run), the IHP SG13G2 kit under `PDK_ROOT`, and ORFS with its ihp-sg13g2 platform under `FLOW_HOME` (/opt/orfs/flow by default), which times its steps with GNU time (/usr/bin/time). `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which `make test` prints.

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

The whole clean-clone `.ci/run` of commit e48e244 took 30 min 49 s of wall time on 8 cores and 189.7 CPU minutes (11301 s of user and 80 s of system time, from /usr/bin/time around `bash .ci/run`), against the 200 CPU minutes that a 2-core machine allows within CI's two hours. The clock generator holds 297 transistors (262 in standard cells). Its blanking delay line is a chain of single skewed stages that clk and its complement pull back at once on the falling edge, so the line returns within a gate delay instead of rippling, and its static controls have no output buffers of their own. The transient benches stop just after their last reading or, where they judge the held output, just after ready falls, and the model bench's whole-circuit run ends after its 10 kOhm reading at 396 us. The weights bench starts its second frame at the same cycle with or without a bw change. The system and linearity benches run with a charge tolerance of 3e-14 C (doc/failures.rst, where a whole-circuit transient spends its time).

| Bench | Runs in `signoff run` | Transient | Minutes per run | Minutes in all |
|---|---|---|---|---|
| offset | 3 corners x 5 samples | 342 us | 4.2 to 5.1 | 67.6 |
| system | 3 corners + 5 samples | 542 us | 5.2 to 5.4 | 42.6 |
| linearity | 3 corners | 746 us | 8.8 to 9.5 | 27.6 |
| model | 3 corners | block runs, 396 us whole circuit, model runs | 5.8 to 6.1 | 17.9 |
| weights | tt, 5 runs | 196 to 336 us (201 to 341 us since commit f4256a3) | 2.7 to 4.2 | 16.8 |
| model_reading | 3 corners | block runs, model runs | 1.9 to 2.0 | 5.7 |
| open | tt | 186 us | 4.3 | 4.3 |
| int_weights | 3 corners | integrator cell alone | 1.1 to 1.3 | 3.6 |
| exc, loops, noise, logic | 3 corners (exc with 5 samples at tt, logic once) | ac, noise, dc | under 0.4 | 3.7 |
| comparator, clkgen | 3 corners | 15 runs of 6.4 us; one of 20 us | 0.3 to 0.4 | 2.2 |
| flow | once | ORFS, two threads | 3.0 | 3.0 |
| planted faults | 4 rows rerun on patched copies | as their benches | | 3.9 (wall) |

The minutes are wall time of single-threaded runs while up to eight shared the 8 cores, from the time stamps of the run folders of that CI run, so they overstate each run's own CPU time a little.
