ronhold_inbuf small-signal step into ronhold_efdiff
.include ../circuits/ronhold_inbuf.spice
.include ../circuits/ronhold_efdiff.spice
.include ../circuits/ronhold_bias.spice

* supply and bias
Vvcc vcc 0 {vdd}
Iref vcc iref 100u
xbias iref vbn vcc gnd ronhold_bias

* 20 mV differential step, 5 ps edges, from 50 ohm per side
Vsrcp srcp 0 dc 0 pwl(0 0 200p 0 205p 10m)
Vsrcn srcn 0 dc 0 pwl(0 0 200p 0 205p -10m)
Rsrcp srcp cplp 50
Rsrcn srcn cpln 50
Ccplp cplp inp 1n
Ccpln cpln inn 1n

* buffer loaded by the next stage
xin inp inn bufp bufn vbn vcc gnd ronhold_inbuf
XCWbp bufp gnd cparasitic c=8f
XCWbn bufn gnd cparasitic c=8f
xef bufp bufn efp efn folp foln vbn vcc gnd ronhold_efdiff
XCWp efp gnd cparasitic c=30f
XCWn efn gnd cparasitic c=30f
XCWfp folp gnd cparasitic c=12f
XCWfn foln gnd cparasitic c=12f

.options method=gear reltol=1e-4
.tran 0.2p 600p 0 0.5p

.control
set num_threads=1
run
write step.raw v(inp) v(inn) v(bufp) v(bufn)
quit
.endc
.end
