* input from 50 ohm per side through 1 nF
* The tone's amplitude is set in .control from an AC run, for full scale at the pins.
Vsp sp 0 dc 0 ac 1 sin(0 0.15 {fin} 0)
Vsn sn 0 dc 0 ac 1 180 sin(0 -0.15 {fin} 0)
Rsp sp ap 50
Rsn sn an 50
Csp ap inp 1n
Csn an inn 1n
