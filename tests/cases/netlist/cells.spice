* cells of the netlist flattening case
.include "trim.inc"

.subckt ronhold_top inp inn ckp_in ckn_in outp outn vdd vss trim
xbuf inp inn bufp bufn vdd vss inbuf
xcore bufp bufn ckp_in ckn_in holdp holdn vdd vss trim ronhold_core
xobp vdd holdp outp vss npn13G2 Nx=4
.ends ronhold_top

.subckt ronhold_core inp inn ckp ckn hp hn supply ground trim params: nx=4
XQ1P supply inp hp ground npn13G2 Nx=4
XQ1N supply
+ inn hn ground NPN13G2 Nx = 4
xq3p tail ckp hp ground npn13G2l nx={nx * 1}
xq3n tail ckp hn ground npn13G2l nx={nx * 1}
xm1 tail vbn gnd gnd sg13_hv_nmos w=1u l=0.5u ; not an HBT
xarray hp trim supply ground trim_array
.ends

.subckt inbuf inp inn outp outn vcc gnd
xq5 vcc inp outp gnd npn13G2v
xq6 vcc inn outn 0 npn13G2v
.ends
