Corner crossings
================

CI runs every row at tt, ss_cold and ff_hot. The crossings below are the other combinations that the specification's ranges allow, run once outside CI with `make crossings`, which runs each block's shortest bench and writes its log to build/crossings/. Fast and hot at low supply is the ff_hot corner of signoff/milcor.toml at 1.08 V (`--at vdd=1.08`). Passives against transistors are the corners of crossings/milcor.toml: ss_bcs (ss MOS, 1.08 V, -20 C, bcs resistors and capacitors) and ff_wcs (ff MOS, 1.32 V, 85 C, wcs resistors and capacitors).

The run was made on commit 3a474b6, where both configurations judged the PGA and the integrator on their extracted layouts and the other blocks on their schematics. The noise bench at ff_hot and 1.08 V finished after the next commit and ran on the schematics. The pga_settling row was run again after the bandwidth load was reduced to 0.37 pF, with ``signoff sim signoff/milcor.toml pga_loop --corner ss_cold``, ``signoff sim signoff/milcor.toml pga_loop --corner ff_hot --at vdd=1.08`` (both on the schematics) and ``signoff sim crossings/milcor.toml pga_loop --corner ss_bcs`` and ``--corner ff_wcs`` (extracted PGA). Those runs gave phase margins of 92.8 deg or more at both bandwidths, and the reset loop (pga_reset_loop) kept 59.2 deg at ss_bcs and 64.7 deg at ff_wcs. The comparator and clkgen benches came later and were run with the same four commands of `make crossings` for those two benches alone, the comparator on commit db68886 and the clock generator on commit 7ea16c2, whose clkgen cell and bench are those of db68886. At ss_bcs and ff_wcs the comparator bench drives the comparator from the extracted integrator.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - ss_cold
     - ff_hot, 1.08 V
     - ss_bcs
     - ff_wcs
   * - exc_span_low, code 0 (exc)
     - -15.68 %
     - -15.29 %
     - -15.68 %
     - -15.27 %
   * - exc_span_high, code 63 (exc)
     - 15.21 %
     - 15.74 %
     - 15.21 %
     - 15.76 %
   * - exc_step_max (exc)
     - 0.490 %
     - 0.493 %
     - 0.490 %
     - 0.493 %
   * - exc_step_min (exc)
     - 0.490 %
     - 0.492 %
     - 0.490 %
     - 0.492 %
   * - pga_phase_margin, worst of bw = 0 and 1 (pga_loop)
     - 99.9 deg
     - 92.7 deg
     - 96.6 deg
     - 93.0 deg
   * - pga_settling at bw = 0 (pga_loop)
     - 9.65
     - 7.83
     - 9.97
     - 6.19
   * - pga_reset_phase_margin, worst bw (pga_reset_loop)
     - 58.4 deg
     - 64.9 deg
     - 60.7 deg
     - 65.9 deg
   * - vzero_phase_margin (vzero_loop)
     - 92.2 deg
     - 91.6 deg
     - 92.2 deg
     - 91.3 deg
   * - integrator_phase_margin (int_loop)
     - 69.2 deg
     - 65.0 deg
     - 65.9 deg
     - 68.9 deg
   * - noise (noise)
     - 24.9 uV
     - 33.0 uV
     - 26.5 uV
     - 29.4 uV
   * - comparator_offset (comparator)
     - **1.25 mV, missed**
     - **1.37 mV, missed**
     - 1.05 mV
     - **1.30 mV, missed**
   * - comparator_hysteresis (comparator)
     - 0.03 mV
     - -0.03 mV
     - -0.03 mV
     - 0.03 mV
   * - comparator_decision at half a trim step (comparator)
     - 67 ns
     - 156 ns
     - 58 ns
     - 104 ns
   * - comparator_decides (comparator)
     - 1
     - 1
     - 1
     - 1
   * - clkgen_open_order (clkgen)
     - 0.13 ns
     - 0.21 ns
     - 0.13 ns
     - 0.17 ns
   * - clkgen_close_order (clkgen)
     - 0.37 ns
     - 0.34 ns
     - 0.37 ns
     - 0.26 ns
   * - clkgen_bank_overlap (clkgen)
     - 6.60 ns
     - 5.28 ns
     - 5.73 ns
     - 4.96 ns
   * - clkgen_transfer_overlap (clkgen)
     - 7.54 ns
     - 6.13 ns
     - 6.67 ns
     - 5.61 ns
   * - clkgen_control_margin (clkgen)
     - 1.28 ns
     - 0.92 ns
     - 1.28 ns
     - 0.68 ns
   * - clkgen_delay (clkgen)
     - 9.38 ns
     - 7.48 ns
     - 8.51 ns
     - 6.63 ns

The exc runs at ss_cold and at ff_hot and 1.08 V also ran the five mismatch samples of the row exc_step_max_mismatch, whose largest step was 0.511 % to 0.579 % and 0.507 % to 0.565 %, as at tt (see the design review, C9).

Every PGA, integrator and exc row run at the crossings is met. At ff_wcs, with fast transistors, 85 C and the largest capacitors, the PGA's loop at low bandwidth first reached 2 pi fC T_CMS of only 5.58 against 6, and the smaller bandwidth load now gives 6.19 (doc/failures.rst, low-bandwidth settling at ff_wcs).

The comparator misses its offset row at three crossings, as it does at all three corners of CI (1.49, 1.25 and 1.54 mV at tt, ss_cold and ff_hot). Its trip point lies 1.25 to 1.37 mV above vcal, against half a trim step (1.225 mV), because the evaluation pulls the integrator's output down while vcal recovers through its 1 kohm. The figure is about half a step of gain error (0.25 % to 0.27 %) in the calibration. A longer tail brought it to 0.83 to 1.05 mV at every corner and crossing, but one whole-circuit mismatch sample then stopped with 'timestep too small', so the change was not kept (doc/failures.rst). The row is listed in signoff/pending. Every other comparator row and every clock-generator row is met at every crossing, with the blanking nested as drawn: the zero switches open first and close last, the summing-node switches next, and the sampling gates open last and close first.
