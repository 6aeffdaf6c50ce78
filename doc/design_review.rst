Design review
=============

The plan was reviewed before design work began. Each line gives the failing case that was shown, its severity, the fix that was taken or the reason for none, and the test or run that covers it. Q1 comes from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The PGA inverts and is reset with the excitation on, so moving the on window up and the off window down gives -500 mV at 20 kohm and the search keeps every bit.
     - breaks the function
     - On-window samples are moved down (left plate onto the summing node), off-window samples up (right plate onto the summing node).
     - system bench, readings positive and in range
   * - R2
     - 500 ohm of board wiring puts 1.56 mV on a shorted sensor and 1.22 % FS of error on a 10 kohm reading.
     - breaks offset and function
     - 10 pF and 1 ohm of wiring on sense and refr; the offset bench shorts the pin itself.
     - offset and system benches
   * - R3
     - Integrator offset and summing-node charge injection add over 2M transfers, near 0.6 mV sigma at the pin.
     - breaks offset
     - The integrator OTA is auto-zeroed onto a series capacitor in RESET, banks sample against vzero, and the summing-node switches have half-size dummies.
     - offset bench, M = 1 and 16
   * - R4
     - "A bit stays set while vout < vcal" leaves up to a whole step of residual, and the gain budget summed to 2.02 %.
     - breaks the gain margin
     - A half-step branch goes to the pin after the search; comparator input pair of 25 um^2 each.
     - system bench, gain_error
   * - R5
     - Low-bandwidth settling left 0.25 % of the kick, and a bw change after calibration shifted the gain by 0.3 % to 1 %.
     - breaks gain at bw = 0
     - A change of bw restarts the calibration with ready low; 2 pi fC T_CMS of at least 6 at every corner at bw = 0.
     - controller test bw_change_after_ready, pga_loop row pga_settling, weights bench at bw = 0
   * - R6
     - One .noise spectrum through the CMS transfer function is 71 dB down at 1 Hz, so the excitation's noise was invisible.
     - noise row optimistic
     - Two .noise runs, excitation on the pin and on the dump; the difference is weighted by the M-sample average from 1 Hz.
     - noise bench, noise integrator test of an excitation-only spectrum
   * - R7
     - An open sense pin charged to vdd in the on window and read as 0 ohm with ready high.
     - silent wrong output
     - A pin discharge switch to vss in SETTLE_OFF, so the PGA clips and the reading lies above full scale.
     - system bench, open_sense row
   * - R8
     - A search that ends at code 0 was never checked, so a chain 25 % high gave 5.4 % of gain error with ready high.
     - silent wrong gain
     - A result of 0 or 63 gets one more M = 1 frame, and ready stays low if the comparator is still on the wrong side.
     - controller tests low_rail, high_rail and missing_reference
   * - R9
     - A binary trim exceeds a 0.5 % step at the 31 to 32 carry in about a third of dies.
     - specification requirement at risk
     - Binary as specified, with span and nominal step held at every corner; the largest step over mismatch is to be printed by the exc bench.
     - exc bench rows exc_span_low, exc_span_high, exc_step_max and exc_step_min (corners only so far)
   * - R10
     - The whole circuit holds about 500 devices and the locked rows imply about 33 whole-circuit runs.
     - CI time
     - Offset and linearity co-simulate the sequencer alone with a fixed code; five mismatch samples; one gated driver per switch group and phase.
     - README CPU table, CI's own time
   * - Q1
     - No transistor run read a signal at M = 2, 4 or 16 or at bw = 0, so enables of the 8-unit and 4-unit groups swapped between controller and core would pass every row.
     - silent wrong gain at some M
     - The weights bench reads 20 kohm at every M and at bw = 0 with the sequencer and a fixed code, and compares each reading with the one at M = 1.
     - rows weights_m and weights_bw; at tt M = 2, 4 and 8 agree with M = 1 within 0.4 %, while M = 16 (1.12 %) and bw = 0 (1.27 %) carry the zero error of the offset row and stay open
   * - C2
     - The PGA loop and noise benches held inp at vcm + 0.25 V, so the tail had 0.33 V instead of 0.58 V and margin, settling and noise were taken at a bias the circuit never has.
     - noise and stability rows taken off the circuit's bias
     - inp is held at vcm, and the 0.25 V shift sits in the dc feedback path; the noise bench has the ADC load on vzero and the wired 20 kohm on refr, pga_loop 2 pF through 1 kohm on vout.
     - pga_loop and noise benches at every corner, which print the output's offset from vcm
   * - C3
     - The PGA in reset (feedback factor near 1) and the vzero buffer had no stability figure.
     - stability not shown
     - Loop benches with rows of 55 degrees. The reset loop had 45.4 degrees with no bank on the output and was fixed with shorter cascodes and a wider reset switch.
     - rows pga_reset_phase_margin and vzero_phase_margin
   * - C5
     - The noise estimate took its kT/C capacitance and its gain as typed constants at every corner.
     - noise row off by the corner's capacitance
     - The noise deck measures the closed-loop gain, the sampling bank and the roll-off at the corner and writes them to a file that the noise integrator reads.
     - noise bench; noise integrator tests of the circuit file
   * - C10
     - A flipped sign of the exponent in alpha_1/f passed every noise test.
     - noise integrator untested there
     - A test against the closed form of alpha_1/f for CDS at E = 2, and one of its dependence on fC T alone.
     - tests of the noise integrator, which fail with the sign flipped
