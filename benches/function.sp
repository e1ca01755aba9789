* ronhold function: held samples of a full-scale 1.40625 GHz tone at 10 GS/s

.param fin=1.40625e9
.include dut.inc
.include input_coupled.inc
.include clock_running.inc
.save v(outp) v(outn) v(ckinp) v(ckinn) v(inp) v(inn)

.control
set num_threads=1

* 300 mVpp differential at the pins
ac lin 1 1.40625e9 1.40625e9
let emf = 0.15/abs(v(inp)-v(inn))
let emfn = -emf
alter @vsp[sin] = [ 0 $&emf 1.40625e9 0 ]
alter @vsn[sin] = [ 0 $&emfn 1.40625e9 0 ]

tran 0.5p 8.1n 0 0.5p
write function.raw v(outp) v(outn) v(ckinp) v(ckinn) v(inp) v(inn)
quit
.endc

.end
