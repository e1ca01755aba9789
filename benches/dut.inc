* ronhold in its bench: supplies, reference, trim pins and comparator loads

.include ../circuits/ronhold_top.spice
.include ../circuits/ronhold_cmpload.spice
.include trim_code.inc

.param tb0={trim_code-2*floor(trim_code/2)}
.param tb1={floor(trim_code/2)-2*floor(trim_code/4)}
.param tb2={floor(trim_code/4)-2*floor(trim_code/8)}
.param tb3={floor(trim_code/8)-2*floor(trim_code/16)}

* supplies and reference
Vvcc vcc 0 {vdd}
Vvcl vcl 0 {vdd}
Iref vcc iref 100u

* trim pins
Vt0 trim0 0 {vdd*tb0}
Vt1 trim1 0 {vdd*tb1}
Vt2 trim2 0 {vdd*tb2}
Vt3 trim3 0 {vdd*tb3}

xdut inp inn ckinp ckinn iref trim0 trim1 trim2 trim3 outp outn vbn vcc 0 ronhold_top

* four comparator input pairs on their own supply
xload1 outp outn vbn vcl 0 ronhold_cmpload
xload2 outp outn vbn vcl 0 ronhold_cmpload
xload3 outp outn vbn vcl 0 ronhold_cmpload
xload4 outp outn vbn vcl 0 ronhold_cmpload
