* ronhold_core in its block bench: efdiff ahead of it, bias, clock tree, outbuf and comparator loads

.include ../circuits/ronhold_bias.spice
.include ../circuits/ronhold_clktree.spice
.include ../circuits/ronhold_efdiff.spice
.include ../circuits/ronhold_core.spice
.include ../circuits/ronhold_cqdrop.spice
.include ../circuits/ronhold_outbuf.spice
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

xbias iref vbn vcc 0 ronhold_bias
xclk ckinp ckinn ckp ckn vbn vcc 0 ronhold_clktree
xef bufp bufn qbp qbn folp foln vbn vcc 0 ronhold_efdiff
* ammeters for the current that the core draws from efdiff
Vqp qbp qcp 0
Vqn qbn qcn 0
xcore qcp qcn folp foln holdp holdn ckp ckn trim0 trim1 trim2 trim3 cq vbn vcc 0 ronhold_core
xcq cq vcc 0 ronhold_cqdrop
xout holdp holdn outp outn vbn vcc 0 ronhold_outbuf
xload1 outp outn vbn vcl 0 ronhold_cmpload
xload2 outp outn vbn vcl 0 ronhold_cmpload
xload3 outp outn vbn vcl 0 ronhold_cmpload
xload4 outp outn vbn vcl 0 ronhold_cmpload

* the wire loads of ronhold_top
XWBp bufp 0 cparasitic c=8f
XWBn bufn 0 cparasitic c=8f
XWQp qbp 0 cparasitic c=6f
XWQn qbn 0 cparasitic c=6f
XWFp folp 0 cparasitic c=12f
XWFn foln 0 cparasitic c=12f
XWKp ckp 0 cparasitic c=15f
XWKn ckn 0 cparasitic c=15f
XWOp outp 0 cparasitic c=30f
XWOn outn 0 cparasitic c=30f
XWT0 trim0 0 cparasitic c=5f
XWT1 trim1 0 cparasitic c=5f
XWT2 trim2 0 cparasitic c=5f
XWT3 trim3 0 cparasitic c=5f
XWCQ cq 0 cparasitic c=3f
