* ronhold_core: switched emitter followers with trimmed feedthrough cancellation

.subckt ronhold_core inp inn dinp dinn holdp holdn ckp ckn trim0 trim1 trim2 trim3 cq vbn vcc gnd
* followers Q1
* 6 mA into a 120 ohm R_L pulls the base down by 0.72 V in hold (0.65 V with the bcs R_L),
* which keeps Q1 off with the base amplitude of 110 mV that the gain ahead of it gives.
XQ1p cq inp holdp gnd npn13G2 Nx=6   $ I_T1 = 6 mA at 1 mA per Nx
XQ1n cq inn holdn gnd npn13G2 Nx=6

* local bypass of the shared collector node
* The drop and the bleeds that set cq's level sit in ronhold_cqdrop, outside the core, so that
* the four cores of the interleaved version share one DC path. Each core keeps its own 1 pF,
* because its 12 mA track pulse must close locally and not through the strap between cores.
XCQ cq gnd cap_cmim w=26u l=26u   $ 1 pF keeps the drop from following each track phase in full

* steering pairs
XQ3p holdp ckp tailp gnd npn13G2 Nx=6   $ track side
XQ3n holdn ckp tailn gnd npn13G2 Nx=6
XQ5p casp ckn tailp gnd npn13G2 Nx=6   $ hold side, steers I_T1 into R_L
XQ5n casn ckn tailn gnd npn13G2 Nx=6
* The hold-side HBT would see about 1.6 V in track, so a cascode takes the excess.
XQ7p inp vcas casp gnd npn13G2 Nx=6
XQ7n inn vcas casn gnd npn13G2 Nx=6
* Keep-alive bleed: in track the cascode node would float on the off HBT's leakage,
* which stalls the operating point and makes the next hold edge recharge it from nothing.
XMKp casp vbn gnd gnd sg13_hv_nmos w=5u l=0.5u ng=1   $ 50 uA
XMKn casn vbn gnd gnd sg13_hv_nmos w=5u l=0.5u ng=1
XMTp tailp vbn gnd gnd sg13_hv_nmos w=600u l=0.5u ng=60   $ I_T1 = 6 mA
XMTn tailn vbn gnd gnd sg13_hv_nmos w=600u l=0.5u ng=60

* hold capacitors
XCHp holdp gnd cap_cmim w=11.5u l=11.5u   $ 200 fF, about 280 fF with the array and devices
XCHn holdn gnd cap_cmim w=11.5u l=11.5u

* cascode bias near vcc - 0.76 V, a divider from vcc
* Q7's emitter drops by the V_BE of the full I_T1 some 10 ps before the R_L node follows it down,
* so at each track-to-hold edge Q7 sees the track level plus that V_BE. The divider's drop scales
* with vcc and not with the resistor corner, which makes it smallest at the low supply, where
* that V_BE is largest. Q7 peaks at 1.36 V, and its V_BC reaches +0.58 V in hold.
XRCAS vcc vcas gnd rppd w=0.5u l=4.5u   $ 2.45 k
XRCAB vcas gnd gnd rppd w=0.5u l=16.3u   $ 8.5 k, 300 uA
XCCAS vcas gnd cap_cmim w=20u l=20u   $ AC ground for the cascode bases

* array drivers
* Each driver follows efdiff's follower output on the opposite side (dinn for the p side).
* It carries the inverted signal ahead of the pair and R_L, and no hold step, so the driver
* stays on through every hold edge.
* The series resistors and the bridge between the bases take the signal down to 0.7. At full
* gain the parked far plates' drawn coupling to the driver already over-cancelled at code 3.
* With the base node's 16 fF the same resistors delay the signal by about 5 degrees, which
* with the driver's own lag puts the array within 4 degrees of the Q1 base in hold.
XRLp dinn dlp gnd rppd w=1u l=0.8u   $ 276 ohm
XRLn dinp dln gnd rppd w=1u l=0.8u
XRDB dlp dln gnd rppd w=0.5u l=2.3u   $ 1.3 k
XCLp gnd dlp cap_cmim w=1.2u l=1.2u
XCLn gnd dln cap_cmim w=1.2u l=1.2u
* In the extracted sfdr runs V_BE stays within 45 mV of its track value from 10 ps into hold at
* slow_cold and within 40 mV at fast_hot, because the base never sees the hold step and the
* mirror covers the signal's slope. V_CE spans 1.04 to 1.33 V at slow_cold and 0.97 to 1.22 V
* at fast_hot, because the emitter follows efdiff's vcc-referred level and the drop is a fixed
* current in rppd.
XQDp cd dlp drvp gnd npn13G2 Nx=2   $ 2 mA
XQDn cd dln drvn gnd npn13G2 Nx=2

* mirror pull-downs
* The selected switches' channels load the node more at high codes. At code 15 a 1 mA
* driver lost a third of its amplitude, while 2 mA keeps it on.
XMDp drvp vbn gnd gnd sg13_hv_nmos w=200u l=0.5u ng=16
XMDn drvn vbn gnd gnd sg13_hv_nmos w=200u l=0.5u ng=16

* shared collector drop, 1.1 V
XRCDp vcc cd gnd rppd w=2u l=4u   $ 550 ohm
XRCDn vcc cd gnd rppd w=2u l=4u

* fixed cancellation units
XCFp holdp drvp cap_cmim w=1.2u l=1.2u   $ smallest unit; the parked far plates' coupling adds more
XCFn holdn drvn cap_cmim w=1.2u l=1.2u

* trim buffers, two inverters a bit
XMI0a t0b trim0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMI0b t0b trim0 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMI0c s0 t0b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMI0d s0 t0b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMI1a t1b trim1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMI1b t1b trim1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMI1c s1 t1b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMI1d s1 t1b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMI2a t2b trim2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMI2b t2b trim2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMI2c s2 t2b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMI2d s2 t2b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMI3a t3b trim3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMI3b t3b trim3 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XMI3c s3 t3b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
XMI3d s3 t3b vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1

* p-side array, one instance a unit
* A selected bit ties its far plates to the driver through an NMOS with its gate at vcc,
* because a PMOS there has too little drive at the driver's level and lags by about 50 degrees.
* In hold the NMOS has at least 1.8 V of gate drive at every corner.
* An unselected bit parks them at vcc through a PMOS, so the hold node sees every unit at every code.
XA0p_0 holdp fp0p cap_cmim w=1.2u l=1.2u
XA1p_0 holdp fp1p cap_cmim w=1.2u l=1.2u
XA1p_1 holdp fp1p cap_cmim w=1.2u l=1.2u
XA2p_0 holdp fp2p cap_cmim w=1.2u l=1.2u
XA2p_1 holdp fp2p cap_cmim w=1.2u l=1.2u
XA2p_2 holdp fp2p cap_cmim w=1.2u l=1.2u
XA2p_3 holdp fp2p cap_cmim w=1.2u l=1.2u
XA3p_0 holdp fp3p cap_cmim w=1.2u l=1.2u
XA3p_1 holdp fp3p cap_cmim w=1.2u l=1.2u
XA3p_2 holdp fp3p cap_cmim w=1.2u l=1.2u
XA3p_3 holdp fp3p cap_cmim w=1.2u l=1.2u
XA3p_4 holdp fp3p cap_cmim w=1.2u l=1.2u
XA3p_5 holdp fp3p cap_cmim w=1.2u l=1.2u
XA3p_6 holdp fp3p cap_cmim w=1.2u l=1.2u
XA3p_7 holdp fp3p cap_cmim w=1.2u l=1.2u
* The select switches are 8 um a unit. With the far plates' drawn wiring a 4 um switch lagged
* the driver by an amount that follows the signal's level, which read as 4 mV of differential droop.
XSN0p fp0p s0 drvp gnd sg13_hv_nmos w=8u l=0.45u ng=2
XSN1p fp1p s1 drvp gnd sg13_hv_nmos w=16u l=0.45u ng=4   $ widths follow the units
XSN2p fp2p s2 drvp gnd sg13_hv_nmos w=32u l=0.45u ng=8
XSN3p fp3p s3 drvp gnd sg13_hv_nmos w=64u l=0.45u ng=16
XSP0p fp0p s0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1   $ parks an unselected bit; kept small for the far plate's sake
XSP1p fp1p s1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XSP2p fp2p s2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XSP3p fp3p s3 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1

* n-side array, the mirror image
XA0n_0 holdn fp0n cap_cmim w=1.2u l=1.2u
XA1n_0 holdn fp1n cap_cmim w=1.2u l=1.2u
XA1n_1 holdn fp1n cap_cmim w=1.2u l=1.2u
XA2n_0 holdn fp2n cap_cmim w=1.2u l=1.2u
XA2n_1 holdn fp2n cap_cmim w=1.2u l=1.2u
XA2n_2 holdn fp2n cap_cmim w=1.2u l=1.2u
XA2n_3 holdn fp2n cap_cmim w=1.2u l=1.2u
XA3n_0 holdn fp3n cap_cmim w=1.2u l=1.2u
XA3n_1 holdn fp3n cap_cmim w=1.2u l=1.2u
XA3n_2 holdn fp3n cap_cmim w=1.2u l=1.2u
XA3n_3 holdn fp3n cap_cmim w=1.2u l=1.2u
XA3n_4 holdn fp3n cap_cmim w=1.2u l=1.2u
XA3n_5 holdn fp3n cap_cmim w=1.2u l=1.2u
XA3n_6 holdn fp3n cap_cmim w=1.2u l=1.2u
XA3n_7 holdn fp3n cap_cmim w=1.2u l=1.2u
XSN0n fp0n s0 drvn gnd sg13_hv_nmos w=8u l=0.45u ng=2
XSN1n fp1n s1 drvn gnd sg13_hv_nmos w=16u l=0.45u ng=4
XSN2n fp2n s2 drvn gnd sg13_hv_nmos w=32u l=0.45u ng=8
XSN3n fp3n s3 drvn gnd sg13_hv_nmos w=64u l=0.45u ng=16
XSP0n fp0n s0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XSP1n fp1n s1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1
XSP2n fp2n s2 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
XSP3n fp3n s3 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1
.ends ronhold_core
