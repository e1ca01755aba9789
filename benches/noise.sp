* ronhold noise: track-mode output noise referred to the differential input pins (an estimate from .noise)

.param fin=1e9
.include dut.inc
.include input_coupled.inc
.include clock_track.inc

.control
set num_threads=1
noise v(outp,outn) vsp dec 20 5meg 20g
setplot noise1
write noise.raw onoise_spectrum
set appendwrite
ac dec 20 5meg 20g
write noise.raw v(inp) v(inn) v(outp) v(outn)
quit
.endc

.end
