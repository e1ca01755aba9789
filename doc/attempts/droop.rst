Droop attempts
==============

The droop row asks for at most 3 mV over one hold phase at 100 C. Attempts 1 to 5 were made
while the figure was the slope of each hold node alone from 15 to 40 ps after the core's own
track-to-hold crossing, times 50 ps, on the schematic. That figure measured the common-mode
hold step, which the held signal does not carry, and the design review replaced it with the
slope of holdp - holdn at +150 mV and at -150 mV at the pins (the larger). Attempts 6 and 7
are on that figure, with the drawn core extracted. Each attempt was run with
``signoff sim signoff/ronhold.toml droop`` or the full sign-off run at the corners named.

Cause
-----

At every hold edge both R_L nodes fall by I_T1 x R_L = 0.56 V. The fall settles with the R_L
node's time constant (140 ohm on some 60 to 75 fF of Q1's base, the hold-side cascode's
collector, the efdiff pair's collector, the array driver's base and wire), about 10 ps at tt and
12 ps at the slow corners. The hold node sees this common-mode step through Q1's C_BE (about
10 fF on 230 fF), and the arrays add as much again through their drivers, which follow the
opposite R_L node. Cancellation works on the differential signal only; for the common-mode step
both paths pull the hold node down. At 15 ps after the crossing some 20 to 35 % of the step is
still to come, which reads as 10 to 40 mV of droop, while the base-current droop is under
2 mV. Meeting 3 mV this way needs the R_L node to settle with a time constant near 3 ps, or the
common-mode coupling to be cancelled.

Attempt 1: resistor pull-down on the array drivers
--------------------------------------------------

The drivers first had 2 mA mirror sinks, whose 100 fF of drain capacitance made them slew
through the hold step in about 70 ps. With a resistor pull-down the figure at tt fell from
23.8 mV to 10.4 mV (tt at 100 C, with the efdiff of that time). Kept.

Attempt 2: a level-shifted driver
---------------------------------

A diode put the driver two V_BE below the R_L node, so the NMOS switches had over 2 V of gate
drive and the far plates would follow the step faster. The figure rose to 25.2 mV at tt,
because the driver nearly turned off in hold at slow_cold. Removing the arrays altogether in a
scratch copy gave 11.0 mV at tt and 26.8 mV at slow_cold, which showed that the R_L node's step
itself dominates. Not kept.

Attempt 3: a larger hold capacitor
----------------------------------

With C_H raised from 150 fF to 294 fF in a scratch copy, the figure fell from 17.9 mV to
11.1 mV at tt and from 36.8 mV to 22.5 mV at slow_cold, and SFDR and feedthrough improved
(55.4 dB, -45.1 dB at tt). Track bandwidth fell to 13.2 GHz at slow_hot and 12.3 GHz at code
15, too near the 12 GHz row. Not kept.

Attempt 4: collector resistors on the efdiff pair
-------------------------------------------------

50 ohm in each efdiff collector was added for Vce margin, and it also parts the pair's
collector capacitance from the R_L node. The figure fell from 16.7 mV to 10.1 mV at tt and from
37.0 mV to 27.6 mV at slow_cold (full sign-off runs before and after). Kept.

Attempt 5: a collector resistor on the hold-side cascode
--------------------------------------------------------

The same 50 ohm in series with each hold-side cascode's collector, in a scratch copy, raised
the figure to 12.2 mV at tt and 31.4 mV at slow_cold, since it slows the pull-down that the
cascode delivers. Not kept.

The differential figure
-----------------------

On the schematic the differential figure read 1.5 mV at tt. The first drawn core gave 5.7 mV
and the second 3.2 mV at tt and 4.1 mV at slow_hot. The selected far plates follow the array
driver through their NMOS switches, and with the drawn far-plate wiring (6 to 16 fF a bit) the
lag depends on the signal's level, so the common-mode hold step turns into a differential
slope. In the extracted netlist at slow_hot and code 3, scaling the driver's wiring to 30 %
gave 2.9 mV, scaling the far plates' wiring to 30 % gave 1.4 mV, and both gave 0.9 mV.

Attempt 6: stronger array drivers
---------------------------------

A 475 ohm pull-down (4 mA a driver, 13 mW more) gave 3.5 mV at tt, 4.1 mV at slow_hot and
1.4 mV at fast_hot at code 3. With switches twice as wide in the extracted netlist it gave
1.1 mV at slow_hot, and the original 950 ohm gave 1.6 mV with the same switches. Not kept,
because the switches did the work without the power.

Attempt 7: select switches twice as wide
----------------------------------------

8 um a unit instead of 4 um, drawn in the third cut of the layout. Together with the reworked
outbuf the figure at the committed code 3 is 1.8 mV at tt, 0.1 mV at slow_hot and 0.4 mV at
fast_hot. Kept, and the row is met; the sign-off run's figures are in the README's table.
