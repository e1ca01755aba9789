Design review
=============

The plan was reviewed twice before the circuits were drawn up: once on the whole architecture
and once more on the trim array and the model. Each finding below was worked through with a
concrete case, and the plan was changed where the case held. No limit of the specification was
eased. The last column names the test or run that now covers the finding. Rows marked as not
built yet are also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 400 mVpp differential at a steering pair, the off track HBT still leaks 10 to
       40 uA from the hold capacitor at 100 C, so droop reaches 3 to 10 mV per 50 ps.
     - high
     - The clock tree drives the steering pairs with at least 800 mVpp differential
       (0.88 to 0.97 V settled over the corners). The droop budget uses a beta of 280 and an
       outbuf pair of 2 mA a side.
     - ``droop`` at every corner at 100 C, printing ``offtrack_ua``; ``holdft`` printing
       ``q1_hold_ua``.
   * - 2
     - A 0.45 V hold pull-down does not keep Q1 off once the base rises by 2a after a sample
       taken at the trough.
     - high
     - I_T1 x R_L = 4 mA x 140 ohm = 0.56 V, and efdiff is set for unity gain from the pins, so
       a = 75 mV and 2a + 0.4 V = 0.55 V. ``holdft`` places its single edge at the trough of the
       p-side Q1 base and holds 0.55 ns.
     - ``holdft`` at every corner (slow_hot included) and ``sfdr``, both printing Q1's peak
       emitter current in hold (``q1_hold_ua``).
   * - 3
     - The hold-side steering HBT sees about 1.6 V in track, and the outbuf pair about 2 V
       without a collector drop.
     - high
     - A common-base cascode (Q7) sits on each hold-side HBT, with a 50 uA keep-alive bleed.
       The outbuf pair sits under cascodes and a shared collector drop, the efdiff pair has
       50 ohm in each collector, and every follower that swings far has a collector drop.
     - ``sfdr`` prints ``vce_max_v`` at every corner and names the worst device; the ``vce``
       row gates fast_hot.
   * - 4
     - A droop bench fed through a coupling capacitor sees 0 mV at DC, and a window timed from
       the clock pins takes in the pedestal. A 10 pF step-bench capacitor sags 18 % in 200 ps.
     - high
     - ``droop`` is DC-coupled at the pins' own bias with +150 mV differential at the pins,
       and fits each hold node from 15 to 40 ps after the core's own crossing. Every other
       bench couples through 1 nF.
     - ``tests/test_measure.py``: ``test_droop_of_a_known_ramp`` (3.0 mV per 50 ps with a
       29 mV step before the window) and ``test_droop_window_shift`` (+-2 ps moves the figure
       by under 0.3 mV); ``droop`` prints ``pin_diff_mv``.
   * - 5
     - Series trim switches lag by 12 to 20 ps and leave 1.3 to 3.5 fF of quadrature residual,
       and an array hung on Q1's base puts a pole near 12.6 GHz at slow_hot.
     - high
     - A driver per side follows the opposite Q1 base and feeds the arrays, so no array
       capacitance loads the R_L node. A fixed unit carries most of the cancellation, so the
       typical code lands low in the range (code 2 at tt).
     - ``make trim`` prints each code's residual phase; ``track`` prints ``bw_code0_ghz`` and
       ``bw_code15_ghz`` at every corner; ``holdft`` at slow_hot.
   * - 6
     - Three buffers at -55 dBc and a transition at -50 dBc sum to -41 dBc, and equation (4)
       with the whole hold-node capacitance exceeds its share.
     - medium
     - Buffers at -60 dBc each, the transition at -52 dBc, equation (4) at -68 dBc and HD2
       under mismatch at -50 dBc, about -44.5 dBc in all.
     - ``sfdr`` at every corner, and the model bench's per-stage HD3 at every corner
       (``inbuf_hd3_db``, ``efdiff_hd3_db``, ``outbuf_hd3_db``, ``t2h_hd3_db`` and
       ``equation4_hd3_db``, in the datasheet's model table).
   * - 7
     - The HBTs' thermal time constant is about 5 ns, but ``sfdr`` settles for 1.6 ns; a frozen
       clock at the operating point starts one device of each pair 29 K hotter.
     - medium
     - Every running-clock bench starts its clock at the crossing level, so each pair starts
       at half current. npn13G2 runs at Nx >= 4 above 3 mA.
     - The recorded ``sfdr`` run at tt with 150 settling cycles (``make sfdr-long``) against the
       16-cycle run, in the Results
       document.
   * - 8
     - The CI budget left out the planted faults and the model bench's real time.
     - medium
     - Faults are aimed at short benches (the crossed-clock fault reruns ``function_tt``
       only), and the step cap is 0.5 ps.
     - The analysis time of each bench at tt, the model bench's CPU time at every corner and
       the whole sign-off run's time, in the Results document.
   * - 9
     - In hold at slow_cold a PMOS far-plate switch has about 1.35 V of gate drive against a
       body-raised threshold near 1 V, so R_on x C_par is about 40 ps and the switched units lag
       by about 50 degrees. The fixed unit alone then meets the feedthrough row, so the row
       passes with an ineffective trim.
     - high
     - Each selected bit reaches its driver through an sg13_hv_nmos with its gate at vcc, which
       has at least 1.8 V of gate drive in hold at every corner. The switches scale with their
       bits from 4 um for one unit. The PMOS is kept only to park an unselected bit at vcc.
     - ``holdft`` at every corner and under mismatch, which prints ``ft_phase_deg``; ``make
       trim`` records the feedthrough and residual phase of all 16 codes.
   * - 10
     - The model has only the buffers' static term and equation (4), so it gives about
       -49.4 dBc where the transistors give about -44.6 dBc, 4.8 dB apart against 3 dB allowed.
       Read as transistor minus model, the difference is negative and passes.
     - high
     - The model must carry a track-to-hold distortion term fitted from a clocked simulation of
       the core block at the same corner, and ``sfdr_error_db`` is the absolute difference.
     - The model bench fits a track-to-hold term to a clocked run of the core behind efdiff at
       each corner, prints ``sfdr_error_db`` as the absolute difference, and the model row is
       met at every corner (the datasheet's model table).

Review of the first cut
-----------------------

The first cut was read as netlists and as waveforms from a clean-clone sign-off run, and the
findings were worked from that run's own raw files. A second, separate read of the proposed
changes found five more faults (rows 17 to 21), and one more case came from the sfdr records
themselves (row 22). Each row below is now covered by the test or run that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - ``droop`` read 27.6 mV at slow_hot from the larger hold node, while the differential
       hold voltage moved by 0.57 mV over the same window. The figure was the common-mode
       hold step still settling, which the held signal does not carry.
     - high
     - ``droop_mv`` is the slope of holdp - holdn from 15 to 40 ps after the core's crossing,
       times 50 ps, at +150 mV and at -150 mV at the pins, the larger of the two.
       ``cm_droop_mv`` prints the common-mode slope beside it.
     - ``droop`` at every corner at 100 C. ``tests/test_post.py``: a 30 mV common-mode ramp
       with 1 mV of differential ramp reads 1 mV, the two polarities in both orders give the
       larger, and a run whose pins miss their level fails.
   * - 12
     - ``q1_hold_ua`` read 46 to 258 uA while Q1's V_BE from 15 ps into hold stayed under
       0.37 V. The current was displacement through C_BE and showed nothing about conduction.
     - medium
     - ``sfdr`` and ``holdft`` print ``q1_vbe_hold_v``, ``q1_vbe_track_v`` and
       ``q1_off_margin_v``. Two project rows hold the margin at 0.35 V or more at every corner.
     - Rows ``q1_off_margin`` (sfdr) and ``q1_off_margin_trough`` (holdft);
       ``tests/test_measure.py`` and ``tests/test_post.py`` on junctions with known margins,
       in both orders.
   * - 13
     - efdiff had no emitter followers, which the specification's signal path names, and at
       slow_cold a follower and the pair take 1.9 V of V_BE, so the T degeneration's drop no
       longer fits.
     - high
     - The followers are back, with a shared 88 ohm collector drop bypassed by 1 pF. The pair
       sits under a cascode biased from a divider on vcc, and the input stage's output rose to
       vcc - 0.57 V to fit the stack. The cascode's base-collector junction reaches +0.55 V in
       hold at slow_cold, more than the planned +0.32 V, with no loss of SFDR in the runs.
     - ``sfdr`` (``vce_max_v`` and SFDR), ``track`` and ``step`` at every corner.
   * - 14
     - ``noise`` read 548 uV at tt and 697 uV at slow_hot, because every stage after the input
       ran near unity gain with 125 to 185 ohm of resistance.
     - high
     - Gain of 1.53 to 1.59 from the pins to the Q1 bases, I_T1 of 6 mA into 120 ohm, and an
       outbuf at 5.5 mA a side with 51 ohm of degeneration. The sign-off run gives 322 uV at tt
       and 403 uV at slow_hot, at 331 mW.
     - ``noise`` and ``sfdr`` at every corner.
   * - 15
     - At slow_cold each hold-to-track edge pulled both hold nodes down by 150 to 240 mV, and
       the extracted core's capacitance will make it worse.
     - medium
     - ``function`` prints the SNDR of the first and of the second read of each hold phase
       alone, so hold settling shows as a gap between them.
     - ``function`` at every corner, with the extracted core; ``acq`` (row 21).
   * - 16
     - Q1's collector sat straight on vcc, at 1.55 V at tt and 1.61 V at slow_cold against
       the 1.4 V design budget.
     - low
     - A shared 51 ohm collector drop for the Q1 pair, bypassed by 1 pF, which cq follows
       only in part over the cycle. The worst device is now the hold-side cascode Q7, at 1.55 to
       1.64 V off the locked corner, which stays listed in ``signoff/pending``.
     - ``sfdr`` prints ``vce_max_v`` and the worst device at every corner.
   * - 17
     - With the followers back and collector resistors on the pair, the pair's Vce had to
       span the hold step and both swings, about 1.2 V, which no input level fits at both
       fast_hot and slow_hot.
     - high
     - The pair sits under a cascode whose base is about 0.85 V under vcc, so the cascode
       takes the hold step and the pair stays near one V_BE.
     - ``sfdr`` ``vce_max_v`` and SFDR at every corner.
   * - 18
     - A resistor between the pair's emitters with a source on each side puts each source's
       noise current differentially at the input.
     - high
     - One shared tail under a T degeneration, so the tail's noise stays common mode.
     - ``noise`` at every corner.
   * - 19
     - A 400 uV allocation does not fit 300 mW, because R_L alone gives about 240 uV at
       slow_hot.
     - medium
     - Allocation at slow_hot: inbuf 230 uV, efdiff with R_L 220 uV, core 120 uV and outbuf
       220 uV, 420 uV in all, with a design ceiling of 335 mW at tt. The blocks reached inbuf
       203 uV, efdiff 271 uV and outbuf 210 uV, and the chain 402 uV.
     - ``noise`` at every corner and ``power`` at tt.
   * - 20
     - A 0.2 V Q1 off margin admits 25 to 40 uA at 100 C, and the hold pull-down was sized
       with the typical R_L.
     - medium
     - The margin rows ask for 0.35 V. I_T1 x R_L is 0.72 V typical and 0.65 V with the bcs
       R_L, above 2a + 0.4 V = 0.64 V at a gain of 1.58. The sign-off run gives at least 0.49 V.
     - Rows ``q1_off_margin`` and ``q1_off_margin_trough`` at every corner.
   * - 21
     - A smaller R_L does not shorten the hold-to-track dip, because the dip is set by the
       ratio of the R_L node's capacitance to C_H and by the hold step, and the gap between
       two reads of one hold phase shows hold settling, not acquisition.
     - medium
     - A bench ``acq``, DC-coupled at the pins' own bias, puts a full-scale step at the pins in
       the middle of a hold phase and prints ``acq_error_pct``. A project row holds it at 1 %
       or less.
     - Row ``acq`` at every corner, with the extracted core; ``tests/test_post.py`` on a
       synthetic step in both signs, a step that never reaches the output, and a short record.
   * - 22
     - The sfdr record was read 21 ps after the core's crossing, on the steep part of the
       settling, where resampling the same slow_cold record from 15 to 35 ps moved the SFDR
       from 48.7 to 61.1 dB.
     - medium
     - One read delay for every bench, chosen by ``make read-delay`` as the latest delay of a
       sweep that leaves 10 ps before the core's next track edge at every corner. ``sfdr``
       prints the SFDR 10 ps either side.
     - ``sfdr`` at every corner, with the extracted core; the read delay table in the Results
       document.

Review of the drawn core and the model
--------------------------------------

The design as it stood after the model landed was read again as netlists and as waveforms from
a clean-clone sign-off run, this time with the sfdr records read as a running converter uses
them. Three reads worked side by side: one on the records at every corner, one recomputing every
signed-off figure with separate code, and one taking the model apart term by term. The rows
below are numbered on from the table above. Row 33 comes from the review of the four-way
interleaved plan, because that version reuses this core unchanged. Figures in the last column
are from the sign-off run in the README's table unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - In a running clock the array drivers were cut off by the 0.72 V hold step on the Q1
       bases that they followed. Their emitters carried about 100 fF and slewed at 15 to
       24 mV/ps, so the drivers recovered only at about the read instant, and from 15 ps after
       the core's crossing to the read the held differential followed the input at -27 to
       -32 dB, worse than with no trim. holdft, read 100 ps into a long hold, never showed it.
     - high
     - The drivers follow efdiff's follower outputs, which carry the signal without the hold
       step, through a divider and lag that put the array in phase with the Q1 base in hold.
       Their V_BE now moves by 40 to 47 mV from 10 ps after the crossing to the end of hold at
       every corner (about 0.5 V before), and the feedthrough at the read is -38.2, -36.6,
       -35.9 and -40.5 dB (tt, slow_cold, slow_hot, fast_hot), -35.7 dB at worst under
       mismatch.
     - Rows ``ft_read`` and ``ft_read_mismatch`` (``sfdr.ft_read_db``, -34 dB or less at
       every corner and under the sfdr mismatch samples); ``tests/test_post.py`` on synthetic
       held records at -30 and -40 dB in both signs, a record that does not move, a missing
       node and a garbled time axis.
   * - 24
     - The same drivers saturated in track (V_BC +0.54 to +0.65 V), because a follower held
       their collectors one V_BE under vcc while their bases sat 0.36 V under vcc, and their
       base current loaded the R_L node nonlinearly. This set the SFDR at fast_hot.
     - high
     - With their inputs about 1.44 V under vcc, a 1.1 V collector drop holds each driver's
       V_CE between about 0.8 V in track and 1.3 V in hold at every corner, and nothing of the
       drivers loads the R_L node.
     - ``sfdr`` prints ``vce_track_min_qd_v``, ``vce_hold_max_qd_v`` and the drivers' largest
       V_BC in each phase at every corner.
   * - 25
     - The hold-side cascode Q7 reached 1.55 V at tt and slow_hot and 1.64 V at slow_cold, a
       few picoseconds after each hold edge, while the locked row checks fast_hot only.
     - high
     - The cascode bias is a divider from vcc, so its drop follows the supply and not the
       resistor corner, and a 4.0 k bleed a side on the Q1 collector node takes cq lower at the
       end of each hold phase.
     - Row ``vce_every_corner`` (``sfdr.vce_max_v``, 1.5 V or less at every corner; 1.28 to
       1.38 V, inside the 1.4 V design budget); the worst device is named in the sfdr log.
   * - 26
     - The hold-side steering HBT Q5 was saturated through every hold (V_BC +0.61 to +0.72 V),
       because its base sits at the clock's high level and its collector one V_BE under the
       cascode bias.
     - medium
     - The divider raised the cascode node, and the clock tree's level shifters put the
       clock's high level at the steering pairs about 0.2 V lower. Q5's V_BC in hold is now
       +0.22 to +0.35 V, and the track HBT Q3's in track fell from about +0.33 to +0.11 V.
     - ``sfdr`` prints ``vbc_hold_max_q5_v`` and every steering and cascode HBT's largest
       forward V_BC in each phase.
   * - 27
     - The comparator load pairs saturated, with V_CE down to 0.16 to 0.21 V in track.
     - medium
     - The common drop is 1.27 k with 0.49 pF on its node, because a smaller resistor alone
       let the node swing with the outputs' common-mode steps. The pairs keep 0.44 to 1.30 V.
     - ``sfdr`` prints ``vce_min_load_v`` and ``vce_max_load_v`` at every corner.
   * - 28
     - The model fitted inbuf against the pins, which carry their own expansive third
       harmonic, and took inbuf's DC gain, which self-heating makes 3 to 4 % high, so it was
       0.5 to 1.4 dB pessimistic.
     - medium
     - inbuf's curve is fitted against the source EMF, and each buffer's curve is scaled to its
       AC gain at the tone.
     - The model row at every corner; the model bench prints the record's and the model's
       HD3 in dBc and degrees at the inbuf output, the Q1 bases, the hold nodes and the
       outputs; ``tests/test_model.py`` on the EMF referral and the gain scaling.
   * - 29
     - The model added outbuf's third harmonic at a fixed 180 degrees, while the record's
       output stage adds it at 144 to 192 degrees.
     - medium
     - outbuf's term is fitted to the clocked core run's outputs at the read delay, from the
       held value and the followers' slope, as the track-to-hold term is.
     - As row 28; ``tests/test_model.py`` on a known cubic at a known phase.
   * - 30
     - The printed equation (4) took the per-side amplitude into the paper's A I_T1/2 term and
       read 5.3 to 5.4 dB above the model's own followers.
     - low
     - A I_T1 per side; the datasheet and the pinned test value follow. It now reads within
       0.25 dB of the followers.
     - ``tests/test_model.py``, the pinned value computed by hand in the test's comment.
   * - 31
     - track referred the bandwidth to the gain at 10 MHz, which sits about 0.33 dB under the
       flat band because of self-heating, so the bandwidth read 3.6 to 4.9 % high.
     - low
     - ``bw_ghz`` and ``peaking_db`` are referred to the mean gain from 0.3 to 1 GHz, and
       ``lf_sag_db`` prints the gain at 10 MHz against it.
     - ``track`` at every corner; ``tests/test_measure.py`` on a synthetic response with a
       known sag and pole.
   * - 32
     - At the slow corners droop fitted a settling wiggle, not a ramp, so the figure moved
       with the window by under a picosecond.
     - low
     - ``droop_pp_mv``, the largest change of the differential held value over the window, is
       printed beside the slope.
     - ``droop`` at every corner; ``tests/test_measure.py`` on a wiggle and a ramp in both
       polarity orders.
   * - 33
     - The Q1 collector node cq was held at the mean of a 50 % duty by 51 ohm and 1 pF, so a
       channel that tracks one period in four lets it recover toward vcc in the long hold, and
       Q1 reaches about 1.6 V at the next hold-to-track dip.
     - high
     - cq's drop and bleeds left the core for ronhold_cqdrop, which the interleaved version
       shares among its four cores (row 34).
     - The ``duty`` bench (``make duty``): the core behind efdiff tracking 50 ps in every
       400 ps at the four corners, printing ``vce_max_v``, ``q1_vce_max_v`` and cq's drop.

Review of the running-clock drivers
-----------------------------------

With the array drivers on efdiff's follower outputs, the design was read once more from a
clean-clone sign-off run. The drivers, Q1, cq, efdiff's cascodes and the held spectra were read
from the four sfdr records with separate code, and the feedthrough at the read instant was
fitted again over every read window, within 0.35 dB of the bench. The drivers' earlier faults
stayed fixed, and no limit was eased. A second read of these rows, against the netlists, the
core's layout script and the recorded runs, found five faults in their first wording, which
the rows below carry fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - After the bleed and the undrawn clamp, cq still followed the duty. At one track phase in
       four Q1 reached 1.48 (tt), 1.56 (slow_cold), 1.51 (slow_hot) and 1.37 V (fast_hot), so
       the interleaved version could not meet its Vce row on this core.
     - high
     - At most one channel of the interleaved version tracks at any instant, and together
       they track half of every master period, so their Q1 currents add up to the single
       channel's 50 % waveform. cq's 51 ohm drop and both bleeds moved out of the core into
       the leaf cell ronhold_cqdrop, one at each version's join. The single channel keeps the
       same circuit, and each core keeps its own 1 pF bypass. At one track phase in four
       Q1 now peaks at 1.283 (tt), 1.320 (slow_cold), 1.265 (slow_hot) and 1.234 V (fast_hot).
     - ``make duty``, four channels in turn on one ronhold_cqdrop through estimated straps, at
       the four corners; the core's sign-off and the whole sign-off run for the single
       channel.
   * - 35
     - At slow_cold_fast_passives and slow_hot_fast_passives the feedthrough at the read reads
       -33.1 and -31.7 dB with the typical code, while the opposite crossings read -48.7 to
       -50.4 dB. The ratio that cancels is cap_cmim against the off Q1's junction
       capacitance, whose corners are independent, so no code fixed at tt follows the spread.
     - medium
     - ``make crossed-trim`` sweeps the 16 codes at the four passive crossings into build/ and
       reads the feedthrough at the read with each part's code. The 4-bit range reaches
       -34 dB at the read at all four (-34.4 dB at code 8 and -40.9 dB at code 13 for the
       fast-passive part). The specification's procedure keeps the typical code, so the item
       stays open, and the datasheet gives the per-part codes as a note.
     - The Results document, Trim codes at the passive crossings; ``crossed_ft_read`` in
       ``signoff/pending``.
   * - 36
     - efdiff's cascodes saturate in hold at the slow corners (V_BC up to +0.52 V at slow_hot,
       above +0.4 V for 16 % of the record). The cascode and the pair share one voltage sum,
       so moving vcas only moves the saturation between them.
     - low
     - Printed, and tested by a run. With vcas 0.12 V lower (cascode out of saturation, pair
       in) or 0.11 V higher (cascode deeper in), SFDR at slow_hot rose from 52.5 to 54.5 and
       54.3 dB, so the stored charge does not set it. vcas stays as designed, because the
       lower setting also put the cascode at 1.404 V.
     - ``sfdr`` prints ``vbc_track_max_efc_v``, ``vbc_hold_max_efc_v`` and the pair's
       ``..._efq_v`` at every corner; the Results document, efdiff's cascodes in hold.
   * - 37
     - The open list held the model bench to 8 CPU-minutes a corner, while the same bench
       took 5.0 CPU-minutes alone and up to 9 under a full load, which is a figure of the
       machine, not of the IP.
     - low
     - Dropped from the open list. The model bench's CPU times stay in the Results document
       as a benchmark.
     - The Results document, Behavioural model.
   * - 38
     - The Results document's crossed-corner section ended with two sentences from an earlier
       run that contradicted its own table, and the attempts documents named earlier work by
       its bookkeeping rather than by the change made.
     - low
     - Only what the last run printed is kept, and each attempt names its changes.
     - Reading the documents.
   * - 39
     - Had the bypass moved to the shared join too, each core's 12 mA track pulse, switched
       within the steering pair's 12 ps edge, would close through some 220 to 440 um of strap
       of order 0.2 nH, ringing near 11 GHz with 1 pF and leaving Q1 about 0.56 V of V_CE at
       the end of track.
     - medium
     - Each core keeps its 1 pF bypass and only the DC path is shared. The duty bench carries
       each core's strap as an estimated 1.2 ohm, 0.2 nH and 66 fF, labelled as an estimate.
     - ``make duty``; the interleaved version's function and Vce rows at every corner, once it
       is built.

Two more cases came from the four-channel duty bench itself, and both belong to the interleaved
version, which is not built yet:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The straps between the cores' local bypasses are lightly damped (about 14 ohm against
       1.2 ohm). At the estimated 0.2 nH Q1 keeps 0.49 V of V_CE at fast_hot, but at 0.4 nH
       the local cq rings by 0.83 V and Q1 keeps only 0.29 V.
     - medium
     - Open for the interleaved top: check the drawn straps' inductance, or damp each strap
       with a series resistance near 14 ohm (about 20 mV of DC drop), or fall back to the
       drawn clamp.
     - ``make duty`` prints ``q1_vce_min_v`` and the local ripple; ``ti4_cq_strap`` in
       ``signoff/pending``.
   * - 41
     - With every channel holding, as at the duty bench's operating point, no core draws Q1
       current, cq rises to 0.086 V under vcc and Q1 sees 1.69 V at tt, over the
       specification's 1.5 V.
     - medium
     - Open for the interleaved version: the divider's reset state and the start-up must not
       leave all four channels holding for long.
     - The interleaved start-up bench, once built; ``ti4_idle_vce`` in ``signoff/pending``.

One more case came from reading the datasheet against the top level:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The datasheet took vbn's filter corner from the bias cell alone, omitted power-up
       settling and the outputs' inversion, and contradicted its own table.
     - low
     - Documents corrected.
     - No bench.

One more case came from a check of the drawn core against the kit's rules outside signoff:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - A crossing link ran 0.22 um from the lagged feed on Metal4, beside 0.4 um lines over a
       1.9 um run, against the kit's 0.24 um (M4.e); signoff's DRC, running the kit's deck,
       reported no error.
     - low
     - Both crossing links moved up by 0.02 um.
     - ``tests/test_layout.py``, with the space planted back in a copy.
