# milcor

milcor is a resistive-sensor front end for the battery-thermistor input of a PMIC on IHP SG13G2. It reads a 0 to 20 kOhm thermistor with a trimmed 3.125 uA excitation, a capacitive PGA of gain 8, and correlated multiple sampling (CMS) in one up/down switched-capacitor integrator: M samples with the excitation on minus M with it off, each weighted 1/M by the number of sampling units that transfer. The reading is held as vout - vzero, 500 mV at 20 kOhm, for the housekeeping ADC. At every enable and every change of the bandwidth bit, a SystemVerilog controller trims the excitation by a binary search at M = 1 until the reference resistor reads 500 mV at the comparator, and only then raises ready.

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

Every figure below is on the schematic with estimated wire loads. The PGA and the integrator are drawn (layout/pga.tcl, layout/integrator.tcl) and each is signed off on its own by `signoff run signoff/pga.toml` and `signoff run signoff/integrator.toml`, but the rows below still simulate their schematics. On the extracted integrator, its loop phase margin is 68.0 deg at tt, 69.2 deg at ss_cold and 65.2 deg at ff_hot. Unmarked figures come from one `signoff run signoff/milcor.toml` in a clean clone of the sources that this table describes; figures marked "sim" come from `signoff sim signoff/milcor.toml BENCH --corner C` on the same sources. Nothing here comes from the channel model, which is not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical: 10 kOhm reading at M = 8 after trim | 2 % FS | 0.81 % FS | | | met |
| function | 2 % FS | 0.81 % FS | 0.30 % FS | 2.45 % FS | unmet at ff_hot |
| gain_error: 20 kOhm after trim, M = 8 | 2 % | 0.33 % | 0.61 % | 0.66 % | met |
| gain_error_mismatch: 5 samples at tt | 2 % | 0.04 % to 0.82 % | | | met |
| supply_current while converting | 18 uA | 16.2 uA | | | met |
| offset: sense pin shorted, worst of M = 1 and 16, 5 samples | 250 uV | 723 uV to 796 uV | 452 uV to 484 uV | 1841 uV to 2067 uV | unmet |
| linearity: 0 to 20 kOhm, M = 1 | 0.5 % FS | 0.36 % FS | 0.18 % FS | 0.85 % FS | unmet at ff_hot |
| noise: M = 8, high bandwidth | 40 uV | 25.4 uV (sim) | 23.1 uV (sim) | 30.1 uV (sim) | met |
| pga_phase_margin, bw = 0 and 1 | 55 deg | 92.7, 93.3 deg (sim) | 99.7, 103.8 deg (sim) | 92.4, 93.1 deg (sim) | met |
| pga_reset_phase_margin: in reset, worst of no bank and a sampling bank, bw = 0 and 1 (project row) | 55 deg | 65.3, 64.0 deg (sim) | 59.9, 58.9 deg (sim) | 66.7, 65.4 deg (sim) | met |
| vzero_phase_margin: vzero buffer into 10 pF, the banks and the ADC (project row) | 55 deg | 92.7 deg (sim) | 93.3 deg (sim) | 92.7 deg (sim) | met |
| integrator_phase_margin | 55 deg | 69.1 deg | 70.4 deg | 66.6 deg | met |
| logic_reset | 0 | 0 | | | met |
| weights_m: 20 kOhm at M = 2 to 16 against M = 1 (project row) | 1 % | 1.12 % (sim), M = 16 reads 482.8 mV against 488.2 mV | | | unmet |
| weights_bw: 20 kOhm at M = 8, bw = 0, against M = 1 (project row) | 1 % | 1.27 % (sim) | | | unmet |
| open_sense (project row) | above 500 mV | 909 mV | | | met |
| exc span, code 0 and 63 (project rows) | -15 %, +15 % | -15.4 %, +15.5 % | -15.7 %, +15.2 % | -15.3 %, +15.8 % | met |
| exc largest and smallest step (project rows) | 0.476 % to 0.5 % | 0.492 % | 0.490 % | 0.493 % | met |
| pga_settling, 2 pi fC T_CMS at bw = 0 (project row) | 6 | 7.6 (sim) | 8.6 (sim) | 7.1 (sim) | met |

The model, logic-bench and flow rows (model_agreement, noise_best_m, logic_bench, flow_slack, flow_violations) have no figure yet. signoff/pending lists them with every unmet row and every part that is not built.

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), xschem, Magic (the PGA and integrator layouts), ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog, Yosys with read_slang, tclsh and Python 3 with numpy, scipy and pytest, and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, compiles the controller, and runs the whole circuit at tt: calibration on refr, then readings of 10 kOhm and 20 kOhm, with the trim code and ready |
| `make layout` | runs the PGA's Magic script into build/layout (pga.mag, its subcells and pga.gds) and the integrator's into build/layout/integrator; `make doc/pga_layout.png` and `make doc/integrator_layout.png` redraw their pictures |
| `make test` | builds everything from source, runs the noise integrator's tests, the controller's Icarus tests and `signoff run` on `signoff/milcor.toml` and `signoff/pga.toml`, and prints `signoff/pending` |
| `.ci/run` | installs what the tests use and calls `make test` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells in xschem: bias, exc, pga, integrator, comparator, clkgen |
| netlist/ | milcor_core.spice (the analog blocks with estimated wire loads), milcor.spice (core plus the controller through d_cosim) |
| rtl/ | controller: milcor_seq.sv (sequencer), milcor_search.sv (start-up search), milcor_ctrl.sv (top) |
| noise/ | noise integrator: fits the .noise spectrum and integrates the CMS transfer function |
| layout/ | Magic Tcl scripts of the PGA and integrator layouts, and the scripts that draw their pictures in doc/ |
| benches/ | ngspice decks, one per bench |
| signoff/ | milcor.toml, the locked limits, and the pending list |
| tests/ | Icarus tests of the controller, tests of the noise integrator, test inputs |
| doc/ | design review table and design failures |

## CPU time

The whole circuit holds 549 transistors (364 of them in the clock generator, standard cells counted by their transistors), 66 MIM capacitors and 6 poly resistors, against the plan's estimate of about 500 devices. A transient costs 1.0 to 2.0 s of CPU per microsecond of circuit time with KLU and gear integration, two to three times the plan's estimate of 0.65 s.

| Bench | Runs in `signoff run` | Transient | Minutes per run, longest | Minutes in all | Plan's minutes in all |
|---|---|---|---|---|---|
| system | 3 corners + 5 samples | 540 us | 13.4 | 106 | 48 |
| offset | 5 samples x 3 corners | 345 us | 6.5 | 90 | 45 |
| linearity | 3 corners | 400 us | 6.6 | 20 | 11 |
| weights | tt | 860 us | 14 | 14 | |
| open | tt | 195 us | 3.2 | 3.2 | |
| noise, pga_loop, int_loop, exc, logic | 3 corners (logic once) | ac, noise, dc | 0.2 | 0.8 | 15 |

The minutes are the wall time of each single-threaded ngspice run while eight shared the 8 cores, in the clean-clone run that gave the table of results. That is about 235 CPU minutes, and the whole `.ci/run` took 41 minutes on 8 cores (218 CPU minutes), over the 30 minutes that CI aims at. The weights run is scheduled last and sets the tail.
