* ronhold_efdiff: followers, degenerated pair under a cascode, and the SEF hold pull-down

.subckt ronhold_efdiff inp inn outp outn vbn vcc gnd
* followers
XQFp cf inp fp gnd npn13G2 Nx=4
XQFn cf inn fn gnd npn13G2 Nx=4
XRPp fp gnd gnd rppd w=2u l=6.2u
XRPn fn gnd gnd rppd w=2u l=6.2u
XRF vcc cf gnd rppd w=8u l=2.45u
XCF cf gnd cap_cmim w=26u l=26u

* degenerated pair, T to one shared tail
XQDp cdp fp sp gnd npn13G2 Nx=8
XQDn cdn fn sn gnd npn13G2 Nx=8
XREp sp tail gnd rppd w=2u l=0.502u
XREn sn tail gnd rppd w=2u l=0.502u
XMT tail vbn gnd gnd sg13_hv_nmos w=800u l=0.5u ng=80

* cascodes, crossed as before
XQCp outn vcas cdp gnd npn13G2 Nx=4
XQCn outp vcas cdn gnd npn13G2 Nx=4
XRBp vcc cdp gnd rppd w=1u l=7.8u
XRBn vcc cdn gnd rppd w=1u l=7.8u
XRCAS vcc vcas gnd rppd w=1u l=8.75u
XMCAS vcas vbn gnd gnd sg13_hv_nmos w=30u l=0.5u ng=3
XCCAS vcas gnd cap_cmim w=20u l=20u

* loads and hold pull-down
XRLp vcc outp gnd rppd w=4u l=1.59u
XRLn vcc outn gnd rppd w=4u l=1.59u
.ends ronhold_efdiff
