* ronhold_efdiff: degenerated pair and the SEF hold pull-down

.subckt ronhold_efdiff inp inn outp outn vbn vcc gnd
* degenerated pair, straight on the input stage's collectors
* The degeneration is a T to one shared tail. Its mirror's drain capacitance then sits on a
* common-mode node; per-side mirrors put about 100 fF on each emitter, bypassed the
* degeneration above 3 GHz and peaked the response by 5.5 dB at 15 GHz. Without a follower
* in front the emitters sit high enough for the T's DC drop, and the degenerated pair loads
* the input stage with only a few fF.
* The collectors sit on the R_L nodes with no cascode: 3 mA puts 0.42 V across R_L, which
* keeps the pair's Vce near 1.25 V in track, and a cascode would saturate in hold.
XQDp cdp inp sp gnd npn13G2 Nx=4   $ 3 mA a side, under 1 mA per Nx
XQDn cdn inn sn gnd npn13G2 Nx=4
* 50 ohm in each collector takes 0.15 V off the pair's Vce without touching the current
* that it delivers into R_L.
XRCp cdp outn gnd rppd w=4u l=0.5u
XRCn cdn outp gnd rppd w=4u l=0.5u
XREp sp tail gnd rppd w=2u l=0.516u   $ 102 ohm, a gain near 1.5 from the pins to the Q1 bases
XREn sn tail gnd rppd w=2u l=0.516u
XMT tail vbn gnd gnd sg13_hv_nmos w=600u l=0.5u ng=60   $ 6 mA

* loads, also the hold pull-down: I_T1 x R_L = 6 mA x 120 ohm = 0.72 V
XRLp vcc outp gnd rppd w=4u l=1.59u   $ 120 ohm
XRLn vcc outn gnd rppd w=4u l=1.59u
.ends ronhold_efdiff
