.subckt krivco_bank tankp tankn band0 band1 band2 band3 v60 vss
* BIT 0
* 0.125 pF a side gives the 0.104 pF step once the off switch's junction is taken off
XCP0 tankp dp0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN0 tankn dn0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* 15/0.15 keeps the on-state Q above 40 at 2.6 GHz
XS0 dp0 band0 dn0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
XRP0 dp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN0 dn0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XIP0 bias0 band0 v60 v60 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 bias0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 1
XCP1 tankp dp1 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
XCN1 tankn dn1 sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
XS1 dp1 band1 dn1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
XRP1 dp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN1 dn1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XIP1 bias1 band1 v60 v60 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 bias1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 2
XCP2 tankp dp2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCN2 tankn dn2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XS2 dp2 band2 dn2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=9.787 pd=64.64 ps=72.72
XRP2 dp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN2 dn2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XIP2 bias2 band2 v60 v60 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bias2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 3
XCP3 tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=22.19 l=22.19
XCN3 tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=22.19 l=22.19
XS3 dp3 band3 dn3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=17.4 as=18.49 pd=129.3 ps=137.4
XRP3 dp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN3 dn3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XIP3 bias3 band3 v60 v60 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 bias3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends krivco_bank
