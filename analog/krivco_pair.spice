.subckt krivco_pair tankp tankn tail vss
* 80/0.15 a side: 2/gm well under the tank's 317 ohm at the floor code, and 0.3 V differential steers all of 8 mA
* Junctions as drawn: 16 fingers a side in shared 0.28 um strips, with a dummy finger at each end of the row
XM1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.2 as=11.2 pd=84.48 ps=84.48
XM2 tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.2 as=11.2 pd=84.48 ps=84.48
.ends krivco_pair
