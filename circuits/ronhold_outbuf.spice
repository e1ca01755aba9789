* ronhold_outbuf: degenerated pair on the hold nodes and followers to the comparators

.subckt ronhold_outbuf inp inn outp outn vbn vcc gnd
* pair straight on the hold nodes
* No follower sits between hold node and pair, because the slow, cold stack has no V_BE to spare.
XQAp coln inp sp gnd npn13G2 Nx=2   $ 2 mA a side keeps the droop base current under 9 uA
XQAn colp inn sn gnd npn13G2 Nx=2
XRE sp sn gnd rppd w=1u l=0.8u   $ about 250 ohm, gain near 1
XMTp sp vbn gnd gnd sg13_hv_nmos w=200u l=0.5u ng=20   $ 2 mA
XMTn sn vbn gnd gnd sg13_hv_nmos w=200u l=0.5u ng=20

* loads with a shared collector drop
* The drop holds the pair's Vce near 1.2 V; without it the pair sees about 2 V.
XRD vcc ctop gnd rppd w=4u l=1.5u   $ 112 ohm, 0.45 V at 4 mA
XRCp ctop colp gnd rppd w=2u l=0.9u   $ 150 ohm
XRCn ctop coln gnd rppd w=2u l=0.9u

* followers into the comparator loads
XQFp cfp colp outp gnd npn13G2 Nx=2   $ 3 mA, drives four comparator pairs and 30 fF
XQFn cfn coln outn gnd npn13G2 Nx=2
XRFp vcc cfp gnd rppd w=2u l=1.0u   $ 0.5 V drop, Vce under 1.4 V
XRFn vcc cfn gnd rppd w=2u l=1.0u
XMFp outp vbn gnd gnd sg13_hv_nmos w=300u l=0.5u ng=30   $ 3 mA
XMFn outn vbn gnd gnd sg13_hv_nmos w=300u l=0.5u ng=30
.ends ronhold_outbuf
