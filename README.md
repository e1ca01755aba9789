# ronhold

ronhold is a 10 GS/s switched-emitter-follower track-and-hold for the full-rate ADC of a
DSP-equalized 10 Gb/s multimode-fibre receiver, built on IHP SG13G2 with npn13G2 HBTs and
sg13_hv MOS. It takes a 300 mVpp differential input from 50 ohm, samples it on a 10 GHz
differential clock and drives four comparator input pairs. Hold-mode feedthrough through the
sampling followers' base-emitter capacitance is cancelled by a fixed unit and a 4-bit trimmed
cap_cmim array on each side, driven with the opposite side's signal, which is taken at efdiff's
followers ahead of the hold step so that the cancellation holds at the read instant of a running
clock. Its main figure is SFDR near Nyquist. The core (followers, steering pairs, hold capacitors, drivers and arrays)
is drawn from the kit's PCells as two mirror-symmetric halves, and every testbench simulates
it extracted. The drop and bleeds of the Q1 collectors' shared node sit beside the core in a
small schematic cell, ronhold_cqdrop, so that the four cores of the planned interleaved version
can share one (`make duty`).

```
 inp,inn ──► inbuf ──► efdiff ──► core ─────────────────► outbuf ──► 4 × comparator pair
  50 Ω        shunt     degenerated SEF, C_H, array          degenerated pair,
  source      feedback  pair, R_L   drivers, 4-bit arrays     cascode, followers
                                     ▲ ckp,ckn     ▲ trim0..trim3
 ckinp,ckinn ──► clktree ────────────┘             pins
 iref ──► bias ──► vbn to every tail
```

## Results

<!-- results table begins: written by scripts/results_table.py -->
| Row | Limit | tt | slow_cold | slow_hot | fast_hot | mismatch (tt) | Status |
|---|---|---|---|---|---|---|---|
| function_tt | >= 30 dB | 46.73 |  |  |  |  | met |
| function | >= 30 dB | 46.73 | 51.52 | 52.28 | 45.78 |  | met |
| track_bw | >= 12 GHz | 21.88 | 18.44 | 16.72 | 25.15 |  | met |
| sfdr | >= 38 dB | 55.26 | 56.72 | 52.48 | 52.49 |  | met |
| sfdr_mismatch | >= 38 dB |  |  |  |  | 53.13 (worst of 5) | met |
| holdft | <= -34 dB | -48.75 | -46.03 | -44.23 | -45.05 |  | met |
| holdft_mismatch | <= -34 dB |  |  |  |  | -43.32 (worst of 10) | met |
| droop | <= 3 mV | 1.48 | 1.31 | 1.31 | 1.412 |  | met |
| s11 | <= -10 dB | -13.61 | -11.88 | -11.88 | -15.91 |  | met |
| noise | <= 450 uV | 325.6 | 328.2 | 407.7 | 344.5 |  | met |
| power | <= 350 mW | 334.2 |  |  |  |  | met |
| vce | <= 1.5 V |  |  |  | 1.345 |  | met |
| stability | <= 15 % | 0.1235 | 0.1048 | 0.1303 | 0.1578 |  | met |
| model | <= 3 dB | 0.1261 | 0.4943 | 1.184 | 0.4674 |  | met |
| sfdr_stretch | >= 44 dB | 55.26 | 56.72 | 52.48 | 52.49 |  | stretch, not gating |
| track_bw_stretch | >= 16 GHz | 21.88 | 18.44 | 16.72 | 25.15 |  | stretch, not gating |
| q1_off_margin | >= 0.35 V | 0.5728 | 0.5957 | 0.6288 | 0.5331 |  | met |
| q1_off_margin_trough | >= 0.35 V | 0.539 | 0.5546 | 0.5814 | 0.5234 |  | met |
| ft_read | <= -34 dB | -38.16 | -36.63 | -35.88 | -40.54 |  | met |
| ft_read_mismatch | <= -34 dB |  |  |  |  | -36.49 (worst of 5) | met |
| vce_every_corner | <= 1.5 V | 1.369 | 1.383 | 1.281 | 1.345 |  | met |
| acq | <= 1 % | 1.386 | 0.8334 | 0.1093 | 1.273 |  | pending |

Run: `signoff run signoff/ronhold.toml` (signoff 1.6c) on 2026-12-24, verdict OPEN. Every row runs with ronhold_core drawn and extracted (capacitance only) and the other blocks from their schematics with estimated wire loads; s11, which the specification asks on the schematic, runs the same way. Rows below the specification's are the project's own.
<!-- results table ends -->

The table is the sign-off run of the clean-clone `.ci/run` of commit ed90ee5 on 2026-12-24 (the
Results document has its time). Rows marked pending are listed with their reasons in `signoff/pending`, which CI
prints. The
project's acq row is missed at tt and fast_hot (the Acquisition attempts document has four
attempts). The project's ft_read rows hold the feedthrough at the read instant of the running
clock, which is where the cancellation is used, and vce_every_corner holds the specification's
1.5 V at every corner. The model row compares the real-number model's SFDR with the transistor
record at each corner; the datasheet has the model's fitted figures, its spectra and the trim
procedure. The track_bw_stretch row is referred to the flat band from 0.3 to 1 GHz since the
bench stopped referring it to 10 MHz, where self-heating leaves a sag of about 0.3 dB.

`signoff run signoff/ronhold_core.toml` holds the drawn core alone to zero DRC errors, an LVS
match and its hold-mode feedthrough row (core_holdft), with the other blocks from their
schematics around it. Its last run (the same clean-clone `.ci/run`) gave SIGNOFF PASS: zero
DRC errors, an LVS match of 93 devices and 16 ports, core_holdft between -48.5 dB (tt) and
-44.0 dB (slow_hot), and the planted layout fault caught. The kit's deck checks its wide-line
space rules shielded and can miss a narrow space beside a wide line, so `tests/test_layout.py`
checks them (M1.e, M1.f, Mn.e, Mn.f) unshielded on Metal1 to Metal5 of the drawn core, and on a
copy with a planted 0.22 um Metal4 space, which it finds; in that run it found none on the core. The layout (146.8 um x 58.9 um) is in `doc/ronhold_core_layout.png`,
and the Results document has the crossed corners, the trim and read-delay sweeps and the run
times.

## Sign-off

The project needs the `signoff` command (read `signoff help`), which judges every row of the
locked specification over the corners and mismatch samples. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF
OPEN.

## Use

Two commands cover the work, from a clone with ngspice, signoff, iverilog, KLayout, Magic,
Netgen and the IHP SG13G2 kit under `$PDK_ROOT` on the machine:

```
make main    # the main job: the full-chain function and sfdr runs at tt
make test    # what CI runs: the pytest suite, then signoff run on every configuration, then the open list
```

`make sim BENCH=holdft CORNER=slow_hot` runs one bench at one corner, and `make sfdr-long` repeats
the tt sfdr record after 150 settling cycles instead of 16. `make trim` sweeps the 16
cancellation codes at tt with the holdft bench and writes the best to `benches/trim_code.inc`,
which every bench then uses at every corner; the sweep's table is in the Results document, under Trim sweep.
`make read-delay` sweeps the read instant of the sfdr record at every corner and writes the one
read delay that every bench uses. `make layout` draws the core into `build/gds/`, and
`make layout-png` redraws its picture. `make crossed` runs every bench but function once at the
crossings beyond the locked corners (fast and cold, slow at high supply, passives against
transistors), outside CI. `make crossed-trim` sweeps the 16 codes with holdft at the four
passive crossings into build/, picks one code for each part's two temperatures, reads the
feedthrough at the read instant there with sfdr, and writes its table into the Results document
(benches/trim_code.inc keeps the typical corner's code). `make duty` runs four channels of the interleaved version, each
tracking 50 ps in every 400 ps in turn, with their cores on one shared cq, at the four corners,
also outside CI.

The behavioural model (`model/ronhold.sv`, real-number SystemVerilog for Icarus Verilog) takes its
parameters from block simulations at each corner. Its bench, `model`, is part of the sign-off
run: it simulates the blocks, fits the model, runs it on the sfdr record and simulates the
transistor record again, and the model row holds the two SFDR figures within 3 dB. `make
spectra` fits the model at tt and writes its coherent 4096-point spectra from 0.5 to 4.9 GHz
into the datasheet. `make plots RUN="..."` draws the datasheet's plots from the last whole
sign-off run and the spectra.

Python 3 with numpy runs the measurements and the model's fit; the tests also need pytest
(`.ci/run` installs both). `make spectra` and `make plots` also need matplotlib, which CI does
not use.

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | input | 300 mVpp differential full scale, AC-coupled from 50 ohm per side |
| ckinp, ckinn | input | 10 GHz, 400 mVpp differential at the pins, terminated by 50 ohm to vcc |
| iref | input | 100 uA into the pin |
| trim0..trim3 | input | static code, 0 or vcc |
| outp, outn | output | to four comparator input pairs and 30 fF of wire; outp - outn is inverted with respect to inp - inn |
| vbn | output | tail bias, for the comparator pairs |
| vcc, gnd | supply | 3.3 V +-5 % |

## Files

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and `ronhold_top.spice`, which wires them with wire loads |
| benches | ngspice testbenches, one a figure |
| ronhold | the measurements, one function a figure, run after each bench |
| tests | pytest cases on synthetic waveforms, the wide-line space check of the drawn core, and the planted faults |
| layout | the drawn core (`ronhold_core.py`, klayout.db and the kit's PCells) and its picture |
| model | the real-number model and its testbench |
| scripts | the trim and read-delay sweeps, the model spectra, the datasheet's plots and the results tables |
| signoff | the sign-off configurations, the locked limits and the open list; `crossed/` holds the crossed corners and `duty/` the duty bench, which CI does not run |
| doc | the datasheet, the design review, failures met, results and attempts on missed rows |
