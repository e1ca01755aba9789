* ronhold_cmpload: one comparator input pair, the load that the outputs drive

.subckt ronhold_cmpload inp inn vbn vcc gnd
XQ1 c1 inp e gnd npn13G2 Nx=1   $ 0.5 mA a side
XQ2 c2 inn e gnd npn13G2 Nx=1
XMT e vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=10   $ 1 mA tail
XRD vcc ct gnd rppd w=1u l=5.5u   $ 1.5 k common drop; Vce stays under 1.4 V through the output steps
XR1 ct c1 gnd rppd w=1u l=1u   $ 330 ohm
XR2 ct c2 gnd rppd w=1u l=1u
.ends ronhold_cmpload
