SFDR attempts at the crossed corners
====================================

The specification's sfdr row asks for at least 38 dB at 4.84375 GHz and full scale, and its
stretch row for 44 dB. In the sign-off run of the README's table the locked corners gave
47.2 dB (fast_hot) to 55.9 dB (slow_cold). ``make crossed`` (2026-12-20) read 42.7 dB at
slow_cold_fast_passives (ss transistors, 3.135 V, -10 C, bcs resistors and capacitors, wcs
HBTs) and 46.0 dB at slow_hot_fast_passives, so the 38 dB row held there and the 44 dB stretch
row did not. Every figure below comes from a ``signoff sim`` run with the drawn core extracted,
or from a scratch copy of one, all on 2026-12-20. Each run had its own ``--out`` folder under
``build/``.

Cause
-----

``signoff sim signoff/crossed/ronhold_crossed.toml sfdr --corner slow_cold_fast_passives
--samples 0`` gave 42.73 dB again. We read 64 samples of each differential node from its raw
file at the instants below and took their spectra as the bench does. The spur that sets the
figure is the third harmonic (14.53 GHz, which folds to 4.53 GHz). The second harmonic stays
under -92 dBc and the fifth under -60 dBc at every node.

================================ ======================================= ========
Node                             Read at                                 HD3 dBc
================================ ======================================= ========
inbuf output (bufp - bufn)       5 ps before the core's crossing         -59.5
efdiff pair current (sp - sn)    5 ps before the core's crossing         -57.1
Q1 bases (qbp - qbn)             5 ps before the core's crossing         -42.7
hold nodes (holdp - holdn)       20 ps after the core's crossing         -42.9
outputs (outp - outn)            47.5 ps after the pins' crossing        -42.7
================================ ======================================= ========

The voltage across the T degeneration is the pair's current, so the HD3 comes in between the
efdiff pair and the R_L nodes, ahead of the sampling. The core and outbuf add almost nothing.

A scan of the junctions that hang on the R_L nodes (Q1, Q7, the efdiff cascodes and the core's
array drivers) over the record found the drivers (XQDp and XQDn in the core) saturated in
track. Each driver's collector sits one V_BE under vcc on the follower above it (XQKp, XQKn),
and its base sits on the opposite R_L node, which in track is only 3 mA x R_L under vcc. Driver
and follower carry the same current in devices of the same size, so the driver's V_CE in track
is that drop less the signal. The bcs R_L gives the smallest drop (0.33 V), and at the signal's
peaks the driver came down to 0.23 V of V_CE with its base-collector junction forward by
0.72 V. The charge stored in the saturated driver then depends on the signal level, and it is
drawn from the R_L node that the driver follows. Ranked by the driver's least V_CE in track,
the corners fall in the same order as by SFDR:

======================== ======== ============= =============== ===============
Corner                   SFDR dB  R_L node HD3  Driver V_CE V   Driver V_BC V
                                  dBc           (least)         (largest)
======================== ======== ============= =============== ===============
slow_cold_fast_passives  42.73    -42.7         0.23            0.72
fast_hot                 47.17    -48.7         0.26            0.58
tt                       52.43    -53.7         0.27            0.63
slow_cold                55.91    -55.5         0.28            0.65
======================== ======== ============= =============== ===============

The locked corners were run with ``signoff sim signoff/ronhold.toml sfdr --corner fast_hot
--samples 0`` and ``--corner tt,slow_cold``, which repeated the sign-off figures. The junction
figures cover each track phase from 25 ps after the core's hold-to-track crossing.

Scratch copies of the slow_cold_fast_passives run folder, each with one change to its
``cells.spice``, were run with ``ngspice -b run.sp`` and read with ``python3 -m ronhold.post
sfdr``. A voltage source in series with each follower's emitter raised the drivers' collectors
without touching anything else:

==================================================== ========
Change in the slow_cold_fast_passives deck            SFDR dB
==================================================== ========
none                                                  42.73
hold capacitors at the wcs value (12.7 um square)     42.70
R_L at the wcs value (l = 1.943 um)                   49.19
driver collectors 30 mV higher                        47.41
driver collectors 70 mV higher                        52.91
driver collectors 150 mV higher                       54.82
driver collectors on vcc, followers removed           54.98
==================================================== ========

The hold capacitor plays no part, the R_L drop does, and 70 mV more of driver V_CE removes
nearly all of the loss. slow_hot_fast_passives has the same bcs R_L but was not analysed.

Attempt 1: less bleed in efdiff
-------------------------------

The drivers' V_CE in track can be raised without a change to the core by lowering the R_L
nodes. The bleed resistors from vcc into the efdiff pair's collectors went from 2.1 kOhm
(0.8 mA) to 5.6 kOhm (0.3 mA). The pair still runs at 3.8 mA, so its gain and linearity stay,
R_L carries 3.5 mA instead of 3.0 mA, and the Q1 bases sit about 60 mV lower (2.751 to 2.691 V
at slow_cold and 3.104 to 3.045 V at fast_hot, from op runs with the clock held in track). The
hold step I_T1 x R_L does not change. The runs were::

   signoff sim signoff/crossed/ronhold_crossed.toml sfdr --corner slow_cold_fast_passives --samples 0 -j 1
   signoff sim signoff/ronhold.toml sfdr --corner fast_hot --samples 0 -j 1
   signoff sim signoff/ronhold.toml sfdr --corner tt,slow_cold --samples 0 -j 2
   signoff sim signoff/ronhold.toml track holdft --corner slow_hot --samples 0 -j 2

The figures before the change are from the runs named under Cause, and those at slow_hot from
the sign-off run of the README's table.

============================ ======================== ================ ================
Figure                       Corner                   Before           Attempt 1
============================ ======================== ================ ================
sfdr_db                      slow_cold_fast_passives  42.73            52.43
sfdr_early_db, sfdr_late_db  slow_cold_fast_passives  42.73, 42.09     52.34, 51.87
sfdr_db                      fast_hot                 47.17            51.17
sfdr_db                      tt                       52.43            54.77
sfdr_db                      slow_cold                55.91            56.83
vce_max_v                    fast_hot                 1.404            1.402
q1_off_margin_v              slow_cold_fast_passives  0.485            0.486
q1_off_margin_v              fast_hot                 0.533            0.534
q1_off_margin_v              tt                       0.577            0.578
q1_off_margin_v              slow_cold                0.605            0.605
power_mw                     tt                       331.06           330.43
bw_ghz (track)               slow_hot                 15.18            15.30
ft_db (holdft)               slow_hot                 -36.61           -36.60
q1_off_margin_v (holdft)     slow_hot                 0.559            0.558
============================ ======================== ================ ================

The drivers' least V_CE in track rose to 0.28 V at slow_cold_fast_passives, 0.31 V at fast_hot,
0.33 V at tt and 0.34 V at slow_cold, and the HD3 on the R_L nodes fell to -53.9, -53.7, -57.2
and -56.7 dBc. The lower R_L nodes cost headroom in hold. The efdiff cascode's V_BC in hold
rose from +0.55 to +0.61 V at slow_cold and from +0.40 to +0.46 V at fast_hot, and the core's
hold-side cascode Q7 went from +0.34 to +0.40 V at fast_hot. Q7's largest Vce fell with the
R_L nodes, from 1.64 to 1.59 V at slow_cold and from 1.55 to 1.49 V at tt.

The attempt reaches 44 dB at slow_cold_fast_passives and misses no locked row among those
checked, so it was kept at first. The function, droop, acq, s11, noise,
stability and model rows, the mismatch rows, sfdr at slow_hot and the other crossings
(slow_hot_fast_passives among them) were not run with the change. The track_bw_stretch row
(16 GHz) stays missed at slow_hot, as it was before.

Attempt 2: attempt 1 with the cascode divider and the stronger drivers
----------------------------------------------------------------------

Attempt 1 was landed together with the cascode bias divider and cq bleed of the Vce budget
attempts document and the stronger array drivers of the Droop attempts at the crossed corners
document. With all three,
``signoff sim signoff/crossed/ronhold_crossed.toml sfdr --corner slow_cold_fast_passives --samples 0``
(2026-12-20) read 53.78 dB.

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
The model row holds with it: 2.39 dB at slow_cold and 1.41 dB at slow_hot against 3 dB, with
the transistors' SFDR at 56.8 and 55.1 dB. The whole sign-off run, the faults and the crossed
corners were not run with attempt 1 alone, so it is not landed.

Best figure
-----------

53.78 dB at slow_cold_fast_passives with attempt 2, and 52.43 dB with attempt 1 alone (attempts 1
and 3), against
the specification's 44 dB stretch row. Neither is in the design, which stays at 42.7 dB there
(the Crossed corners table of the Results document), where the 38 dB row holds. The item stays
in ``signoff/pending``.

Attempt 4: the array drivers off the R_L node
---------------------------------------------

The array drivers' bases no longer sit on the R_L node, so their base current no longer loads
it. With that change and the cascode divider, the bleed on cq and the lower clock level,
``signoff sim signoff/crossed/ronhold_crossed.toml sfdr`` at the nine crossings (2026-12-20)
read 55.6 dB at slow_cold_fast_passives (42.7 dB before) and 51.5 dB at worst, at
fast_hot_low. Every crossing is over the project's 44 dB, and the item has left
``signoff/pending``.
