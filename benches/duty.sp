* ronhold duty: four channels in turn, each tracking 50 ps in every 400 ps, on one shared cq

.param fin=4.84375e9
* efdiff's input common mode and differential amplitude at full scale, the typical values
* of model_core.sp (its model bench sets them from a track-mode run at each corner)
.param buf_cm=2.73
.param buf_amp=0.228
* The figures wait 24 frames (9.6 ns, about two of the HBTs' thermal time constants). With the
* extracted core a corner then takes 43 (tt) to 64 CPU-minutes (fast_hot), where 40 frames took
* 51 to 86 minutes. In a 97-frame run at tt with the schematic core the join's mean after 24
* frames was within 0.2 mV of its value after 40, and Q1's peak V_CE over 16 frames 0.6 mV above
* it, still falling by about 0.2 mV every 8 frames. The extracted runs moved by 0.6 mV at every
* corner.
.param settle_frames=24
* 16 frames hold 31 periods of the tone, so each channel samples 16 phases of it and the four
* together 64. A 1 ns trial at tt took 31 s with the schematic core.
.param frames=16
.csparam tstop={(settle_frames+frames+1)*400p+50p}
.csparam tsave={(settle_frames+1)*400p-40p}

.include ../circuits/ronhold_bias.spice
.include ../circuits/ronhold_clktree.spice
.include ../circuits/ronhold_efdiff.spice
.include ../circuits/ronhold_core.spice
.include ../circuits/ronhold_cqdrop.spice
.include ../circuits/ronhold_outbuf.spice
.include ../circuits/ronhold_cmpload.spice
.include trim_code.inc

.param tb0={trim_code-2*floor(trim_code/2)}
.param tb1={floor(trim_code/2)-2*floor(trim_code/4)}
.param tb2={floor(trim_code/4)-2*floor(trim_code/8)}
.param tb3={floor(trim_code/8)-2*floor(trim_code/16)}

* strap from one core's cq port to the join, as an estimated wire
* It runs on TopMetal2, which the cores leave free, 4 um wide and 440 um long, the longer end
* of the 220 to 440 um that four channels span. Every value here is an estimate and not
* extracted: the kit's typical sheet resistance of TopMetal2 (0.011 ohm/sq) gives 1.2 ohm,
* the inductance is the design review's figure of about 0.2 nH, not a kit figure, and the
* wire capacitance of 66 fF at 0.15 fF/um is split between the ends.
.subckt duty_strap core join gnd
XWS1 core gnd cparasitic c=33f
RS core mid 1.2
LS mid join 0.2n
XWS2 join gnd cparasitic c=33f
.ends duty_strap

* one channel: efdiff, core and outbuf with its comparator loads, and its own clock tree
.subckt duty_channel bufp bufn ckinp ckinn trim0 trim1 trim2 trim3 cq vbn vcc vcl gnd
xclk ckinp ckinn ckp ckn vbn vcc gnd ronhold_clktree
xef bufp bufn qbp qbn folp foln vbn vcc gnd ronhold_efdiff
xcore qbp qbn folp foln holdp holdn ckp ckn trim0 trim1 trim2 trim3 cq vbn vcc gnd ronhold_core
xout holdp holdn outp outn vbn vcc gnd ronhold_outbuf
xload1 outp outn vbn vcl gnd ronhold_cmpload
xload2 outp outn vbn vcl gnd ronhold_cmpload
xload3 outp outn vbn vcl gnd ronhold_cmpload
xload4 outp outn vbn vcl gnd ronhold_cmpload

* wire loads of ronhold_top
XWBp bufp gnd cparasitic c=8f
XWBn bufn gnd cparasitic c=8f
XWQp qbp gnd cparasitic c=6f
XWQn qbn gnd cparasitic c=6f
XWFp folp gnd cparasitic c=12f
XWFn foln gnd cparasitic c=12f
XWKp ckp gnd cparasitic c=15f
XWKn ckn gnd cparasitic c=15f
XWOp outp gnd cparasitic c=30f
XWOn outn gnd cparasitic c=30f
.ends duty_channel

* supplies and reference
Vvcc vcc 0 {vdd}
Vvcl vcl 0 {vdd}
Iref vcc iref 100u
xbias iref vbn vcc 0 ronhold_bias

* trim pins
Vt0 trim0 0 {vdd*tb0}
Vt1 trim1 0 {vdd*tb1}
Vt2 trim2 0 {vdd*tb2}
Vt3 trim3 0 {vdd*tb3}
XWT0 trim0 0 cparasitic c=5f
XWT1 trim1 0 cparasitic c=5f
XWT2 trim2 0 cparasitic c=5f
XWT3 trim3 0 cparasitic c=5f

* tone through inbuf's 65 ohm collector resistors, one pair a channel
Vbp sbp 0 dc {buf_cm} sin({buf_cm} {buf_amp/2} {fin} 0)
Vbn sbn 0 dc {buf_cm} sin({buf_cm} {-buf_amp/2} {fin} 0)
Rbp0 sbp bufp0 65
Rbn0 sbn bufn0 65
Rbp1 sbp bufp1 65
Rbn1 sbn bufn1 65
Rbp2 sbp bufp2 65
Rbn2 sbn bufn2 65
Rbp3 sbp bufp3 65
Rbn3 sbn bufn3 65

* pins clocks from 50 ohm per side, 20 ps edges, 400 mVpp differential
* Every channel holds for the operating point. Channel k crosses into track at
* 0.4 ns + k * 0.1 ns + n * 0.4 ns and back into hold 50 ps later, so exactly one channel
* tracks in each half of the 100 ps master period.
Vckp0 sckp0 0 dc {vdd-0.2} pwl(0 {vdd-0.2} 390p {vdd-0.2} 410p {vdd+0.2} 440p {vdd+0.2} 460p {vdd-0.2} 790p {vdd-0.2} r=390p)
Vckn0 sckn0 0 dc {vdd+0.2} pwl(0 {vdd+0.2} 390p {vdd+0.2} 410p {vdd-0.2} 440p {vdd-0.2} 460p {vdd+0.2} 790p {vdd+0.2} r=390p)
Vckp1 sckp1 0 dc {vdd-0.2} pwl(0 {vdd-0.2} 490p {vdd-0.2} 510p {vdd+0.2} 540p {vdd+0.2} 560p {vdd-0.2} 890p {vdd-0.2} r=490p)
Vckn1 sckn1 0 dc {vdd+0.2} pwl(0 {vdd+0.2} 490p {vdd+0.2} 510p {vdd-0.2} 540p {vdd-0.2} 560p {vdd+0.2} 890p {vdd+0.2} r=490p)
Vckp2 sckp2 0 dc {vdd-0.2} pwl(0 {vdd-0.2} 590p {vdd-0.2} 610p {vdd+0.2} 640p {vdd+0.2} 660p {vdd-0.2} 990p {vdd-0.2} r=590p)
Vckn2 sckn2 0 dc {vdd+0.2} pwl(0 {vdd+0.2} 590p {vdd+0.2} 610p {vdd-0.2} 640p {vdd-0.2} 660p {vdd+0.2} 990p {vdd+0.2} r=590p)
Vckp3 sckp3 0 dc {vdd-0.2} pwl(0 {vdd-0.2} 690p {vdd-0.2} 710p {vdd+0.2} 740p {vdd+0.2} 760p {vdd-0.2} 1090p {vdd-0.2} r=690p)
Vckn3 sckn3 0 dc {vdd+0.2} pwl(0 {vdd+0.2} 690p {vdd+0.2} 710p {vdd-0.2} 740p {vdd-0.2} 760p {vdd+0.2} 1090p {vdd+0.2} r=690p)
Rckp0 sckp0 ckinp0 50
Rckn0 sckn0 ckinn0 50
Rckp1 sckp1 ckinp1 50
Rckn1 sckn1 ckinn1 50
Rckp2 sckp2 ckinp2 50
Rckn2 sckn2 ckinn2 50
Rckp3 sckp3 ckinp3 50
Rckn3 sckn3 ckinn3 50

* four channels
xch0 bufp0 bufn0 ckinp0 ckinn0 trim0 trim1 trim2 trim3 cq0 vbn vcc vcl 0 duty_channel
xch1 bufp1 bufn1 ckinp1 ckinn1 trim0 trim1 trim2 trim3 cq1 vbn vcc vcl 0 duty_channel
xch2 bufp2 bufn2 ckinp2 ckinn2 trim0 trim1 trim2 trim3 cq2 vbn vcc vcl 0 duty_channel
xch3 bufp3 bufn3 ckinp3 ckinn3 trim0 trim1 trim2 trim3 cq3 vbn vcc vcl 0 duty_channel

* A star from the join gives every core the same strap, so the four channels see the same
* cq and none carries its neighbours' track pulses, which a line along the cores would.
xs0 cq0 cq 0 duty_strap
xs1 cq1 cq 0 duty_strap
xs2 cq2 cq 0 duty_strap
xs3 cq3 cq 0 duty_strap
xcq cq vcc 0 ronhold_cqdrop

* every node, for the Vce scan; only the last frames are written
.save all

.control
set num_threads=1
tran 0.5p $&tstop $&tsave 0.5p
write duty.raw
quit
.endc

.end
