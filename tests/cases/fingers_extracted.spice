* two devices of two fingers each, one finger written source first, a dummy and a MIM, as Magic writes them
.subckt pair_case a b tail vss
X0 a b tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.5 ps=4.2 w=5 l=0.15
X1 tail b a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.2 as=0.7 ps=5.28 w=5 l=0.15
X2 b a tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.5 ps=4.2 w=5 l=0.15
X3 b a tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.5
+ ps=4.2 w=5 l=0.15
X4 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.5 as=26.65 ps=200.66 w=5 l=0.15
X5 a b sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
Cw0 a b 3.6e-15
.ends pair_case
