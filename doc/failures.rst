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
   followers with 2 mA mirror sinks, and each mirror hung about 100 fF of drain capacitance on
   the driver node, so the driver slewed through the 0.56 V hold step in some 70 ps and dragged
   the hold node down through the array. The drivers now pull down through a resistor, and the
   figure fell to about 10 mV. The row is still missed (see ``signoff/pending``).

Far plates of the selected bits lagged the driver
   With the driver one V_BE below the R_L node, a 2 um NMOS switch had only about 1.1 V of
   gate drive in track and 1.65 V in hold, and its far plate took some 40 ps to follow the hold
   step, even with a PMOS beside it as a transmission gate. A level-shift diode that put the
   driver two V_BE down gave the NMOS over 2 V, but at slow_cold in hold the driver then sat
   near 0.1 V and its resistor pull-down ran dry. The driver is back at one V_BE, the NMOS
   switches are twice as wide (4 um for one unit), and the transmission-gate PMOS is gone.

efdiff peaked by 5.5 dB at 15 GHz
   Each emitter of the degenerated pair had its own 2 mA mirror, whose drain capacitance
   bypassed the degeneration above about 3 GHz. The track response peaked by 5.5 dB at the R_L
   node and 8 dB at the outputs, and the held output rang into the read. The degeneration is
   now a T to one shared tail, whose capacitance sits on a common-mode node.

efdiff pair saturated under its cascode
   With the T degeneration the follower in front had to go, so the pair's base sat at the input
   stage's output. The cascode then held the collector 0.6 V below the base, and SFDR fell to
   20 dB at slow_cold. The cascode would saturate in hold if it were raised, so it was removed;
   3 mA a side and 50 ohm in each collector keep the pair's Vce under 1.45 V at fast_hot.

outbuf pair near saturation at 100 C
   With its cascode bases 0.8 V under vcc, the outbuf pair's base-collector junction was
   forward biased by about 0.45 V at full scale, and SFDR fell from 54 dB to 41.6 dB at tt and
   35.6 dB at slow_hot. The cascode bases now sit 0.6 V under vcc.

Array drivers over 1.5 V of Vce
   The driver's emitter rides the 0.56 V hold step, so a fixed collector drop left it at 1.7 to
   1.9 V in hold. A follower from vcc now holds each driver's collector one V_BE down.

Operating point lost with a junction across vcc
   The diode-connected HBTs from vcc (the driver's collector follower and the input stage's
   common-mode follower) stopped the operating point at slow_hot and in some mismatch samples,
   with the same NaN from self-heating. During gmin stepping a junction straight across vcc
   passes amperes. Each such base is now fed through 160 ohm from vcc.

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

Noise bench read no figure
   ngspice spaces the points of ``.noise`` and ``.ac`` a little differently over the same
   sweep, and the measurement refused the two plots. It now interpolates the gain in log
   frequency onto the noise points and checks that the AC sweep covers the band.

Q1 over 1.5 V of Vce at 6 mA
   With I_T1 raised to 6 mA and the hold pull-down to 0.72 V, Q1's collector on vcc saw
   1.58 V at tt and 1.64 V at slow_cold, at the start of each track phase, where the track HBT
   pulls the hold node down before the base has risen. A shared 51 ohm collector drop bypassed
   by 1 pF now holds Q1 under 1.46 V at every corner on the schematic, and SFDR at tt rose by
   2.5 dB with it.

efdiff cascode base too low
   The cascode base was first a 300 uA mirror into a resistor from vcc. At 2.3 V of drain the
   mirror gave about 366 uA, so the base sat at vcc - 1.04 V and the pair's base-collector
   junction reached +0.49 V. A divider from vcc replaced it, because a mirror-into-resistor
   drop also grows with the wcs resistors and put the cascode at 1.57 V of Vce at slow_cold.
   The divider's drop scales with vcc and keeps the cascode at 1.38 V or less.

efdiff follower sinks in the noise
   2 mA mirror sinks under the new followers put about 87 uV each on the pair's bases, referred
   to the output. Resistor pull-downs replaced them.

efdiff pair short of linearity at 3 mA
   The pair's own HD3 was about -57 dBc at 3 mA a side, and the Q1 bases' DC level holds R_L's
   current at 3 mA. A 2.1 kOhm bleed from vcc into each pair collector lets the pair run at
   3.8 mA while R_L still carries 3 mA.

inbuf input HBT at 1.41 V
   With the inbuf output raised to vcc - 0.57 V, the input HBTs saw 1.41 V of Vce at
   slow_cold. The base pull-down now takes less than the feedback resistor's DC current, so
   the bases sit about 10 mV over the common-mode node, and Vce is 1.38 V.

First read before the core's crossing
   When ``function`` first read each hold phase 20 ps before the chosen delay, with the old
   30 ps delay the first read came 10 ps after the pins' crossing, 2 ps after the core's, and
   the held SNDR of both reads together fell to 29.7 dB (57.5 and 54.7 dB for each read
   alone). The delay now comes from ``make read-delay``, which keeps both reads in the settled
   part of the hold phase.

Feedthrough over-cancelled with the drawn core
   The first extraction put 1.1 fF between each hold node and its own Q1 base wiring and more
   between the driver wiring and the hold node, and the untrimmed code gave -45.3 dB while the
   committed code 2 over-cancelled (-37.3 dB at a residual phase of 167 degrees). The fixed
   units shrank from 2.45 um to 1.2 um square, which puts the null near code 3 at tt again.

Differential droop of 3 to 6 mV with the drawn core
   On the schematic the droop read 1.5 mV at tt, but the first extraction gave 5.7 mV and the
   second 3.2 mV at tt and 4.1 mV at slow_hot. The selected far plates follow the array driver
   through their NMOS switches, and with the drawn far-plate wiring (6 to 16 fF a bit) that lag
   depends on the signal's level, so the common-mode hold step turns into a differential slope.
   Scaling the far plates' wiring to 30 % in the extracted netlist gave 1.4 mV, and switches
   twice as wide gave 1.6 mV at slow_hot with the driver current unchanged. The switches are
   now 8 um a unit.

outbuf cascodes lower than intended
   The old outbuf's cascode bases sat at vcc - 0.75 V at tt, not 0.6 V, because the nominal
   200 uA mirror gave about 250 uA at 2.5 V of drain, and the pair's base-collector junction
   reached +0.5 V at the signal's peak. The bias is now 1.5 kOhm on a 300 uA mirror, sized from
   the measured current.

Comparator pairs near saturation
   With the outputs at vcc - 1.51 V the comparator pairs' Vce fell to 0.36 V and the output was
   still settling at the read. The outputs now sit at vcc - 1.63 V, which leaves the pairs at
   least 0.5 V.

outbuf followers rang
   The followers' inductive output rang near 50 GHz against the comparator inputs. A 20 ohm
   series resistor and an RC snubber damped it but cut the track bandwidth to 11.6 GHz at
   slow_hot and SFDR at slow_cold to 45.3 dB, and a 33 ohm resistor alone added 71 uV of noise a
   side. Both were taken out, and the ringing is left to the read delay.

outbuf follower collector drops
   Per-side drops of 114 ohm put the followers at 1.56 V of Vce at slow_cold, and 171 ohm swung
   with the follower current and cost about 1 dB of SFDR. One shared 93 ohm drop with a
   capacitor replaced them.

outbuf tail current in the common mode
   The 11 mA tail mirror's drain capacitance turned the hold common-mode swing into about
   +-4 mA of common-mode current. An ideal tail gained only 0.7 to 0.8 dB of SFDR, so the only
   fix kept is a 1.35 pF capacitor on the shared load node.

Acquisition row missed
   The project's acq row (first held sample after a full-scale step within 1 % of its value
   1 ns later) reads 1.32 % at slow_hot and 1.11 % at fast_hot. The held samples approach their
   final value along a tail of some 300 ps that is present at the inbuf output already and is
   not self-heating. Three attempts are recorded in the Acquisition attempts document, and the
   row stays open.

Layout off the manufacturing grid
   The first layout pass placed some shapes at coordinates that were not multiples of 5 nm,
   and the kit's DRC deck flagged them. The layout script now rounds every coordinate to the
   5 nm grid before drawing.

Driver wiring grew with the layout passes
   Moving the array drivers beside the axis cut each driver-base link from about 95 um to
   31 um, but only took inp and inn from 17.5 to 15.7 fF, because the input plates had to
   widen for Q7's 6 mA. The drivers' emitter nets grew from 18.9 to 30.5 fF, and with the
   wider switches to 32.8 fF, and bit 3's far plates from 15.7 to 18.8 fF. The droop row is
   met with this wiring, but the far plates and the driver nets stay the place to look first
   if the droop rises again.

Model's two-pole fit gave a gain of 1e40
   The fit of ``1/|H|^2`` as a quadratic in ``f^2`` was solved in hertz, where f^4 reaches 1e40 and
   the normal equations lost every digit. Frequencies are now scaled to the end of the fit
   range, and the fit is refused when it misses the AC response by more than 0.5 dB.

Model's followers showed spurs at -55 dBc
   The model sampled its followers at the first time step after each core crossing, so the
   sampling instant jittered by up to one 0.25 ps step in a pattern, and a 4.8 GHz full-scale
   tone moves 1.7 mV in that time. The testbench's time grid now puts a step exactly on every
   core crossing and interpolates the reads in between.

Model's follower step went to a negative current
   Equation (2) was solved for the hold voltage by Newton from the base voltage. On a falling
   input the first step overshot to a collector current below zero, and the clamp that caught
   it left wrong values. The step is now solved for the logarithm of the collector current,
   where the residual is convex and Newton converges from one side.

Model 3.6 dB short of the transistor SFDR at tt
   The core block run first drove Q1's bases from a clean tone through 120 ohm, efdiff's
   R_L. The fitted track-to-hold term then carried the core's loading distortion at the bases
   as a plain resistor sees it, which differs from what efdiff's output sees by about 2 dB
   and 24 degrees, and it summed with the buffers' static term to 48.8 dB against the
   transistors' 52.4 dB. The core block run now has efdiff ahead of the core, driven through
   inbuf's 65 ohm, and the model is fitted with efdiff's static curve in its own place.
   The model bench at tt then read 1.6 dB.

Model's feedthrough 5 dB above holdft
   The first feedthrough fit came from AC runs with the clock held in hold. In that operating
   point Q1 supplies outbuf's base current (about 11 uA), so it conducts and passes the base
   signal to the hold node in quadrature, and code 0 read -26.6 dB against holdft's -31.8 dB
   (a transient long hold on the same block read -31.8 dB at the trough and -31.6 dB at a zero
   crossing). Feedthrough and droop now come from one long transient hold at each end of the
   array, fitted as holdft fits its windows.

Fixes at the crossed corners withdrawn together
   Three changes met their targets one at a time: a divider for the cascode bias with a bleed
   on cq (Vce at most 1.383 V at the locked corners), stronger array drivers (droop 0.47 mV at
   fast_hot_slow_passives) and a larger efdiff bleed resistor (SFDR 52.4 dB at
   slow_cold_fast_passives). Landed together, the whole sign-off run of 2026-12-20 met every
   row of the specification but the model's: the transistors' SFDR rose to 56.4 to 56.7 dB at
   the slow corners while the model stayed near 53.5 dB (3.08 and 3.09 dB apart). In the same
   record the inbuf output carries 2 dB less third harmonic than inbuf's static curve gives,
   which the model takes as it is. The hold-capacitor fault was also no longer caught, because
   holdft improved to -40.3 dB and worse at every corner. The three changes were withdrawn, and
   each stays a recorded attempt in its attempts document.

Cancellation lost in the running clock
   A read of the sfdr records found that from 15 ps after the core's crossing to the read the
   held differential followed the input at -27 to -32 dB, worse than with no trim, while holdft
   read -37 to -43 dB. Each array driver followed the opposite Q1 base, which falls 0.72 V at
   every hold edge, and its emitter node carried about 100 fF (33 fF of drawn wiring, the
   select switches' junctions and the units), so a resistor pull-down slewed it at 15 to
   24 mV/ps against the base's 60 mV/ps. The driver was cut off (V_BE down to 0.50 V at tt) until
   about the read instant, which the static holdft, read 100 ps into a long hold, never saw.
   Following the step would have needed about 6 mA a side, and a differential pair on the Q1
   bases has no Vce window at slow_cold, because those nodes sit only 0.36 to 0.4 V under vcc in
   track. The drivers now follow efdiff's follower outputs, which carry the signal without the
   hold step, and the sfdr bench prints the feedthrough at the read instant.

Array drivers saturated in track
   The same drivers' collectors sat one V_BE under vcc through a follower while their bases sat
   0.36 V under vcc, so V_BC reached +0.54 to +0.65 V in track and their base current loaded the
   R_L node nonlinearly (the SFDR at fast_hot, 47.2 dB, was set there). With their inputs on
   efdiff's follower outputs, about 1.44 V under vcc, a collector drop of 1.1 V holds their Vce
   near 1.2 V in both phases.

Comparator load pairs saturated
   The pairs' Vce fell to 0.16 to 0.21 V in track. A smaller common drop alone could not hold
   them inside a 0.4 to 1.4 V window, because the tail's drain capacitance passes a current
   transient at every common-mode step of the outputs and the common node swung with it (0.66
   to 1.74 V of Vce at tt with 1 k). The drop is now 1.27 k with 0.49 pF on the common node, and
   the pairs keep 0.44 to 1.30 V at every corner.

Model's outbuf term fitted on unsettled reads
   Fitted to all 24 reads of the clocked core run, outbuf's term left a residual of 57 uV and
   read -75 dBc at 54 degrees at tt, because the outputs are still settling over the first hold
   phases. The fit now starts at the fifth read (residual 6.9 uV, -69.6 dBc at 173 degrees,
   against -67.0 dBc at 195 degrees from the transistor record).

New drivers over-cancelled at code 3
   With the drivers on efdiff's follower outputs at their full gain, code 3 already
   over-cancelled in the extracted core. The follower outputs carry 0.96 of the Q1 bases'
   amplitude in hold, not the 0.65 that the pair's gain suggested, and the unselected units'
   far plates couple 3.1 to 4.6 fF of drawn wiring to the driver node while their small PMOS
   parks hold them only weakly. A 276 ohm resistor into each driver's base and a 1.3 k bridge
   between the bases now take the drivers to about 0.7 of the bases' amplitude, with a lag of
   about 5 degrees that puts the arrays in phase with the Q1 base, and the trim sweep lands on
   code 6.

Per-part trim code from holdft missed at the read
   At the two crossings with fast passives and slow HBTs the static holdft null is code 8, which
   meets -34 dB at the read instant by only 0.4 dB at the hot end, while the read's own null lies
   near code 13. At the slow-passive crossings holdft picks code 4, which reads -39 dB at the
   read against -48.7 dB with the typical code 6. The static null and the read's null lie three
   to five codes apart, so a per-part code is now taken from the feedthrough at the read, and the
   datasheet's note gives those codes.

Four-channel duty bench over its hour
   The four-channel duty bench with 40 frames of settling took 51 (tt) to 86 minutes (fast_hot)
   a corner with the cores extracted. Its length had been planned from a 31 s schematic trial of
   1 ns and the three to four times slowdown seen before, but the extracted cores ran five to
   eight times slower. A 97-frame run showed Q1's peak within 0.6 mV after 24 frames, so the
   settling was cut to 24 and the corners took 43 to 64 CPU-minutes.

Crossing link 0.22 um from the lagged feed on Metal4
   The first crossing link ran 0.22 um from the lagged feed, two 0.4 um Metal4 lines beside each
   other for 1.9 um, where the kit asks 0.24 um beside lines wider than 0.39 um (M4.e). The kit's
   deck checks that rule as a shielded separation between the layer and its own wide part, so it
   reported nothing, and signoff's DRC passed. Both crossing links moved up by 0.02 um, to a
   0.64 um pitch, and ``tests/test_layout.py`` checks the wide-line space rules of Metal1 to
   Metal5 on the drawn core unshielded.
