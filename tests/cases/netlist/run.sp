* netlist flattening case, shaped like an sfdr run folder
.lib /pdk/models/cornerHBT.lib hbt_typ
.include /pdk/models/sg13g2_hbt_mod.lib
.include cells.spice
.param vdd=3.3

vvcc vcc 0 {vdd}
vsp inp_src 0 dc 2.5
rsp inp_src inp 50
rsn inn gnd 50
* xfake vcc inp gnd gnd npn13G2
xdut inp inn ckinp ckinn outp outn vcc gnd trim0
+ ronhold_top
xspare vcc outp outn gnd npn13G2 Nx=2 $ stray device at the top

.control
set num_threads=1
tran 0.5p 8n
write sfdr.raw all
.endc
.end
