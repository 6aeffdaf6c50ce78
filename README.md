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

RESULTS_TABLE

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), xschem, ngspice 45 with its Icarus bridge (`ivlng`), Icarus Verilog, Yosys with read_slang, tclsh and Python 3 with numpy, scipy and pytest, and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which `make test` prints.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, compiles the controller, and runs the whole circuit at tt: calibration on refr, then readings of 10 kOhm and 20 kOhm, with the trim code and ready |
| `make test` | builds everything from source, runs the noise integrator's tests, the controller's Icarus tests and `signoff run` on `signoff/milcor.toml`, and prints `signoff/pending` |
| `.ci/run` | installs what the tests use and calls `make test` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells in xschem: bias, exc, pga, integrator, comparator, clkgen |
| netlist/ | milcor_core.spice (the analog blocks with estimated wire loads), milcor.spice (core plus the controller through d_cosim) |
| rtl/ | controller: milcor_seq.sv (sequencer), milcor_search.sv (start-up search), milcor_ctrl.sv (top) |
| noise/ | noise integrator: fits the .noise spectrum and integrates the CMS transfer function |
| benches/ | ngspice decks, one per bench |
| signoff/ | milcor.toml, the locked limits, and the pending list |
| tests/ | Icarus tests of the controller, tests of the noise integrator, test inputs |
| doc/ | design review table and design failures |

## CPU time

CPU_TABLE
