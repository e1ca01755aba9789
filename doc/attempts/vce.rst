Vce budget attempts
===================

The design budget in the ronhold architecture (section Budgets) keeps every HBT at 1.4 V of
collector-emitter voltage or less at every corner, with the full-scale signal and clock. The
kit's npn13G2 model warns at 1.6 V, and the specification's vce row asks for 1.5 V at fast_hot
only. The figure is ``vce_max_v`` of the sfdr bench, the largest Vce of any HBT over the
64-sample record, and the bench's log names the worst device. Every run below was made on
2026-12-20 with the drawn core extracted. The per-device figures (Q7, Q1, Q5, vcas and cq) were
read from each run's ``sfdr.raw`` over the same record and in the same way as ``max_vce`` takes
Vce.

Cause
-----

The design as committed was run with
``signoff sim signoff/ronhold.toml sfdr --corner tt,slow_cold --samples 0 --out build/vce_base``
and
``signoff sim signoff/ronhold.toml sfdr --corner slow_hot,fast_hot --samples 0 --out build/vce_base_hot``.
Its SFDR, power and Q1 margin equal those of the sign-off run in the README's table.

========= ============ ========= ========= ============= ========
Corner    vcc - vcas   Q7 Vce    Q1 Vce    Q5 V_BC, max  SFDR
========= ============ ========= ========= ============= ========
tt        0.95 V       1.546 V   1.410 V   +0.67 V       52.43 dB
slow_cold 1.01 V       1.644 V   1.444 V   +0.71 V       55.91 dB
slow_hot  1.05 V       1.551 V   1.409 V   +0.72 V       53.49 dB
fast_hot  0.87 V       1.404 V   1.342 V   +0.61 V       47.17 dB
========= ============ ========= ========= ============= ========

Q7 peaks 4 to 6 ps after the core's track-to-hold crossing, on the cycles where its own R_L
node is at the signal's peak. At slow_cold, 10 ps before the crossing Q7 already sees 1.45 V,
because in track it carries only the 50 uA keep-alive current and its V_BE is 0.77 V. When Q5
turns on, the cascode node falls by 0.25 V within 5 ps as Q7's V_BE goes to 0.94 V at the full
6 mA. The R_L node has a time constant of some 10 ps and has fallen by only 20 mV by then, so
Vce reaches 1.64 V. Another 5 ps later it is down to 1.32 V. The peak is therefore the R_L
node's track level less vcas, plus Q7's V_BE at full current. Raising vcas lowers it volt for
volt, and raises Q7's forward V_BC in hold by the same amount. That V_BC was at most +0.35 V at
any corner.

The cascode bias was not at vcc - 0.75 V as drawn up. From the drop across XRCAS, the 200 uA
mirror delivered about 250 uA at its 2.35 V of drain, and the drop grows further with the wcs
resistor, so the bases sat 0.87 to 1.05 V under vcc. With the bases that low, the hold-side
steering HBT Q5 saturated in hold, with its V_BC at up to +0.72 V at slow_hot.

The same runs show Q1 over the budget at three corners. Q1 peaks 12 to 15 ps after the
hold-to-track crossing, where the track HBT pulls the hold node down by some 0.2 V before the
base has risen. At that instant cq is only about 0.2 V under vcc, since Q1 drew no current
through the hold phase. Moving Q7 alone therefore leaves ``vce_max_v`` at 1.41 to 1.44 V.

Attempt 1: a divider for the cascode bias
-----------------------------------------

XMCAS was replaced by a resistor to gnd, which makes the bias a divider from vcc (XRCAS 2.45 k
and XRCAB 8.5 k, both rppd 0.5 um wide and 4.5 and 16.3 um long, 300 uA). Its drop is 0.224
of vcc, plus 16 to 54 mV from the current that the cascode bases draw (most at slow_hot), so it
does not follow the resistor corner and is smallest at the low supply, where Q7's V_BE is
largest. XRCAB is drawn across the axis under XCQ where the mirror was, and XRCAS is shortened
in place. After ``make layout``, both ``signoff extract signoff/ronhold_core.toml ronhold_core``
and ``signoff run signoff/ronhold_core.toml --only drc,lvs`` passed, with the netlists matching
at 82 devices.

``signoff sim signoff/ronhold.toml sfdr --corner tt,slow_cold --samples 0 --out build/vce_a1``:

========= ============ ========= ========= ============== ========================= ======== ===============
Corner    vcc - vcas   Q7 Vce    Q1 Vce    Q7 V_BC, hold  vce_max_v                 SFDR     Q1 off margin
========= ============ ========= ========= ============== ========================= ======== ===============
tt        0.76 V       1.358 V   1.409 V   +0.52 V        1.409 V (xdut.xcore.xq1n) 52.52 dB 0.568 V
slow_cold 0.73 V       1.357 V   1.442 V   +0.58 V        1.442 V (xdut.xcore.xq1n) 56.25 dB 0.598 V
========= ============ ========= ========= ============== ========================= ======== ===============

Q7 met the budget with 40 mV to spare, and Q1 became the worst device. The attempt was not run
further on its own and went on into attempt 2.

Attempt 2: the divider and a bleed on the Q1 collector node
-----------------------------------------------------------

A 4.0 k rppd (0.5 um wide, 7.5 um long) from cq to gnd in each half draws 1.5 mA in all. It
moves cq down by 70 to 80 mV at every point of the cycle, including the end of the hold phase
where Q1 peaks. Each bleed is drawn in the gap between the vcc bar and the cq bar, with one end
stacked up to XCQ's bottom plate (gnd) and the other on the cq bar. The same three commands as
in attempt 1 passed, with the netlists matching at 83 devices (the two bleeds in parallel count
as one).

The runs were
``signoff sim signoff/ronhold.toml sfdr --corner tt,slow_cold --samples 0 --out build/vce_a2``,
``signoff sim signoff/ronhold.toml sfdr --corner slow_hot,fast_hot --samples 0 --out build/vce_a2_hot``,
``signoff sim signoff/ronhold.toml holdft --corner slow_hot --samples 0 --out build/vce_a2_holdft``
and
``signoff sim signoff/ronhold.toml droop --corner slow_hot --samples 0 --out build/vce_a2_droop``.

========= ========= ========================== ========= ========= ======== =============== =========
Corner    vce_max_v Worst HBT                  Q7 Vce    Q1 Vce    SFDR     Q1 off margin   Power
========= ========= ========================== ========= ========= ======== =============== =========
tt        1.368 V   xdut.xef.xqcn (efdiff)     1.358 V   1.333 V   52.50 dB 0.568 V         336.2 mW
slow_cold 1.383 V   xdut.xin.xqp (inbuf)       1.358 V   1.372 V   56.22 dB 0.598 V         295.7 mW
slow_hot  1.317 V   xdut.xcore.xq1n            1.260 V   1.317 V   53.91 dB 0.631 V         300.8 mW
fast_hot  1.343 V   xdut.xef.xqcn (efdiff)     1.321 V   1.260 V   47.18 dB 0.524 V         381.4 mW
========= ========= ========================== ========= ========= ======== =============== =========

Every HBT is now within the budget at the four locked corners, and the specification's vce row
reads 1.343 V at fast_hot (1.404 V before). The power row, which is judged at tt, reads
336.2 mW against 350 mW (331.1 mW before). At slow_hot the feedthrough reads -36.68 dB
(-36.61 dB in the sign-off run), the margin after a sample at the trough 0.580 V (0.559 V) and
the droop 0.82 mV against 3 mV. The droop was 0.08 mV there in the sign-off run, so it rose
tenfold. Its cause was not analysed, and droop was not run at tt, where the sign-off run has
its largest figure (1.79 mV at 100 C).

Other effects seen in the same records:

- Q7's V_BC in hold reaches +0.52 V at tt, +0.58 V at slow_cold, +0.56 V at slow_hot and
  +0.43 V at fast_hot.
- Q5's V_BC now stays under +0.55 V at every corner. At slow_hot the R_L node settles into
  hold faster, so Q1's largest V_BE in hold falls from 0.37 to 0.23 V and its margin rises from
  0.487 to 0.631 V.
- Q1's smallest Vce falls from 0.55 to 0.47 V at fast_hot, where its V_BC reaches +0.30 V.

The attempt was kept at first. When it was made, the benches function, track, acq, noise,
sparam, step and model, the mismatch rows, holdft and droop at the other corners, and coreft
were not rerun with it; the whole sign-off run under attempt 3 ran them all. The crossed
corners were not run either. The divider's drop follows the supply, so it is largest at the
high-supply crossings, and slow_cold_high (3.465 V, -10 C, 1.66 V before), where Q7's V_BE is
also largest, is the first crossing to run.

Attempt 3: attempt 2 with the stronger drivers and the efdiff bleed
-------------------------------------------------------------------

Attempt 2 was landed together with two changes made for rows at the crossed corners: the array
drivers at Nx 4 with 560 ohm pull-downs (the Droop attempts at the crossed corners document) and
the efdiff bleed at 5.6 k, which lowers the Q1 bases by about 60 mV in track and hold (the SFDR
attempts at the crossed corners document). The whole sign-off run of 2026-12-20
(``signoff run signoff/ronhold.toml``) then gave:

========= ========= ==========================
Corner    vce_max_v Worst HBT
========= ========= ==========================
tt        1.396 V   xdut.xcore.xq1n
slow_cold 1.434 V   xdut.xcore.xq1n
slow_hot  1.412 V   xdut.xcore.xqdp (driver)
fast_hot  1.323 V   xdut.xcore.xq1n
========= ========= ==========================

The lower bases take Q1's emitter down with them, and Q1 at slow_cold reads 62 mV above its
1.372 V of attempt 2, about what the bases moved. At slow_hot the array driver, now at 3.6 mA,
is the worst device. Neither was analysed further. The same run missed the model row at the
slow corners (3.08 and 3.09 dB against 3 dB) and no longer caught the hold-capacitor fault, so
all three changes were withdrawn (the Design failures document).

Best figure
-----------

Attempt 2 alone gave at most 1.383 V of Vce at the four locked corners (slow_cold, the inbuf
input HBT), with Q7 at most 1.358 V and Q1 at most 1.372 V. It is not in the design, which
stays as in the sign-off run in the README's table: Q7 at 1.55 V at tt and slow_hot and 1.64 V
at slow_cold, and the specification's vce row met at fast_hot with 1.404 V. The item stays in
``signoff/pending``.

Attempt 4: attempt 2 with the new drivers and a lower clock level
-----------------------------------------------------------------

Attempt 2's divider and bleed went back into the design once the array drivers had moved to
efdiff's follower outputs, together with a clock high level at the steering pairs about 0.2 V
lower. The sign-off run in the README's table (``signoff run signoff/ronhold.toml``,
2026-12-20) read ``vce_max_v`` 1.369 V (tt, efdiff's cascode), 1.383 V (slow_cold, inbuf's input
HBT), 1.282 V (slow_hot, Q1n) and 1.345 V (fast_hot, efdiff's cascode), inside the 1.4 V budget
at every locked corner, and the project's new row ``vce_every_corner`` holds the
specification's 1.5 V there. The crossed corners read 1.47 V at worst (the core's array driver QDn at
slow_cold_fast_passives), under 1.5 V but over the 1.4 V budget at slow_cold_high (1.43 V),
fast_cold (1.45 V) and slow_cold_fast_passives. The locked-corner item has left
``signoff/pending``. At one track phase in four the core's Q1 still exceeds the budget (the
Duty attempts document).
