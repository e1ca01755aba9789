* ronhold model blocks: the core behind efdiff, clocked and held, with a clean tone at efdiff's input

.param fin=4.84375e9
* efdiff's input common mode and the differential amplitude there at full scale; the model
* bench sets both from its track-mode run at the same corner
.param buf_cm=2.73
.param buf_amp=0.228
.param settle_cycles=2
.param samples=24
* one long hold for feedthrough and droop, its edge late enough for one settled tone period of track
.param t_edge=0.45n
.csparam tstop={(settle_cycles+samples)*100p+0.1n}
.csparam ck_high={vdd+0.2}
.csparam ck_low={vdd-0.2}
.csparam edge_start={t_edge-10p}
.csparam edge_stop={t_edge+10p}
.csparam hold_stop={t_edge+0.32n}
* the clock's repeat restarts after its last point, so that point lies beyond the run
.csparam beyond={t_edge+1n}
.include core_dut.inc

* through inbuf's 65 ohm collector resistors
Vbp sbp 0 dc {buf_cm} sin({buf_cm} {buf_amp/2} {fin} 0)
Vbn sbn 0 dc {buf_cm} sin({buf_cm} {-buf_amp/2} {fin} 0)
Rbp sbp bufp 65
Rbn sbn bufn 65

* 10 GHz clock as in every bench; its dc value is the hold level, for the hold-mode runs
Vckp sckp 0 dc {vdd-0.2} pwl(0 {vdd} 10p {vdd+0.2} 40p {vdd+0.2} 60p {vdd-0.2} 90p {vdd-0.2} 110p {vdd+0.2} r=10p)
Vckn sckn 0 dc {vdd+0.2} pwl(0 {vdd} 10p {vdd-0.2} 40p {vdd-0.2} 60p {vdd+0.2} 90p {vdd+0.2} 110p {vdd-0.2} r=10p)
Rckp sckp ckinp 50
Rckn sckn ckinn 50

* a differential test current into the hold nodes, for their capacitance in hold
Ihp 0 holdp dc 0 ac 0.5
Ihn 0 holdn dc 0 ac 0.5 180

.control
set num_threads=1
set appendwrite

* I_T1 leaves the bases through the hold-side cascode in hold only
op
let hold_current = i(vqp)

* hold-node capacitance in hold, from the test current
* Q1 carries outbuf's base current in this operating point, which adds only a conductance.
ac lin 3 1g 3g
write model_hold_z.raw v(holdp) v(holdn)

alter @vckp[dc] = $&ck_high
alter @vckn[dc] = $&ck_low
op
let track_current = i(vqp)
echo "model_core_currents" $&op1.hold_current $&track_current

* the full-scale tone, clocked
tran 0.5p $&tstop 0 0.5p
write model_core.raw v(sbp) v(sbn) v(qbp) v(qbn) v(holdp) v(holdn) v(outp) v(outn) v(ckp) v(ckn) v(ckinp) v(ckinn)

* one long hold at both ends of the array; each reset restores the tone and the clock,
* and the repeating clock is replaced by one track-to-hold edge
set code = 0
repeat 2
  alterparam trim_code = $code
  reset
  alter @vckp[pwl] = [ 0 $&ck_high 10p $&ck_high $&edge_start $&ck_high $&edge_stop $&ck_low $&beyond $&ck_low ]
  alter @vckn[pwl] = [ 0 $&ck_low 10p $&ck_low $&edge_start $&ck_low $&edge_stop $&ck_high $&beyond $&ck_high ]
  tran 0.5p $&hold_stop 0 0.5p
  write model_hold.raw v(qbp) v(qbn) v(holdp) v(holdn) v(ckp) v(ckn)
  set code = 15
end
quit
.endc

.end
