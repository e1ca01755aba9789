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
     - ``sfdr`` at every corner; the per-stage HD3 of the model bench's block runs is not
       built yet (``model_bench`` in ``signoff/pending``).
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
     - The analysis time of each bench at tt and the whole sign-off run's time, in the Results
       document.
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
     - Not built yet: ``model_bench`` in ``signoff/pending`` carries the rule.
