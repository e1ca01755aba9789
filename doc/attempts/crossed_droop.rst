Droop attempts at the crossed corners
=====================================

The specification's droop row asks for at most 3 mV over one 50 ps hold phase at 100 C. The
figure is the slope of holdp - holdn from 15 to 40 ps after the core's track-to-hold crossing,
times 50 ps, at +150 mV and at -150 mV at the pins, and the larger of the two counts (the Droop
attempts document explains how it came about). It is met at the four locked corners, 1.79 mV at
worst at tt, but ``make crossed`` read 3.30 mV at fast_cold_slow_passives and
fast_hot_slow_passives (ff transistors, 3.465 V, wcs resistors and capacitors, bcs HBTs). The
droop bench runs at 100 C at every crossing, so these two crossings simulate the same deck, and
the runs below use fast_hot_slow_passives for both.

Every figure of the design comes from the committed benches with the drawn core extracted, run
on 2026-12-20. The run folder is the ``--out`` of each command::

   signoff sim signoff/crossed/ronhold_crossed.toml droop --corner fast_hot_slow_passives --samples 0 --out build/xd_base_fhsp
   signoff sim signoff/ronhold.toml droop --corner tt --samples 0 --out build/xd_base_tt

========================= ======== =========== ===========
Corner, before the change droop mV +150 mV, mV -150 mV, mV
========================= ======== =========== ===========
fast_hot_slow_passives    3.30     3.28        3.30
tt                        1.79     1.76        1.79
========================= ======== =========== ===========

Cause
-----

In both raw files the differential slope has the same size and the sign that makes the held
difference grow. At +150 mV the lower hold node fell by 57.8 mV per 50 ps over the window and
the higher one by 54.6 mV. The error is odd in the signal, some 6 % of the common-mode hold step
(56 mV per 50 ps) turned differential.

The raw files hold only the hold nodes, the clocks and the pins, so we ran the deck of that run
folder again (its ``run.sp`` and ``cells.spice``, copied to a scratch folder outside the
repository) with the array drivers, their far plates, the Q1 bases and the select lines saved as
well, at +150 mV only (``ngspice -b run.sp``, 2026-12-20). It gave the same 3.28 mV.

The hold step pulls the Q1 bases down by 0.86 V at this crossing, where the wcs R_L is largest,
and three quarters of it comes in the first 15 ps. Each array driver follows the opposite Q1
base, but its emitter node can only be pulled down by RD. That node carries the fixed unit, the
switches, the selected far plates and 33 fF of wiring, about 110 fF in all going by its fall
rate. The drivers' V_BE fell from 0.82 V in track to 0.39 to 0.45 V at 15 to 20 ps and was
still 0.68 to 0.75 V when the hold phase ended, so both drivers were off for the whole hold
phase and their emitters fell as RC discharges toward ground. The current in RD is the node's
own level over RD, so the higher driver falls faster:

=========== ================ ====================
Node        Level at 27.5 ps Slope, 15 to 40 ps
=========== ================ ====================
drvp        1.81 V           -811 mV per 50 ps
drvn        1.61 V           -740 mV per 50 ps
fp0p        1.94 V           -888 mV per 50 ps
fp0n        1.68 V           -800 mV per 50 ps
Q1 base, p  2.05 V           -343 mV per 50 ps
Q1 base, n  2.31 V           -345 mV per 50 ps
holdp       2.07 V           -57.8 mV per 50 ps
holdn       2.33 V           -54.6 mV per 50 ps
=========== ================ ====================

Since each driver follows the opposite base, the higher driver belongs to the lower hold node.
That node is pulled down harder through its fixed unit and its selected units, and the held
difference grows. The same scratch run of the tt deck shows the drivers off through the window
there too (V_BE 0.45 to 0.73 V from 15 to 40 ps), which gives the 1.76 mV at tt. The crossing is
worse because the wcs R_L makes the step larger, the wcs RD gives less current and the wcs MIM
units load the node more.

Edits of the same scratch netlist (+150 mV only, ``ngspice -b run.sp``, 2026-12-20) confirmed
the cause. They are not figures of the design:

=============================================================== ======== =========
Edit of the scratch netlist at fast_hot_slow_passives           droop mV cm mV
=============================================================== ======== =========
none                                                            3.28     56.2
RD replaced by an ideal 2.2 mA sink (the track current)         0.17     70.2
RD at 770 ohm                                                   3.59     62.6
RD at 660 ohm                                                   2.37     65.4
RD at 510 ohm                                                   0.86     60.7
drivers and keepers at Nx=4, RD at 660 ohm                      2.21     67.3
drivers and keepers at Nx=4, RD at 560 ohm                      0.28     65.4
50 fF across each driver's base and emitter                     3.15     59.4
=============================================================== ======== =========

Resistor values are typical. With the ideal sink the drivers still fall through the whole hold
phase, but at the same rate on both sides, and the figure nearly vanishes, so the cause is the
level dependence of RD's current. A somewhat stronger resistor makes the figure worse, since the
drivers then fall faster while they are still off. It helps only once they catch up early in
the hold phase. A real sink was not tried, because a mirror brings back the drain capacitance
that the first resistor pull-down removed (the Droop attempts document, attempt 1), and the
drivers would stay off through the hold phase.

Attempt 1: stronger array drivers
---------------------------------

RD went from 950 ohm to 560 ohm (1.9 um instead of 3.4 um). Each driver then carries about
3.6 mA in track at tt instead of 2.2 mA (its emitter sits at 2.05 V in a track-mode operating
point of the tt deck). The project runs npn13G2 at Nx=4 or more above 3 mA, so the drivers and
their keepers went from Nx=2 to Nx=4. In the layout the driver grows into the keeper's old
place, the keeper moves above it under the left columns of the dummy ring with RK above it, and
RD is shortened in place. Metal3 still covers only the near end of the driver's emitter.
``make layout`` and ``signoff extract signoff/ronhold_core.toml ronhold_core`` gave an LVS
match, and ``signoff run signoff/ronhold_core.toml --only drc,lvs`` passed both checks. The
core's outline is unchanged (8646.5 um2). The trim code stays 3, and ``make trim`` was not run
again.

The runs, all on 2026-12-20::

   signoff sim signoff/crossed/ronhold_crossed.toml droop --corner fast_hot_slow_passives --samples 0 --out build/xd_a1_fhsp
   signoff sim signoff/ronhold.toml droop --corner tt --samples 0 --out build/xd_a1_tt
   signoff sim signoff/ronhold.toml holdft --corner tt,slow_hot --samples 0 --out build/xd_a1_holdft
   signoff sim signoff/ronhold.toml sfdr --corner tt,slow_hot --samples 0 --out build/xd_a1_sfdr

The droop figures before the change are from the runs above, and the others from the sign-off
run in the README's table.

===================== ====================== ======== =========
Row                   Corner                 Before   Attempt 1
===================== ====================== ======== =========
droop (mV)            fast_hot_slow_passives 3.30     0.47
droop (mV)            tt                     1.79     1.69
holdft (dB)           tt                     -43.02   -48.71
holdft (dB)           slow_hot               -36.61   -39.93
sfdr (dB)             tt                     52.43    53.00
sfdr (dB)             slow_hot               53.49    55.08
power (mW)            tt                     331.1    338.8
q1_off_margin (V)     tt                     0.5768   0.5707
q1_off_margin (V)     slow_hot               0.4873   0.4602
q1_off_margin_trough  tt                     0.5300   0.5308
q1_off_margin_trough  slow_hot               0.5589   0.5319
===================== ====================== ======== =========

At fast_hot_slow_passives the figure falls from 3.30 mV to 0.47 mV (0.45 mV at +150 mV) and
keeps its old sign. At tt the residual has the opposite sign, so the held difference now
shrinks. In the scratch netlist with the same edits, the driver on the lower hold node had
nearly caught up by 25 ps (V_BE 0.73 V against 0.67 V), while the other one was still falling
faster (-750 against -647 mV per 50 ps). The largest Vce printed by sfdr is 1.545 V at tt and
1.548 V at slow_hot, on Q7 as before.

The attempt was not run with function, track, acq, sparam, noise, step or model, nor at
slow_cold or fast_hot, nor under mismatch. The vce row at fast_hot, the core's coreft row and
the other crossings were not run either. It was kept at first.

Attempt 2: attempt 1 with the cascode divider and the efdiff bleed
------------------------------------------------------------------

Attempt 1 was landed together with the cascode bias divider and cq bleed of the Vce budget
attempts document and the larger efdiff bleed resistor of the SFDR attempts at the crossed
corners document. With all three,
``signoff sim signoff/crossed/ronhold_crossed.toml droop --corner fast_hot_slow_passives --samples 0``
(2026-12-20) read 0.33 mV.

The whole sign-off run of 2026-12-20 (``signoff run signoff/ronhold.toml``) with all three
changes met every row of the specification but the model's, which read 3.08 dB at slow_cold and
3.09 dB at slow_hot against 3 dB: the transistors' SFDR rose to 56.7 and 56.4 dB there while the
model stayed near 53.5 dB. Its other figures were SFDR 51.5 to 56.7 dB (50.9 dB worst under
mismatch), holdft -40.3 to -49.1 dB (-41.0 dB worst under mismatch), droop 0.62 to 2.24 mV,
track_bw 14.5 to 21.5 GHz and 343.0 mW at tt. The hold-capacitor fault was no longer caught by
holdft, which read -36.8 dB at slow_hot with the fault in place. The three changes were
withdrawn together (the Design failures document).

Attempt 3: attempt 1 alone, against the model row
-------------------------------------------------

Attempt 1 was run alone once more, on the design as it stands, with the model bench at the two
corners where the combination missed the model row
(``signoff sim signoff/ronhold.toml model --corner slow_cold,slow_hot --samples 0``, 2026-12-20).
The model row holds with it: 2.71 dB at slow_cold and 1.76 dB at slow_hot against 3 dB, with
the transistors' SFDR at 56.3 and 55.1 dB. The whole sign-off run, the faults and the crossed
corners were not run with attempt 1 alone, so it is not landed. Note that with the stronger
drivers holdft reads -39.9 dB at slow_hot, so the hold-capacitor fault would need a new row.

Best figure
-----------

0.33 mV at fast_hot_slow_passives with attempt 2, and 0.47 mV with attempt 1 alone (attempts 1
and 3), against the specification's 3 mV. Neither is in the design, which stays at 3.30 mV there (the Crossed
corners table of the Results document). The item stays in ``signoff/pending``.

Attempt 4: the array drivers off the hold step
----------------------------------------------

The array drivers now follow efdiff's follower outputs, which carry no hold step. With that
change and the cascode divider, the bleed on cq and the
lower clock level, ``signoff sim signoff/crossed/ronhold_crossed.toml droop`` at the nine
crossings (2026-12-20) read 1.90 mV at fast_cold_slow_passives and fast_hot_slow_passives
(3.30 mV before) and 2.40 mV at worst, at the slow crossings with fast passives. Every crossing
is under 3 mV, and the item has left ``signoff/pending``.
