* ronhold_efdiff: follower, degenerated pair and the SEF hold pull-down

.subckt ronhold_efdiff inp inn outp outn vbn vcc gnd
* input followers
XQEp cep inp ep gnd npn13G2 Nx=1   $ 1 mA, low load on the input stage
XQEn cen inn en gnd npn13G2 Nx=1
XRCEp vcc cep gnd rppd w=1u l=1.7u   $ 0.5 V drop keeps Vce under 1.4 V
XRCEn vcc cen gnd rppd w=1u l=1.7u
XMEp ep vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=10   $ 1 mA
XMEn en vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=10

* degenerated pair
* R_E carries no DC, since each emitter has its own tail; so the tails keep their headroom.
XQDp cdp ep sp gnd npn13G2 Nx=2   $ 2 mA a side, 1 mA per Nx
XQDn cdn en sn gnd npn13G2 Nx=2
XRE sp sn gnd rppd w=1u l=1.3u   $ about 400 ohm, gain near 0.65
XMTp sp vbn gnd gnd sg13_hv_nmos w=200u l=0.5u ng=20   $ 2 mA
XMTn sn vbn gnd gnd sg13_hv_nmos w=200u l=0.5u ng=20

* cascodes, crossed so the stage does not invert
XQCp outn vcas cdp gnd npn13G2 Nx=2   $ holds the pair's Vce near 1 V
XQCn outp vcas cdn gnd npn13G2 Nx=2

* loads, also the hold pull-down: I_T1 x R_L = 4 mA x 140 ohm = 0.56 V
XRLp vcc outp gnd rppd w=4u l=1.9u   $ 140 ohm
XRLn vcc outn gnd rppd w=4u l=1.9u

* cascode bias at vcc - 0.8 V
XRCAS vcc vcas gnd rppd w=1u l=15u   $ 4 k at 200 uA
XMCAS vcas vbn gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2   $ 200 uA
XCCAS vcas gnd cap_cmim w=20u l=20u   $ AC ground for the cascode bases
.ends ronhold_efdiff
