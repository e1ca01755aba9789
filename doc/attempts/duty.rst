Duty attempts
=============

The core's Q1 collectors share one node, cq, fed from vcc through 51 ohm and held by 1 pF. Q1
draws I_T1 only in track, so cq settles at the mean of the clock's duty. A channel of the
planned four-way interleaved version tracks for 50 ps in every 400 ps, so cq recovers toward
vcc in the long hold, and at the next hold-to-track dip (the track HBT pulls the hold node down
12 to 15 ps after the crossing, before the base has risen) Q1 sees a larger Vce than in the
single channel's 50 % clock. The duty bench (``make duty``, the core behind efdiff at that
duty) prints ``q1_vce_max_v``, and the design budget holds every HBT at 1.4 V or less. In the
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

Best figure
-----------

Attempt 1, the design as it stands: Q1 at 1.556 V at slow_cold at one track phase in four. The
item stays in ``signoff/pending``.
