* ronhold duty: the core behind efdiff, tracking 50 ps and holding 350 ps in every 400 ps frame

.param fin=4.84375e9
* efdiff's input common mode and differential amplitude at full scale, the typical values
* of model_core.sp (its model bench sets them from a track-mode run at each corner)
.param buf_cm=2.73
.param buf_amp=0.228
* The figures wait 40 frames (16 ns, about three of the HBTs' thermal time constants). In a
* 97-frame run at tt cq's mean settled within 4 frames, while Q1's peak V_CE over 16 frames
* still fell by 0.6 mV every 8 frames from thermal drift, 2 mV in all from frame 40 to frame 72.
.param settle_frames=40
* 16 frames hold 31 periods of the tone, so every phase of it is sampled
.param frames=16
.csparam tstop={(settle_frames+frames+1)*400p+50p}
.csparam tsave={(settle_frames+1)*400p-40p}
.include core_dut.inc

* through inbuf's 65 ohm collector resistors
Vbp sbp 0 dc {buf_cm} sin({buf_cm} {buf_amp/2} {fin} 0)
Vbn sbn 0 dc {buf_cm} sin({buf_cm} {-buf_amp/2} {fin} 0)
Rbp sbp bufp 65
Rbn sbn bufn 65

* clock from 50 ohm per side, 20 ps edges, 400 mVpp differential at the matched pins
* It holds for the operating point, which is where a channel spends 7/8 of its time, and
* crosses into track at 0.4 ns + k * 0.4 ns and back into hold 50 ps later.
Vckp sckp 0 dc {vdd-0.2} pwl(0 {vdd-0.2} 390p {vdd-0.2} 410p {vdd+0.2} 440p {vdd+0.2} 460p {vdd-0.2} 790p {vdd-0.2} r=390p)
Vckn sckn 0 dc {vdd+0.2} pwl(0 {vdd+0.2} 390p {vdd+0.2} 410p {vdd-0.2} 440p {vdd-0.2} 460p {vdd+0.2} 790p {vdd+0.2} r=390p)
Rckp sckp ckinp 50
Rckn sckn ckinn 50

* every node, for the Vce scan; only the last frames are written
.save all

.control
set num_threads=1
tran 0.5p $&tstop $&tsave 0.5p
write duty.raw
quit
.endc

.end
