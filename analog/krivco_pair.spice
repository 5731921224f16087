.subckt krivco_pair tankp tankn tail vss
* 80/0.15 a side: 2/gm well under the tank's 317 ohm at the floor code, and 0.3 V differential steers all of 8 mA
XM1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XM2 tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
.ends krivco_pair
