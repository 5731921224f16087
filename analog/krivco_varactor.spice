.subckt krivco_varactor tankp tankn vtune vvar vss
* COUPLING
* 1.5 pF against at most 0.6 pF of gate keeps most of the varactor's swing on the tank
XCCP tankp gp sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCCN tankn gn sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* GATE BIAS
* 20 kohm loads the tank by less than 1% of its loss; with the gate it is a 33 to 42 ns time constant,
* so a vtune step takes 150 to 190 ns to settle within 1%
XRGP vvar gp vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRGN vvar gn vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* VARACTORS
* 144/0.5 in 4 um fingers: about 0.6 pF in inversion, short channel for Q
XVP vtune gp vtune vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
XVN vtune gn vtune vss sky130_fd_pr__nfet_01v8 w=144 l=0.5 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
.ends krivco_varactor
