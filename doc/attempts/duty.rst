Duty attempts
=============

The core's Q1 collectors share one node, cq, fed from vcc through 51 ohm and held by 1 pF. Q1
draws I_T1 only in track, so cq settles at the mean of the clock's duty. A channel of the
planned four-way interleaved version tracks for 50 ps in every 400 ps, so cq recovers toward
vcc in the long hold, and at the next hold-to-track dip (the track HBT pulls the hold node down
12 to 15 ps after the crossing, before the base has risen) Q1 sees a larger Vce than in the
single channel's 50 % clock. The duty bench (``make duty``, the core behind efdiff at that
duty in attempts 1 and 2, and four channels in turn in attempt 3) prints ``q1_vce_max_v``, and the design budget holds every HBT at 1.4 V or less. In the
50 % clock Q1 must also keep at least 0.4 V of V_CE.

Attempt 1: the bleed on cq
--------------------------

The design as it stands has a 4.0 k bleed a side from cq to gnd (it lowers cq at every duty
for the Vce budget of the 50 % clock). ``signoff sim signoff/duty/ronhold_duty.toml duty
--corner tt,slow_cold,slow_hot,fast_hot --samples 0`` on 2026-12-20 (slow_cold measured with
``python3 -m ronhold.post duty`` on the finished raw file of the same run) gave:

========= ============= ==========
Corner    q1_vce_max_v  cq_drop_v
========= ============= ==========
tt        1.477         0.159
slow_cold 1.556         0.156
slow_hot  1.512         0.159
fast_hot  1.365         0.160
========= ============= ==========

A bleed shifts cq at every duty but keeps the difference that the duty makes, R_Q x I_T1 x
the change of duty (about 115 mV from 50 % to 12.5 %). In the 50 % clock the same design keeps
Q1 between 0.47 and 1.34 V.

Attempt 2: a clamp referred to vcc
----------------------------------

The bleeds were replaced in the schematic by a clamp that sinks current only when cq rises
above a vcc-referred level: an sg13_hv_pmos (w = 600 um, 60 fingers) with its source and bulk
on cq and its drain at gnd, its gate biased from a replica (a 10 um diode-connected PMOS fed
with 50 uA by a 5 um NMOS from vbn, under a 5.4 k rppd from vcc), so that the replica follows
the PMOS threshold over the corners and the clamp sits near vcc - 0.27 V. The duty bench at
slow_cold, with the clamp put into a copy of the extracted core's netlist, gave
``q1_vce_max_v`` 1.367 V (1.556 V before) with cq 0.337 V under vcc. Scratch decks of the
schematic core gave Q1 at most 1.310 V (tt) and 1.362 V (slow_cold) at the duty clock, and
0.527 to 1.247 V (tt) and 0.446 to 1.184 V (fast_hot) in the 50 % clock. Clamp levels of
vcc - 0.25 V (1.323 and 1.376 V at the duty clock) and vcc - 0.22 V (1.397 V at slow_cold, too
close) were also run, and so was the clamp with the bleeds kept, which took Q1's least V_CE in
the 50 % clock down to 0.493 V at tt.

The clamp carries 2.4 mA on average in the 50 % clock at tt (4.9 mA at the duty clock),
because cq ripples by about 0.3 V each cycle, which is 0.9 mA more than the bleeds. It is not
in the design: it adds about 600 um of PMOS, a replica and a resistor to the drawn core, whose
drawing has no free area for them, and it was not drawn, extracted or run through the whole
sign-off. A larger cq capacitor, which would cut the ripple and so the clamp's current in the
50 % clock, was not simulated.

Attempt 3: one drop shared by the four cores
--------------------------------------------

At most one channel of the interleaved version tracks at any instant, and together they track
half of every 100 ps, so the four cores' Q1 currents add up to the single channel's 50 %
waveform. The 51 ohm drop and both bleeds left the core for a leaf cell, ronhold_cqdrop, which
the single channel places beside its core and the interleaved version places once at a join
for all four. Each core keeps its own 1 pF as the local bypass, because its 12 mA track pulse
would otherwise close through the strap between the cores. The single channel's circuit is
unchanged: its whole chain at tt read the same SFDR, feedthrough, power and Vce within 0.004 dB
and 0.3 mV after the core was redrawn. The duty bench now runs four channels in turn on one
ronhold_cqdrop, each core through an estimated strap of 1.2 ohm, 0.2 nH and 66 fF.
``signoff sim signoff/duty/ronhold_duty.toml duty --corner tt,slow_cold,slow_hot,fast_hot
--samples 0 -j 4``, started on 2026-12-21 with the cores drawn and extracted, gave:

========= ============= ==========
Corner    q1_vce_max_v  cq_drop_v
========= ============= ==========
tt        1.283         0.385
slow_cold 1.320         0.389
slow_hot  1.265         0.403
fast_hot  1.234         0.377
========= ============= ==========

It adds no current and no device to the drawn core, which lost three resistors.

Result
------

Attempt 3 holds Q1 at 1.320 V or less at every corner, inside the 1.4 V design budget, and it
is in the design. The item has left ``signoff/pending``.
