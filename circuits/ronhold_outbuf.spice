* ronhold_outbuf: degenerated pair on the hold nodes and followers to the comparators

.subckt ronhold_outbuf inp inn outp outn vbn vcc gnd
* pair straight on the hold nodes
* No follower sits between hold node and pair, because the slow, cold stack has no V_BE to spare.
* The degeneration is a T to one shared tail, so the mirror's drain capacitance cannot bypass it.
XQAp cap_e inp sp gnd npn13G2 Nx=6   $ 5.5 mA a side, under 1 mA per Nx
XQAn can_e inn sn gnd npn13G2 Nx=6
XREp sp tail gnd rppd w=6u l=0.915u   $ 51 ohm, 0.28 V across it for HD3 near -62 dBc at full scale
XREn sn tail gnd rppd w=6u l=0.915u
XMT tail vbn gnd gnd sg13_hv_nmos w=1100u l=0.5u ng=110   $ 11 mA

* cascodes, crossed so the stage does not invert
* Their bases sit 0.55 to 0.6 V under vcc, which keeps the pair's base-collector junction
* within 0.3 V of forward bias at the top of the hold-node swing at every corner.
XQCp coln vcas cap_e gnd npn13G2 Nx=6
XQCn colp vcas can_e gnd npn13G2 Nx=6
XRCAS vcc vcas gnd rppd w=1u l=5.56u   $ 1.5 k; the mirror gives near 400 uA at this drain voltage
XMCAS vcas vbn gnd gnd sg13_hv_nmos w=30u l=0.5u ng=3   $ 300 uA nominal
XCCAS vcas gnd cap_cmim w=20u l=20u   $ AC ground for the cascode bases

* loads with a shared collector drop
XRD vcc ctop gnd rppd w=10u l=1.15u   $ 37 ohm; outputs near vcc - 1.63 V keep the comparator pairs out of saturation
XCTOP ctop gnd cap_cmim w=30u l=30u   $ 1.35 pF, holds the common-mode load level through the hold steps
XRCp ctop colp gnd rppd w=6u l=1.24u   $ 65 ohm, gain near 1.03 to the follower bases
XRCn ctop coln gnd rppd w=6u l=1.24u

* followers into the comparator loads
XQFp cf colp outp gnd npn13G2 Nx=4   $ 3.5 mA, above what Nx=2 may carry
XQFn cf coln outn gnd npn13G2 Nx=4
* One shared collector drop, held by a capacitor, keeps the followers out of saturation at the
* output peaks. Separate drops swung with the follower currents and cost about 1 dB of SFDR.
XRF vcc cf gnd rppd w=4u l=1.17u   $ 93 ohm, 0.65 V at 7 mA
XCF cf gnd cap_cmim w=20u l=20u
* The followers share one 7 mA tail through 200 ohm each, so its drain capacitance sits on a
* common-mode node instead of on the outputs.
XRTp outp dtail gnd rppd w=2u l=1.28u   $ 200 ohm
XRTn outn dtail gnd rppd w=2u l=1.28u
XMF dtail vbn gnd gnd sg13_hv_nmos w=700u l=0.5u ng=70   $ 7 mA
.ends ronhold_outbuf
