* ronhold_inbuf: shunt-feedback input buffer

.subckt ronhold_inbuf inp inn outp outn vbn vcc gnd

* loads and feedback
* The output sits at vcc - 0.57 V (0.555 to 0.596 V over the corners), high enough for the
* follower, pair and T of efdiff to leave their tail 0.43 V at slow_cold.
XRCP vcc outp gnd rppd w=10u l=2.25u   $ 65 ohm, 8.8 mA with the feedback current
XRCN vcc outn gnd rppd w=10u l=2.25u
* 263 ohm with XRXP/N gives 50 ohm per side at a gain near 1.5
XRFP outp inp gnd rppd w=4u l=3.79u
XRFN outn inn gnd rppd w=4u l=3.79u

* input pair
* 7.7 mA, under 1 mA per Nx; lowest input noise from a 50 ohm source of Nx 3 to 8
XQP outp inp ep gnd npn13G2 Nx=8
XQN outn inn en gnd npn13G2 Nx=8
* With only 0.57 V across the load, 22 ohm gives the gain of 1.5 at HD3 near -59 dBc.
XREP ep tail gnd rppd w=16u l=1.1u
XREN en tail gnd rppd w=16u l=1.1u

* tail
* The tail is half resistor and half mirror. The resistive half keeps the
* common-mode input impedance low, and its drift over corners is opposite to
* the mirror's, so the output common mode stays within 25 mV of vcc - 0.57 V.
* 176 ohm, about 8 mA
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
* The base sits near cm, 0.29 V below the collector, so XRFP/N carries about 1.1 mA.
* The pull-down takes slightly less, and the rest flows into cm, which lifts each
* base about 10 mV over cm and keeps the input pair's Vce under 1.4 V at slow_cold.
XRDP inp gnd gnd rppd w=1u l=9.5u   $ 2.5 k
XRDN inn gnd gnd rppd w=1u l=9.5u

.ends ronhold_inbuf
