* ronhold sfdr_long: the sfdr record after 150 settling cycles, against the thermal start-up

.param fin=4.84375e9
.include dut.inc
.include input_coupled.inc
.include clock_running.inc
* every node for the Vce scan, and the Q1 emitter currents for the hold check
.save all @q.xdut.xcore.xq1p.qnpn13g2[ie] @q.xdut.xcore.xq1n.qnpn13g2[ie]

.control
set num_threads=1

* 300 mVpp differential at the pins
ac lin 1 4.84375e9 4.84375e9
let emf = 0.15/abs(v(inp)-v(inn))
let emfn = -emf
alter @vsp[sin] = [ 0 $&emf 4.84375e9 0 ]
alter @vsn[sin] = [ 0 $&emfn 4.84375e9 0 ]

tran 0.5p 21.5n 0 0.5p
write sfdr.raw
quit
.endc

.end
