* ronhold_outbuf: degenerated pair on the hold nodes and followers to the comparators

.subckt ronhold_outbuf inp inn outp outn vbn vcc gnd
* pair straight on the hold nodes
* No follower sits between hold node and pair, because the slow, cold stack has no V_BE to spare.
* The degeneration is a T to one shared tail, so the mirror's drain capacitance cannot bypass it.
XQAp cap_e inp sp gnd npn13G2 Nx=2   $ 2 mA a side keeps the droop base current under 9 uA
XQAn can_e inn sn gnd npn13G2 Nx=2
XREp sp tail gnd rppd w=2u l=0.72u   $ 125 ohm, gain near 1
XREn sn tail gnd rppd w=2u l=0.72u
XMT tail vbn gnd gnd sg13_hv_nmos w=400u l=0.5u ng=40   $ 4 mA

* cascodes, crossed so the stage does not invert
* Their bases sit 0.6 V under vcc, which holds the pair's Vce at V_BE - 0.18 V over every
* corner and leaves the loads high enough for the comparator tails at slow_cold.
XQCp coln vcas cap_e gnd npn13G2 Nx=2
XQCn colp vcas can_e gnd npn13G2 Nx=2
XRCAS vcc vcas gnd rppd w=1u l=11.3u   $ 3 k at 200 uA
XMCAS vcas vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2   $ 200 uA
XCCAS vcas gnd cap_cmim w=20u l=20u   $ AC ground for the cascode bases

* loads with a shared collector drop
XRD vcc ctop gnd rppd w=4u l=0.9u   $ 75 ohm, 0.3 V at 4 mA
XRCp ctop colp gnd rppd w=2u l=0.9u   $ 150 ohm
XRCn ctop coln gnd rppd w=2u l=0.9u

* followers into the comparator loads
XQFp cfp colp outp gnd npn13G2 Nx=2   $ 3 mA, drives four comparator pairs and 30 fF
XQFn cfn coln outn gnd npn13G2 Nx=2
XRFp vcc cfp gnd rppd w=2u l=0.65u   $ 0.4 V drop, Vce near 1.1 V
XRFn vcc cfn gnd rppd w=2u l=0.65u
* The followers share one 6 mA tail through 150 ohm each, so its drain capacitance sits on a
* common-mode node instead of on the outputs.
XRTp outp dtail gnd rppd w=2u l=0.9u   $ 150 ohm
XRTn outn dtail gnd rppd w=2u l=0.9u
XMF dtail vbn gnd gnd sg13_hv_nmos w=600u l=0.5u ng=60   $ 6 mA
.ends ronhold_outbuf
