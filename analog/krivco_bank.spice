.subckt krivco_bank tankp tankn band0 band1 band2 band3 v60 v04 vss dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3
* An off bit's plates rest at v60, which keeps its switch off through the swing. An on bit's plates rest at v04
* (0.04 vdd) rather than vss: the tank's common mode carries them about 30 mV below their rest, and from vss that
* put 2.01 V gate to plate on the on switch at 1.98 V
* BIT 0
* 7.75 um unit of 0.125 pF, seen by the tune bench as a step of 0.112 to 0.117 pF a band because the off switch's
* junction stays in series
XCP0 tankp dp0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN0 tankn dn0 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
* 15/0.15 keeps the on-state Q above 40 at 2.6 GHz. Each switch is two mirrored halves, so its drain and source
* junctions are equal.
XS0 dp0 band0 dn0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=3.188 as=3.188 pd=24.2 ps=24.2
XRP0 dp0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN0 dn0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XIP0 bias0 band0 v60 v60 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XIN0 bias0 band0 v04 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57

* BIT 1
XCP1A tankp dp1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP1B tankp dp1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN1A tankn dn1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN1B tankn dn1 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XS1 dp1 band1 dn1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=5.288 as=5.288 pd=40.32 ps=40.32
XRP1 dp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN1 dn1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XIP1 bias1 band1 v60 v60 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XIN1 bias1 band1 v04 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57

* BIT 2
XCP2A tankp dp2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP2B tankp dp2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP2C tankp dp2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP2D tankp dp2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN2A tankn dn2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN2B tankn dn2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN2C tankn dn2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN2D tankn dn2 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XS2 dp2 band2 dn2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=9.488 as=9.488 pd=72.56 ps=72.56
XRP2 dp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN2 dn2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XIP2 bias2 band2 v60 v60 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XIN2 bias2 band2 v04 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57

* BIT 3
XCP3A tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP3B tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP3C tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP3D tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP3E tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP3F tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP3G tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCP3H tankp dp3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN3A tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN3B tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN3C tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN3D tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN3E tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN3F tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN3G tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCN3H tankn dn3 sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XS3 dp3 band3 dn3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=17.89 as=17.89 pd=137.04 ps=137.04
XRP3 dp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN3 dn3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XIP3 bias3 band3 v60 v60 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XIN3 bias3 band3 v04 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
.ends krivco_bank
