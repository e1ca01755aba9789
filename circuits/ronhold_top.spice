* ronhold_top: the blocks wired with their estimated wire loads

.include ronhold_bias.spice
.include ronhold_inbuf.spice
.include ronhold_efdiff.spice
.include ronhold_core.spice
.include ronhold_cqdrop.spice
.include ronhold_outbuf.spice
.include ronhold_clktree.spice

.subckt ronhold_top inp inn ckinp ckinn iref trim0 trim1 trim2 trim3 outp outn vbn vcc gnd
xbias iref vbn vcc gnd ronhold_bias
xin inp inn bufp bufn vbn vcc gnd ronhold_inbuf
xef bufp bufn qbp qbn folp foln vbn vcc gnd ronhold_efdiff
xcore qbp qbn folp foln holdp holdn ckp ckn trim0 trim1 trim2 trim3 cq vbn vcc gnd ronhold_core
xcq cq vcc gnd ronhold_cqdrop
xout holdp holdn outp outn vbn vcc gnd ronhold_outbuf
xclk ckinp ckinn ckp ckn vbn vcc gnd ronhold_clktree

* wire loads at 0.15 fF/um
XWBp bufp gnd cparasitic c=8f
XWBn bufn gnd cparasitic c=8f
XWQp qbp gnd cparasitic c=6f
XWQn qbn gnd cparasitic c=6f
XWFp folp gnd cparasitic c=12f   $ 80 um to the drivers at the axis
XWFn foln gnd cparasitic c=12f
XWKp ckp gnd cparasitic c=15f
XWKn ckn gnd cparasitic c=15f
XWOp outp gnd cparasitic c=30f
XWOn outn gnd cparasitic c=30f
XWT0 trim0 gnd cparasitic c=5f
XWT1 trim1 gnd cparasitic c=5f
XWT2 trim2 gnd cparasitic c=5f
XWT3 trim3 gnd cparasitic c=5f
XWCQ cq gnd cparasitic c=3f   $ 20 um from the core's axis to the drop
.ends ronhold_top
