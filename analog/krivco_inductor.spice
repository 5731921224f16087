.subckt krivco_inductor tankp tankn vdd
* Lumped off-core coil: each half 1 nH with 1.571 ohm in series, Q = 10 at 2.5 GHz
Lp tankp midp 1n
Rp midp vdd 1.571
Ln tankn midn 1n
Rn midn vdd 1.571
.ends krivco_inductor
