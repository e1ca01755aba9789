* ronhold acq: a full-scale differential step at the pins in the middle of a hold phase

.include dut.inc
.include clock_running.inc
* DC-coupled at the pins' own bias. The step's 20 ps edge is centred on 2.065 ns, the middle
* of the hold phase that begins at the pins' clock crossing at 2.05 ns.
Vsp sp 0 pwl(0 0 2.055n 0 2.075n 1)
Vsn sn 0 pwl(0 0 2.055n 0 2.075n -1)
Vdp dp sp dc {vdd-0.9}
Vdn dn sn dc {vdd-0.9}
Rsp dp inp 50
Rsn dn inn 50
.save v(outp) v(outn) v(ckinp) v(ckinn) v(inp) v(inn)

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

* -150 mV differential at the pins before the step, +150 mV after it
let xp = xc-0.15
let xn = xc+0.15
alter @vdp[dc] = $&xp
alter @vdn[dc] = $&xn
op
let delta = 0.15*0.15/(op3.v(inn)-op3.v(inp))
let xp = op2.xc-op3.delta
let xn = op2.xc+op3.delta
let rise = 2*op3.delta
let fall = -rise
alter @vdp[dc] = $&xp
alter @vdn[dc] = $&xn
alter @vsp[pwl] = [ 0 0 2.055n 0 2.075n $&rise ]
alter @vsn[pwl] = [ 0 0 2.055n 0 2.075n $&fall ]
tran 0.5p 3.2n 0 0.5p
write acq.raw v(outp) v(outn) v(ckinp) v(ckinn) v(inp) v(inn)
quit
.endc

.end
