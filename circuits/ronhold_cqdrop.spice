* ronhold_cqdrop: collector drop and bleeds of the cores' Q1 node

.subckt ronhold_cqdrop cq vcc gnd
* Q1 draws I_T1 in track only, so without the bleed cq climbs to 0.2 V under vcc by the end of
* each hold phase, just when the track HBT pulls the hold node down ahead of the base. With the
* bleed cq sits 0.22 to 0.55 V under vcc, which holds Q1's Vce under 1.38 V through that dip and
* leaves 0.47 V at the signal's peak.
* One instance serves every core on cq. At most one channel of the interleaved version tracks
* at a time and together they track half of each master period, so the cores' Q1 currents
* sum to the single channel's 50 % waveform and cq sits at the same level. At slow_cold, where
* V_BE is largest and the hold-to-track dip deepest, four cores in turn keep Q1 at 1.32 V.
XRQ vcc cq gnd rppd w=10u l=1.7u   $ 51 ohm
XRBp cq gnd gnd rppd w=0.5u l=7.5u   $ 4.0 k, 0.74 mA
XRBn cq gnd gnd rppd w=0.5u l=7.5u
.ends ronhold_cqdrop
