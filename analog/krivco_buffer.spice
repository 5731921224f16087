.subckt krivco_buffer vdd vss en nbias v80 tankp tankn outp outn
* INPUT COUPLING
* 50 fF in series with the pair's gate puts about 20 fF on each tank node
XCP tankp gp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCN tankn gn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XRP v80 gp vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRN v80 gn vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* PAIR AND LOADS
* The gates rest at 0.8 vdd and the pair is 20/0.15, so the tail keeps about 0.36 V at slow_cold after done.
* 300 ohm gives about 0.77 V differential peak at the divider at slow_cold; the datasheet gives every corner.
XM1 outn gp common vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 outp gn common vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRLP vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=1.38
XRLN vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=1.38

* TAIL BIAS
* The tail mirror takes its gate from a diode of its own, fed with a copy of the reference current, so the
* mirror's gate charge at enable (about 1 pC) never reaches nbias and the tail DAC's gate line. Drawn from nbias
* directly, it moved that line by 11 mV after enable at typical when charged through 50 kohm, and by 4.4 mV at
* fast_hot when the mirror sat on nbias behind a series switch.
XMF feed nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28 $ one finger of the reference's two: 50 uA
XEN pgate en feed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en opens the copy, so standby draws nothing
XPD pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.4 as=1.4 pd=10.28 ps=10.28 $ turns the copy round towards vdd
XPM mgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.4 as=1.4 pd=10.28 ps=10.28 $ 1:1 with XPD
XND mgate mgate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28 $ a finger like XMT's at the reference's density, so XMT gives 50 times 50 uA
XPULL mgate en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror's gate at vss while en is low
XIP en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only XPULL
XIN en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives only XPULL

* TAIL
* No switch sits in the tail: the mirror has the whole of the pair's common node
XMT common mgate vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 $ 50 reference fingers for 2.5 mA
.ends krivco_buffer
