Design failures
===============

Each failure met while the first cut was brought up, with its cause and the fix that went in.

Operating point lost with self-heating on
   The full chain's operating point diverged in gmin stepping ("The temperature limiting
   function received NaN"), first with the clock at its crossing and again with the clock held
   in track. With self-heating off on the steering HBTs it converged at once. The cause was the
   cascode node above each hold-side HBT: in track both devices on it are off, so the node is
   held only by leakage, and the Newton iterations ran away from it. The fix is a 50 uA
   keep-alive bleed from each cascode node, which also spares the next hold edge from
   recharging a floating node. The sign-off options add ``pivtol``, ``pivrel`` and a 1 TOhm
   ``rshunt``, which the operating point also needed.

Droop bench read 23.8 mV
   The hold nodes kept falling through the whole 15 to 40 ps window. The array drivers were
   followers with 2 mA mirror sinks, and each mirror hung about 200 fF of drain capacitance on
   the driver node, so the driver slewed through the 0.56 V hold step in some 70 ps and dragged
   the hold node down through the array. The drivers now pull down through a resistor, and the
   figure fell to about 10 mV. The row is still missed (see ``signoff/pending``).

Far plates of the selected bits lagged the driver
   With the driver one V_BE below the R_L node, a selected bit's NMOS had only about 1.1 V of
   gate drive in track and 1.65 V in hold, and its far plate took some 40 ps to follow the hold
   step, even with a PMOS beside it as a transmission gate. A level-shift diode now puts the
   driver two V_BE down, the NMOS has over 2 V of drive, and the transmission-gate PMOS was
   dropped.

Source amplitude not set in two benches
   ``holdft`` computed its source amplitude from an AC run of vectors that its ``.save`` had
   not kept, so ``alter`` set a sine of about 1e9 V and the transient stopped at its first
   step. After ``reset`` the amplitude vector was also out of scope. The deck now saves the pin
   voltages and reads ``ac1.emf`` after the reset. ``droop`` had the same scope fault between
   its operating points and now names the plot of each vector it reads.

Comparator loads and output followers over 1.5 V
   The first ``sfdr`` runs put 2.0 V across a comparator-load HBT at tt and 1.57 V across an
   outbuf follower at fast_hot. The comparator pair's common drop is now 1.5 kOhm and the
   outbuf followers drop 0.7 V in their collectors.

Q1 looked on in hold
   ``q1_hold_ua`` read about 1 mA. The window began 5 ps after the core's crossing, while the
   base was still falling, and the current was the step's displacement current through C_BE.
   Q1 is now judged from 15 ps into hold, where the droop window starts too.
