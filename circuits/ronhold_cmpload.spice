* ronhold_cmpload: one comparator input pair, the load that the outputs drive

.subckt ronhold_cmpload inp inn vbn vcc gnd
XQ1 c1 inp e gnd npn13G2 Nx=1   $ 0.5 mA a side
XQ2 c2 inn e gnd npn13G2 Nx=1
XMT e vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=10   $ 1 mA tail

* common drop
* The outputs' common-mode steps pull current through the tail's drain capacitance, which swung
* ct by 0.6 V through 1.5 k and set the pairs' V_CE between 0.16 and 1.4 V. No resistor alone
* fits that span into 0.4 to 1.4 V at every corner, so ct is held by a capacitor and the drop
* sits in the middle of the window.
XRD vcc ct gnd rppd w=1u l=4.6u   $ 1.27 k
XCD ct gnd cap_cmim w=18u l=18u   $ 0.49 pF
XR1 ct c1 gnd rppd w=1u l=1u   $ 330 ohm
XR2 ct c2 gnd rppd w=1u l=1u
.ends ronhold_cmpload
