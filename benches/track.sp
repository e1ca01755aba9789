* ronhold track: track-mode response from the source EMF to the comparator inputs

.param fin=1e9
.include dut.inc
.include input_coupled.inc
.include clock_track.inc

.control
set num_threads=1

* 1 V differential EMF, at the committed code and at both ends of the array
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac dec 40 10meg 60g
write track.raw v(outp) v(outn)
alterparam trim_code=0
reset
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac dec 40 10meg 60g
write track0.raw v(outp) v(outn)
alterparam trim_code=15
reset
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
ac dec 40 10meg 60g
write track15.raw v(outp) v(outn)
quit
.endc

.end
