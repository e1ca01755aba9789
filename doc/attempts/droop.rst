Droop attempts
==============

The droop row asks for at most 3 mV over one hold phase at 100 C, measured as the slope of each
hold node from 15 to 40 ps after the core's own track-to-hold crossing, times 50 ps. Each
attempt below was run with ``signoff sim signoff/ronhold.toml droop`` or the full sign-off run
at the corners named, on the schematic.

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

Best figure
-----------

6.6 mV at fast_hot, 10.1 mV at tt and 27.6 mV at slow_cold and slow_hot, from the full sign-off
run in the README's table. The row stays pending.
