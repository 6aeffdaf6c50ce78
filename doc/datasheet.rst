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
     - high enables, low powers the analog down and resets the controller. en must be held low until vdd is within its range and clk is running, because the controller has no power-on reset.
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

The controller advances one state per rising edge of ``clk``, and the clock generator splits each cycle into non-overlapping phases for the switches. The sampling array has two banks of 16 units. From RESET to the last OFF cycle one bank samples the PGA output for a whole cycle while the other transfers its previous sample to the integrator, so the PGA drives one bank at a time and has nearly a whole cycle to settle the charge kick of a fresh bank. Every sample uses all 16 units of a bank. The M setting decides how many of them transfer (16/M), and the rest are dumped to vzero. Samples taken in RESET and the settling cycles are dumped whole.

No bank samples in LAST and HOLD, because a bank that starts to sample draws its charge through vzero and would move the held reading. Both banks stay dumped until the next RESET, and the integrator's output switch opens only for the integrator reset, so the integrator holds vout against vzero through every clock edge of HOLD. The blanks still open and close the dumped banks' zero switches at each edge, which moves ``vout - vzero`` by about 0.2 mV for a few nanoseconds.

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
     - last off transfer, the other bank stays dumped
   * - HOLD
     - 8
     - off
     - both banks dumped, integrator holds, ``ready`` high from the second HOLD cycle

A frame lasts 2M + 12 cycles, which is 70 us at M = 1 and 140 us at M = 8. The PGA is reset with the excitation on and inverts, so the on window is transferred down and the off window up, and ``vout - vzero`` rises with R. The edge that enters HOLD ends the last transfer, and the reading settles from it within about 1 us. ``ready`` is therefore asserted one cycle later, at the second HOLD edge, and released at the edge that leaves HOLD, so it is high for 35 us of every frame once the trim has passed. The reading can be taken at any instant while ``ready`` is high. The system bench gives both the mean over 10 to 30 us after the rising edge and the worst single instant over the whole time that ``ready`` is high. These figures hold into the specified load, 2 pF through 1 kOhm on each output. An ADC whose sampling capacitor arrives precharged to another level draws its charge from vzero's 10 pF store, and its acquisition time must then cover the recovery, which has not been measured.

Start-up calibration
~~~~~~~~~~~~~~~~~~~~

``en`` resets the controller asynchronously and is synchronised by two flip-flops on its rising edge. The analog then has 8 cycles to settle while the first trial code (100000) is already applied to the excitation, which runs into the dump. Six calibration frames follow on ``refr``, each at M = 1 with a single HOLD cycle (7 cycles). The comparator is strobed in that HOLD cycle and decides trim bit 5 down to bit 0, and a bit is kept while ``vout - vzero`` is below vcal. The search therefore leaves the largest code that reads below 500 mV. The half-step branch, steered to the dump during the search, is then switched to the pin, which centres the residual error on half a step.

A result of 0 or 63 gets a seventh M = 1 frame at that code. If the comparator is still on the wrong side (above vcal at code 0, below it at code 63) the trim has failed, the controller keeps converting on ``sense`` and ``ready`` stays low until ``en`` or ``bw`` starts a new calibration. An unknown comparator output at a strobe also fails the trim in simulation.

After a good trim the normal frames on ``sense`` begin and ``ready`` rises at the second HOLD edge of the first of them. Counted from the rising edge of ``en``, that is rising clock edge number 2M + 57, 365 us at M = 8, and a rail check adds 7 cycles. In run A the system bench at tt, with ``en`` rising at 3 us, saw ``ready`` rise at 365.0 us and again 140 us later.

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

The view column says what was simulated. Extracted core means the drawn PGA and integrator from their Magic layouts, with the bias, excitation, comparator and clock generator cells as netlisted from xschem and estimated wire loads between the blocks. Schematic means a bench of cells that are not drawn, extracted a drawn block alone, and model the real-number channel model. A blank cell is a corner that the row does not cover or that no run here reached. The runs are:

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - A
     - ``signoff run signoff/milcor.toml`` of ``.ci/run`` in a clean clone of commit e48e244 with an empty HOME (build/signoff/milcor/spec/table.md and values.csv)
   * - B
     - ``signoff sim`` runs, named where they are quoted
   * - C
     - ``signoff run signoff/pga.toml`` and ``signoff run signoff/integrator.toml`` in the same CI run of commit e48e244, with zero DRC errors and an LVS match on both blocks
   * - D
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
     - 0.089 % FS
     -
     -
     - extracted core
     - A
   * - function, the same at every corner
     - at most 2 % FS
     - 0.089 % FS
     - 0.125 % FS
     - 0.279 % FS
     - extracted core
     - A
   * - gain_error, 20 kOhm after trim, M = 8
     - at most 2 %
     - 0.129 %
     - 0.013 %
     - 0.833 %
     - extracted core
     - A
   * - gain_error_mismatch, 5 samples
     - at most 2 %
     - 0.010 to 0.682 %
     -
     -
     - extracted core
     - A
   * - gain_error_stretch (stretch)
     - at most 1 %
     - 0.129 %
     - 0.013 %
     - 0.833 %
     - extracted core
     - A
   * - supply_current while converting, bench current excluded
     - at most 18 uA
     - 15.21 uA
     -
     -
     - extracted core
     - A
   * - offset, sense shorted, worst single instant while ``ready`` is high, worst of M = 1 and 16, 5 samples
     - at most 250 uV
     - 60.3 to 74.3 uV
     - 71.3 to 109.1 uV
     - 34.0 to 62.3 uV
     - extracted core
     - A
   * - linearity, 0 to 20 kOhm in 5 kOhm steps, M = 8
     - at most 0.5 % FS
     - 0.111 % FS
     - 0.169 % FS
     - 0.266 % FS
     - extracted core
     - A
   * - noise, M = 8, high bandwidth, 20 kOhm
     - at most 40 uV
     - 55.2 uV, unmet
     - 49.0 uV, unmet
     - 64.4 uV, unmet
     - extracted core
     - A
   * - noise_best_m (stretch), best M and bandwidth, each corner's own fit
     - at most 30 uV
     - 51.1 uV at M = 8, bw = 0
     - 45.2 uV at M = 8, bw = 0
     - 58.6 uV at M = 8, bw = 0
     - model
     - A
   * - noise_best_m (stretch), with tests/cases/model/tt.params
     - at most 30 uV
     - 24.56 uV at M = 16, bw = 0
     -
     -
     - model
     - D
   * - pga_phase_margin, bw = 0 / 1
     - at least 55 deg
     - 90.9 / 91.0 deg
     - 97.5 / 99.3 deg
     - 90.6 / 90.9 deg
     - extracted
     - C
   * - pga_phase_margin, whole-circuit bench, bw = 0 / 1
     - at least 55 deg
     - 92.3 / 92.5 deg
     - 100.6 / 102.8 deg
     - 92.2 / 92.7 deg
     - extracted core
     - A
   * - integrator_phase_margin, worst of transfer at M = 16, hold and auto-zero
     - at least 55 deg
     - 69.1 deg
     - 70.1 deg
     - 66.5 deg
     - extracted
     - C
   * - integrator_phase_margin, whole-circuit bench
     - at least 55 deg
     - 67.7 deg
     - 68.3 deg
     - 65.5 deg
     - extracted core
     - A
   * - model_agreement, calibrated mid-scale reading
     - at most 1 % FS
     - 0.524 % FS
     - 0.069 % FS
     - 0.501 % FS
     - model against extracted core
     - A
   * - logic_bench, failures
     - at most 0
     - 0
     -
     -
     - RTL and model
     - A
   * - logic_reset, unknown outputs
     - at most 0
     - 0
     -
     -
     - RTL
     - A
   * - flow_slack, slow and fast library corners
     - at least 0 ns
     - 0.0977 ns
     -
     -
     - routed controller
     - B
   * - flow_violations
     - at most 0
     - 0
     -
     -
     - routed controller
     - A

Every figure of the whole circuit comes from the extracted core. flow_slack comes from ``signoff sim signoff/milcor.toml flow`` on commit 2d95ad7 (run B), whose sequencer differs from run A's in form only. The noise row is unmet and listed in signoff/pending, with its terms given under Noise below. The stretch row noise_best_m misses its limit, which gates nothing, and gain_error_stretch is met at every corner. The cell-only int_weights bench reads every M within 0.137 %, 0.109 % and 0.191 % of M = 1 at tt, ss_cold and ff_hot on the extracted integrator (run A), against the 0.25 % aimed at.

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
   * - held_function, 10 kOhm at M = 8, worst single instant while ``ready`` is high
     - at most 2 % FS
     - 0.139 % FS
     - 0.168 % FS
     - 0.343 % FS
     - extracted core
     - A
   * - held_gain_error, 20 kOhm at M = 8, worst single instant while ``ready`` is high
     - at most 2 %
     - 0.137 %
     - 0.020 %
     - 0.898 %
     - extracted core
     - A
   * - held_gain_error_mismatch, 5 samples
     - at most 2 %
     - 0.056 to 0.691 %
     -
     -
     - extracted core
     - A
   * - open_sense, reading with sense open
     - above 500 mV
     - 925.8 mV
     -
     -
     - extracted core
     - A
   * - model_midscale, the model's calibrated 10 kOhm reading
     - at most 2 % FS
     - 0.435 % FS
     - 0.194 % FS
     - 0.222 % FS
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
     - 0.525 to 0.593 %, unmet
     -
     -
     - schematic
     - A
   * - pga_settling, 2 pi fC T_CMS at bw = 0 / 1
     - at least 6
     - 7.27 / 8.16
     - 8.42 / 9.66
     - 6.55 / 7.33
     - extracted core
     - A
   * - pga_hold_phase_margin, no bank and reset open as in LAST and HOLD, bw = 0 / 1
     - at least 55 deg
     - 89.9 / 89.8 deg
     - 90.0 / 90.0 deg
     - 90.1 / 90.4 deg
     - extracted core
     - A
   * - pga_reset_phase_margin, worst of no bank and a bank, worse bw
     - at least 55 deg
     - 59.4 deg
     - 55.2 deg
     - 60.3 deg
     - extracted core
     - A
   * - vzero_phase_margin
     - at least 55 deg
     - 91.2 deg
     - 91.6 deg
     - 91.2 deg
     - extracted core
     - A
   * - weights_m, M = 2 to 16 against M = 1
     - at most 1 %
     - 0.277 to 0.469 %
     -
     -
     - extracted core
     - A
   * - weights_bw, M = 8 at bw = 0 against M = 1
     - at most 1 %
     - 0.275 %
     -
     -
     - extracted core
     - A
   * - held_weights_m, M = 2 to 16 at the worst single instant while ``ready`` is high, against M = 1
     - at most 1 %
     - 0.324 to 0.516 %
     -
     -
     - extracted core
     - B
   * - held_weights_bw, the same at M = 8 and bw = 0
     - at most 1 %
     - 0.322 %
     -
     -
     - extracted core
     - B
   * - flow_electrical, slew, capacitance and fanout
     - at most 0
     - 0
     -
     -
     - routed controller
     - A

The largest trim step over mismatch is unmet and listed in signoff/pending. Holding every step of a 6-bit binary trim under 0.5 % needs the 31 to 32 carry matched to about 0.1 %, and the gain error after trim, which the trim serves, stays within its limit in every run above. The held_weights rows come from ``signoff sim signoff/milcor.toml weights --corner tt`` on commit f4256a3 (run B), whose weights_m and weights_bw figures equal run A's. The vzero buffer holds vzero at 274, 301 and 247 mV at tt, ss_cold and ff_hot (vzero_loop, run A).

Noise
-----

The channel model gives the input-referred noise of a 20 kOhm reading as the rms of 1000 frame readings at each M and bandwidth, and the noise integrator (``python3 -m noise``) estimates the same figure from the model's own spectrum through the CMS transfer function with the model's kT/C. Both use tests/cases/model/tt.params, whose PGA noise terms are the fit that the noise bench prints at tt (the noise bench printed the same K_TH, K_1/f and E on the schematics of commit 1208028). Each model figure carries a statistical uncertainty of about 2.2 %.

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

The transistor-level figure is the noise bench. It runs .noise on the extracted core at the corner and counts every source that the reading samples, each printed as its own term: the PGA's spectrum through ``|G_CMS(f)|^2`` with the excitation on the dump, the excitation's share weighted by the average of the M on-samples, the kT/C of the sampling bank, vzero's noise as every unit samples it, the integrator's noise across the moving units at the end of each transfer, its noise at the ADC in hold (1 kOhm and 2 pF), and the OTA noise that the offset store freezes at the end of auto-zero, which reaches vout three times. It is an estimate, since ngspice has no periodic noise analysis. At M = 8 and high bandwidth it gives, in uV at the input (run A):

.. list-table::
   :header-rows: 1

   * - Corner
     - cms
     - exc
     - ktc
     - vzero
     - transfer
     - hold
     - store
     - total
   * - tt
     - 18.9
     - 7.8
     - 10.3
     - 7.6
     - 10.3
     - 17.3
     - 45.3
     - 55.2
   * - ss_cold
     - 17.4
     - 7.9
     - 9.1
     - 7.3
     - 9.7
     - 17.6
     - 38.7
     - 49.0
   * - ff_hot
     - 22.8
     - 7.7
     - 11.9
     - 7.9
     - 11.8
     - 19.9
     - 53.1
     - 64.4

The store's term keeps the row above the specification's 40 uV. doc/failures.rst records the changes tried against it. The model table above still comes from tests/cases/model/tt.params without the integrator's and vzero's terms, and is no longer comparable with the bench.

Flicker exponent
~~~~~~~~~~~~~~~~

The model bench fits ``K_TH + K_1/f / f^E`` through the loop's first-order roll-off to the PGA's input-referred .noise spectrum at each corner. The fit runs from a lower edge of a few hundred hertz up to fC/4, because above fC/4 the loop's further poles bend the spectrum, and below about 1 kHz the shot noise of the gate current on the bench's open inverting input adds a 1/f^2 term, which is fitted apart and kept out of the model since the PGA's reset clears that charge in every frame. The uncertainty of E is the larger of its standard error and its change when the fit starts at the next edge up (doc/model.rst, Block runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - E
   * - tt
     - 0.942 +- 0.004
   * - ss_cold
     - 0.925 +- 0.006
   * - ff_hot
     - 0.965 +- 0.003

These figures were printed by the model bench in run A, on the extracted PGA with its cascode gate lowered (doc/failures.rst, PGA gain near its reset level at ff_hot). E does not exceed 1 at any corner. The kit's PSP models set the flicker exponent (EFO) to 1.0, so the simulation cannot show more than that, and a larger E on silicon would need a measured spectrum.

Supply current
--------------

The supply current while converting at tt, with the 1 uA bench reference current subtracted, is 15.21 uA on the extracted core (run A, system bench, averaged over 140 us around the second reading), of which about 0.49 uA feeds the 4.8 um finger diode of the bias cell, against the specification's 18 uA. The whole trim array always flows, to the pin or to the dump.

That figure leaves out the controller, which runs in d_cosim and draws no simulated current. The flow's power report for the routed controller, at the flow's default switching activity, gives 1.98 uW at the slow library corner (1.08 V, 125 C) and 2.60 uW at the fast corner (1.32 V, -40 C), which is 1.8 and 2.0 uA from the supply (run B, ``signoff sim signoff/milcor.toml flow`` on commit 2d95ad7). These are the power tool's estimates at an assumed activity and not a simulation of the controller's own switching. Added to the analog figure at tt, the larger of them gives 17.2 uA.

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
     - 45712 um^2
     - doc/integrator_layout.png

.. image:: pga_layout.png
   :width: 500

.. image:: integrator_layout.png
   :width: 700

The PGA's input pair is one row of 18 fingers in the order dummy, 4 A, 8 B, 4 A, dummy, a common-centroid pair that shares its sources. Cin and Cf are a 5 x 5 array of 11.6 um cap_cmim units with Cf in the centre, the 8 Cin units around it and a ring of 16 dummies tied to vss. The integrator's two banks and its Cf are 48 units of 8.2 um in an 8 x 6 array inside a ring of 32 dummy units. Every unit is wired alike: each right plate drops to a metal4 track under its column, each left plate through the same via stack to a metal2 track, with vss shields between the groups' plates. Every unit group but the one-unit groups is point-symmetric about the array centre, bank B takes the mirror image of bank A, and the one-unit groups sit as mirrored pairs next to the centre. The integrator's input pair interleaves its two devices' fingers with the sources between them. The pictures are made by ``make doc/pga_layout.png doc/integrator_layout.png``.

Plots
-----

``make plots`` redraws the three plots below, each from a named run that its caption gives. It needs matplotlib.

.. image:: transfer.png

doc/transfer.png shows the reading against the sensor resistance at M = 8 and high bandwidth, with each curve's deviation from its own best-fit line. The model's 21 readings (``make model-transfer``, each after its own calibration to code 33) lie on a line of 24.988 mV/kOhm within 0.0001 % FS, because the model holds no nonlinearity within range. The five transistor points are the linearity bench at tt in the clean-clone CI run of commit 787fa99, at a fixed trim code on schematics, whose largest deviation is 0.118 % FS (0.111 % FS on the extracted core in run A) and whose line reaches 493.8 mV at 20 kOhm. ``make doc/transfer.png`` reads the linearity log of the last ``signoff run`` of signoff/milcor.toml, or the log given as ``LINEARITY_LOG`` with its name in ``LINEARITY_RUN``.

.. image:: noise.png

doc/noise.png plots the noise table above from ``make model-noise``.

.. image:: pga_loop.png

doc/pga_loop.png shows the PGA's loop gain into a sampling bank at tt on the extracted PGA, from ``signoff sim signoff/pga.toml pga_loop --corner tt``, whose bench writes the loop gain at both bandwidths. The loop crosses unity gain at 228 kHz at bw = 0 and at 282 kHz at bw = 1, with the margins of the pga_phase_margin row. The curve below about 10 kHz belongs to the bench's 1 GOhm bias paths, which hold the PGA at its operating point in place of the reset switch.
