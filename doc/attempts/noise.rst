Noise attempts
==============

The noise row asks for at most 450 uVrms from 10 MHz to 10 GHz, referred to the differential
input pins in track mode, as an estimate from ``.noise``. Each attempt below was run with
``signoff sim signoff/ronhold.toml noise``, on the schematic for attempts 1 to 3 and with the
drawn core extracted for attempt 4.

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

Attempt 2: gain ahead of the core
---------------------------------

I_T1 rose to 6 mA with R_L at 120 ohm, and efdiff's degeneration fell to 102 ohm, for a gain
of about 1.45 from the pins to the Q1 bases. The figure at slow_hot fell from 697 to 508 uV.
The per-device summary of that run put outbuf at 341 uV, efdiff at 263 uV, inbuf at 257 uV and
the core at 85 uV, referred to the pins. Kept.

Attempt 3: efdiff with followers and inbuf at higher gain
---------------------------------------------------------

efdiff got its followers back under the plan's cascode, with a T of 100 ohm to one tail, and
inbuf's degeneration fell to 22 ohm with its output raised to vcc - 0.57 V. The gain from the
pins to the Q1 bases is 1.53 to 1.59 over the corners. slow_hot gave 477 uV (inbuf 203 uV,
efdiff 271 uV). efdiff stays over its 220 uV share, because R_L alone gives about 190 uV at this
gain and the T adds about 170 uV. Kept.

Attempt 4: outbuf at more current and lower resistance
------------------------------------------------------

outbuf runs at 5.5 mA a side with 51 ohm of degeneration and 65 ohm loads. Its share at
slow_hot fell from 341 to 210 uV, and the chain gave 402 uV at slow_hot and 322 uV at tt with the
extracted core. Kept, and the row is met.

Result
------

The figures of the sign-off run are in the README's table. Power at tt rose from 261 to 331 mW.
