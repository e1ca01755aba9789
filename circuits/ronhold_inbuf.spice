* ronhold_inbuf: shunt-feedback input buffer

.subckt ronhold_inbuf inp inn outp outn vbn vcc gnd

* loads and feedback
* 122 ohm, 0.9 V drop at 7.4 mA puts the output at vcc - 0.9 V
XRCP vcc outp gnd rppd w=10u l=2.25u
XRCN vcc outn gnd rppd w=10u l=2.25u
* 263 ohm with XRXP/N gives 50 ohm differential Zin at a gain of 1.5
XRFP outp inp gnd rppd w=4u l=3.79u
XRFN outn inn gnd rppd w=4u l=3.79u

* input pair
* 7 mA, 0.9 mA per Nx; lowest input noise from a 50 ohm source of Nx 3 to 8
XQP outp inp ep gnd npn13G2 Nx=8
XQN outn inn en gnd npn13G2 Nx=8
* 37 ohm degeneration for HD3 below -60 dBc at full scale
XREP ep tail gnd rppd w=16u l=1.15u
XREN en tail gnd rppd w=16u l=1.15u

* tail
* The tail is half resistor and half mirror. The resistive half keeps the
* common-mode input impedance low, and its drift over corners is opposite to
* the mirror's, so the output common mode stays within 0.1 V of vcc - 0.9 V.
* 176 ohm, about 6.7 mA
XRT tail gnd gnd rppd w=16u l=10.6u
* 7 mA
XMT tail vbn gnd gnd sg13_hv_nmos w=700u l=0.5u ng=70

* common-mode termination
* The 100 ohm resistors hold the common-mode input impedance under 150 ohm.
* They also shunt each pin differentially, so XRFP/N is larger than a
* feedback-only match would need. Noise stays near 2 nV/rtHz at the pins.
XRXP inp cm gnd rppd w=4u l=1.27u
XRXN inn cm gnd rppd w=4u l=1.27u
* cm sits one V_BE below vcc, close to the pins' own bias
* The follower's base is fed through 160 ohm rather than tied to vcc: a junction straight
* across vcc lets gmin stepping drive amperes through it, and self-heating then diverges.
XQX vcc kx cm gnd npn13G2 Nx=1
XRKX vcc kx gnd rppd w=2u l=0.6u
* 1 mA keeps cm near 25 ohm
XMX cm vbn gnd gnd sg13_hv_nmos w=100u l=0.5u ng=10

* base pull-down
* About 1 mA per pin keeps each base 0.1 V below its collector, so the
* collector-base junction stays reverse biased at full swing (HD3 at fast_hot).
XRDP inp gnd gnd rppd w=1u l=7.5u
XRDN inn gnd gnd rppd w=1u l=7.5u

.ends ronhold_inbuf
