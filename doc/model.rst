Channel model
=============

model/milcor_channel.sv is a real-number SystemVerilog model of the analog channel between the controller's outputs and the comparator. It takes the controller's outputs as rtl/milcor_ctrl.sv drives them, the sensor and reference resistances, and a scale on the excitation table, and it drives ``cmp`` and the real outputs ``vout`` and ``vzero``. It runs in Icarus 13 (``iverilog -g2012``) and is not meant for synthesis.

Every rising clock edge closes one cycle with the controls that held during it. The integrator first takes the transfers of the samples held from the cycle before, then the pins, the PGA and the new bank samples are advanced. The comparator decides at the falling edge of a strobe cycle, after the last transfer of the frame.

Equations
---------

The excitation is ``I = exc_scale * (exc_k + half * exc_half)`` at trim code k. It flows into the sense pin when ``exc_on`` is high and ``refsel`` low, into the reference pin when both are high, and into the dump otherwise. Each pin is its resistor in parallel with 10 pF of board wiring, and while ``dis`` is high the 3 kOhm discharge switch is in parallel too. The pin settles toward ``I * R`` with that time constant and is held below 1.0 V, where the mirror runs out of headroom (an open pin).

The PGA output settles at its closed-loop corner fC (``pga_fc_bw0`` or ``pga_fc_bw1`` as ``bw_q`` selects) toward

    vcm - pga_gain * (v_pin + n(t) - v_pin,reset - n(t_reset)),

held between 0.05 V and 0.95 V, where v_pin,reset is the pin voltage at the end of the reset cycle and n(t) is the input-referred noise described below. At the start of every sampling cycle the bank's 16 units, discharged to vzero, share charge with the output, so that the output jumps by ``-(pout - vzero) * C_bank / (C_bank + C_load)``. C_load is 1.18 pF, plus 0.37 pF at ``bw = 0`` (the two cap_cmim loads of cells/pga.sch). The sample keeps ``exp(-2 pi fC T_CMS)`` of that jump.

A transfer of n units (groups of 8, 4, 2, 1 and 1, from ``ls`` or ``rs``) steps the integrator by

    vout -= n * k * (sample - vzero + q - s) + int_zero     (down, ``ls``)
    vout += n * k * (sample - vzero + q + s) + int_zero     (up, ``rs``)

where k is ``int_unit_a`` or ``int_unit_b`` for the bank, q is the kT/C of the transferred units and s is the error left on the offset store. ``int_rst`` sets vout to vzero plus the kT/C of ``cap_feedback`` and draws s from the kT/C of ``cap_store``. vout is held between 0.02 V and 1.05 V. The comparator output is high when ``vout - vzero > 0.5 V + cmp_offset``, so a trim bit stays set while the reading is below vcal.

Noise
-----

The PGA's input-referred noise has the one-sided density ``noise_kth + noise_k1f / f^noise_e`` and passes the PGA's first-order roll-off. The 1/f^E part is a sum of 19 relaxation sections, two a decade from 0.01 Hz to 10 MHz, each with the weight ``noise_k1f * f_i^-E * (2 / pi) * sin(pi E / 2) * ln(sqrt(10))``, which keeps the sum within 0.1 dB of the target from 1 Hz to 100 kHz for E from 0.8 to 1.3. Each section and the white part are advanced by the exact discrete-time solution of the section and the roll-off together, so any step and any fC alias as the sampled circuit would. A section more than a hundred times below fC passes the roll-off unchanged. The construction needs 0 < E < 2.

The kT/C terms are Gaussian draws: the units of every transfer twice, once as the sample ends and once as the transfer ends (each kT / (n C_unit) on the sampled difference), and ``cap_feedback`` and ``cap_store`` at every integrator reset. Over a frame this gives 4 kT / C_bank, kT / Cf and 4 kT / C_store at vout with a unit step of 1/16, the count that the noise bench uses. The draws come from two streams, PGA noise and kT/C, seeded from ``+seed=N`` (default 1) so that every run is repeatable. ``+noise=0`` turns every noise source off.

Parameter file
--------------

The model reads its figures at time 0 from the file given by ``+params=FILE``, one ``name value`` per line in SI units, with ``#`` starting a comment. An unknown, repeated or missing name, a value that is not a number, a line with more than two fields and a value out of range are fatal. tests/cases/model/tt.params holds typical values from the exc, noise and pga_loop benches at tt, each line with the run it came from.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - exc_0 to exc_63
     - A
     - excitation at each trim code, half step off
   * - exc_half
     - A
     - the half-step branch alone
   * - pga_gain
     - V/V
     - magnitude of the PGA's closed-loop gain at low frequency
   * - pga_fc_bw0, pga_fc_bw1
     - Hz
     - closed-loop -3 dB frequency at ``bw = 0`` and 1
   * - noise_kth
     - V^2/Hz
     - white density at the pin
   * - noise_k1f, noise_e
     - V^2/Hz, 1
     - 1/f^E density at 1 Hz and its exponent
   * - cap_unit, cap_feedback, cap_store
     - F
     - one sampling unit, the integrator's Cf and its offset store
   * - int_unit_a, int_unit_b
     - V/V
     - integrator step per transferred unit and volt of sample, for each bank
   * - int_zero
     - V
     - output error of every transfer, same sign up and down
   * - cmp_offset
     - V
     - comparator input offset
   * - vcm, vzero
     - V
     - PGA reference and integrator reference
   * - temp
     - C
     - temperature, for kT/C

Runner
------

model/tb_reading.sv holds the controller and the channel with a 200 kHz clock. It raises ``en``, lets the start-up calibration run on a 20 kOhm reference, and reads ``vout - vzero`` at the first cycle of the first frame with ``ready`` high. model/run.tcl compiles it into build/model and runs it:

    tclsh model/run.tcl --params FILE --rsense OHM --m M --bw B [--frames N] [--seed S] [--rrefr OHM] [--exc-scale X] [--noise 0|1]

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - reading_mv
     - ``vout - vzero`` of the first frame with ready high, in mV
   * - trim_code
     - trim code after the calibration
   * - ready
     - 1 once ready has risen, within 200 cycles of ``en``
   * - noise_uv
     - with ``--frames N``, the rms of N frame readings referred to the pin by 62.5 mV / 500 mV, in uV

The runner exits non-zero when the model does not compile, the parameter file is rejected, ready does not rise or a figure is missing. Note that noise_uv refers the reading through the nominal 8, while the model's own gain is ``pga_gain * 16 * k``, 7.916 with tt.params, so its PGA noise reads 1 % low against an estimate at the PGA input.

Tests
-----

``make test-model`` runs tests/model with pytest. The noise generator is sampled at 5 kHz for 13 s with fC at 1 kHz, and its Welch spectrum from 1 Hz to 1 kHz must lie within 1 dB of the aliased target in level and within 0.07 of the target's E, for E of 0.8, 1.0 and 1.3 and for a white density alone. A known check shows that a factor of 2 in level and an error of 0.2 in E fall outside these bounds. The noise-free reading of 0, 10 and 20 kOhm at M = 8 must lie within 0.3 % of 25 mV/kOhm plus 50 uV, and six broken parameter files and a missing one must fail.

The logic bench, tests/logic/tb_logic.sv, runs the controller's RTL around the noise-free model with tt.params and is run by ``tclsh tests/rtl/run.tcl`` (``make test-rtl``) and, as the command of the logic bench, by ``signoff sim signoff/milcor.toml logic``, which prints ``failures = N`` beside ``unknown_outputs = N``. Its cases are listed below. The search cases scale the excitation table so that the channel needs a trim of the given spread from mid-code.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
   * - search_spread_minus15 to search_spread_plus15
     - spreads of -15 % to +15 % in steps of 5 %: ready rises only after six strobes with no ready in a calibration frame, the code lies within one step of ideal, half is set, and 20 kOhm reads within tolerance
   * - rail_low, rail_high
     - spreads of -17 % and +17 %: the search ends at code 0 or 63, the rail check adds a seventh strobe, and ready stays low
   * - refr_open
     - reference at 1 TOhm: the search ends at code 0 and ready stays low
   * - bw_change_recalibrates
     - bw falls in the middle of a frame after ready: ready falls within four cycles, six new calibration frames run with ready low, and 15 kOhm reads within tolerance at ``bw = 0``
   * - en_toggled_mid_frame
     - en falls in a frame for two cycles: ready falls at once, the calibration runs again and 5 kOhm reads within tolerance
   * - msel_0 to msel_7
     - 15 kOhm reads within tolerance, and the next frame has the shape of the frame table with 2M + 12 cycles, M = 16 for msel 5 to 7
   * - reading_0k to reading_20k
     - 0, 5, 10, 15 and 20 kOhm at M = 8 read within tolerance
   * - bank_rules
     - the bank switches obey the rules of tests/rtl/frames.svh in every cycle of the run

The tolerance is 0.3 % of the ideal reading plus 50 uV, because the calibration leaves the gain within half a trim step of nominal (0.29 % of the current at code 0) and the PGA's settling residue adds 0.02 %. The planted fault tests/faults/search_keeps_on_high.patch inverts the search's decision. On a copy with it applied, ``tclsh tests/rtl/run.tcl --signoff`` printed ``failures = 41``, with every case of the logic bench but bank_rules failing.

Records
-------

The records below were made with tests/cases/model/tt.params.

``make model-noise`` runs 1000 frames at 20 kOhm, seed 1, for every M and bandwidth and compares each figure with the noise integrator, ``python3 -m noise``, given the model's own spectrum through its roll-off (build/model/spectrum_bw0.txt and spectrum_bw1.txt, 1 Hz to 10 MHz), ``--fc`` of the bandwidth, ``--gain 8`` and the model's kT/C as three capacitors sampled once: ``C_unit / (64 k^2)`` for the bank, Cf, and ``C_store / (32 k)^2`` for the offset store. A difference over 10 % is printed as a miss. The model's figures carry a statistical uncertainty of about 2.2 %.

.. list-table::
   :header-rows: 1

   * - M
     - bw
     - model, uV
     - estimate, uV
     - difference
   * - 1
     - 0
     - 55.23
     - 54.17
     - 1.9 %
   * - 2
     - 0
     - 42.13
     - 41.40
     - 1.8 %
   * - 4
     - 0
     - 31.37
     - 32.99
     - -4.9 %
   * - 8
     - 0
     - 28.47
     - 27.61
     - 3.1 %
   * - 16
     - 0
     - 24.56
     - 24.27
     - 1.2 %
   * - 1
     - 1
     - 58.01
     - 56.92
     - 1.9 %
   * - 2
     - 1
     - 43.99
     - 43.19
     - 1.9 %
   * - 4
     - 1
     - 32.40
     - 34.11
     - -5.0 %
   * - 8
     - 1
     - 29.16
     - 28.28
     - 3.1 %
   * - 16
     - 1
     - 24.91
     - 24.65
     - 1.1 %

No point missed. Both bandwidths share the seed, so their draws are alike and their differences move together. The M = 4 point at ``bw = 1`` read 34.64 uV and 35.76 uV with seeds 2 and 3 (``tclsh model/run.tcl --params tests/cases/model/tt.params --rsense 20000 --m 4 --bw 1 --frames 1000 --seed 2``), 1.6 % and 4.8 % above the estimate, so the -5.0 % of seed 1 is a statistical spread. The lowest figure is 24.6 uV at M = 16 and ``bw = 0``. With the exponent of the tt fit (0.68) the noise still falls from M = 8 to 16, so these parameters show no optimum below M = 16.

``make model-transfer`` reads 0 to 20 kOhm in 1 kOhm steps at M = 8 and ``bw = 1``, noise-free, each after its own calibration (code 33). The best-fit line has a slope of 24.98758 mV/kOhm and an offset under 0.1 uV, and no point deviates from it by 0.0001 % FS or more. The model holds no nonlinearity within range, so this record shows only that nothing clips up to 20 kOhm. The linearity of the circuit comes from the linearity bench on transistors.

``make model-calibration`` scales the excitation table for trim spreads of -15 % to +15 % in steps of 1 % and reads 20 kOhm, noise-free, at M = 8. Ready rose at every spread, and the reading against 500 mV is tabulated for every fifth step.

.. list-table::
   :header-rows: 1

   * - Spread
     - Code
     - Reading, mV
     - Error
   * - -15 %
     - 1
     - 501.4252
     - 0.285 %
   * - -10 %
     - 11
     - 500.8626
     - 0.173 %
   * - -5 %
     - 21
     - 500.3591
     - 0.072 %
   * - 0 %
     - 31
     - 499.9061
     - -0.019 %
   * - 5 %
     - 41
     - 499.4961
     - -0.101 %
   * - 10 %
     - 51
     - 499.1235
     - -0.175 %
   * - 15 %
     - 62
     - 500.9192
     - 0.184 %

The error over all 31 spreads lies between -0.203 % (12 %) and +0.285 % (-15 %), within the half step that the search leaves.

Limits of the model
-------------------

The model holds no nonlinearity of the PGA or the integrator within their ranges, no noise of the excitation or the references, no comparator noise or hysteresis, no leakage during HOLD and no charge injection beyond ``int_zero``. vout changes only at clock edges, which matches HOLD, where no bank samples and the integrator holds its output, but not the settling that follows each transfer. The reading of an open pin lies above full scale, but its level depends on the clipping levels, which are typical values and not taken from a bench.

Model bench
-----------

The channel model takes its parameters from block runs that the bench ``model``
(benches/model.tcl) makes at the corner being signed off. The bench writes them into
model.params in its run folder, runs the model on them, and runs the whole circuit on
transistors at the same corner, so that the model is compared with the circuit that its
parameters came from. ``signoff sim signoff/milcor.toml model --corner tt`` runs it at one
corner. The bench ``model_reading`` is the same script with ``--reading-only``. It leaves
out the whole circuit and the noise table and prints the model's calibrated mid-scale
reading for the project row model_midscale, which the planted comparator fault
(tests/faults/cmp_input_narrow.patch) must fail.

Block runs
~~~~~~~~~~

Every block run is a plain ngspice deck that includes the corner's header and the
schematic netlists of the bench's cells. Controls are driven through 1 kOhm and the
blocks are loaded as in the core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Circuit and analysis
     - How it is taken
   * - exc_0 to exc_63
     - bias and exc, operating point at each code, sense pin held at 31.25 mV
     - current into the pin
   * - exc_half
     - the same at code 32
     - current with the half step less the current without it
   * - pga_gain, pga_fc_bw1, pga_fc_bw0
     - bias, exc on the dump, PGA with sampling bank A and the bandwidth load, sensor
       of 20 kOhm with its wiring, .ac at bw = 1 and bw = 0
     - \|v(pout)/v(sense)\| at 1 kHz and the frequency at which it has fallen by 3 dB
   * - noise_kth, noise_k1f, noise_e
     - the same circuit, .noise at bw = 1 referred to the sensor by the gain at 1 kHz
     - the noise integrator's fit (below)
   * - cap_unit, cap_feedback, cap_store
     - bias and integrator, .ac at 100 kHz, with the summing node and the other plates
       held by sources
     - current into bank A (divided by its 16 units), into Cf and into the offset store,
       divided by 2 pi f
   * - int_unit_a, int_unit_b, int_zero
     - bias, integrator and clock generator of the core, with the sequencer in d_cosim,
       through one M = 8 frame; a source through 1 kOhm stands in for the PGA at vcm in
       the on window and 250 mV above it in the off window
     - the mean step of every transfer of each bank and direction, solved for the unit
       gain k and the charge per transfer z from a down step of -2 k (vcm - vzero) + z
       and an up step of 2 k (vcm - vzero + 250 mV) + z
   * - cmp_offset
     - bias and comparator, inputs through 1 kOhm near vzero + 500 mV, bisection over
       +-150 mV, one strobe to set the latch and one to decide
     - mean of the trip points found after a low and after a high decision
   * - vcm, vzero
     - operating point of the PGA run
     -
   * - temp
     - the corner's temperature
     -

In the PGA runs the output is held 250 mV above vcm by a dc loop through 1 GOhm and
1e12 H, which is open from 0.1 Hz up. The inverting input then has no dc path in the
.noise run, so the gate current's shot noise integrates on its capacitance and adds a
1/f^2 term below about 1 kHz. The PGA's reset clears that charge in every frame, so it is
fitted apart (``python3 -m noise --walk``) and kept out of the model. The fit holds the
roll-off at pga_fc_bw1 and fits K_TH + K_1F/f^E from a lower edge up to fC/4, because
above that the loop's further poles bend the spectrum away from the model. The lower
edge is the lowest of 1, 2 and 5 per decade at which the fit's rms error stays within
1.5 times that of the narrowest band, two decades wide, plus 0.005 dB. The uncertainty
of E is the larger of its standard error from the fit's covariance and its change when
the fit starts at the next edge up.

Comparison
~~~~~~~~~~

The whole circuit (netlist/milcor.spice with the controller in d_cosim) is calibrated on
the 20 kOhm reference and reads a 10 kOhm sensor at M = 8 and high bandwidth, with the
bench of benches/system.sp and its .option line. The transient stops at 396 us, and the
reading is the mean of vout - vzero from 10 us to 30 us after ready rises. The model
reads the same case without its noise, since the transistors are silent in a transient.
agreement_pct_fs is \|model - transistors\| / 500 mV x 100.

The noise table runs the model at 20 kOhm for M = 1, 2, 4, 8 and 16 at both bandwidth
settings, 400 frames each at seed 1, and best_noise_uv is the lowest figure. The best
setting is run again at seed 2. best_noise_sigma_uv is the larger of the rms's relative
standard error for independent frames, 1/sqrt(2 x 399) or 3.5 %, and half the difference
between the two seeds. e_exceeds_one is 1 when the fitted E is above 1.

Results
~~~~~~~

The figures below were printed by ``signoff sim signoff/milcor.toml model --corner C`` on
the schematics, run in a clone that holds this bench and the channel model of model/ together.
The comparison and the transistor reading are the whole circuit's, the block figures come from
the block runs, and the noise figures are the model's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transistor reading (mV) and trim code
     - 249.35, 33
     - 248.94, 32
     - 247.60, 36
   * - model reading (mV) and trim code
     - 247.03, 31
     - 249.38, 33
     - 246.13, 31
   * - agreement_pct_fs (limit 1 % FS)
     - 0.464
     - 0.088
     - 0.295
   * - midscale_error_pct of the model (project row, limit 2 % FS)
     - 0.593
     - 0.124
     - 0.774
   * - best_noise_uv at M = 16, bw = 0 (stretch limit 30 uV)
     - 21.84 +- 0.77
     - 19.35 +- 0.69
     - 24.79 +- 0.88
   * - the same at seed 2 (uV)
     - 21.49
     - 19.02
     - 24.42
   * - noise_e and its uncertainty
     - 0.975 +- 0.007
     - 0.964 +- 0.002
     - 1.011 +- 0.002
   * - fit band (Hz) and rms error (dB)
     - 224 to 70.8k, 0.007
     - 501 to 70.8k, 0.011
     - 501 to 63.1k, 0.004
   * - pga_gain, fC at bw = 1 and 0 (kHz)
     - 7.928, 301.7, 239.1
     - 7.939, 294.5, 238.7
     - 7.910, 281.3, 224.2
   * - int_unit_a, int_unit_b
     - 0.06291, 0.06274
     - 0.06283, 0.06270
     - 0.06302, 0.06281
   * - int_zero (uV per transfer)
     - -133.5
     - -101.3
     - -205.6
   * - cmp_offset and trip-point shift between decisions (mV)
     - -0.51, 9.94
     - 1.15, 2.66
     - -0.04, 3.42

The model's noise over M and bandwidth at 20 kOhm (uV, 400 frames, seed 1):

.. list-table::
   :header-rows: 1

   * - M
     - tt, bw = 0
     - tt, bw = 1
     - ss_cold, bw = 0
     - ss_cold, bw = 1
     - ff_hot, bw = 0
     - ff_hot, bw = 1
   * - 1
     - 44.65
     - 49.08
     - 38.38
     - 41.70
     - 50.99
     - 56.00
   * - 2
     - 34.34
     - 37.16
     - 29.76
     - 31.86
     - 39.10
     - 42.30
   * - 4
     - 26.81
     - 28.45
     - 23.36
     - 24.58
     - 30.55
     - 32.41
   * - 8
     - 25.17
     - 26.18
     - 22.17
     - 22.92
     - 28.55
     - 29.70
   * - 16
     - 21.84
     - 22.40
     - 19.35
     - 19.76
     - 24.79
     - 25.42

The same command on commit 7eb6b4c, whose model draws the bank's kT/C at the end of the sample
and of the transfer, gave a model_agreement of 0.478, 0.093 and 0.304 % FS, a best noise of
23.48, 20.74 and 26.77 uV (M = 16, bw = 0, seed 1) and a model mid-scale error of 0.601,
0.125 and 0.774 % FS at tt, ss_cold and ff_hot, with the same trim codes and fitted E as
above. The PGA's bandwidth load was reduced after that run, which raises fC at bw = 0.

The fitted E lies within 4 % of 1 at every corner and above 1 only at ff_hot, by 0.011, so
e_exceeds_one is 1 there and 0 at tt and ss_cold. This agrees with the kit's flicker
exponent of 1.0.

The trim codes of the model and of the transistors differ by up to five codes at ff_hot,
about 2.4 % of the excitation, while the calibrated readings agree within 0.3 % FS. The
calibration on the reference resistor takes up a gain difference of that size, so
model_agreement does not see it, and its cause has not been run down.

The comparator bench (benches/comparator.sp) later gave two facts that bear on this. With the
integrator's output in hold as its source, the comparator trips 1.49, 1.25 and 1.54 mV above
vcal at tt, ss_cold and ff_hot, because its evaluation pulls the integrator's output down,
while the model bench's comparator run, with both inputs through 1 kOhm from ideal sources,
gives -0.51, 1.15 and -0.04 mV. The model's comparator offset therefore leaves out the pull
on the integrator's output, which is worth a large part of a trim step (2.45 mV). The same bench finds the trip point after a low and
after a high decision within 0.03 mV of each other, where the model bench's run prints a shift
of 9.94, 2.66 and 3.42 mV. That run sets the latch with an input 150 mV to one side before each
decision, which the comparator bench does not, and the cause of the difference has not been
run down.

With the planted comparator fault (tests/faults/cmp_input_narrow.patch applied, ``make
netlists``), ``signoff sim signoff/milcor.toml model_reading --corner C`` printed a
comparator offset of -43.1, -37.8 and -47.3 mV and a model mid-scale error of 4.76, 4.03 and
5.19 % FS at tt, ss_cold and ff_hot, so model_midscale fails at every corner.

A run of the bench ``model`` took 16 to 19 minutes of wall time per corner while other
simulations shared the machine, most of it in the whole circuit, which runs beside the
block runs. A run of ``model_reading`` took 6 to 7 minutes, most of it in the M = 8 frame
of the integrator.
