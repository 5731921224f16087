.subckt krivco_tail_dac vss nbias en code0 code1 code2 code3 code4 tail
* REFERENCE DIODE
* iref enters at nbias; two 5/0.5 halves at 100 uA set the finger that every mirror repeats
XMR1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* GATE LINE FILTER
* 2 kohm against about 7 pF of mirror gates keeps the line's time constant under 20 ns
XRF nbias gate vss sky130_fd_pr__res_high_po w=1.41 l=7.8

* MIRROR UNITS
* 51.6/0.5 in ten 5.16 um fingers: 10.32 reference fingers, so 0.516 mA a unit and 16.0 mA at code 31
XMU0 d0 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU1 d1 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU2 d1 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU3 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU4 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU5 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU6 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU7 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU8 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU9 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU10 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU11 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU12 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU13 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU14 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU15 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU16 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU17 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU18 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU19 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU20 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU21 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU22 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU23 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU24 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU25 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU26 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU27 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU28 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU29 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4
XMU30 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.482 as=8.978 pd=54.5 ps=65.4

* BIT SWITCHES
* en then code in series, each about 45 ohm at the LSB (24 mV of the tail's 0.3 V), scaled with the bit
XME0 e0 en d0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
XMC0 tail code0 e0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=4 ad=2.175 as=3.262 pd=16.16 ps=24.24
XME1 e1 en d1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
XMC1 tail code1 e1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
XME2 e2 en d2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=9.787 pd=64.64 ps=72.72
XMC2 tail code2 e2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=16 ad=8.7 as=9.787 pd=64.64 ps=72.72
XME3 e3 en d3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=17.4 as=18.49 pd=129.3 ps=137.4
XMC3 tail code3 e3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=32 ad=17.4 as=18.49 pd=129.3 ps=137.4
XME4 e4 en d4 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=64 ad=34.8 as=35.89 pd=258.6 ps=266.6
XMC4 tail code4 e4 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=64 ad=34.8 as=35.89 pd=258.6 ps=266.6
.ends krivco_tail_dac
