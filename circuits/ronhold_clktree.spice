* ronhold_clktree: CML clock tree with emitter-follower level shifters

.subckt ronhold_clktree ckinp ckinn ckp ckn vbn vcc gnd

* input terminations, 50 ohm each to vcc
XRTP vcc ckinp gnd rppd w=8u l=1.28u
XRTN vcc ckinn gnd rppd w=8u l=1.28u

* input followers
* the pins sit at vcc, so a follower takes them down one V_BE for the first pair
* 2 mA each at 1 mA per Nx
XQIP vcc ckinp e1p gnd npn13G2 Nx=2
XQIN vcc ckinn e1n gnd npn13G2 Nx=2
* 250 ohm to a shared 4 mA tail: the tail's drain capacitance sits on a
* common-mode node instead of on e1p/e1n, and the follower gain stays near 0.9
XREIP e1p di gnd rppd w=4u l=3.63u
XREIN e1n di gnd rppd w=4u l=3.63u
XMI di vbn gnd gnd sg13_hv_nmos w=400u l=0.5u ng=40

* first CML stage
* 6 mA tail, Nx 4 because one side carries all of it
XQ1A x1n e1p t1 gnd npn13G2 Nx=4
XQ1B x1p e1n t1 gnd npn13G2 Nx=4
* 56 ohm loads for 0.35 V a side
XRC1A c1 x1n gnd rppd w=10u l=1.91u
XRC1B c1 x1p gnd rppd w=10u l=1.91u
* 113 ohm common drop (0.68 V) lowers the second pair's bases along with its collectors,
* so Q2 stays within +0.35 V of V_BC and Q1 within +0.34 V
XRCM1 vcc c1 gnd rppd w=12u l=5.0u
* 60 ohm hides the mirror's 0.6 pF drain from the pair's common node
XRT1 t1 s1 gnd rppd w=12u l=2.53u
XM1 s1 vbn gnd gnd sg13_hv_nmos w=600u l=0.5u ng=60

* second CML stage
* 8 mA tail at 2 mA per Nx
XQ2A x2n x1p t2 gnd npn13G2 Nx=4
XQ2B x2p x1n t2 gnd npn13G2 Nx=4
* 60 ohm loads for 0.52 V a side, so the core pins keep over 0.4 V at fast_hot
XRC2A c2 x2n gnd rppd w=12u l=2.53u
XRC2B c2 x2p gnd rppd w=12u l=2.53u
* 58 ohm common drop sets the clock high level at vcc - 0.47 V - V_BE. The core's hold-side
* HBT has its collector one V_BE under the cascode bias, and a higher clock saturates it.
XRCM2 vcc c2 gnd rppd w=16u l=3.36u
XRT2 t2 s2 gnd rppd w=16u l=2.85u
XM2 s2 vbn gnd gnd sg13_hv_nmos w=800u l=0.5u ng=80

* output followers
* 6 mA mean each, 3 to 9 mA over the cycle, Nx 4
XQ3P cd x2p ckp gnd npn13G2 Nx=4
XQ3N cd x2n ckn gnd npn13G2 Nx=4
* 55 ohm shared collector drop (0.65 V) keeps Vce under 1.4 V with the output low,
* and 0.9 pF holds it steady through the edges
XRD vcc cd gnd rppd w=24u l=4.83u
XCD cd vcc cap_cmim w=25u l=25u
* A mirror straight on ckp/ckn would add 0.6 pF and slow the falling edge to about 35 ps.
* Instead each output goes through 100 ohm to one 12 mA tail on the common node, which
* turns the drain capacitance into a bypass and gives more pull-down while falling.
XREP ckp d3 gnd rppd w=12u l=4.42u
XREN ckn d3 gnd rppd w=12u l=4.42u
XM3 d3 vbn gnd gnd sg13_hv_nmos w=1200u l=0.5u ng=120

.ends ronhold_clktree
