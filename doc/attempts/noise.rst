Noise attempts
==============

The noise row asks for at most 450 uVrms from 10 MHz to 10 GHz, referred to the differential
input pins in track mode, as an estimate from ``.noise``. Each attempt below was run with
``signoff sim signoff/ronhold.toml noise`` on the schematic.

Cause
-----

Referred to the output, about half of the noise comes from outbuf, a quarter from efdiff, an
eighth from the input buffer and the rest from the core (from the per-device contributions of
one ``.noise`` run at tt). Everything after the input buffer has a gain near or below 1, so its
resistors count almost fully at the pins. efdiff's R_L is 140 ohm because it also sets the hold
pull-down I_T1 x R_L = 0.56 V, and for unity gain to the Q1 bases its input-referred noise
cannot fall below that of 2 x R_L, about 2.2 nV/rtHz at the pins. The input buffer alone is
about 2.0 nV/rtHz (201 uV at tt). Together with outbuf this reaches 5 nV/rtHz at tt, and the
slow_hot corner adds 27 %.

Attempt 1: outbuf gain 1.5
--------------------------

The outbuf loads were raised from 150 to 225 ohm, so its own noise counts less at the pins.
The figure fell from 547 to 514 uV at tt and from 694 to 649 uV at slow_hot, while SFDR at tt
fell from 54.2 to 51.1 dB. Not kept.

Next
----

A lower R_L needs a larger I_T1 for the same hold pull-down, for example 6 mA into 93 ohm,
which would take efdiff's share down by a third. That changes Q1, the cascodes and the array
sizes, and belongs with the next round of corner closing.

Best figure
-----------

548 uV at tt and 697 uV at slow_hot, from the full sign-off run in the README's table. The row
stays pending.
