Design review
=============

The plan was reviewed before design work began. Each line gives the failing case that was shown, its severity, the fix that was taken or the reason for none, and the test or run that covers it. Q1 comes from a second reading of the plan, C1 to C12 from a review of the first circuit, D1 to D4 from a review of the plan's change to the integrator, E1 to E7 from a review of the switching order that was then chosen, F1 to F4, F12 and F14 from a review of the drawn blocks, the channel model and the controller's flow, G1 from a measurement of the held output at single instants, and G2 to G6 from a review of the change that mended it. The other F items concern the controller, its start-up and the channel model, and are not yet built.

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
   * - C1
     - Every transfer left about 0.33 fC on the summing node with the same sign up and down, so the zero error grew with the frame (offset 723 to 796 uV at tt, up to 2.1 mV at ff_hot). The summing-node switches opened first while the far plate was held, and the half-size dummies returned their own charge within each cycle while their gates at vdd leaked 51 pA into the summing node at ff_hot.
     - breaks offset
     - Dummies removed. Every zero switch opens on the first blanking edge, every summing-node switch on the second and the sampling gates on the third, so each transfer ends with its plate floating and the zero switch's share cancels the summing-node switch's own. Zero and summing-node switches are 0.15/0.13 um, the offset store 2 pF and the OTA's input gates 4 um^2, against gate current.
     - transfer bench (`make transfer`); offset bench at M = 1 and 16, every corner and five samples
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
   * - C4
     - supply_current included the 1 uA bench reference current.
     - wrong figure
     - The system bench subtracts the mean current of the bench reference source. The controller runs in d_cosim and draws nothing from vdd, and the charge that the bridges put into the clock generator's inputs is not in the figure either (estimated below 0.1 uA).
     - system bench, idd_ua
   * - C5
     - The noise estimate took its kT/C capacitance and its gain as typed constants at every corner.
     - noise row off by the corner's capacitance
     - The noise deck measures the closed-loop gain, the sampling bank and the roll-off at the corner and writes them to a file that the noise integrator reads.
     - noise bench; noise integrator tests of the circuit file
   * - C6
     - The controller's tests recompiled the images that every d_cosim deck loads during the same signoff run.
     - serious for CI
     - The tests build into build/rtl_tests and never touch build/rtl.
     - tests/rtl/run.tcl
   * - C7
     - The reset test could not fail, because a conditional expression that yields a string returns an empty string on both branches in Icarus 13.
     - serious
     - Every verdict is written with if/else.
     - fault reset_unknown_strobe (strobe left out of the reset branch), caught by logic_reset
   * - C8
     - An unknown comparator output passed the search with ready high, and a bw change followed by a failing search was untested.
     - silent wrong gain
     - A strobe that reads x or z fails the search with ready low.
     - controller tests open_comparator and bw_change_to_missing_reference
   * - C9
     - The carry step of the binary trim has a sigma near 0.05 % of the excitation, so a step over 0.5 % is likely in mismatch.
     - specification requirement at risk
     - None within a 6-bit binary array that spans +-15 %. Every step must lie between 0.476 % and 0.5 %, within 0.012 % of the nominal 0.49 %, which at the 31 to 32 carry needs a finger current matched to about 0.1 % (some 7600 um^2 of mirror). The gain error after trim, which the trim serves, is within the specification in every sample.
     - row exc_step_max_mismatch (0.511 % to 0.629 % over five samples since the bias cell gained its 4.8 um finger diode, 0.508 % to 0.591 % before), listed in signoff/pending
   * - C10
     - A flipped sign of the exponent in alpha_1/f passed every noise test.
     - noise integrator untested there
     - A test against the closed form of alpha_1/f for CDS at E = 2, and one of its dependence on fC T alone.
     - tests of the noise integrator, which fail with the sign flipped
   * - C11
     - Linearity ran at M = 1, the most favourable order while the zero error grew with the frame.
     - optimistic figure
     - The linearity bench reads its five sensors at M = 8, the order of the function rows.
     - linearity bench
   * - C12
     - CI took 41 minutes against the 30 that it aims at, and the clock generator held 364 of the 549 transistors.
     - CI time
     - The 20 dummies and their 20 drivers are gone (60 transistors). The weights rows run as five short runs side by side, each an M = 1 frame and one frame at the M or bandwidth under test, in place of one 860 us run. Restoring trtol with xtrtol was tried and dropped, because the Icarus bridge then reports time reversal (see the failure notes). The linearity bench now runs at M = 8 (C11), which doubles its transient. A profile put most timepoints at the clock edges and 90 % of the CPU time in device evaluation. A toggle-driven delay line cut the timepoints by a third but stopped two system runs with a timestep too small, and was dropped. The system and linearity benches take a charge tolerance of 3e-14 C, under which their figures at tt moved by under a tenth of their margins, while the offset bench keeps the default, because its figures moved by up to 30 uV. The CPU time per microsecond is not halved, and CI time is not down to 30 minutes.
     - README CPU table, CI's own time
   * - D1
     - A passive replica node at the OTA's other input over-corrects the transfer charge by about two.
     - serious
     - No replica was built, because the switching order removes the charge at its cause (C1).
     - transfer and offset benches
   * - D2
     - A replica collects nothing without its own moving units in every group.
     - serious
     - No replica was built (C1).
     - transfer and offset benches
   * - D3
     - A replica's reset noise was in no estimate.
     - moderate
     - No replica and no sampling capacitor were added. The offset store's own kT/C is now counted (E5).
     - noise bench
   * - D4
     - The per-transfer error had to be split into switch charge, leakage and virtual-ground error before anything was sized.
     - method
     - The transfer bench logs vout - vzero and v(sum) - vzero at the end of every cycle, at any M and corner.
     - transfer bench
   * - E1
     - The plan called the sampling gate an NMOS, which at ss_cold (1.08 V) passes only 0.645 V of a 0.76 V PGA output into a unit, so a 20 kohm sensor would read about 0.40 V and the search would saturate.
     - breaks function at ss_cold (plan text)
     - None in the circuit, whose sampling gate was a CMOS transmission gate (0.3/0.13 um NMOS with 0.6/0.13 um PMOS) from the start; the plan's text was wrong.
     - system bench at ss_cold
   * - E2
     - The sampling gate's charge lands on the left plate, which only down transfers deliver, so it does not cancel between the windows (about +150 uV a pair at vout for one unit with an NMOS gate in the reviewer's deck).
     - risks offset
     - No separate fix. The term is part of the measured per-transfer residual, which the transfer and offset benches give at every corner. The on-window level is the PGA's constant reset level, so the term is an offset and not a gain error.
     - transfer bench; offset bench at M = 1 and 16, every corner
   * - E3
     - The summing-node switch that is on during a transfer draws gate current into the summing node (12.5 pA at ff_hot for 0.3/0.13 um), about -156 uV at the pin at M = 16.
     - risks offset at ff_hot
     - Zero and summing-node switches at 0.15/0.13 um, which halves the gate current and the channel charge while keeping the two equal.
     - offset bench at ff_hot
   * - E4
     - The offset store ramps with the OTA's input gate current, about 7 pA at ff_hot into 1 pF, or about 170 uV at the pin at M = 16.
     - risks offset at ff_hot
     - Storage capacitor of 2 pF and input gates of 4 um^2 instead of 8 um^2.
     - offset bench at ff_hot
   * - E5
     - The frozen kT/C of the offset store counts twice at vout and was in no estimate (about 17.6 uV at the pin with 1 pF at ff_hot).
     - risks noise
     - The noise deck measures the store's capacitance at the corner and the estimate counts it four times in power (`--storage-samples 4`).
     - noise bench
   * - E6
     - The down path carries the left plate's parasitic, so down and up transfers differ in gain by 2 % to 3 % of a unit, an offset of that share of vcm - vzero.
     - minor
     - None; vzero is buffered from vcm, so the two differ by the buffer's offset (a few mV), about 16 uV at the pin.
     - offset bench with mismatch
   * - E7
     - The plan's offset budget did not reproduce its own runs and left the bank A against bank B difference at M = 1 unexplained.
     - risks offset
     - The budget is taken from runs at each corner (transfer bench, offset bench), not from a sum of terms.
     - transfer and offset benches
   * - F1
     - In an up transfer a group delivers its units plus its own plate-to-plate wiring plus the coupling of its right-plate trunk to the other bank's left plates, 0.5 to 7.5 fF per unit and not in proportion to its size, so on the extracted integrator M = 2, 4, 8 and 16 read -0.11, +1.36, +1.31 and +3.72 % against M = 1.
     - serious, gain error and weights rows on the drawn core
     - The array was rewired: every right plate drops straight to its own metal4 track, every left plate through the same stack to a metal2 track, with a vss metal3 plane and vss metal5 strips between them and vss lines between the banks' left-plate tracks. The up weights now agree within 0.2 % at every corner (doc/failures.rst, unit-group weights on the extracted integrator).
     - int_weights bench and its row integrator_unit_weights at every corner (0.25 %); weights_m and gain_error on the whole circuit with the extracted core
   * - F2
     - About 0.9 % of the 2.2 % that the whole circuit read at M = 4 and 8 was not explained by the integrator's own group weights.
     - moderate
     - None in the PGA. With only the integrator extracted, M = 4 read 2.265 % above M = 1, and with both blocks extracted 2.261 % (weights bench at tt on the old integrator layout), so the PGA's share is under 0.01 %. The excess lies in the integrator in the circuit and went with the rewiring.
     - weights bench at tt with one and with both blocks extracted; weights_m on the extracted core
   * - F3
     - Down transfers put the left plate and its parasitic on the summing node, so an offset term grows with the on-window level less vzero and differs between M.
     - moderate, offset on the drawn core
     - The offset bench prints the PGA output less vzero at the end of the on cycles at M = 1 and 16. On the rewired array that level, the vzero buffer's offset, moved the offset beyond 250 uV in some samples, so the PGA now samples vzero as its reference in reset, which leaves only its own reset error (doc/failures.rst, offset on the drawn core).
     - offset bench, figures pga_on_m1_mv and pga_on_m16_mv
   * - F4
     - The noise estimate left out vzero's noise, which every unit samples, and the integrator's own noise in transfer and in hold.
     - serious, noise
     - Every term is now measured with .noise at the corner and printed (cms, exc, ktc, vzero, transfer, hold and store), and vcm reaches the vzero buffer through a 0.5 Mohm and 8 pF low-pass. Counting them showed a larger term, the OTA noise that the offset store freezes at the end of auto-zero, which reaches vout three times. The row is unmet and listed in signoff/pending.
     - noise bench at every corner on the extracted core
   * - F12
     - .ci/run took FLOW_HOME from the environment with no default, and ORFS calls the time command, which was neither installed nor checked.
     - moderate, CI on a new machine
     - FLOW_HOME defaults to /opt/orfs/flow in .ci/run and the Makefile, and .ci/run installs and checks /usr/bin/time.
     - .ci/run in a clean clone with an empty HOME
   * - F14
     - With a fixed code at M = 8 the 0 to 5 kohm step read 118.1 mV at ff_hot against 123.2 to 124.0 mV for the other steps, a curvature near zero.
     - moderate, linearity margin
     - The PGA's NMOS cascode left saturation with the output at vcm, so the closed-loop gain fell near the reset level. Its gate diode was widened from 0.15 um to 0.3 um, which lowers vbnc by about 70 mV (doc/failures.rst, PGA gain near its reset level at ff_hot).
     - linearity bench on the extracted core at every corner
   * - G1
     - Each HOLD edge started a bank sampling through vzero, and single-instant readings erred by 7 %.
     - breaks gain error
     - LAST and HOLD sample nothing, the output switch is unblanked, and ready rises a cycle into HOLD.
     - held rows, offset bench
   * - G2
     - ready rose at the edge that ends the last transfer, which moves vout - vzero by about 1 mV while it settles, and the blanks still open the dumped banks' zero switches at every later HOLD edge.
     - serious, offset at single instants
     - ready rises at the second HOLD edge. The later blanks move vout - vzero by under 0.2 mV for some nanoseconds, which the single-instant figures contain.
     - offset bench and the held rows at every corner
   * - G3
     - An ADC whose 2 pF arrives precharged to another level takes up to 0.8 pC from vzero's 10 pF store, the kick that G1 removed.
     - serious for such an ADC
     - None in the circuit. The specification's next stage is a static 2 pF through 1 kOhm, which the benches load. The datasheet states that load and that a precharged sampling capacitor needs its own acquisition time, which was not measured.
     - not covered
   * - G4
     - With no blank, the output switch follows any glitch or early change of the integrator reset control.
     - moderate
     - None needed. int_rst is a flip-flop output of the sequencer, and clkgen_control_margin bounds every control change inside the shortest blank from both sides.
     - clkgen_control_margin at every corner
   * - G5
     - If en cleared ready only at the next clock edge, ready would stay high while the analog powers down.
     - moderate
     - None needed. en resets the controller asynchronously, so ready falls with en.
     - controller test en_low_mid_frame
   * - G6
     - Calibration frames have an odd length, so successive search bits at M = 1 use alternate banks.
     - minor
     - None. This predates the change, and the bank term of the gain budget (0.2 %) covers it.
     - gain_error and gain_error_mismatch
