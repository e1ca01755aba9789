* 10 GHz clock from 50 ohm per side, 20 ps edges, 400 mVpp differential at the matched pins
* It starts at its crossing, so every pair starts at half current and near its running temperature.
Vckp sckp 0 pwl(0 {vdd} 10p {vdd+0.2} 40p {vdd+0.2} 60p {vdd-0.2} 90p {vdd-0.2} 110p {vdd+0.2} r=10p)
Vckn sckn 0 pwl(0 {vdd} 10p {vdd-0.2} 40p {vdd-0.2} 60p {vdd+0.2} 90p {vdd+0.2} 110p {vdd-0.2} r=10p)
Rckp sckp ckinp 50
Rckn sckn ckinn 50
