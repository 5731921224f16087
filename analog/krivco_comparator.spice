.subckt krivco_comparator vdd vss cmp_clk inp inn cmp

* clock inverter: drives the 120 um tail gate and the four reset gates; sized so that ckb
* falls within about 0.1 ns at ss (a faster tail turn-on shortens the slow-corner resolve time)
XMCP ckb cmp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMCN ckb cmp_clk vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pmos tail: a switch, not a current source; wide so that the tail node stays within about
* 20 mV of vdd at ss, where the pair has the least gate drive (common mode 0.55 to 0.64 V at 1.62 V)
XMT tail ckb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48

* input pair: area for matching. sky130 pfet_01v8 sigma(Vt) = 5.86 mV*um/sqrt(W*L), so 63 um2
* a device gives 1.04 mV sigma for the pair; minimum L because the integration time grows with
* L at a fixed area (drain charge and current both scale with W). 28 fingers of 15 um.
XMIP dn inp tail vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=28 ad=60.9 as=60.9 pd=428.12 ps=428.12
XMIN dp inn tail vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=28 ad=60.9 as=60.9 pd=428.12 ps=428.12

* cross-coupled pfets: their Vt mismatch reaches the input divided by the pair's pre-gain (about
* 1/6 at typical), so they are wide too: 3 um2 gives about 0.8 mV sigma at the input. Wider
* slows the slow corner and raises the post-decision kickback.
XMXP1 on op dn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMXP2 op on dp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cross-coupled nfets: turn on late (outputs above Vtn), so their mismatch barely reaches the
* input (under 0.05 of it); 4 um speeds regeneration at ss
XMXN1 on op vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXN2 op on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switches while cmp_clk is low: the outputs need only a minimum device; the pair's drains
* (about 0.3 pF each) take 1 um so that they reach vss well within a 12.5 ns reset at ss
XMR1 on ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 op ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 dn ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 dp ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR SR latch: op sets (qb low, q high), on resets, both low holds through reset.
* q = nor(on, qb), qb = nor(op, q). Series pfets 2 um so that the falling decision (through q,
* then qb's series pull-up) is not much slower than the rising one; small gates on op and on.
XMLP1a lm1 on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP1b q qb lm1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN1a q on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLN1b q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLP2a lm2 op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP2b qb q lm2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN2a qb op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLN2b qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output inverter from qb (cmp = q, two gates after op); drives the FSM's input and about 5 fF
* of wire. The same inverter on q, unloaded, keeps the latch's two sides equal.
XMOP cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON cmp qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP qd q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN qd q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends krivco_comparator
