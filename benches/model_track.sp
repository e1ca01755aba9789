* ronhold model blocks in track: static transfer, AC response and noise of the whole chain

.include dut.inc
.include clock_track.inc
* DC-coupled, the n side mirrored about the pins' own bias
Vsp sp 0 dc 0 ac 0.5
Esn sn 0 sp 0 -1
Vdp dp sp dc {vdd-0.9}
Vdn dn sn dc {vdd-0.9}
Rsp dp inp 50
Rsn dn inn 50

.control
set num_threads=1

* pins' own bias from two operating points, as in droop
let x0 = @vdp[dc]
op
let x1 = x0+0.1
alter @vdp[dc] = $&x1
alter @vdn[dc] = $&x1
op
let slope = (op2.v(inp)+op2.v(inn)-op1.v(inp)-op1.v(inn))/0.2
let cm0 = (op1.v(inp)+op1.v(inn))/2
let xc = (cm0-slope*x0)/(1-slope)
alter @vdp[dc] = $&xc
alter @vdn[dc] = $&xc
op
write model_op.raw

* static transfer, the EMF swept to about 1.5 times full scale at the pins
dc vsp -0.22 0.22 2m
write model_static.raw v(sp) v(sn) v(inp) v(inn) v(xdut.bufp) v(xdut.bufn) v(xdut.qbp) v(xdut.qbn) v(xdut.holdp) v(xdut.holdn) v(outp) v(outn)

ac dec 40 10meg 60g
write model_ac.raw v(sp) v(sn) v(inp) v(inn) v(xdut.bufp) v(xdut.bufn) v(xdut.qbp) v(xdut.qbn) v(xdut.holdp) v(xdut.holdn) v(outp) v(outn)

noise v(outp,outn) vsp dec 20 5meg 20g
* the spectrum is the plot before the integrated one
setplot previous
write model_noise.raw onoise_spectrum
quit
.endc

.end
