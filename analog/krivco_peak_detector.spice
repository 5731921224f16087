.subckt krivco_peak_detector vdd vss en nbias v50 vtrip tankp tankn peak ref

* ATTENUATORS
* The 7 um2 follower adds about 25 fF at the crest, which the MIMs do not track over the cap
* corners, so they are large against it: 0.65 at the gate and about 55 fF on each tank node
* (detector bench, typical).
XCAP1 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=14.54 l=2.46 $ 77 fF coupling unit
XCAP2 gatep tankp sky130_fd_pr__cap_mim_m3_1 w=14.54 l=2.46 $ 77 fF coupling unit
XCBP gatep vss sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72 $ 70 fF, square
XCAN1 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=14.54 l=2.46 $ 77 fF coupling unit
XCAN2 gaten tankn sky130_fd_pr__cap_mim_m3_1 w=14.54 l=2.46 $ 77 fF coupling unit
XCBN gaten vss sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72 $ 70 fF, square
XRGP v50 gatep vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 22 kohm, about 5 ns with the attenuator
XRGN v50 gaten vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 22 kohm

* FOLLOWERS
XMP vdd gatep holdp vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 7 um2: 1.5 mV sigma Vt
XMN vdd gaten holdp vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XMP
XCHP holdp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF; with the filter and the comparator input, 7.6 uA droops 15 mV/ns

* REPLICA
* Two followers like the peak side's on one sink of four times its current. Four times the average
* current of a peak follower stands in for its short conduction at the crest, so the replica
* tracks the follower loss over supply and temperature and vtrip stays a plain fraction of vdd.
XRGR vtrip gateref vss sky130_fd_pr__res_high_po w=0.35 l=21 $ same as XRGP
XMR1 vdd gateref holdref vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XMP
XMR2 vdd gateref holdref vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XMP
XCHR holdref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as XCHP

* RIPPLE FILTERS
* The strobe falls at any phase of the cycle, so the hold ripple is filtered before the comparator.
XRFP holdp peak vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, 5 to 7 ns with XCFP and the comparator's 0.3 to 0.55 pF input
XCFP peak vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, also takes the comparator kickback
XRFR holdref ref vss sky130_fd_pr__res_high_po w=0.35 l=10 $ same as XRFP
XCFR ref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as XCFP

* SINKS
* Each sink is eight l=0.5 devices in series, acting as one l=4 device ratioed exactly to the 5/0.5
* reference halves. Peak side w=8: 7.6 uA with about 0.7 mV sigma Vt.
XSP1 holdp nbias p1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP2 p1 nbias p2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP3 p2 nbias p3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP4 p3 nbias p4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP5 p4 nbias p5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP6 p5 nbias p6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP7 p6 nbias p7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP8 p7 nbias p8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XEP p8 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few mV at 7.6 uA

* Replica side w=32: four times the peak side's current and area in one stack
XSR1 holdref nbias r1 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=8.12 pd=37.74 ps=50.32
XSR2 r1 nbias r2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=8.12 pd=37.74 ps=50.32
XSR3 r2 nbias r3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=8.12 pd=37.74 ps=50.32
XSR4 r3 nbias r4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=8.12 pd=37.74 ps=50.32
XSR5 r4 nbias r5 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=8.12 pd=37.74 ps=50.32
XSR6 r5 nbias r6 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=8.12 pd=37.74 ps=50.32
XSR7 r6 nbias r7 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=8.12 pd=37.74 ps=50.32
XSR8 r7 nbias r8 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=6.96 as=8.12 pd=37.74 ps=50.32
XER r8 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same drop as XEP at 30 uA
.ends
