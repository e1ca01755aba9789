* ronhold sparam: input reflection of each pin with the other in 50 ohm, and differential

.param fin=1e9
.include dut.inc
.include input_coupled.inc
.include clock_track.inc

.control
set num_threads=1
alter @vsn[acmag] = 0
ac dec 40 10meg 5g
write sparam_p.raw v(inp) v(inn) i(vsp) i(vsn)
alter @vsp[acmag] = 0
alter @vsn[acmag] = 1
ac dec 40 10meg 5g
write sparam_n.raw v(inp) v(inn) i(vsp) i(vsn)
alter @vsp[acmag] = 1
ac dec 40 10meg 5g
write sparam_d.raw v(inp) v(inn) i(vsp) i(vsn)
quit
.endc

.end
