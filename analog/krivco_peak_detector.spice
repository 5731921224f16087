.subckt krivco_peak_detector vdd vss en nbias v50 vtrip tankp tankn peak ref

* ATTENUATORS
* Both MIMs have the same perimeter-to-area ratio, so the ratio holds over the cap corners.
* The follower gate adds about 6 fF, giving 0.63 at the gate and about 29 fF on each tank node.
XCAP gatep tankp sky130_fd_pr__cap_mim_m3_1 w=14.54 l=2.46 $ 77 fF coupling
XCBP gatep vss sky130_fd_pr__cap_mim_m3_1 w=4.28 l=4.28 $ 39 fF, square
XCAN gaten tankn sky130_fd_pr__cap_mim_m3_1 w=14.54 l=2.46 $ 77 fF coupling
XCBN gaten vss sky130_fd_pr__cap_mim_m3_1 w=4.28 l=4.28 $ 39 fF, square
XRGP v50 gatep vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 22 kohm, 2.7 ns with the attenuator, 0.4 fF to substrate
XRGN v50 gaten vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 22 kohm

* FOLLOWERS
XMP vdd gatep holdp vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2: 3.3 mV sigma Vt for 6 fF of gate load
XMN vdd gaten holdp vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XMP
XCHP holdp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, 15 mV/ns droop with the filter

* REPLICA
* Two followers like the peak side's, each carrying two sink units. Four times the average
* current of a peak follower stands in for its short conduction at the crest, so the replica
* tracks the follower loss over supply and temperature and vtrip stays a plain fraction of vdd.
XRGR vtrip gateref vss sky130_fd_pr__res_high_po w=0.35 l=21 $ same as XRGP
XMR1 vdd gateref holdref vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XMP
XMR2 vdd gateref holdref vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as XMP
XCHR holdref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as XCHP

* RIPPLE FILTERS
* The strobe falls at any phase of the cycle, so the hold ripple is filtered before the comparator.
XRFP holdp peak vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, 1.3 ns with XCFP and the comparator input
XCFP peak vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, also takes the comparator kickback
XRFR holdref ref vss sky130_fd_pr__res_high_po w=0.35 l=10 $ same as XRFP
XCFR ref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same as XCFP

* SINK UNITS
* Each unit is eight w=4 l=0.5 devices in series, acting as one l=4 device: 3.8 uA from the
* 50 uA / 5 um line with about 1 mV sigma Vt, where a single w=0.4 device would have 17 mV.
* Peak side
XSP1 holdp nbias p1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP2 p1 nbias p2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP3 p2 nbias p3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP4 p3 nbias p4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP5 p4 nbias p5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP6 p5 nbias p6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP7 p6 nbias p7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP8 p7 nbias p8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEP p8 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 mV drop

* Replica side, four units
XSA1 holdref nbias a1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2 a1 nbias a2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA3 a2 nbias a3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA4 a3 nbias a4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA5 a4 nbias a5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA6 a5 nbias a6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA7 a6 nbias a7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA8 a7 nbias a8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEA a8 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSB1 holdref nbias b1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB2 b1 nbias b2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB3 b2 nbias b3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB4 b3 nbias b4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB5 b4 nbias b5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB6 b5 nbias b6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB7 b6 nbias b7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB8 b7 nbias b8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEB b8 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSC1 holdref nbias c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC2 c1 nbias c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC3 c2 nbias c3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC4 c3 nbias c4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC5 c4 nbias c5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC6 c5 nbias c6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC7 c6 nbias c7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC8 c7 nbias c8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEC c8 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSD1 holdref nbias d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD2 d1 nbias d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD3 d2 nbias d3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD4 d3 nbias d4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD5 d4 nbias d5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD6 d5 nbias d6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD7 d6 nbias d7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD8 d7 nbias d8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XED d8 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
