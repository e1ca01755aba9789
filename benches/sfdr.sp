* ronhold sfdr: 64 held samples of a full-scale 4.84375 GHz tone after its settling cycles

.param fin=4.84375e9
* 16 settling cycles here; a run with --at settle_cycles=150 checks the thermal start
.param settle_cycles=16
.csparam tstop={(settle_cycles+64)*100p+0.1n}
.include dut.inc
.include input_coupled.inc
.include clock_running.inc
* every node, for the Vce scan and Q1's junction in hold
.save all

.control
set num_threads=1

* 300 mVpp differential at the pins
ac lin 1 4.84375e9 4.84375e9
let emf = 0.15/abs(v(inp)-v(inn))
let emfn = -emf
alter @vsp[sin] = [ 0 $&emf 4.84375e9 0 ]
alter @vsn[sin] = [ 0 $&emfn 4.84375e9 0 ]

tran 0.5p $&tstop 0 0.5p
write sfdr.raw
quit
.endc

.end
