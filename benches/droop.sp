* ronhold droop: differential hold-node slope at +150 mV and at -150 mV at the pins, clock running

.include dut.inc
.include clock_running.inc
Vsp sp 0 dc {vdd-0.9}
Vsn sn 0 dc {vdd-0.9}
Rsp sp inp 50
Rsn sn inn 50
.save v(xdut.holdp) v(xdut.holdn) v(xdut.ckp) v(xdut.ckn) v(inp) v(inn) @q.xdut.xcore.xq3p.qnpn13g2[ic] @q.xdut.xcore.xq3n.qnpn13g2[ic]

.control
set num_threads=1

* The sources sit at the pins' own bias, found from two operating points.
* Each op makes a new plot, so later lines name the plot that they read.
let x0 = @vsp[dc]
op
let x1 = x0+0.1
alter @vsp[dc] = $&x1
alter @vsn[dc] = $&x1
op
let slope = (op2.v(inp)+op2.v(inn)-op1.v(inp)-op1.v(inn))/0.2
let cm0 = (op1.v(inp)+op1.v(inn))/2
let xc = (cm0-slope*x0)/(1-slope)

* 150 mV differential at the pins, scaled once from a first try
let xp = xc+0.15
let xn = xc-0.15
alter @vsp[dc] = $&xp
alter @vsn[dc] = $&xn
op
let delta = 0.15*0.15/(op3.v(inp)-op3.v(inn))

let xp = op2.xc+op3.delta
let xn = op2.xc-op3.delta
alter @vsp[dc] = $&xp
alter @vsn[dc] = $&xn
tran 0.5p 2.6n 0 0.5p
write droop_pos.raw v(xdut.holdp) v(xdut.holdn) v(xdut.ckp) v(xdut.ckn) v(inp) v(inn) @q.xdut.xcore.xq3p.qnpn13g2[ic] @q.xdut.xcore.xq3n.qnpn13g2[ic]

let xp = op2.xc-op3.delta
let xn = op2.xc+op3.delta
alter @vsp[dc] = $&xp
alter @vsn[dc] = $&xn
tran 0.5p 2.6n 0 0.5p
write droop_neg.raw v(xdut.holdp) v(xdut.holdn) v(xdut.ckp) v(xdut.ckn) v(inp) v(inn) @q.xdut.xcore.xq3p.qnpn13g2[ic] @q.xdut.xcore.xq3n.qnpn13g2[ic]
quit
.endc

.end
