Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and the fix that was taken. The figures come from single block runs at the corners named, on the schematic.

PGA loop gain of 200 to 500
---------------------------

The folded-cascode PGA reached an open-loop gain of only 200 to 500 with 4 um sinks and 0.5 um cascodes. The kit's low-voltage NMOS has an output conductance near 0.6/V of its drain current in weak inversion at L = 2 um and 0.16/V at L = 10 um, against 0.06/V for the PMOS at L = 2 um, so the fold sinks and the NMOS cascodes set the output resistance. The sinks and NMOS cascodes were made 10 um long, which brought the mid-range gain to about 1000 at tt.

Reference level moved by 35 % over the corners
----------------------------------------------

vcm was first made by 0.25 uA in 1 Mohm of rhigh, and read 0.16 V at ff_hot and 0.35 V at ss_cold. The PGA output then left the OTA's high-gain window at both ends. vcm is now 0.5 uA in 560 kohm of rppd, which moves by about 9 % (0.25 V to 0.30 V).

Excitation span and step at ff_hot
----------------------------------

With a 64-finger reference and a 170-finger base, code 0 gave only -14.9 % and the step was 0.5005 % of 3.125 uA at ff_hot. The cascodes hold the array's fingers at a larger drain voltage than the reference diode, which raises every finger's current by about 0.6 %. The reference now has 65 fingers and the base 172, which gives -15.3 % to +15.8 % in steps of 0.490 % to 0.493 % over the three corners.

PGA headroom at 1.08 V
----------------------

The cascoded PMOS load left the output less than 0.45 V of high-gain range at ss_cold, against the 0.5 V that a 20 kohm sensor needs above vcm. The PMOS cascodes were removed, the load mirror was made 10 um long for its output resistance, and vcm was lowered to 0.28 V at tt.

PGA noise above 40 uV
---------------------

The first PGA read 40.8 uV at tt. The fold sinks (2.75 uA) and the load mirror ran in weak inversion with a transconductance above that of the input pair, so they added more noise than the pair itself. The tail was raised to 3 uA, the output branches lowered to 0.75 uA, and the sinks and load mirror moved into strong inversion (W/L of 1 and 0.4). The noise bench then gave 36.0 uV at tt.

Integrator phase margin of 56 degrees
-------------------------------------

With a 1 pF Miller capacitor the integrator loop had 56 degrees in hold and 58 degrees in auto-zero at tt, because the housekeeping ADC's 2 pF through 1 kohm puts the output pole near the crossover. The Miller capacitor was raised to 2 pF, which gives 66 to 72 degrees over the three corners.

Low-bandwidth settling at 2 pi fC T_CMS of 5.9
----------------------------------------------

A 1.2 pF bandwidth load gave a PGA loop crossover of 188 kHz at tt, so 2 pi fC T_CMS was 5.9 against the 6 that the settling needs. The load is now 0.8 pF, which gives 6.6 or more over the three corners.

Low-bandwidth settling at ff_wcs
--------------------------------

At the crossing ff_wcs (ff MOS, 1.32 V, 85 C, wcs passives) the PGA loop at ``bw = 0`` reached 2 pi fC T_CMS of 5.60 against 6 (``signoff sim crossings/milcor.toml pga_loop --corner ff_wcs``, extracted PGA), because the pair's gm/Id falls at 85 C while the wcs capacitors are at their largest. Cbw was reduced from 21.6 um (0.70 pF) to 15.6 um (0.37 pF). The same command then gives 6.19 at ff_wcs and 9.97 at ss_bcs, and ``signoff sim signoff/milcor.toml pga_loop --corner C`` on the schematics gives 8.47, 9.65 and 7.87 at tt, ss_cold and ff_hot, with phase margins of 92.8 deg or more. The bandwidth bit now lowers the crossover by 12 % at tt instead of 21 %.

The cost is in the noise at ``bw = 0``. ``signoff sim signoff/milcor.toml noise --corner C --at bw=0`` reads 27.43, 24.68 and 32.26 uV at tt, ss_cold and ff_hot, against 27.05, 24.25 and 31.86 uV with the larger load. Nothing changes at ``bw = 1``.

A tripled Cbw now reads 6.81 at tt and 6.35 at ff_hot and no longer misses the settling row, so the planted fault draws Cbw five times too large (tests/faults/bw_load_fivefold.patch), which reads 5.70 at tt and 5.33 at ff_hot. Interpolated between these runs, a tripled load misses the row only while ff_wcs stays within about 0.4 % of 6.

Controller stepped twice a cycle in co-simulation
-------------------------------------------------

The first whole-circuit run showed bank A sampling in every cycle and a reset duty of 62 % instead of one cycle in seven. The bridges into d_cosim had separate low and high thresholds, so each clock edge passed through x, and Icarus counts both 0 to x and x to 1 as rising edges. The bridges now use one threshold at vdd/2.

vzero kicked by 30 to 75 mV
---------------------------

With a 0.5 uA buffer and 5 pF the reference took a charge near 1 pC at each bank switch and slewed back for several microseconds, so the PGA output and the summing node moved with it. A sampling bank and an up transfer both push charge into vzero, which the buffer must sink. The buffer tail was raised to 2 uA and its capacitor to 10 pF, which leaves under 20 mV at the switching instant and a settled level well before the cycle ends.

Clock generator dead in the whole circuit
-----------------------------------------

In the first whole-circuit run every clock generator output stayed near 0 V. ngspice had replaced the node vdd, which stood far along the 150-node instance line of the clock generator, by the deck's parameter of the same name, so the generator's supply was a floating local node. The supplies of milcor_core are now named avdd and avss, which match no parameter.

Comparator decisions moved by kickback
--------------------------------------

A StrongARM with a strong tail pulled vout down by 60 mV within 5 ns of the strobe, because the integrator output has a far higher impedance at that speed than the bench's vcal source. Four of the six search decisions of the first calibration then came out on the wrong side, and the gain error was 2.0 %. The comparator now evaluates through a weak, long-channel tail and buffers its latch nodes with long-channel inverters, which left a decision threshold shift near 1.4 mV in a comparator run at tt with 10 kohm and 2 pF on the input. A first attempt with a preamplifier ahead of the latch was dropped, because its set-reset latch on NAND gates took both falling outputs as a set and a reset together.

Summing-node charge with one blanking edge
------------------------------------------

With a single early and a single late blanking phase, an on-window transfer moved vout by 0.44 mV and an off-window transfer by 0.19 mV with the sense pin shorted, where both should have been equal and opposite. The summing-node switch of a down transfer opened after the right-plate switch, so all of its channel charge went into the summing node, while in an up transfer it opened first and shared its charge with the unit. The blanking is now nested: the summing-node switches open first and close last, the right-plate switches come next, and the left-plate switches open last and close first. This did not close the offset row. The offset bench at tt now reads -156 uV at M = 1 and -777 uV at M = 16, against -48 uV and -407 uV before, so a second error grows with the frame length, and the row stays open on the pending list.

PGA loop benches biased away from the circuit
---------------------------------------------

The PGA loop and noise benches held the non-inverting input at vcm + 0.25 V to put the output at mid-scale, where the circuit holds that input at vcm and only the output moves. The tail then had 0.33 V instead of 0.58 V at tt. Both benches now hold inp at vcm through 1 Gohm and shift the output by 0.25 V inside the dc feedback path, and the output sits within 1 mV of vcm + 0.25 V at every corner.

PGA in reset with 45 degrees
----------------------------

In reset the switch closes the output onto inn, so the feedback factor is near 1 and the crossover moves to 2 to 4 MHz. With no bank on the output (the idle cycles after enable) the loop had 45.4 to 53.0 degrees over the corners and bandwidth settings, and 59 to 65 degrees with a sampling bank. The 10 um by 10 um cascodes put a pole near 3 MHz on each fold node, and the 0.3 um reset switch with inn's 0.9 pF put another near the crossover. Lowering the cascode current to 0.5 uA (attempt A below) lowered those poles further, to 19.0 to 40.9 degrees. A voltage injection alone read 68.9 to 74.8 degrees for the same sizes, because the reset switch makes the impedance on the far side of the break as low as the OTA's output impedance, so the bench combines a voltage and a current injection. The cascodes are now 2 um by 2 um and the reset switch 1 um wide, which gives 58.9 to 66.7 degrees with the sizes taken (attempt F).

PGA noise above 40 uV at ss_cold and ff_hot
-------------------------------------------

With the bench bias corrected and the gain and bank capacitance taken from the circuit, the noise row read 34.1, 40.9 and 39.8 uV at tt, ss_cold and ff_hot. A breakdown of the .noise run by device, each weighted by the CMS transfer function, showed three causes. The fold sinks carried 2.6 to 3.1 uA instead of 2.25 uA, because their 5 um fingers do not match the 1.1 um bias diode, so the cascode branches carried 1.1 to 1.6 uA and the sinks and load mirror added as much noise as the pair. The shot noise of the pair's gate current on inn and inp (11 uV each at ff_hot) was as large as its 1/f noise. Above the mirror pole the tail's noise reached the output, and the output-side devices' noise was integrated up to the bank's sampling bandwidth.

Each attempt below was run with the noise, pga_loop and pga_reset_loop benches at the three corners. The settling figure is the smallest 2 pi fC T_CMS at bw = 0 (ff_hot in every case), and the reset figure the smallest phase margin in reset.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - Sizes
     - tt (uV)
     - ss_cold (uV)
     - ff_hot (uV)
     - settling
     - reset (deg)
   * - first cut
     - 34.1
     - 40.9
     - 39.8
     - 6.95
     - 45.4
   * - A: sinks as 8 fingers of the bias diode (2.0 uA), mirror 2 um wide
     - 32.4
     - 36.5
     - 38.2
     - 6.78
     -
   * - B: A with 2 um by 2 um cascodes and a 1 um reset switch
     - 32.2
     - 38.1
     - 38.2
     - 6.81
     - 59.9
   * - C: B with a 0.4 um by 2 um mirror, dropped for its 1/f noise
     - 33.8
     - 40.9
     - 40.2
     - 6.87
     - 78.9
   * - D: B with a 4.4 uA tail and sinks of 11 fingers (2.7 uA)
     - 32.6
     - 39.3
     - 38.7
     - 9.12
     - 57.1
   * - E: D with a fixed 1.2 pF load and a 0.7 pF bandwidth load
     - 28.8
     - 26.0
     - 35.0
     - 6.20
     - 57.6
   * - F: E with a 2 pF hold, 200 fF input units and a 40 um^2 pair, taken
     - 25.4
     - 23.1
     - 30.1
     - 7.06
     - 58.9

Raising the pair current alone did little, since the sinks must carry it too, and the thermal noise of the clocked PGA goes with kT over its load, so the fixed load with the larger tail was the step that counted. The larger hold and input capacitors halve the voltage that the gate current's shot noise leaves on inp and inn, which let the pair grow to 40 um^2 for its 1/f noise. The bandwidth bit now changes the crossover by about 25 % instead of 50 %. The PGA draws 5.3 uA from vdd at tt, against 5.6 uA before, because the output branches fell from 1.3 uA to 0.44 uA.

Zero error that grew with the frame
-----------------------------------

With the summing-node switches opening first and half-size dummies on the summing node, every transfer left about 0.33 fC on the summing node with the same sign up and down, and the offset bench read 723 to 796 uV at tt and up to 2.1 mV at ff_hot. A one-frame run with the sense pin shorted (benches/transfer.sp, M = 16, tt) gave -767 uV at the pin. Each summing-node switch opened while its unit's far plate was held at vzero, so about half of its channel charge stayed on the unit, and a dummy with both ends on the summing node returns what it takes within the cycle. The dummies' gates also sat at vdd whenever their switch was open, which put 51 pA of gate current into the summing node at ff_hot. The runs that led to the fix, all at M = 16 and at the pin:

- dummies removed, tt: -731 uV, so the dummies were not the cause at tt;
- zero switch first in up transfers only, tt: -379 uV;
- zero switch first in up and down transfers, tt: -102 uV (offset bench -62 uV at M = 16 and +26 uV at M = 1), but -299 uV at ff_hot, where the summing-node switch's gate current (12.5 pA for 0.3/0.13 um) and the ramp of the 1 pF offset store took over;
- summing-node switches halved to 0.15 um with a 2 pF store and 4 um^2 OTA input gates, ff_hot: +188 uV, because the zero switches' share now outweighed the summing-node switches' charge;
- zero and summing-node switches both 0.15 um, 2 pF store, 4 um^2 input gates: offset bench 80 uV at tt, 46 uV at ss_cold and 142 uV at ff_hot (worst of M = 1 and 16, schematic, earlier PGA sizes).

The last set was taken. What remains grows with M at ff_hot, where the gate current of the summing-node switch that is on during a transfer and the PGA's input gate current dominate.

Time reversal in the Icarus bridge with the default trtol
---------------------------------------------------------

ngspice lowers trtol from 7 to 1 for the whole circuit as soon as a d_cosim device is present. Restoring it with `set xtrtol=7` roughly halves the timepoints, but in a one-frame run at tt and in the system and linearity benches the Icarus shim then printed "time reversal" errors, because ngspice rejected timepoints that the controller had already been advanced to. Such an error voids a run, and the controller may have acted on a time that was taken back, so the default trtol of 1 is kept in every bench that runs the controller. The charge per transfer also differed by about 4 % between the two settings.

Whole circuit on the extracted blocks
-------------------------------------

With the PGA and the integrator given their layouts in signoff/milcor.toml, the first 60 us of a whole-circuit transient at tt took 4 min 16 s against 2 min 4 s on the schematics, and the eight system runs of a whole signoff run were still going after 37 CPU minutes each. The extracted netlists hold one device for every drawn finger: the PGA has 308 PMOS against 5 in its schematic, because its tail is 288 fingers of 0.3 um, and the integrator 236 MOS against 92, with 660 parasitic capacitors. Each of those devices is evaluated at every iteration, and the evaluation takes about 90 % of a transient's CPU time. At that cost CI would need more than its two hours, so the whole circuit is judged on the schematics, and the drawn blocks are signed off alone with their loop rows on the extraction.

The current sources were then redrawn in 4.8 um fingers: the PGA tail as 18 fingers, the integrator's M0 and M6 as 2 and 8. Mirrored from the 0.3 um fingers of the iref diode, such a finger carries 25 % to 37 % less current per micron (an operating point at tt, ss_cold and ff_hot, l = 10 um, gates on the iref diode at 1 uA, drains at 0.6 V), so the tails now mirror a 4.8 um finger diode of their own in the bias cell. Two vbn fingers feed it through a cascode whose gate diode sits above M4, which holds the sink at the drain voltage of M4. Without that cascode the copy ran 6 % to 14 % high, because the sink's drain sat 0.2 V to 0.7 V above M4's. An operating point of the bias cell with the tails' drains held at vdd - 0.35 V (PGA), vdd - 0.45 V (M0) and 0.5 V (M6) gives tail currents within 0.4 %, 0.6 % and 0.7 % of the 0.3 um mirrors at tt, ss_cold and ff_hot. The extracted PGA now holds 38 PMOS and 29 NMOS against 308 and 29, and the integrator 86 MOS against 236 (``signoff extract signoff/pga.toml pga`` and ``signoff extract signoff/integrator.toml integrator``). A whole-circuit transient on these extractions has not been timed yet.

Unit-group weights on the extracted integrator
-----------------------------------------------

With the wide-finger current sources, signoff/milcor.toml was given both layouts again. A system run at tt (``signoff sim signoff/milcor.toml system --corner tt --samples 0``) then took 8 min 26 s of wall time against 7 min 14 s on the schematics, started together on a shared machine, so the CPU cost of the extraction is now small. The figures were not. The extracted circuit calibrated to code 38 instead of 32 and read 10 kOhm with 1.02 % FS of error and 20 kOhm with 1.87 % of gain error, against 0.33 % FS and 0.64 % on the schematics. The weights bench at tt (``signoff sim signoff/milcor.toml weights --corner tt``) showed the cause. Against the M = 1 reading of 482.6 mV, M = 2 read 0.27 % higher, M = 4 2.26 %, M = 8 2.22 % and M = 8 at low bandwidth 2.18 %, where the schematics agree within 0.14 %. The calibration runs at M = 1 and the reading at M = 8, so the weight error lands in the gain.

The cause is the coupling of each group's right-plate wiring to nodes that move while it transfers. In an up transfer every left plate of the bank is driven from pout to vzero and the group's right plate joins the summing node, so the group delivers n Cu plus its wiring's capacitance to its own left plate and to the other left plates of its bank, which fall with it, less its capacitance to the other bank's left plates, which rise as that bank samples. The left plates' capacitance to the substrate is charged from vzero and does not enter. On the extraction of the first layout (``signoff extract signoff/integrator.toml integrator`` at commit 7b31a04) this net coupling is 2.40, 4.45, 4.30, 6.90 and 0.53 fF per unit for bank A's groups of 8, 4, 2, 1 and 1 units and 3.91, 4.93, 5.00, 7.41 and 1.45 fF for bank B's, against a unit of 107 fF, and ar[4] alone couples 8.6 fF to bl[0]. The summing node's own wiring couples 12.6 fF to bank A's left plates and 11.4 fF to bank B's, which every transfer delivers once whatever the number of its units. A down transfer puts the left plate on the summing node and so carries its whole parasitic, which is an offset term.

The integrator cell alone is measured by benches/int_weights.sp, project row integrator_unit_weights of signoff/milcor.toml (at most 0.25 % at every corner). Each group of each bank is sampled at vzero and at vzero + 0.4 V and moved up, then down, while the other bank samples, and the difference of the two levels gives its weight per unit against the 16-unit transfer of its bank, with the switch charge taken out. The row's figure is the worst reading at M = 2, 4, 8 and 16 against M = 1. Both levels lie at or above vzero, as the PGA output does. An earlier version of the bench with its low level 0.2 V below vzero read M = 16 1.0 % low at ff_hot on the schematic (``signoff sim signoff/integrator.toml int_weights --corner ff_hot --schematic``), because the sampling bank's summing-node switches then leak into the summing node during the 5 us transfer. In runs of that version by hand the error halved with 2.5 us transfers and fell to a tenth when the other bank did not sample.

The array is now wired so that a right plate's wiring reaches no left plate but through its own unit (layout/integrator.tcl). Each bottom plate taps straight down to a metal4 track under the left half of its column, and the tracks run down to a bus band below the array. Each top plate drops through the same stack beside its unit to a metal2 track under the right half, and these tracks run up to a band above the array and down its left side to the switch field. A vss metal3 plane lies between the two track layers, vss metal5 strips fill the gaps between units, vss lines separate the two banks' top-plate tracks and buses, and a spare column keeps the left-plate and right-plate switch columns 10 um apart. Cf's top plate runs down between two vss lines under the plane. On the new extraction (``signoff extract signoff/integrator.toml integrator`` at commit 6a5bcb6) the net coupling is 0.81 to 0.89 fF per unit in every group of both banks, almost all of it between each unit's own plates. The summing node couples 1.05 fF to bank A's left plates and 1.09 fF to bank B's. The block measures 45712 um^2.

.. list-table::
   :header-rows: 1

   * - Layout
     - Corner
     - M = 2
     - M = 4
     - M = 8
     - M = 16
   * - first layout, commit 7b31a04
     - tt
     - -0.505 %
     - +0.964 %
     - +0.932 %
     - +3.364 %
   * -
     - ss_cold
     - -0.475 %
     - +0.843 %
     - +0.774 %
     - +2.918 %
   * -
     - ff_hot
     - -0.505 %
     - +1.183 %
     - +1.243 %
     - +4.120 %
   * - rewired, commit 6a5bcb6
     - tt
     - +0.116 %
     - +0.147 %
     - +0.114 %
     - +0.144 %
   * -
     - ss_cold
     - +0.092 %
     - +0.114 %
     - +0.074 %
     - +0.080 %
   * -
     - ff_hot
     - +0.157 %
     - +0.207 %
     - +0.191 %
     - +0.262 %
   * - schematic
     - tt
     - +0.051 %
     - +0.065 %
     - +0.060 %
     - +0.044 %
   * -
     - ss_cold
     - +0.044 %
     - +0.057 %
     - +0.052 %
     - +0.037 %
   * -
     - ff_hot
     - +0.097 %
     - +0.124 %
     - +0.123 %
     - +0.111 %

The first layout's rows come from ``signoff sim signoff/integrator.toml int_weights --corner tt,ss_cold,ff_hot`` at commit 7b31a04, the rewired rows from ``signoff run signoff/integrator.toml`` at commit 6a5bcb6, and the schematic rows from the same ``signoff sim`` with ``--schematic``. Per unit against the 16-unit transfer at tt, the up weights of groups 4 to 0 went from 0.9934, 1.0146, 1.0161, 1.0473 and 0.9868 in bank A (0.9965, 1.0048, 1.0026, 1.0201 and 0.9640 in bank B) to 1.0011, 1.0014, 1.0010, 1.0011 and 1.0014 (1.0012, 1.0015, 1.0013, 1.0018 and 1.0020). The down weights went from 1.057, 1.058, 1.112, 1.204 and 1.223 in bank A to 1.105, 1.093, 1.185, 1.242 and 1.447, because the new top-plate wiring lies over the vss plane and beside the vss lines.

The row is met at tt and ss_cold and missed at ff_hot by 0.012 %. At every corner the groups now agree within 0.2 % and all of them read above the 16-unit transfer, which settles slowest and carries the largest charge, so the figure is mostly that transfer's own deficit. The schematic shows 0.124 % of it at ff_hot. Three drawn variants of the new wiring were run (``signoff sim signoff/integrator.toml int_weights --corner tt,ss_cold,ff_hot`` for the first two, ``signoff run signoff/integrator.toml`` for the third):

.. list-table::
   :header-rows: 1

   * - Variant
     - tt
     - ss_cold
     - ff_hot
   * - 1: Cf's top plate down with the bottom plates, on a metal4 track beside theirs, where it couples 4.5 fF to ar[2], which acts as part of Cf while that group transfers
     - 0.689 %
     - 0.607 %
     - 0.804 %
   * - 2: Cf's top plate up with the top plates, on a metal2 track beside bank B's, where it couples 32 fF to bank B's left plates and 4.5 fF to bank A's
     - 0.516 %
     - 0.369 %
     - 0.844 %
   * - 3: Cf's top plate between two vss lines, and the summing rail carried past the first left-plate column, commit 6a5bcb6
     - 0.147 %
     - 0.114 %
     - 0.262 %

Variants 1 and 2 differ from commit 6a5bcb6 only in Cf's top-plate route and the summing rail, and were drawn from copies of layout/integrator.tcl that were not committed. In variant 2 the output switch opens in every blank while the other bank's left plates move, so the unequal coupling to the two banks reads as a charge in every transfer. The extraction also holds a term of every transfer at ff_hot that grows with the transfer time and that the schematic lacks. With 10 us transfers (``--at tt=10u``) the rewired layout reads 0.768 % at ff_hot and the schematic 0.107 %. Its source has not been traced.

The integrator's output switch now stays closed through every blank (Held reading moved at every clock edge in HOLD), and the bench's clock follows the clock generator. The rewired layout then reads 0.137 %, 0.109 % and 0.191 % at tt, ss_cold and ff_hot (``signoff sim`` of int_weights at each corner), so the row holds at every corner.

PGA gain near its reset level at ff_hot
---------------------------------------

On the extracted core the linearity bench at ff_hot read 0.484 % FS, and with a fixed code at M = 8 the 0 to 5 kohm step read 117.4 mV against 122.7 to 123.8 mV for the other steps. An operating point of the PGA in its closed loop, with the output set by a level shift in the dc path and the gain taken at 20 kHz, showed the cause. With the output at vcm the NMOS cascode M6 had 49 mV across it at ff_hot (output 0.255 V, fold node 0.206 V), so it left saturation, and the closed-loop gain fell from 7.79 at 0.25 V above vcm to 6.93 at vcm. At tt the same drop was from 7.85 to 7.49, which is the 1.3 mV short step seen there. The on window always sits at vcm, so every reading carries this drop near zero.

The cascode gate diode M11 in the bias cell was widened from 0.15 um to 0.3 um, which lowers vbnc from 0.424 V to 0.352 V at ff_hot and the fold node to 0.164 V. Linearity at ff_hot on the extracted core then read 0.230 % FS (0.250 % FS at 0.25 um and 0.218 % FS at 0.4 um, ``signoff sim`` of the linearity bench with the diode width as a parameter). A wider diode pushes the fold sinks toward their own triode edge and slows the loop, so pga_settling at ff_hot and bw = 0 fell from 7.20 to 6.69 at 0.3 um and to 6.00 at 0.4 um, and 0.3 um was taken.

Offset on the drawn core moved with the vzero buffer's offset
-------------------------------------------------------------

With the whole circuit on the rewired integrator, the offset bench read 253 to 310 uV in three of its five samples at tt and 183 to 414 uV at ff_hot, against the specification's 250 uV (``signoff run signoff/milcor.toml`` in a clean clone of commit 346c1b0). The figure at M = 16 followed the PGA output less vzero at the end of the on cycles (figure pga_on_m16_mv), by about 30 uV at the input for each mV at tt. The down transfers carry each left plate's parasitic onto the summing node, 0.10 to 0.45 of a unit on the rewired array (int_weights bench), times the on-window level less vzero. The PGA was reset to vcm and vzero is vcm through the buffer, so that level was the buffer's offset, up to 9.7 mV at tt and 13.9 mV at ff_hot over the samples.

The PGA now samples vzero as its reference in reset, a change of one net at the top level. Its on-window level then differs from vzero only by the PGA's own reset error, 2.1 to 3.2 mV at tt, and the offset bench read 75 to 124 uV over the five samples at tt (``signoff sim`` of the offset bench on that netlist).

Held reading moved at every clock edge in HOLD
----------------------------------------------

The banks kept alternating through LAST and HOLD, so at every clock edge a dumped bank began to sample the PGA output against vzero, and its charge, about 0.8 pC at 20 kOhm, was drawn through vzero. The vzero buffer stepped by up to 34 mV, and the integrator, which holds vout against vzero, followed over a few microseconds. The clock generator also opened the integrator's output switch in every blank, which left vout without feedback for a few nanoseconds at every edge. The system and offset benches averaged vout - vzero over 10 to 30 us after ready rose, where the dip and the overshoot largely cancel, so neither showed it. Taken at single instants while ready is high, the 20 kOhm reading ran from 465.2 to 507.8 mV at tt (6.97 % of gain error), the 10 kOhm reading from 232.7 to 255.0 mV (3.47 % FS), and with the sense pin shorted the offset reached 343 uV at M = 1 and 364 uV at M = 16 (``signoff sim`` of the system and offset benches at tt on commit 84f2fd7, with the benches' single-instant figures added).

No bank now samples in LAST and HOLD, so both banks stay dumped until the next RESET. With that change alone the readings held within 0.51 % and 0.44 % FS at tt, but the output switch's spikes of about 2 mV at every edge left the offset at 309 uV. The output switch now follows the integrator reset alone, with no blank, and with both changes the readings held within 0.17 % and 0.14 % FS and the offset within 69 uV at tt. The edge that enters HOLD still ends the last transfer, and vout - vzero settles from it within about 1 us, from a dip of 1.2 mV at ff_hot with the pin shorted, so ready now rises one cycle into HOLD. The system bench prints the worst single instant while ready is high (rows held_function and held_gain_error), and the offset bench takes its figure the same way.

Where a whole-circuit transient spends its time
-----------------------------------------------

A 30 us start-up of the whole circuit at tt (system deck, `rusage all`) took 12352 iterations over 3352 timepoints, 978 of them rejected, and 90 % of its CPU time went into loading the devices. Of the 2374 accepted timepoints, 1113 fell within 100 ns after a rising clock edge and 988 after a falling edge, where no switch moves but the blanking delay line, five delay gates and two slow inverter stages, returns to rest. Three ways to cut this were run.

* The delay line driven by a toggle flip-flop (sg13g2_dfrbp_1, D from its own Q_N), so that it moves once per cycle, with each blank the XOR of two of its taps and the slow stages given 0.9 um PMOS to time both directions alike. The blanks stayed 7.2 to 7.7 ns long in the same order, the accepted timepoints fell to 1621 and the CPU time by a fifth. Both whole system runs at tt then stopped with "timestep too small" (at 502.5 us on the PGA's input node, and at 155 us with no node named, the second with the charge tolerance below), so the change was dropped.
* A larger charge tolerance (chgtol), which sets the error allowed on small charges and so the step at every clock edge. At 1e-12 C the start-up took a fifth of the CPU time, but the system bench at tt read a gain error of 0.93 % against 0.234 %. At 1e-13 C the system run stopped with "timestep too small" at 85 us. At 3e-14 C the iterations fell by a quarter, and the system bench at tt read 0.125 % FS and 0.212 % against 0.131 % FS and 0.234 % at the default and 0.127 % FS and 0.214 % at 3e-15 C, with the same trim code, and linearity read 0.117 % FS against 0.118 % FS. The offset bench did not agree: its first two samples at tt read 70 and 121 uV, against 87 and 92 uV at the default and 100 and 95 uV at 3e-15 C, and at ff_hot 148 and 139 uV against 162 and 187 uV. So the system and linearity benches take 3e-14 C, and the offset bench keeps the default, whose figures lie within 13 uV of the tighter run.
* Restoring trtol with xtrtol, described above.

The CPU time of a whole-circuit microsecond is therefore not halved. Most of what is left is device evaluation at the clock edges, two thirds of it in the clock generator's standard cells.

Clock-tree fanout of 16 in the controller's flow
------------------------------------------------

The first flow, with CTS_BUF_DISTANCE at 100 um, left the clock root driving all 16 leaf buffers against the Liberty limit of 8, because the 150 um core needed no buffer between the levels of the tree at that distance. A distance of 40 um gives a fanout count of 0 (60 um also served).

Clock tree on large buffers
---------------------------

With the platform's default buffer list the tree was built from 20 sg13g2_buf_16, about a third of the block's power (3.34 uW at the fast corner). CTS_BUF_LIST is now sg13g2_buf_4, which gives 2.61 uW with no fanout violation and a worst hold slack of 0.117 ns instead of 0.135 ns.

Filler placed after routing
---------------------------

ORFS places its filler after detailed routing by default, so the route's DRC count never covered it. The filler is now placed before detailed routing (flow/fill.tcl), which placed 4212 filler cells with a DRC count of 0.

Trim range off centre in the channel model
------------------------------------------

The channel's gain at tt is 7.916, so the reference resistor needs 3.158 uA rather than 3.125 uA, and scaling the excitation table by 1/(1 + s) put a spread of +15 % out of reach. The model's logic bench and calibration sweep now define the spread from the current that the channel itself needs at mid-code.

Too few kT/C draws in the channel model
---------------------------------------

The first noise table drew the bank's kT/C once per transfer, where the noise bench counts it at the end of the sample and of the transfer. The model now draws it at both, and its noise table agrees with the noise integrator within 5 % at every M and bandwidth.

A failing logic case voided the logic bench
-------------------------------------------

Under signoff, the controller's test runner exited with an error on any failing case other than the reset cases, which voids the run, so a planted search fault would have been a crash and not a catch. Every verdict now reaches the failures figure and the runner exits 0 under signoff, while `make test-rtl` still stops on a failure. Three case names of the new bench, which repeated names of the controller's own tests, were renamed at the same time.

Comparator threshold moved by the integrator's output impedance
---------------------------------------------------------------

The comparator bench strobes the comparator on the integrator output in hold, with the ADC on vout and vcal through 1 kohm, and finds its trip point by bisection after a low and after a high decision. With the tail of two 0.15/10 um devices the trip point lies 1.49, 1.25 and 1.54 mV above vcal at tt, ss_cold and ff_hot (`signoff sim signoff/milcor.toml comparator --corner C`, commit 8fb9394), against the project row comparator_offset of half a trim step (1.225 mV). As the tail falls during evaluation, the input pair's gate charge pulls vout down by up to 9 mV within 150 ns, because the integrator's output has a far higher impedance at that speed than the 1 kohm source of vcal, and the latch decides during that dip. The hysteresis stays within 0.03 mV and a half-step decision takes 67 to 97 ns of the 2.5 us strobe, so only the offset row is missed. A first cut of the bench took the level set by its dc loop as the input, which added the integrator's own offset (2.7 mV at ff_hot) to the figure, so the bench now reads vout - vcal just before the strobe.

Attempt 1 made the tail five 0.15/10 um devices in series (commit a410ee3). The tail then falls about 2.5 times more slowly and the integrator follows the pull, which gave 0.98, 1.05 and 1.01 mV at tt, ss_cold and ff_hot, and 1.00, 0.83 and 0.91 mV at ff_hot with 1.08 V, ss_bcs and ff_wcs, with half-step decisions in 98 to 333 ns. The whole circuit at tt (`signoff sim signoff/milcor.toml system --corner tt`) still calibrated, to code 32 with a gain error of 0.699 %, and four of its five mismatch samples gave 0.41 % to 0.86 %. The second sample stopped with 'timestep too small' at 525 us, in the reading after calibration. The same sample with the two-device tail, run as the same deck with only the comparator changed back, ran through to a gain error of 0.462 % at code 32. A change that voids a whole-circuit run of a row already met cannot land, and the other whole-circuit benches could not be run on it, so the tail was put back (commit db68886). The row stayed unmet.

After the wide-finger diode was added to bias, the comparator bench no longer matched the ports of bias and the integrator, and ngspice stopped on the bias instance. Both are now connected to vbp as in the other benches (commit cb0e4d2), and attempts 2 and 3 were run on that bench. Each attempt was run with `signoff sim signoff/milcor.toml comparator --corner C` at tt, ss_cold and ff_hot, with `--corner ff_hot --at vdd=1.08`, and after `make layout` with `signoff sim crossings/milcor.toml comparator --corner ss_bcs` and `--corner ff_wcs`. On that bench the clocked two-device tail of commit cb0e4d2 gives 1.53 mV at tt.

Attempt 2 kept the two-device tail but tied the gate of M11 to vdd, so the tail never switches off. Its current then flows through the precharge devices while clk is low, and the tail node already sits at its evaluation level at the strobe. It was run on commit cb0e4d2 with that one change and was not committed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset
     - Hysteresis
     - Decision
   * - tt
     - 0.19 mV
     - -0.03 mV
     - 59 ns
   * - ss_cold
     - 0.21 mV
     - 0.09 mV
     - 53 ns
   * - ff_hot
     - 0.19 mV
     - -0.34 mV
     - 71 ns
   * - ff_hot, 1.08 V
     - 0.08 mV
     - 0.03 mV
     - 115 ns
   * - ss_bcs
     - 0.24 mV
     - 0.03 mV
     - 43 ns
   * - ff_wcs
     - 0.30 mV
     - -0.03 mV
     - 85 ns

The whole circuit at tt (`signoff sim signoff/milcor.toml system --corner tt --samples 0`) ran through and calibrated to code 32, with a function error of 0.330 % FS and a gain error of 0.646 %. `signoff sim signoff/milcor.toml model_reading --corner tt` gave a mid-scale error of 0.356 % FS, with 0.02 mV of comparator offset and a 3.94 mV trip-point shift in the model's own comparator run. The supply current was 16.36 uA, 0.95 uA above attempt 3 on the same bench, because the tail conducts through the whole precharge. That is three times the 0.3 uA budgeted for the clock generator and the comparator together, so attempt 2 was not kept although it met every row.

Attempt 3 (commit 70f5d4e) clocks the two-device tail again but drives the gate of M11 through a slow edge. An inverter on clk drives a 0.15/10 um PMOS pull-up (M19) and a short NMOS pull-down (M20), and a 4/4 um NMOS gate capacitor (M21) loads the node. The tail gate then rises over a few hundred nanoseconds, so the tail current grows slowly enough for the integrator to follow the pair's gate charge, and it is pulled down at once when clk falls. No static current is added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset
     - Hysteresis
     - Decision
   * - tt
     - 0.63 mV
     - 0.34 mV
     - 234 ns
   * - ss_cold
     - 0.60 mV
     - 0.09 mV
     - 267 ns
   * - ff_hot
     - 0.57 mV
     - 0.16 mV
     - 246 ns
   * - ff_hot, 1.08 V
     - 0.86 mV
     - -0.28 mV
     - 391 ns
   * - ss_bcs
     - 0.50 mV
     - -0.03 mV
     - 241 ns
   * - ff_wcs
     - 0.55 mV
     - 0.09 mV
     - 264 ns

Every half-step decision landed on the correct side within the 2.5 us strobe. The whole circuit at tt with `--samples 0` ran through and calibrated to code 32, with a function error of 0.330 % FS, a gain error of 0.644 % and a supply current of 15.42 uA. The same command without `--samples 0` ran all five mismatch samples through, each calibrating to code 32 or 33 and reaching ready, with function errors of 0.169 % to 0.409 % FS and gain errors of 0.352 % to 0.729 %. `signoff sim signoff/milcor.toml model_reading --corner tt` gave a mid-scale error of 0.601 % FS at trim code 31, with a comparator offset below the bisection's resolution and a 0.71 mV trip-point shift in the model's own comparator run.

Attempt 3 was then taken through the clean-clone `.ci/run` of commit 6c230f2. Every system, offset, linearity, weights and open run and every fault ran through, but the model bench's whole-circuit run at tt stopped with 'timestep too small' at 222.6 us, during the start-up search, which voids the row model_agreement there. Like the five-device tail of attempt 1, the slow tail edge leaves the simulator a slowly moving node at every strobe. The tail was put back to its clocked two-device form, and comparator_offset stays unmet and listed in signoff/pending with its three attempts. Attempt 2 met the row with margin, and it is the candidate once its 0.95 uA is weighed against the supply budget and it has run through every whole-circuit bench.

Offset store's noise counted as its kT/C
----------------------------------------

The noise bench counted the offset store as four times kT/C of 2 pF at vout, 11.6 uV at the input at tt. The auto-zero opens with the OTA as a follower, so the store freezes the OTA's own noise up to its closed-loop bandwidth, about 120 uV at tt against 45 uV of kT/C (``.noise`` across the store in auto-zero, extracted core). That error reaches the reading three times and not twice, once through the M transfers of 1/M in each window and once more in hold, where the summing node sits off vzero by the same error. A transient of the integrator cell with 1 mV added to the OTA's input during auto-zero alone moved vout - vzero by -2.0 mV after the first transfer at M = 1 and by -3.0 mV after the second and in hold (schematic, tt). The bench now measures the store, the voltage across the moving units in transfer and the reading at the ADC in hold, and weights them by the frame's samples, so that noise slower than the frame cancels.

With these terms, and with vzero counted, ``signoff sim signoff/milcor.toml noise --corner C`` reads 53.9, 48.0 and 62.6 uV at tt, ss_cold and ff_hot on the extracted PGA and integrator, against the specification's 40 uV. The store alone gives 43.8, 37.5 and 51.0 uV. Its floor is the auto-zero switch's kT/C on 2 pF, 17 uV at the input, and the OTA's flicker noise from 10 to 100 kHz, which the frame does not cancel. The row stays unmet until the integrator's OTA is made quieter or its bandwidth is narrowed in auto-zero.

vcm low-pass of limited effect
------------------------------

A 2 Mohm rhigh and 8 pF low-pass between vcm and the vzero buffer lowered vzero's term from 9.7 to 6.8 uV at tt (and the store and hold terms by 3.5 and 1 uV, since vzero's noise leaks into both), where the white-noise estimate had promised about 3 uV. The reading weights vzero most near 10 kHz, where the buffer's own flicker noise and the filter resistor's thermal noise sit. Larger filters reached 5.6 uV (8 Mohm and 8 pF) but settle in 33 us or more, against the 40 us of bias settling before the first calibration frame, and were not taken. With the filter the whole circuit at tt calibrated to code 35 with a function error of 0.242 % FS and a gain error of 0.378 % (``signoff sim signoff/milcor.toml system --corner tt --samples 0``, extracted PGA and integrator).

The 2 Mohm and 8 pF filter was then found to be too slow. Its time constant is 16 us, so vzero was still settling during the first frame, and the linearity bench at tt read the 0 kohm sensor at -6.95 mV and missed its row with 0.525 % FS (``signoff sim signoff/milcor.toml linearity --corner tt``, extracted PGA and integrator). The filter resistor was cut to 0.5 Mohm, a 4 us time constant that settles within the 40 us of bias settling. The same run then read 0.32 mV at 0 kohm and 0.077 % FS, and vzero's term in the noise bench rose from 6.8 to 7.6 uV at tt.

Miller capacitor switched in while holding
------------------------------------------

A scratch copy of the extracted integrator with a second Miller capacitor in parallel with the 2 pF one, through a 2 um NMOS switch held on, lowered the hold term from 17.0 to 14.8, 13.9 and 13.5 uV at tt for 2, 6 and 14 pF more, and from 19.5 to 16.9, 15.7 and 15.3 uV at ff_hot. Switched in during auto-zero as well, it lowered the store from 43.8 to 37.6, 34.7 and 33.5 uV at tt and from 51.0 to 43.5, 40.0 and 38.5 uV at ff_hot. The OTA's white noise falls with the bandwidth, but its flicker noise below 100 kHz and the store's kT/C stay, so no size brings the row within 40 uV.

Integrator changes against the offset store's noise
---------------------------------------------------

Scratch copies of the integrator schematic were run through the noise bench on a copy of signoff/milcor.toml whose integrator entry names the copy's netlist and has no layout, so the integrator is the schematic and the PGA the extraction (``signoff sim CONFIG noise --corner tt,ss_cold,ff_hot``). The loop was run on a copy of signoff/integrator.toml in the same way (``int_loop``). Settling was read from a plain ngspice transient of the integrator cell with the bias cell, the idle comparator and the housekeeping ADC's load. It holds vout 0.5 V above vzero, a full-scale reading, then enters RESET and compares the store's voltage 5 us into RESET with its value after 45 us. The store's error reaches the input with a weight of about 3/8, so 10 uV at the input is about 26 uV on the store.

The unchanged integrator reads 53.97, 48.12 and 62.60 uV at tt, ss_cold and ff_hot on the schematic, of which the store gives 43.44, 37.25 and 50.55 uV and the hold 16.77, 16.60 and 19.21 uV. After a full-scale hold it already leaves -34, -57 and -14 uV on the store at the end of RESET. A .noise run of the same deck that keeps each device's part of the store's spectrum, weighted as the bench weights the store, gives at tt 23 uV of the input pair's channel noise, 16 uV of its 1/f noise, 17 uV from the NMOS mirror, 12 and 10 uV from M6 and M5, 8 uV from RZ, 10 uV from the gate noise source (igig) of M2, 9 uV from the vzero buffer and 12 uV of kT/C from MAZ, MR1 and MR2. No device dominates.

.. list-table:: Figures at tt / ss_cold / ff_hot, schematic
   :header-rows: 1
   :widths: 32 16 16 16 8 12

   * - Integrator
     - total (uV)
     - store (uV)
     - hold (uV)
     - least margin (deg)
     - store after 5 us of RESET (uV)
   * - unchanged
     - 53.97 / 48.12 / 62.60
     - 43.44 / 37.25 / 50.55
     - 16.77 / 16.60 / 19.21
     - 67.5
     - -34 / -57 / -14
   * - M3 and M4 each as two 1/10 um devices in series
     - 53.31 / 47.57 / 61.55
     - 42.78 / 36.69 / 49.50
     - 16.44 / 16.33 / 18.66
     - 63.9
     - -25 / +7 / -5
   * - pair as 8/0.5 um in four fingers (4 um^2 each)
     - 53.46 / 47.63 / 62.15
     - 42.89 / 36.60 / 50.06
     - 16.63 / 16.76 / 19.08
     - 66.2
     - -57 / -78 / -48
   * - A: tail of three 4.8/10 um fingers (0.74 uA), 3 pF Miller capacitor
     - 50.64 / 45.28 / 58.77
     - 39.77 / 34.06 / 46.34
     - 15.68 / 15.63 / 17.97
     - 66.7
     - -26 / -76 / +8
   * - A with the series mirror
     - 50.17 / 44.88 / 57.64
     - 39.29 / 33.65 / 45.21
     - 15.43 / 15.44 / 17.32
     - 65.1
     - +16 / +6 / +191
   * - 8 pF store
     - 47.81 / 42.37 / 55.60
     - 35.44 / 29.41 / 41.51
     - 16.75 / 16.60 / 19.18
     - 59.0
     - +629 / -5951 / +3307
   * - 8 pF store, 2 um auto-zero switch
     - 47.71 / 42.23 / 55.51
     - 35.32 / 29.23 / 41.40
     - 16.75 / 16.60 / 19.18
     - 60.0
     - +798 / -3481 / +3103
   * - 8 pF store, 0.15/2 um auto-zero switch
     - 48.65 / 42.88 / 56.74
     - 36.57 / 30.15 / 43.03
     - 16.75 / 16.60 / 19.18
     - 43.9
     - -15366 / -31608 / -7252
   * - A with the series mirror, 4 pF store, 1 um auto-zero switch
     - 46.84 / 41.90 / 53.84
     - 34.94 / 29.55 / 40.24
     - 15.42 / 15.44 / 17.30
     - 62.6
     - +1001 / +214 / +1901
   * - 6 pF more Miller capacitance in HOLD
     - 53.04 / 46.90 / 61.49
     - 43.29 / 37.13 / 50.37
     - 13.93 / 13.00 / 15.79
     - 67.4
     - -34 / -57 / -15
   * - 14 pF more Miller capacitance in auto-zero and HOLD
     - 45.36 / 40.63 / 52.26
     - 33.58 / 29.03 / 38.70
     - 13.69 / 12.54 / 15.52
     - 69.5
     - 0.20 to 0.36 V

The auto-zero's settling sets the limit. When RESET starts, the held output is shared onto the store through MAZ, the drop of vout couples through the Miller capacitor and turns M5 off, and the OTA then slews at its tail current over the Miller capacitance, which takes about 2.5 us of the 5 us cycle. A larger store takes a larger share and a larger Miller capacitance slews more slowly, so every variant that narrowed the frozen bandwidth or enlarged the store missed by hundreds of microvolts or more. A resistive auto-zero switch puts its pole inside the follower's loop, which cost 15 to 19 degrees in auto-zero against the same store behind the plain switch and raised the store term instead of lowering it. With the 8 pF store and the 2 um switch the store settles to 23, 8.5 and 30 uV after 10 us, so that store would need an auto-zero through RESET, SETTLE_ON and ON[0], in which the integrator is idle, and the bench would still read about 47.7, 42.2 and 55.5 uV. Such a store would also cut the ramp from the pair's gate current fourfold, which leaves room for 16 um^2 input gates against their 1/f noise.

The switched capacitors were gated by a standard-cell decode that is high while no summing-node switch of either bank is on, and a transmission gate shorted the extra capacitor while it was out. Switching 6 pF in at the start of HOLD pushed enough charge onto x that vout fell by 0.38 V at ff_hot before it recovered, and the held output settled 60 mV low (within 0.1 mV at tt and ss_cold). With both plates left floating while out, the hold was kept, but the noise bench's operating point failed at ss_cold.

No reordering of the transfers lowers the store's count of three. A unit that reaches the summing node from a sample taken against vzero leaves with its capacitance times v(sum) - v(vzero), with the same sign in up and down transfers, and the hold reads v(sum) - v(vzero) once more. Only a fresh auto-zero before each part of the frame lowers it. The integrator is idle in OFF[0] and in HOLD, so auto-zeros there cost no cycle, but MR1 must then be switched apart from MR2 so that Cf keeps its charge. The bench's store spectra, weighted for auto-zeros that end with RESET, OFF[0] and HOLD[0], give sqrt(3) rather than three times the frozen error, which makes totals of 40.53, 37.14 and 46.91 uV for the unchanged integrator and 38.70, 35.58 and 44.82 uV for A, with the other terms as the bench prints them. A transient at tt of a copy with MR2 on its own gate kept the integral through a mid-frame auto-zero within 0.26 mV at vout for held levels of 0.05 and 0.25 V. At 0.5 V, closing MON pulled cfo from the held level to the auto-zero level, the floating summing node followed to -0.22 V, and 8.2 mV of the held output was lost, so this sequence also needs vout brought back near its held level before MON closes.

Variant A has the lowest figures of the variants whose store settles to within 80 uV after a full-scale hold, as the unchanged cell's does. M0 becomes three 4.8/10 um fingers (0.74 uA instead of 0.50 uA) and CC a 44.7 um square of cap_cmim (3 pF) in place of the 36.5 um one, with the pair, store and switches unchanged, so the store's ramp from gate current is unchanged. It costs 0.25 uA at tt (operating point of the noise bench in HOLD), 48 um^2 of gate and 666 um^2 of MIM. Its loop keeps 72.2, 74.9 and 69.2 degrees in transfer, 71.2, 74.3 and 68.0 degrees in hold and 69.8, 71.4 and 66.7 degrees in auto-zero at tt, ss_cold and ff_hot, and it leaves -26, -76 and +8 uV on the store after a full-scale hold. It reads 50.64, 45.28 and 58.77 uV, so no variant reaches 40 uV at any corner on the bench as it stands. At ff_hot the terms outside the store and the hold already give 31.5 uV, which leaves 24.6 uV for the two together, while the store's own kT/C gives 20 uV there. The row needs a sequence that lets the store settle over more than one cycle with a narrow final bandwidth, or that auto-zeros before each part of the frame, and the hold needs its own narrower bandwidth.
