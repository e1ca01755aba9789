ronhold datasheet
=================

ronhold is a 10 GS/s switched-emitter-follower track-and-hold for the full-rate ADC of a
10 Gb/s multimode-fibre receiver. It takes a 300 mVpp differential input from 50 ohm per side,
samples it on a 10 GHz differential clock with 50 ps of track and 50 ps of hold, and drives four
comparator input pairs. It runs from 3.3 V +-5 % over -10 to 100 C and is built on IHP SG13G2,
with npn13G2 HBTs in the signal and clock paths and sg13_hv MOS for bias and trim. Its main
figure is SFDR near Nyquist (4.84375 GHz).

The topology follows Section II of "Design Methodology for a 40-GSamples/s Track and Hold
Amplifier in 0.18-µm SiGe BiCMOS Technology" at a quarter of that design's rate. What sets
ronhold apart is its hold-mode feedthrough cancellation. On each side a fixed capacitor and a
4-bit trimmed cap_cmim array, driven from the opposite side's signal, cancel the charge that
the input couples onto the hold capacitor through the off follower's base-emitter capacitance.

Block diagram
-------------

::

             +-------+    +--------+    +----------------------+    +--------+
   inp ----->| inbuf |--->| efdiff |--->| ronhold_core         |--->| outbuf |---> outp ---> 4 comparator
   inn ----->|       |--->|        |--->|  SEF followers Q1    |--->|        |---> outn      input pairs
             +-------+    +--------+    |  hold capacitors C_H |    +--------+
                                        |  cancellation arrays |
                                        |  with 4-bit trim     |
                                        +----------------------+
                                           ^ ckp, ckn   ^ trim0..trim3
             +-----------------+           |            |
   ckinp --->| ronhold_clktree |-----------+           pins
   ckinn --->|                 |
             +-----------------+

   iref ---> ronhold_bias ---> vbn to every block and to the vbn pin

ronhold_inbuf
   A differential shunt-feedback stage with a gain near 1.5 that matches each input to 50 ohm.
   Emitter degeneration sets its linearity, and a 100 ohm common-mode termination keeps the
   common-mode input impedance under 150 ohm.

ronhold_efdiff
   Emitter followers, then a T-degenerated pair on one shared tail under a cascode. Its 120 ohm
   loads (R_L) are also the hold pull-down of the switched followers. In hold the core steers
   its tail current into them, which pulls each Q1 base down by I_T1 x R_L = 0.72 V and keeps
   Q1 off.

ronhold_core
   On each side a follower Q1 (6 mA) tracks onto a 200 fF hold capacitor while the steering pair
   passes its tail current, and in hold the current is steered into R_L through a cascoded HBT.
   An array driver on each side follows efdiff's opposite follower output through a small
   divider and lag, and feeds a fixed cancellation unit and the 4-bit array, whose bits are
   switched by the trim pins through on-chip inverters.

ronhold_cqdrop
   The Q1 collectors of both sides share one node, cq, which the core bypasses with 1 pF of its
   own. Its 51 ohm drop from vcc and two 4 k bleeds sit in this small cell beside the core, so
   cq sits 0.22 to 0.55 V under vcc and Q1 keeps its Vce under 1.4 V through the hold-to-track
   dip. Q1 draws current only in track, so cq's level follows the current's mean. In the
   four-way interleaved version one ronhold_cqdrop serves all four cores, whose track phases
   never overlap and together fill half of every clock period, so cq keeps the same level there.

ronhold_outbuf
   A degenerated, cascoded pair sits straight on the hold nodes, with no follower in between,
   because the slow, cold corner has no V_BE to spare. Emitter followers then drive the
   comparator loads.

ronhold_clktree
   The clock pins are terminated by 50 ohm to vcc. Input followers, two CML stages and
   emitter-follower outputs bring the clock to the steering pairs. Its high level there sits
   1.31 to 1.47 V under vcc, low enough to keep the hold-side steering HBT out of saturation
   under the cascode.

ronhold_bias
   A diode-connected sg13_hv_nmos takes the 100 uA reference, and every tail mirrors it in
   fingers of 100 uA. XRF, with XCF and the gates of every tail mirror in the top level,
   low-pass filters the vbn line so that the diode's noise does not reach every tail at once.
   The tail gates put its corner far below that of the bias cell alone, so vbn settles slowly
   (see Operating conditions).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Port
     - Direction
     - Level
     - Description
   * - inp, inn
     - input
     - 300 mVpp differential full scale, AC-coupled
     - Signal input, 50 ohm per side differentially. The pins set their own bias.
   * - ckinp, ckinn
     - input
     - 10 GHz, 400 mVpp differential at the pins, near vcc
     - Sampling clock, terminated on chip by 50 ohm to vcc. The core tracks while ckinp is above
       ckinn and holds otherwise.
   * - iref
     - input
     - 100 uA into the pin
     - Reference current for every tail mirror.
   * - trim0..trim3
     - input
     - 0 V or vdd (the vcc level), static
     - Cancellation code, with trim0 as the LSB (1 unit) and trim3 as the MSB (8 units). A pin at
       vdd selects its bit.
   * - outp, outn
     - output
     - near 1.63 V under vcc
     - Held signal to four comparator input pairs. outp - outn is inverted with respect to
       inp - inn. The top level already carries 30 fF of estimated wire on each output.
   * - vbn
     - output
     - tail-mirror gate voltage
     - Bias for the comparator tails, 100 uA for each 10 um sg13_hv_nmos finger at l = 0.5 um.
   * - vcc
     - supply
     - 3.3 V +-5 %
     - Positive supply.
   * - gnd
     - supply
     - 0 V
     - Ground.

Operating conditions
--------------------

The design is signed off at four corners of process, supply and temperature. The slow corners
use the kit's wcs resistors, capacitors and HBTs, and the fast corner its bcs models.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 18 36

   * - Corner
     - Process
     - vcc
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.135 V
     - -10 C
     - wcs
   * - slow_hot
     - ss
     - 3.135 V
     - 100 C
     - wcs
   * - fast_hot
     - ff
     - 3.465 V
     - 100 C
     - bcs

Mismatch is run at tt with fixed seeds (5 samples for SFDR and 10 for feedthrough). The droop
row is always taken at 100 C.

Every testbench drives and loads the IP as listed below, and the datasheet figures assume the
same conditions.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Signal
     - Testbench condition
   * - Clock
     - 10 GHz trapezoid with 50 % duty and 20 ps edges, from 50 ohm per side, giving 400 mVpp
       differential at the terminated pins. The source starts at its crossing level so that
       every steering pair starts at half current.
   * - Input
     - From 50 ohm per side through 1 nF. The source amplitude is set from an AC run so that the
       pins see 300 mVpp differential. The droop and acquisition testbenches are DC-coupled at
       the pins' own bias instead.
   * - Reference
     - 100 uA from vcc into iref.
   * - Trim pins
     - Sources at 0 V or vdd, set from the committed code.
   * - Load
     - Four ronhold_cmpload comparator input pairs on their own supply at vdd, with their tails
       on vbn.
   * - Read instant
     - Each held sample is read 47.5 ps after the pins' track-to-hold clock crossing. The delay
       comes from the read-delay sweep recorded in the Results document.

After power-up, or after iref arrives, the tail bias settles slowly through the vbn filter,
and held samples are valid only once it has settled. Every testbench above starts from the
settled operating point; no testbench of the project measures this settling time.

Trim procedure
--------------

In hold the input still reaches each hold capacitor through the base-emitter capacitance of
the off Q1. The array driver on each side follows efdiff's follower output on the opposite
side, which carries the inverted signal ahead of efdiff's pair, so the fixed unit and the
selected array bits inject a cancelling charge. The follower outputs carry no hold step, so the
driver stays on through every hold edge of a running clock and the cancellation holds at the
read instant, not only in a long static hold. A 276 ohm resistor into each driver's base and a
1.3 k bridge between the two bases set the drivers' gain to about 0.7 of the Q1 bases'
amplitude and delay them by about 5 degrees, which with the driver's own lag into the switches
puts the array in phase with the Q1 base in hold. An
array unit is a 1.2 um square cap_cmim (about 2.2 fF), and the bits hold 1, 2, 4 and 8 units. A
selected bit ties its far plates to the driver through an NMOS switch, and an unselected bit
parks them at vcc. The hold node therefore sees every unit at every code, and the R_L node sees
only the driver's input, so the code is meant to move neither bandwidth nor distortion. At
code 0 only the fixed units cancel.

The code is chosen once, at the typical corner, by ``make trim``. It runs ``scripts/trim.py``,
which simulates the holdft testbench at tt without mismatch for all 16 codes and keeps the code
with the least hold-mode feedthrough. The script stops with an error if any code gives no
feedthrough figure. It writes the chosen code into ``benches/trim_code.inc``, which is committed,
prints the feedthrough and residual phase of every code, and writes the sweep into the Results
document under Trim sweep. Every testbench then uses that code at every corner and mismatch
sample.

The code is a static pin setting. The IP holds no register and no logic for it, so each pin is
tied to gnd or vcc, or driven from a static register outside the IP. For example, the
committed code 6 puts trim1 and trim2 at vdd and trim0 and trim3 at 0 V.

Note that the cancellation sets a cap_cmim capacitance against the off Q1's base-emitter
capacitance, whose process corners are independent. A part whose passives come out fast and
whose HBTs come out slow under-cancels with the typical code, and reads -33.1 dB (cold) and
-31.7 dB (hot) of feedthrough at the read instant. The procedure above still fixes the typical
code at every corner. Where parts are trimmed once at test instead, the codes below serve both
temperatures of each such part, from ``make crossed-trim`` and the runs beside it in the
Results document (Trim codes at the passive crossings).

============================== ============ ====================================
Part                           Code         Feedthrough at the read, worse of
                                            -10 C and 100 C
============================== ============ ====================================
Fast passives, slow HBTs       8 to 13      -34.4 dB (code 8) to -40.9 dB (code 13)
Slow passives, fast HBTs       6 or 7       -48.7 dB (code 6), -60.7 dB (code 7)
============================== ============ ====================================

Choose such a code from the feedthrough at the read instant, not from the static holdft
figure, whose null lies three to five codes lower.

.. feedthrough table begins (written by scripts/results_table.py)

Hold-mode feedthrough of a full-scale 4.84375 GHz tone at the outputs, from the holdft bench of `signoff run signoff/ronhold.toml` (signoff 1.6c) on 2026-12-24, verdict OPEN, with the core extracted.

========= ========= =================
Corner    Code 0 dB Committed code dB
========= ========= =================
tt        -29.7     -48.8
slow_cold -29.1     -46.0
slow_hot  -29.5     -44.2
fast_hot  -30.6     -45.0
========= ========= =================

.. feedthrough table ends

The plot below sets the transient sweep of ``make trim`` at tt beside the model's feedthrough
line at the same corner. The model's line passes through its two long-hold runs at codes 0 and
15, so it is a first-order description between them, and the holdft row judges the circuit
itself.

The plots of this datasheet (trim, track response, sfdr spectrum and model SFDR) were drawn by
``make plots`` and ``make spectra`` from the sign-off run before the array drivers moved to
efdiff's follower outputs, when the trim code was 3, and have not been redrawn for this
revision. The tables are from the current run.

.. image:: datasheet_trim.png
   :alt: Feedthrough against trim code at tt, the trim sweep and the model's line

Results
-------

Every row of the specification is met at every corner and under mismatch, with the drawn core
extracted, and the model row compares the model's SFDR with the transistors' at each corner.
The rows below the model's are the stretch targets, which do not gate, and the project's own
rows. The table's Status column gives each row's verdict, and ``signoff/pending``, which CI
prints, gives the reason for every row that is pending. The attempts on the project's acq row
(the first held sample after a full-scale step, within 1 % of its settled value) are recorded
in the Acquisition attempts document.

.. results table begins (written by scripts/results_table.py)

From `signoff run signoff/ronhold.toml` (signoff 1.6c) on 2026-12-24, verdict OPEN. Every transistor figure runs with ronhold_core drawn and extracted (capacitance only) and the other blocks from their schematics with estimated wire loads. Mismatch runs are at tt with fixed seeds.

==================== ========= ====== ========= ======== ======== ==================== =================== ========================
Row                  Limit     tt     slow_cold slow_hot fast_hot Mismatch             Status              Source
==================== ========= ====== ========= ======== ======== ==================== =================== ========================
function_tt          >= 30 dB  46.73  -         -        -        -                    met                 extracted core
function             >= 30 dB  46.73  51.52     52.28    45.78    -                    met                 extracted core
track_bw             >= 12 GHz 21.88  18.44     16.72    25.15    -                    met                 extracted core
sfdr                 >= 38 dB  55.26  56.72     52.48    52.49    -                    met                 extracted core
sfdr_mismatch        >= 38 dB  -      -         -        -        53.13 (worst of 5)   met                 extracted core
holdft               <= -34 dB -48.75 -46.03    -44.23   -45.05   -                    met                 extracted core
holdft_mismatch      <= -34 dB -      -         -        -        -43.32 (worst of 10) met                 extracted core
droop                <= 3 mV   1.48   1.31      1.31     1.412    -                    met                 extracted core
s11                  <= -10 dB -13.61 -11.88    -11.88   -15.91   -                    met                 extracted core
noise                <= 450 uV 325.6  328.2     407.7    344.5    -                    met                 extracted core
power                <= 350 mW 334.2  -         -        -        -                    met                 extracted core
vce                  <= 1.5 V  -      -         -        1.345    -                    met                 extracted core
stability            <= 15 %   0.1235 0.1048    0.1303   0.1578   -                    met                 extracted core
model                <= 3 dB   0.1261 0.4943    1.184    0.4674   -                    met                 model and extracted core
sfdr_stretch         >= 44 dB  55.26  56.72     52.48    52.49    -                    stretch, not gating extracted core
track_bw_stretch     >= 16 GHz 21.88  18.44     16.72    25.15    -                    stretch, not gating extracted core
q1_off_margin        >= 0.35 V 0.5728 0.5957    0.6288   0.5331   -                    met                 extracted core
q1_off_margin_trough >= 0.35 V 0.539  0.5546    0.5814   0.5234   -                    met                 extracted core
ft_read              <= -34 dB -38.16 -36.63    -35.88   -40.54   -                    met                 extracted core
ft_read_mismatch     <= -34 dB -      -         -        -        -36.49 (worst of 5)  met                 extracted core
vce_every_corner     <= 1.5 V  1.369  1.383     1.281    1.345    -                    met                 extracted core
acq                  <= 1 %    1.386  0.8334    0.1093   1.273    -                    pending             extracted core
==================== ========= ====== ========= ======== ======== ==================== =================== ========================

.. results table ends

.. image:: datasheet_track.png
   :alt: Track-mode response at the four corners

.. image:: datasheet_sfdr_spectrum.png
   :alt: Spectrum of the 64 held samples of the transistor sfdr record at tt

Behavioural model
-----------------

The model is ``model/ronhold.sv``, a real-number SystemVerilog module run in Icarus Verilog,
with its testbench in ``model/ronhold_tb.sv``. It carries long records that the transistors
cannot, such as the spectra below. Each stage is a few lines with its equation beside it:

* inbuf's and efdiff's static curves, fifth-order polynomials fitted from a DC sweep of the
  whole chain with the clock held in track, then a two-pole track response (f0 and Q, fitted
  to the AC response from the source EMF to Q1's bases over 0.3 to 14.5 GHz, above the
  self-heating sag). inbuf's curve is taken against the source EMF, not the pins, because the
  pins carry an expansive third harmonic of their own. Each curve is scaled to its buffer's
  AC gain at the tone, because self-heating raises inbuf's DC gain by 2.7 to 3.4 % and a
  4.84375 GHz tone does not see it. efdiff's scale also takes out the two-pole's own
  magnitude at the tone, so the model's gain from the EMF to the bases at the tone is the AC
  run's. The model is driven with the EMF that puts 300 mVpp on the pins at the tone, as the
  sfdr bench is;
* the switched emitter followers, one per side, as equation (2) of the reference paper,
  v_h = v_b - V_T ln(1 + i_CH / I_T1) with i_CH = C_H dv_h/dt, solved at every 0.5 ps step.
  I_T1 is read from the core block's operating points (the current that the bases lose in hold
  through the cascode) and C_H is the whole hold-node capacitance from an AC run in hold;
* a track-to-hold term at each sampling instant,
  held = g x + s x' + k2 x^2 + k3 x^3 + ks x^2 x', with x' the slope over 2 pi 4.84375 GHz,
  fitted to the held values of a clocked run of the core block behind efdiff;
* in hold, droop as a fixed fraction per second of the held value, and feedthrough of the bases'
  movement as a line in trim code, both fitted from one long transient hold at codes 0 and 15;
* seeded Gaussian noise on each held value, sized from the input-referred noise of a .noise
  run in track (taken as the noise bench takes it) times the gain to the hold nodes;
* outbuf as a term in the held value h and the followers' slope at the sampling instant,
  out = g h + s x' + k2 h^2 + k3 h^3 + ks h^2 x', fitted to the outputs read at the read
  delay in the same clocked core run, from its fifth hold phase on, because the outputs are
  still settling before then. The slope terms carry what is left of the track phase in the
  outputs at the read, and so set the phase of outbuf's third harmonic.

The model bench (``model`` in the sign-off configuration) runs these block simulations through
the sign-off netlist at its corner, with the core extracted, fits the parameters, runs the model
on the same coherent 64-sample record as ``sfdr``, and simulates that transistor record again.
The model's SFDR is taken with its noise term off, because the transistor record has no device
noise. Equation (4) of the reference paper, the closed form of equation (2) for a sine, is
printed beside the fitted terms from the same I_T1 and C_H. The paper's A I_T1/2 holds for
the differential amplitude, and the bench uses the amplitude at one follower, so A I_T1 stands
in its place: D_HD3 = V_T i^3 / (12 I_T1^2 (A I_T1 + V_T i)) with i = 2 pi f A C_H. It then
reads within 0.25 dB of the third harmonic that the model's own followers give on the same
sine, and both lie far below the track-to-hold term at every corner, so neither sets the SFDR.
The bench also prints the record's and the model's HD3, in dBc and degrees (180 degrees is a
compressive curve), at the inbuf output, the Q1 bases, the hold nodes and the outputs, each
read at the record's own instants. The record reads the Q1 bases in hold, where the R_L node
carries the hold step, while the model's base signal is the track-mode one, so the two differ
there by design; at the hold nodes and the outputs they agree within about 1 dB.

.. model table begins (written by scripts/results_table.py)

The model bench of `signoff run signoff/ronhold.toml` (signoff 1.6c) on 2026-12-24, verdict OPEN, at every corner with the core extracted. The HD3 figures are at full scale and 4.84375 GHz, inbuf and efdiff each for the block alone, outbuf as its fitted term at the hold nodes' amplitude.

======================================= ====== ========= ======== ========
Figure                                  tt     slow_cold slow_hot fast_hot
======================================= ====== ========= ======== ========
Model SFDR dB                           55.39  57.22     53.66    52.95
Transistor SFDR dB                      55.26  56.72     52.48    52.49
Difference dB                           0.1261 0.4943    1.184    0.4674
Model SFDR, noise on, dB                57.9   57.87     55.99    56.11
Two-pole bandwidth GHz                  26.81  25.12     22       27.49
Two-pole Q                              0.67   0.6501    0.6597   0.6922
inbuf HD3 dBc                           -59.5  -59.34    -58.26   -59.43
efdiff HD3 dBc                          -67.72 -69.16    -67.77   -65.5
outbuf HD3 dBc                          -65.93 -71.23    -68.8    -62.01
outbuf HD3 degrees                      172.4  149.6     157.5    176.9
I_T1 mA                                 6.045  5.718     5.845    6.371
C_H fF                                  315.9  342.7     343.6    289.2
Equation (4) HD3 dBc                    -79.01 -76.63    -74.9    -81.09
Followers HD3 dBc                       -78.67 -76.3     -74.61   -80.76
Track-to-hold HD3 dBc                   -62.17 -59.15    -53.09   -57.75
Feedthrough, code 0, dB                 -29.6  -29.05    -29.39   -30.51
Feedthrough line at the code, dB        -40.35 -38.62    -37.98   -41.12
Feedthrough, code 15, dB                -27.93 -28.94    -29.09   -26.96
Droop mV in 50 ps                       1.414  1.625     2.848    1.324
Held noise uV rms                       500.8  502.5     599.2    521.8
Record HD3 at the inbuf output, dBc     -59.66 -59.65    -58.48   -59.41
Record HD3 at the inbuf output, degrees 188.3  189.5     193.3    189.3
Model HD3 at the inbuf output, dBc      -59.5  -59.34    -58.26   -59.43
Model HD3 at the inbuf output, degrees  180    180       180      180
Record HD3 at the Q1 bases, dBc         -55.81 -56.82    -54.11   -53.73
Record HD3 at the Q1 bases, degrees     217.5  217.6     226.6    226.8
Model HD3 at the Q1 bases, dBc          -57.37 -58.02    -57.18   -56.39
Model HD3 at the Q1 bases, degrees      177.6  177.9     177.2    177.4
Record HD3 at the hold nodes, dBc       -58.53 -57.91    -53.09   -55.53
Record HD3 at the hold nodes, degrees   215.7  234.2     251      224.9
Model HD3 at the hold nodes, dBc        -57.83 -57.94    -53.85   -55.65
Model HD3 at the hold nodes, degrees    204.2  219.6     244.4    219.4
Record HD3 at the outputs, dBc          -55.26 -56.72    -52.48   -52.49
Record HD3 at the outputs, degrees      203.5  222.4     239.2    209.8
Model HD3 at the outputs, dBc           -55.39 -57.22    -53.66   -52.95
Model HD3 at the outputs, degrees       195.7  209.2     234.9    206.5
======================================= ====== ========= ======== ========

.. model table ends

Spectra
~~~~~~~

``make spectra`` fits the model at tt with the model bench and runs coherent 4096-point records
from 0.5 to 4.9 GHz at full scale. The track-to-hold term is fitted at 4.84375 GHz only. Below
that tone its cubic part stays as fitted and its slope part falls with frequency, so the
model's SFDR at low frequencies rests on the buffers' static curves and that cubic part. No
transistor SFDR run checks it there. The nearest transistor figure is the function bench's
held-sample SNDR at 1.40625 GHz (in the results table), which counts every spur and the
residual of the fit, not the largest spur alone.

.. model spectra table begins (written by scripts/spectra.py)

Generated by scripts/spectra.py (`make spectra`) on 2026-12-20 from the model fitted by `signoff sim signoff/ronhold.toml model --corner tt --samples 0 --out build/spectra/run`: 4096 coherent samples after 16 settling cycles, full scale, read at the committed read delay. SFDR is without the noise term, and beside it with the noise term on (seed 1).

========= ====== ======== ======== ======== ===============
Tone GHz  Cycles SFDR dB  HD3 dBc  HD5 dBc  SFDR, noise dB
========= ====== ======== ======== ======== ===============
0.5005    205    51.4     -51.4    -85.9    51.4
0.9009    369    51.4     -51.4    -86.0    51.3
1.3013    533    51.3     -51.3    -86.1    51.5
1.7017    697    51.3     -51.3    -86.2    51.2
2.1021    861    51.2     -51.2    -86.3    51.3
2.4976    1023   51.2     -51.2    -86.4    51.4
2.8979    1187   51.1     -51.1    -86.6    51.0
3.2983    1351   51.0     -51.0    -86.9    50.8
3.6987    1515   51.0     -51.0    -87.2    50.9
4.0991    1679   50.9     -50.9    -87.6    50.9
4.4995    1843   50.8     -50.8    -88.2    51.0
4.8999    2007   50.8     -50.8    -88.8    50.7
========= ====== ======== ======== ======== ===============

.. model spectra table ends

.. image:: datasheet_model_sfdr.png
   :alt: Model SFDR against input frequency at tt

Layout
------

The drawn block is ronhold_core, with its followers, steering pairs and cascodes, tails, array
drivers, hold capacitors and both cancellation arrays. ``layout/ronhold_core.py`` draws it with
klayout.db from the kit's PCells. One half is drawn once and placed twice, mirrored about a
vertical axis, and the cross-coupled driver inputs cross that axis on the same layers from
both sides. The drivers' inputs from efdiff's follower outputs are labelled on the bottom edge. The hold capacitor and array of each half sit in a grid inside a ring of dummy
cap_cmim units whose plates are both tied to gnd. The cascode bias, the shared collector
capacitor and the trim buffers sit in a column on the axis.

The core sign-off run recorded in the Results document gives an area of 146.8 um x 58.9 um,
zero DRC errors in the kit's deck and an LVS match of 93 devices and 16 ports, cq among them.
The kit's wide-line space rules, which its deck checks shielded, are also checked unshielded on
Metal1 to Metal5 (``tests/test_layout.py``), and the same run found no breach. In the whole-IP
sign-off every testbench simulates this core extracted with capacitance only, and the other
blocks from their schematics with estimated wire loads.

.. image:: ronhold_core_layout.png
   :width: 100%
   :alt: Layout of ronhold_core, two mirrored halves about a vertical axis
