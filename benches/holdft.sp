* ronhold holdft: hold-mode feedthrough of a full-scale 4.84375 GHz tone, trimmed and at code 0

.param fin=4.84375e9
* The single track-to-hold edge puts the core's sampling instant at the trough of the
* p-side Q1 base, where Q1 comes nearest to turning back on. Hold lasts 0.55 ns.
.param t_edge=1.5016n
.include dut.inc
.include input_coupled.inc
Vckp sckp 0 pwl(0 {vdd+0.2} {t_edge-10p} {vdd+0.2} {t_edge+10p} {vdd-0.2})
Vckn sckn 0 pwl(0 {vdd-0.2} {t_edge-10p} {vdd-0.2} {t_edge+10p} {vdd+0.2})
Rckp sckp ckinp 50
Rckn sckn ckinn 50
.save v(inp) v(inn) v(outp) v(outn) v(xdut.ckp) v(xdut.ckn) v(xdut.qbp) v(xdut.qbn) v(xdut.holdp) v(xdut.holdn)

.control
set num_threads=1

* 300 mVpp differential at the pins
ac lin 1 4.84375e9 4.84375e9
let emf = 0.15/abs(v(inp)-v(inn))
let emfn = -emf
alter @vsp[sin] = [ 0 $&emf 4.84375e9 0 ]
alter @vsn[sin] = [ 0 $&emfn 4.84375e9 0 ]
tran 0.5p 2.065n 0 0.5p
write holdft.raw v(outp) v(outn) v(xdut.ckp) v(xdut.ckn) v(xdut.qbp) v(xdut.qbn) v(xdut.holdp) v(xdut.holdn)

* untrimmed: only the fixed units cancel
alterparam trim_code=0
reset
let emf = ac1.emf
let emfn = -emf
alter @vsp[sin] = [ 0 $&emf 4.84375e9 0 ]
alter @vsn[sin] = [ 0 $&emfn 4.84375e9 0 ]
tran 0.5p 2.065n 0 0.5p
write holdft0.raw v(outp) v(outn) v(xdut.ckp) v(xdut.ckn) v(xdut.qbp) v(xdut.qbn) v(xdut.holdp) v(xdut.holdn)
quit
.endc

.end
