.subckt krivco_buffer vdd vss en nbias v80 tankp tankn outp outn
* INPUT COUPLING
* 50 fF in series with the pair's gate puts about 20 fF on each tank node
XCP tankp gp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN tankn gn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRP v80 gp vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN v80 gn vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* PAIR AND LOADS
* The gates rest at 0.8 vdd and the pair is 20/0.15, so the tail keeps about 0.3 V at slow_cold.
* 300 ohm gives 0.79 V differential peak at the divider at typical, 0.85 V at slow_cold and 0.70 V at fast_hot.
XM1 outn gp common vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 outp gn common vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRLP vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.38
XRLN vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.38

* TAIL
* en switches the mirror's gate, so no switch sits in the tail. After enable the gate charges from nbias
* through 50 kohm, which keeps the draw on the DAC's reference under 17 uA and its gate line within about 5 mV.
* The buffer's current settles within 250 ns, long before done.
XMT common mgate vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 $ 50 reference fingers for 2.5 mA
XSW nbias en feed vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: nbias sits at 0.85 V at slow_cold
XRF feed mgate vss sky130_fd_pr__res_high_po w=0.35 l=47.5 $ 50 kohm, about 35 ns with the mirror's gate
XPD mgate en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate at vss while en is low
XPI en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only XPD
XNI en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only XPD
.ends krivco_buffer
