milcor datasheet
================

milcor is a resistive-sensor front end for the battery-thermistor input of a PMIC on IHP SG13G2. A trimmed current of 3.125 uA excites a thermistor of 0 to 20 kOhm, a capacitive PGA of gain 8 amplifies the pin voltage, and one up/down switched-capacitor integrator forms a correlated multiple sampling (CMS) reading of M samples with the excitation on minus M with it off, each weighted 1/M. The reading is held as ``vout - vzero`` for the housekeeping ADC, 500 mV at 20 kOhm. At every enable and every change of ``bw`` the controller trims the excitation against the reference resistor before it asserts ``ready``.

::

   iref -->[bias]--> mirror gates, vcm --> low-pass --> vzero (buffered reference of the integrator and the PGA)
   vdd  -->[exc: cascode mirror, 6-bit trim + half step]--steer--> sense | refr | dump
                                                         (pin discharge switch to vss)
   sense/refr -->[mux]--Cin--[PGA x8]--+--[banks A/B, 2 x 16 units]--[integrator]--+--> vout, vzero
                        bw --> cap_cmim load                                       +--[comparator]<-- vcal
   clk, en, msel[2:0], bw -->[controller: sequencer + search]-->[clkgen]--> switches
   ready <------------------------------------------------------------------- comparator

Every device is sg13_lv (MOS, cap_cmim and poly resistors) or one of the PDK's sg13g2 standard cells. The controller is synthesisable SystemVerilog (rtl/milcor_seq.sv, rtl/milcor_search.sv, rtl/milcor_ctrl.sv).

Pins
----

The supply range is 1.08 to 1.32 V and the temperature range -20 to 85 C. The conditions column gives the source and load under which every figure below was simulated.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Conditions
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - ideal supply at the pins
   * - sense
     - analog
     - thermistor to vss, 0 to 20 kOhm
     - 10 pF and 1 Ohm of board wiring
   * - refr
     - analog
     - reference resistor to vss, 20.0 kOhm
     - 10 pF and 1 Ohm of board wiring
   * - iref
     - analog
     - reference current, 1.000 uA drawn out of the pin (a PMOS diode sits between vdd and iref)
     - bench current source, excluded from the supply current
   * - vcal
     - analog
     - calibration level, 500.0 mV above vzero
     - bench source through 1 kOhm
   * - clk
     - digital input
     - 200 kHz clock, one cycle is T_CMS = 5 us
     - 1 kOhm source, 1 ns edges
   * - en
     - digital input
     - high enables, low powers the analog down and resets the controller
     - 1 kOhm source, 1 ns edges
   * - msel[2:0]
     - digital input
     - log2 M, 0 to 4 select M = 1 to 16, 5 to 7 act as 16
     - 1 kOhm source, 1 ns edges
   * - bw
     - digital input
     - 1 selects high bandwidth, 0 switches in the cap_cmim load
     - 1 kOhm source, 1 ns edges
   * - vout, vzero
     - analog output
     - held reading, ``vout - vzero = 500 mV x R / 20 kOhm``
     - 2 pF through 1 kOhm on each (housekeeping ADC input)
   * - ready
     - digital output
     - high while vout holds a calibrated reading
     - 10 fF

Operation
---------

Conversion frame
~~~~~~~~~~~~~~~~

The controller advances one state per rising edge of ``clk``, and the clock generator splits each cycle into non-overlapping phases for the switches. The sampling array has two banks of 16 units. One bank samples the PGA output for a whole cycle while the other transfers its previous sample to the integrator, so the PGA always drives one bank and has nearly a whole cycle to settle the charge kick of a fresh bank. Every sample uses all 16 units of a bank. The M setting decides how many of them transfer (16/M), and the rest are dumped to vzero. Samples taken in RESET and the settling cycles are dumped whole.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Count
     - Excitation
     - Action
   * - RESET
     - 1
     - on
     - PGA reset, integrator reset with its OTA auto-zeroed, M and bw latched
   * - SETTLE_ON
     - 1
     - on
     - PGA reset released, pin and PGA settle
   * - ON
     - M
     - on
     - samples, each transferred in the next cycle so that vout steps down
   * - SETTLE_OFF
     - 1
     - dump
     - last on transfer, discharge switch pulls the pin to vss
   * - OFF
     - M
     - off
     - samples, each transferred in the next cycle so that vout steps up
   * - LAST
     - 1
     - off
     - last off transfer
   * - HOLD
     - 8
     - off
     - integrator holds, ``ready`` high

A frame lasts 2M + 12 cycles, which is 70 us at M = 1 and 140 us at M = 8. The PGA is reset with the excitation on and inverts, so the on window is transferred down and the off window up, and ``vout - vzero`` rises with R. ``ready`` is asserted at the clock edge that enters HOLD and released at the edge that leaves it, so it is high for 40 us of every frame once the trim has passed. The reading should be taken while ``ready`` is high. The system bench reads it 10 to 30 us after the rising edge.

Start-up calibration
~~~~~~~~~~~~~~~~~~~~

``en`` resets the controller asynchronously and is synchronised by two flip-flops on its rising edge. The analog then has 8 cycles to settle while the first trial code (100000) is already applied to the excitation, which runs into the dump. Six calibration frames follow on ``refr``, each at M = 1 with a single HOLD cycle (7 cycles). The comparator is strobed in that HOLD cycle and decides trim bit 5 down to bit 0, and a bit is kept while ``vout - vzero`` is below vcal. The search therefore leaves the largest code that reads below 500 mV. The half-step branch, steered to the dump during the search, is then switched to the pin, which centres the residual error on half a step.

A result of 0 or 63 gets a seventh M = 1 frame at that code. If the comparator is still on the wrong side (above vcal at code 0, below it at code 63) the trim has failed, the controller keeps converting on ``sense`` and ``ready`` stays low until ``en`` or ``bw`` starts a new calibration. An unknown comparator output at a strobe also fails the trim in simulation.

After a good trim the normal frames on ``sense`` begin and ``ready`` rises at the first HOLD. Counted from the rising edge of ``en``, that is rising clock edge number 2M + 56, 360 us at M = 8, and a rail check adds 7 cycles. In run A the system bench at tt, with ``en`` rising at 3 us, saw ``ready`` rise at 360.0 us and again 140 us later.

Mode changes
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Event
     - Effect
   * - msel changes
     - the new code is taken once it has been the same in two consecutive cycles after synchronisation, and takes effect at the next RESET, so the running frame finishes at the old M
   * - bw changes
     - after synchronisation the running frame is abandoned, ``ready`` falls, and the calibration runs again at the new bandwidth from trial code 100000
   * - en low
     - the controller resets at once, ``ready`` falls, the analog powers down, and the next rise of ``en`` starts a new calibration

A bw change restarts the trim because the settling residue of the banks, and with it the gain, depends on the bandwidth.

Open pins
~~~~~~~~~

An open ``sense`` pin charges towards vdd while the excitation is on. The discharge switch drops it in SETTLE_OFF, the PGA clips and the reading lies above full scale (open_sense row) instead of reading as a short. An open ``refr`` pin makes every trial read above vcal, so the search ends at code 0, the rail check fails and ``ready`` stays low (logic bench case refr_open on the channel model).

Electrical characteristics
--------------------------

The view column says what was simulated. Schematic means the leaf cells as netlisted from xschem with estimated wire loads between the blocks, extracted means the drawn PGA and integrator from their Magic layouts with the other blocks on schematics, and model means the real-number channel model. A blank cell is a corner that the row does not cover or that no run here reached. The runs are:

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - A
     - ``signoff run signoff/milcor.toml`` of ``.ci/run`` in a clean clone of commit 787fa99 with an empty HOME (build/signoff/milcor/spec/table.md and values.csv)
   * - B
     - ``signoff sim signoff/milcor.toml BENCH --corner C`` (``--samples 0`` for exc) on the sources of commit 1208028, for the exc, pga_loop, pga_reset_loop, vzero_loop, int_loop, noise and logic benches
   * - C
     - ``signoff run signoff/pga.toml`` and ``signoff run signoff/integrator.toml`` on the sources of commit 7f522bc (current sources in 4.8 um fingers, 0.37 pF bandwidth load), with zero DRC errors and an LVS match on both blocks, and ``signoff run signoff/core.toml`` on the sources of commit 1208028 for the noise on the extracted blocks
   * - D
     - ``signoff sim signoff/milcor.toml flow``, from the README's flow paragraph
   * - E
     - ``make model-noise`` with tests/cases/model/tt.params, recorded in doc/model.rst, last run on the sources of commit 7f522bc with the 0.37 pF bandwidth load

Rows of the specification:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
     - Run
   * - function_typical, 10 kOhm at M = 8 after trim
     - at most 2 % FS
     - 0.329 % FS
     -
     -
     - schematic
     - A
   * - function, the same at every corner
     - at most 2 % FS
     - 0.329 % FS
     - 0.182 % FS
     - 0.408 % FS
     - schematic
     - A
   * - gain_error, 20 kOhm after trim, M = 8
     - at most 2 %
     - 0.644 %
     - 0.578 %
     - 0.108 %
     - schematic
     - A
   * - gain_error_mismatch, 5 samples
     - at most 2 %
     - 0.130 to 0.546 %
     -
     -
     - schematic
     - A
   * - gain_error_stretch (stretch)
     - at most 1 %
     - 0.644 %
     - 0.578 %
     - 0.108 %
     - schematic
     - A
   * - supply_current while converting, bench current excluded
     - at most 18 uA
     - 15.42 uA
     -
     -
     - schematic
     - A
   * - offset, sense shorted, worst of M = 1 and 16, 5 samples
     - at most 250 uV
     - 90.6 to 110.0 uV
     - 40.8 to 51.9 uV
     - 153.5 to 199.5 uV
     - schematic
     - A
   * - linearity, 0 to 20 kOhm in 5 kOhm steps, M = 8
     - at most 0.5 % FS
     - 0.123 % FS
     - 0.079 % FS
     - 0.462 % FS
     - schematic
     - A
   * - noise, M = 8, high bandwidth, 20 kOhm
     - at most 40 uV
     - 27.30 uV
     - 24.86 uV
     - 31.79 uV
     - extracted
     - C
   * - noise, the same on schematics
     - at most 40 uV
     - 27.94 uV
     - 25.30 uV
     - 32.92 uV
     - schematic
     - A
   * - noise_best_m (stretch), best M and bandwidth, each corner's own fit
     - at most 30 uV
     - 23.7 uV at M = 16, bw = 0
     - 20.9 uV at M = 16, bw = 0
     - 27.0 uV at M = 16, bw = 0
     - model
     - A
   * - noise_best_m (stretch), with tests/cases/model/tt.params
     - at most 30 uV
     - 24.56 uV at M = 16, bw = 0
     -
     -
     - model
     - E
   * - pga_phase_margin, bw = 0 / 1
     - at least 55 deg
     - 90.9 / 91.0 deg
     - 97.5 / 99.3 deg
     - 90.6 / 90.9 deg
     - extracted
     - C
   * - pga_phase_margin, whole-circuit bench, bw = 0 / 1
     - at least 55 deg
     - 92.8 / 93.1 deg
     - 101.3 / 103.7 deg
     - 92.4 / 93.0 deg
     - schematic
     - A
   * - integrator_phase_margin, worst of transfer at M = 16, hold and auto-zero
     - at least 55 deg
     - 69.0 deg
     - 70.0 deg
     - 66.3 deg
     - extracted
     - C
   * - integrator_phase_margin, whole-circuit bench
     - at least 55 deg
     - 70.1 deg
     - 71.1 deg
     - 67.4 deg
     - schematic
     - A
   * - model_agreement, calibrated mid-scale reading
     - at most 1 % FS
     - 0.273 % FS
     - 0.054 % FS
     - 0.360 % FS
     - model against schematic
     - A
   * - logic_bench, failures
     - at most 0
     - 0
     -
     -
     - RTL and model
     - B
   * - logic_reset, unknown outputs
     - at most 0
     - 0
     -
     -
     - RTL
     - B
   * - flow_slack, slow and fast library corners
     - at least 0 ns
     - 0.117 ns
     -
     -
     - routed controller
     - D
   * - flow_violations
     - at most 0
     - 0
     -
     -
     - routed controller
     - D

The specification asks for linearity on the extracted core. Every figure of the whole circuit (function, gain error, supply current, offset and linearity) comes from the schematics, because on the extracted integrator the unit groups' weights differ by over 2 % (their plate wiring does not scale with the number of units), which the integrator's layout must first correct. signoff/pending lists this. The noise row is taken on the extracted PGA and integrator with the bias and excitation cells on schematics, which are not drawn.

Rows of the project:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - View
     - Run
   * - open_sense, reading with sense open
     - above 500 mV
     - 909.7 mV
     -
     -
     - schematic
     - A
   * - model_midscale, the model's calibrated 10 kOhm reading
     - at most 2 % FS
     - 0.601 % FS
     - 0.127 % FS
     - 0.767 % FS
     - model
     - A
   * - exc_span_low, code 0 against 3.125 uA
     - at most -15 %
     - -15.44 %
     - -15.68 %
     - -15.27 %
     - schematic
     - A
   * - exc_span_high, code 63 against 3.125 uA
     - at least 15 %
     - 15.53 %
     - 15.20 %
     - 15.76 %
     - schematic
     - A
   * - exc_step_max, largest trim step
     - at most 0.5 %
     - 0.492 %
     - 0.490 %
     - 0.493 %
     - schematic
     - A
   * - exc_step_min, smallest trim step
     - at least 0.476 %
     - 0.492 %
     - 0.490 %
     - 0.492 %
     - schematic
     - A
   * - exc_step_max_mismatch, 5 samples
     - at most 0.5 %
     - 0.511 to 0.629 %, unmet
     -
     -
     - schematic
     - A
   * - pga_settling, 2 pi fC T_CMS at bw = 0 / 1
     - at least 6
     - 8.47 / 9.63
     - 9.65 / 11.24
     - 7.87 / 8.95
     - schematic
     - A
   * - pga_reset_phase_margin, worst of no bank and a bank, worse bw
     - at least 55 deg
     - 63.9 deg
     - 59.0 deg
     - 65.4 deg
     - schematic
     - A
   * - vzero_phase_margin
     - at least 55 deg
     - 90.7 deg
     - 91.3 deg
     - 90.7 deg
     - schematic
     - A
   * - weights_m, M = 2 to 16 against M = 1
     - at most 1 %
     - 0.014 to 0.147 %
     -
     -
     - schematic
     - A
   * - weights_bw, M = 8 at bw = 0 against M = 1
     - at most 1 %
     - 0.006 %
     -
     -
     - schematic
     - A
   * - flow_electrical, slew, capacitance and fanout
     - at most 0
     - 0
     -
     -
     - routed controller
     - D

The largest trim step over mismatch is unmet and listed in signoff/pending. Holding every step of a 6-bit binary trim under 0.5 % needs the 31 to 32 carry matched to about 0.1 %, and the gain error after trim, which the trim serves, stays within its limit in every run above. The extracted PGA alone (run C) gives 2 pi fC T_CMS of 7.90 / 8.88 at tt, 8.63 / 9.81 at ss_cold and 7.42 / 8.33 at ff_hot for bw = 0 / 1. The vzero buffer holds vzero at 274, 301 and 247 mV at tt, ss_cold and ff_hot (vzero_loop, run B).

Noise
-----

The channel model gives the input-referred noise of a 20 kOhm reading as the rms of 1000 frame readings at each M and bandwidth, and the noise integrator (``python3 -m noise``) estimates the same figure from the model's own spectrum through the CMS transfer function with the model's kT/C. Both use tests/cases/model/tt.params, whose PGA noise terms are the fit that the noise bench prints at tt (run B printed the same K_TH, K_1/f and E). Each model figure carries a statistical uncertainty of about 2.2 %.

.. list-table::
   :header-rows: 1

   * - M
     - bw = 0, model
     - bw = 0, estimate
     - bw = 1, model
     - bw = 1, estimate
   * - 1
     - 55.23 uV
     - 54.17 uV
     - 58.01 uV
     - 56.92 uV
   * - 2
     - 42.13 uV
     - 41.40 uV
     - 43.99 uV
     - 43.19 uV
   * - 4
     - 31.37 uV
     - 32.99 uV
     - 32.40 uV
     - 34.11 uV
   * - 8
     - 28.47 uV
     - 27.61 uV
     - 29.16 uV
     - 28.28 uV
   * - 16
     - 24.56 uV
     - 24.27 uV
     - 24.91 uV
     - 24.65 uV

The noise falls with M up to 16 at both bandwidths, so these parameters show no optimum below M = 16. Low bandwidth is 1 to 5 % quieter than high bandwidth, since the PGA's lower corner passes less of its white noise. doc/noise.png plots the table.

The transistor-level figure is the noise bench. It runs .noise on the PGA output with the excitation on the pin and on the dump, weights the dump spectrum by ``|G_CMS(f)|^2`` and the excitation's share by the average of the M on-samples, and adds the kT/C of the bank, the integrator's Cf and the offset store at the corner. It is an estimate, since ngspice has no periodic noise analysis. At M = 8 and high bandwidth it gives 27.30 / 24.86 / 31.79 uV at tt / ss_cold / ff_hot on the extracted PGA and integrator (run C), and 27.87 / 25.22 / 32.91 uV on schematics (run B). At tt the schematic figure is the root-sum-square of 19.8 uV from the CMS-weighted spectrum, 7.3 uV from the excitation and 18.2 uV of kT/C. The model's 29.16 uV at the same setting lies 4.6 % above the schematic bench at tt. Note that the model holds no noise of the excitation or the references.

Flicker exponent
~~~~~~~~~~~~~~~~

The model bench fits ``K_TH + K_1/f / f^E`` through the loop's first-order roll-off to the PGA's input-referred .noise spectrum at each corner. The fit runs from a lower edge of a few hundred hertz up to fC/4, because above fC/4 the loop's further poles bend the spectrum, and below about 1 kHz the shot noise of the gate current on the bench's open inverting input adds a 1/f^2 term, which is fitted apart and kept out of the model since the PGA's reset clears that charge in every frame. The uncertainty of E is the larger of its standard error and its change when the fit starts at the next edge up (doc/model.rst, Block runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - D
     - fit band
     - rms misfit
   * - tt
     - 0.975 +- 0.007
     - 224 Hz to 70.8 kHz
     - 0.007 dB
   * - ss_cold
     - 0.964 +- 0.002
     - 501 Hz to 70.8 kHz
     - 0.011 dB
   * - ff_hot
     - 1.011 +- 0.002
     - 501 Hz to 63.1 kHz
     - 0.004 dB

These figures were printed by ``signoff sim signoff/milcor.toml model --corner C`` on the schematics. E exceeds 1 only at ff_hot, and there by 0.011, so on this process the PGA's 1/f noise follows the plain 1/f law within about 4 % of its exponent at every corner. The kit's PSP models set the flicker exponent (EFO) to 1.0, so the simulation cannot show more than that, and a larger E on silicon would need a measured spectrum.

An earlier fit over the whole spectrum from 1 Hz to 100 MHz gave E of 0.68, 0.76 and 0.64 at tt, ss_cold and ff_hot with an rms misfit of 1.6 to 2.4 dB, because one term cannot follow both the 1/f^2 walk at low frequency and the bend above fC/4. The noise table above still uses that fit's E of 0.679 at tt (tests/cases/model/tt.params), while the model rows of the signoff run use the fit of their own corner.

Supply current
--------------

The supply current while converting at tt, with the 1 uA bench reference current subtracted, is 15.42 uA on schematics (run A, system bench, averaged over 140 us around the second reading), of which about 0.49 uA feeds the 4.8 um finger diode of the bias cell, against the specification's 18 uA. The whole trim array always flows, to the pin or to the dump.

That figure leaves out the controller, which runs in d_cosim and draws no simulated current. The flow's power report for the routed controller, at the flow's default switching activity, gives 1.98 uW at the slow library corner (1.08 V, 125 C) and 2.61 uW at the fast corner (1.32 V, -40 C), which is 1.8 and 2.0 uA from the supply (run D). These are the power tool's estimates at an assumed activity and not a simulation of the controller's own switching. Added to the analog figure at tt, the larger of them gives 17.4 uA.

Layout
------

The PGA and the integrator with their capacitors are drawn by Magic Tcl scripts (layout/pga.tcl, layout/integrator.tcl) and signed off on their own with zero DRC errors and an LVS match (run C). The bias, excitation, comparator and clock generator cells are not drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Picture
   * - PGA
     - 34615 um^2
     - doc/pga_layout.png
   * - integrator
     - 46705 um^2
     - doc/integrator_layout.png

.. image:: pga_layout.png
   :width: 500

.. image:: integrator_layout.png
   :width: 700

The PGA's input pair is one row of 18 fingers in the order dummy, 4 A, 8 B, 4 A, dummy, a common-centroid pair that shares its sources. Cin and Cf are a 5 x 5 array of 11.6 um cap_cmim units with Cf in the centre, the 8 Cin units around it and a ring of 16 dummies tied to vss. The integrator's two banks and its Cf are 48 units of 8.2 um in an 8 x 6 array inside a ring of 32 dummy units. Every unit group but the one-unit groups is point-symmetric about the array centre, bank B takes the mirror image of bank A, and the one-unit groups sit as mirrored pairs next to the centre. The integrator's input pair interleaves its two devices' fingers with the sources between them. The pictures are made by ``make doc/pga_layout.png doc/integrator_layout.png``.

Plots
-----

``make plots`` redraws the three plots below, each from a named run that its caption gives. It needs matplotlib.

.. image:: transfer.png

doc/transfer.png shows the reading against the sensor resistance at M = 8 and high bandwidth, with each curve's deviation from its own best-fit line. The model's 21 readings (``make model-transfer``, each after its own calibration to code 33) lie on a line of 24.988 mV/kOhm within 0.0001 % FS, because the model holds no nonlinearity within range. The five transistor points are the linearity bench at tt in run A, at a fixed trim code on schematics, whose largest deviation is 0.118 % FS and whose line reaches 493.8 mV at 20 kOhm. ``make doc/transfer.png`` reads the linearity log of the last ``signoff run`` of signoff/milcor.toml, or the log given as ``LINEARITY_LOG`` with its name in ``LINEARITY_RUN``.

.. image:: noise.png

doc/noise.png plots the noise table above from ``make model-noise``.

.. image:: pga_loop.png

doc/pga_loop.png shows the PGA's loop gain into a sampling bank at tt on the extracted PGA, from ``signoff sim signoff/pga.toml pga_loop --corner tt``, whose bench writes the loop gain at both bandwidths. The loop crosses unity gain at 228 kHz at bw = 0 and at 282 kHz at bw = 1, with the margins of the pga_phase_margin row. The curve below about 10 kHz belongs to the bench's 1 GOhm bias paths, which hold the PGA at its operating point in place of the reset switch.
