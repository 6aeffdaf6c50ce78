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

Controller stepped twice a cycle in co-simulation
-------------------------------------------------

The first whole-circuit run showed bank A sampling in every cycle and a reset duty of 62 % instead of one cycle in seven. The bridges into d_cosim had separate low and high thresholds, so each clock edge passed through x, and Icarus counts both 0 to x and x to 1 as rising edges. The bridges now use one threshold at vdd/2.

vzero kicked by 30 to 75 mV
---------------------------

With a 0.5 uA buffer and 5 pF the reference took a charge near 1 pC at each bank switch and slewed back for several microseconds, so the PGA output and the summing node moved with it. A sampling bank and an up transfer both push charge into vzero, which the buffer must sink. The buffer tail was raised to 2 uA and its capacitor to 10 pF, which leaves under 20 mV at the switching instant and a settled level well before the cycle ends.
