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

Best figure
-----------

From the sign-off run in the README's table. The row stays in ``signoff/pending``.
