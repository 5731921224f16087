.subckt krivco_buffer vdd vss en nbias v70 tankp tankn outp outn
* INPUT COUPLING
* 50 fF in series with the pair's gate puts about 12 fF on each tank node
XCP tankp gp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN tankn gn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRP v70 gp vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN v70 gn vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* PAIR AND LOADS
* 10/0.15 switches 2.5 mA with the attenuated tank swing; 300 ohm gives 0.75 V differential peak
XM1 outn gp common vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 outp gn common vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRLP vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.38
XRLN vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.38

* TAIL
* 50 reference fingers for 2.5 mA; the en switch drops about 35 mV
XMS common en tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1
.ends krivco_buffer
