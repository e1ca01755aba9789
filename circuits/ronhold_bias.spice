* ronhold_bias: reference diode for every tail mirror

.subckt ronhold_bias iref vbn vcc gnd
* 100 uA reference; a tail of N x 100 uA is N of these fingers
XMD iref iref gnd gnd sg13_hv_nmos w=10u l=0.5u ng=1

* vbn filter
* XRF and the gate capacitance on vbn (XCF and, in the top level, every tail mirror's gate)
* low-pass filter the line, so the diode's noise does not reach every tail at once. The tail
* gates make the corner far lower than XRF into XCF alone, so vbn settles slowly at power-up.
XRF iref vbn gnd rppd w=1u l=20u
XCF vbn gnd cap_cmim w=30u l=30u
.ends ronhold_bias
