* clock held in track from 50 ohm per side
Vckp sckp 0 {vdd+0.2}
Vckn sckn 0 {vdd-0.2}
Rckp sckp ckinp 50
Rckn sckn ckinn 50
