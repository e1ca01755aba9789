* ronhold_efdiff: followers, degenerated pair under a cascode, and the SEF hold pull-down

.subckt ronhold_efdiff inp inn outp outn fp fn vbn vcc gnd
* Operating points, slow_cold (3.135 V, -10 C) / fast_hot (3.465 V, 100 C), from the scratch op runs:
*   inp 2.580 / 2.869, fp 1.698 / 2.086, sp 0.816 / 1.314, tail 0.430 / 0.942
*   cdp 1.479 / 1.851, vcas 2.378 / 2.639, outp 2.751 / 3.104, cf 2.777 / 3.024

* followers
* Their outputs are also ports: the core's array drivers follow them, because they carry
* the signal without the hold step that the R_L nodes take.
* The shared collector drop keeps their Vce near 1.0 V (1.08 / 0.94 V).
XQFp cf inp fp gnd npn13G2 Nx=4   $ 2.25 mA, Nx=4 for low r_b noise and V_BE
XQFn cf inn fn gnd npn13G2 Nx=4
XRF vcc cf gnd rppd w=8u l=2.45u   $ 88 ohm, 0.39 V at 4.5 mA
XCF cf gnd cap_cmim w=26u l=26u   $ 1 pF
* A resistor rather than a mirror pulls each follower down, because a 2 mA mirror put
* its own current noise on the pair's base (about 10 % of the block's noise).
XRPp fp gnd gnd rppd w=2u l=6.2u   $ 830 ohm
XRPn fn gnd gnd rppd w=2u l=6.2u

* degenerated pair, T to one shared tail
* The tail mirror's drain capacitance sits on the common-mode node of the T.
* The T drops 0.38 V, which leaves the tail 0.43 V at slow_cold (0.35 V needed).
XQDp cdp fp sp gnd npn13G2 Nx=8   $ 3.8 mA, Nx=8 for a lower V_BE; Vce 0.66 / 0.54 V
XQDn cdn fn sn gnd npn13G2 Nx=8
XREp sp tail gnd rppd w=2u l=0.502u   $ 100 ohm, gain near 1.05 to the R_L nodes
XREn sn tail gnd rppd w=2u l=0.502u
XMT tail vbn gnd gnd sg13_hv_nmos w=800u l=0.5u ng=80   $ 8 mA, 0.43 / 0.94 V across it

* current bleed
* The pair runs at 3.8 mA for its linearity (HD3 about -65 dBc alone), while R_L must
* carry only 3 mA to keep the Q1 bases at vcc - 0.37 V. The bleed supplies the difference.
XRBp vcc cdp gnd rppd w=1u l=7.8u   $ 2.1 k, 0.8 mA
XRBn vcc cdn gnd rppd w=1u l=7.8u

* cascodes, crossed as before
* The cascode takes the hold step. Its Vce spans 0.31 to 1.38 V over the corners, and its
* V_BC reaches +0.55 V in hold at slow_cold. The pair's Vce stays between 0.41 and 0.79 V.
XQCp outn vcas cdp gnd npn13G2 Nx=4
XQCn outp vcas cdn gnd npn13G2 Nx=4

* cascode bias
* A divider from vcc rather than a mirror into a resistor: the drop then scales with vcc
* and not with the resistor corner, so it is 0.76 V at slow_cold and 0.83 V at fast_hot.
* A fixed 0.85 V drop put the cascode at 1.57 V of Vce at slow_cold.
XRCA vcc vcas gnd rppd w=1u l=9.0u   $ 2.4 k
XRCB vcas gnd gnd rppd w=1u l=30u   $ 7.8 k
XCCAS vcas gnd cap_cmim w=20u l=20u   $ AC ground for the cascode bases

* loads and hold pull-down
* I_T1 x R_L = 6 mA x 120 ohm = 0.72 V (0.65 V bcs), against 2a + 0.4 V = 0.64 V at a gain of 1.6.
XRLp vcc outp gnd rppd w=4u l=1.59u   $ 120 ohm
XRLn vcc outn gnd rppd w=4u l=1.59u
.ends ronhold_efdiff
