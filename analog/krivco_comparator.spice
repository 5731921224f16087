.subckt krivco_comparator vdd vss cmp_clk inp inn cmp
XM1 cmp inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
