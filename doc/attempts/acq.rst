Acquisition attempts
====================

The project's acq row asks that the first held sample after a full-scale step at the pins
(-150 to +150 mV, DC-coupled at the pins' own bias, landing in the middle of a hold phase)
lie within 1 % of full scale of the held value 1 ns later, at every corner. Every figure below
is from ``signoff sim signoff/ronhold.toml acq`` with the drawn core extracted.

Cause
-----

The error is not an incomplete track phase. The held samples after the step approach their
final value along a slow tail: at tt the first five samples sit 1.04, 0.72, 0.54, 0.44 and
0.30 % short. Probing the same run at instants of equal clock phase shows the tail at the
inbuf output already (0.45 % of its step 100 ps after the step, at slow_hot) and at about
1 % of the step at the Q1 bases. It is not self-heating: with self-heating turned off in every
HBT of a scratch copy of the slow_hot deck the figure rose from 1.13 % to 1.57 %, so the
thermal tail partly offsets an electrical one. It is not the bias line either: a 1 uF
capacitor on vbn in a scratch deck left it at 1.13 %. The node that carries the electrical tail
was not found.

Attempt 1: smaller efdiff followers
-----------------------------------

The followers' own self-heating works against the pair's, so Nx 2 instead of 4 was tried to
strengthen it. tt 0.99 %, slow_hot 1.13 %, fast_hot 1.19 % (against 1.00, 1.13 and 1.21 % with
the design as it stood, trim code 2). Not kept.

Attempt 2: a larger efdiff pair
-------------------------------

The pair at Nx 10 instead of 8 has a lower thermal resistance. tt 0.99 %, slow_hot 1.14 %,
fast_hot 1.20 %. Not kept.

Attempt 3: both
---------------

tt 0.98 %, slow_hot 1.14 %, fast_hot 1.18 %. Not kept. Together with the self-heating test
above, this shows that neither block's thermal balance sets the figure.

Attempt 4: the tail traced, and the drivers taken off the R_L node
-------------------------------------------------------------------

Scratch runs of inbuf alone (its 50 ohm source, efdiff as its load, a full-scale step
DC-coupled as in acq) at slow_hot and tt show inbuf's output 0.91 % (slow_hot) and 1.12 % (tt)
short of its final value 100 ps after the step, decaying over several nanoseconds, with its AC
response rising 0.20 to 0.25 dB from 10 to 300 MHz. With selft=0 in inbuf and efdiff the same
step settles within 0.01 % by 100 ps and the AC response is flat within 0.002 dB up to 1 GHz,
and no inbuf device leaves its active region during the step (V_BC at most -0.08 V in the
input pair). inbuf's tail is therefore thermal, with no electrical doublet in it.

The whole acq deck with probes at each stage (slow_hot, scratch copy) then shows an electrical
error of the opposite sign downstream: the first held sample overshoots its final value by
1.49 % at the hold nodes (1.76 % at the outputs with selft=0 everywhere), and the later samples
settle with a time constant of about 110 ps. The node that carries it is the R_L node (the Q1
bases), which ends the hold phase that holds the step about 15 mV a side short. efdiff with
only its wire load does not do this, so the element is the core's loading of that node through
the hold-to-track transition. The array drivers' bases sat on that node, and they saturated in
track there.

The array drivers now take their input from efdiff's follower outputs, so they no longer load
the R_L node. ``signoff sim signoff/ronhold.toml acq --corner slow_hot,fast_hot`` on that
design read 0.07 % at slow_hot (1.32 % before) and 1.27 % at fast_hot (1.11 % before). Read
sample by sample against the sample 1 ns after the step, the held error is -1.27, -0.62,
-0.47, -0.40 and -0.33 % at fast_hot and -0.07, -0.61, -0.46, -0.37 and -0.30 % at slow_hot:
from the second sample on both corners follow the same thermal drift of about 0.6 % over the
nanosecond, and the first sample adds an electrical error of about -0.6 % at fast_hot and
+0.55 % at slow_hot on top of it. The thermal drift alone takes up most of the 1 % row.

Best figure
-----------

From the sign-off run in the README's table. The row stays in ``signoff/pending``. What is
left is the thermal drift of inbuf's input pair under a full-scale step (about 0.6 % in the
nanosecond the row spans) and a first-sample error of either sign at the hot corners.
