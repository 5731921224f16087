.subckt krivco_tail_dac vdd vss nbias en done code0 code1 code2 code3 code4 tail
* REFERENCE DIODE
* iref enters at nbias. Two 5/0.5 halves at 100 uA set the 10 uA/um that every unit repeats.
XMR1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28
XMR2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=0.7 as=0.7 pd=5.28 ps=5.28

* GATE LINE
* The line keeps its bias while en is low. Its 15.6 pF (5.8 pF of unit gates, XCF and the XCC caps) sees the
* diode's 1.06 kohm through the bypass, a time constant of 18 to 27 ns over the corners during the search.
XCF gate vss sky130_fd_pr__cap_mim_m3_1 w=78 l=60 $ 9.4 pF, as much as the time constant allows

* GATE-LINE FILTER
* The diode's flicker, mirrored 67 times at code 13, dominated the tail's noise at 1 MHz. Once done is high
* the bypass opens and the line hears the diode through 1 Mohm, a pole near 10 kHz. The resistor's own
* noise, gm_T sqrt(4kT/R) / (2 pi f C), is about 0.08 nA/rtHz at 1 MHz, under the units' own flicker.
XRF0 nbias rf1 vss sky130_fd_pr__res_high_po w=0.35 l=90 $ 11 strips of 90 kohm
XRF1 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF2 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF3 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF4 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF5 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF6 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF7 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF8 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF9 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=90
XRF10 rf10 gate vss sky130_fd_pr__res_high_po w=0.35 l=90
* Low-threshold devices, because the line sits at 0.77 to 0.85 V: a standard pair gave 7.3 kohm at
* slow_cold. Both are off by 0.8 V or more once done is high, so the line leaks well under 1 pA.
* The gate node takes the two inner strips of each, 2.8 um2 of junction against 4.25 on the nbias side.
XBN nbias done_n gate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=4.25 as=2.8 pd=31.7 ps=21.12 $ 670 ohm with XBP at slow_cold
XBP nbias done gate vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=4.25 as=2.8 pd=31.7 ps=21.12
XPI done_n done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XNI done_n done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57

* ENABLE CANCELLATION
* At enable each unit leaves triode at 0 V for saturation at the tail's level and hands about 19 fC of overlap
* and channel charge to the line, 0.58 pC in all. Each bit has a cap from the line to its own cancel node,
* 2^k parts of 0.41 pF, which rests one threshold below vdd while en is low and falls when onk rises, as the
* bit's drains do. The rest level tracks the drains' own rise over the corners to within about 20%.
XCC0 gate cancel0 sky130_fd_pr__cap_mim_m3_1 w=2.42 l=2.42
XCC1 gate cancel1 sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
XCC2 gate cancel2 sky130_fd_pr__cap_mim_m3_1 w=4.99 l=4.99
XCC3 gate cancel3 sky130_fd_pr__cap_mim_m3_1 w=7.12 l=7.12
XCC4 gate cancel4 sky130_fd_pr__cap_mim_m3_1 w=10.14 l=10.14
XNU0 vdd en_n cancel0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ raises cancel0 while en is low, no load
XNU1 vdd en_n cancel1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNU2 vdd en_n cancel2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNU3 vdd en_n cancel3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNU4 vdd en_n cancel4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNK0 cancel0 on0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57 $ falls within 0.1 ns of d0
XNK1 cancel1 on1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XNK2 cancel2 on2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XNK3 cancel3 on3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNK4 cancel4 on4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.28 as=1.12 pd=17.14 ps=8.56 $ 8 um for 0.22 pF in 0.15 ns

* MIRROR UNITS
* 51.6/0.5 in ten 5.16 um fingers: 5.16 times the reference, 0.516 mA a unit and 16.0 mA at code 31 with the
* tail at 0.6 V. Bit k is 2^k units on drain dk. Junctions here and below are as drawn, a strip shared by two
* devices split between them.
XMU0 d0 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU1 d1 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU2 d1 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU3 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU4 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU5 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU6 d2 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU7 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU8 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU9 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU10 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU11 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU12 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU13 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU14 d3 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU15 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU16 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU17 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU18 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU19 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU20 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU21 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU22 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU23 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU24 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU25 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU26 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU27 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU28 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU29 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3
XMU30 d4 gate vss vss sky130_fd_pr__nfet_01v8 w=51.6 l=0.5 nf=10 ad=7.224 as=8.72 pd=54.4 ps=65.3

* STEERING SWITCHES
* Each bit's current goes to the tail or to its own dump node, so its drain, and the line above it, stays put
* when the code changes. 15 um a unit in three 5 um fingers: about 45 ohm at the LSB, 23 mV of the tail's
* 0.3 V. Dump and tail switches match, so an off unit's drain sits as far above its dump node as an on unit's
* above the tail.
XST0 tail on0 d0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.825 as=2.1 pd=21.13 ps=15.84
XSD0 dump0 off0 d0 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.1 as=2.1 pd=15.84 ps=15.84
XST1 tail on1 d1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5.65 as=4.2 pd=42.26 ps=31.68
XSD1 dump1 off1 d1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.2 as=4.2 pd=31.68 ps=31.68
XST2 tail on2 d2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.85 as=8.4 pd=73.94 ps=63.36
XSD2 dump2 off2 d2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.4 as=8.4 pd=63.36 ps=63.36
XST3 tail on3 d3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=18.25 as=16.8 pd=137.3 ps=126.7
XSD3 dump3 off3 d3 vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=16.8 as=16.8 pd=126.7 ps=126.7
XST4 tail on4 d4 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=35.05 as=33.6 pd=264 ps=253.4
XSD4 dump4 off4 d4 vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=33.6 as=33.6 pd=253.4 ps=253.4

* DUMP REPLICAS
* Copies of the pair from vdd, gate high as the tank's centre: 10 um a unit is the pair's density near the
* landing codes (160 um for about 15 units), so a dump node carrying its bit rests near the tail's level.
* They are gated by en, so nothing flows while the IP is off and the units sit in triode at 0 V.
XMD0 vdd dump_gate dump0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.125 pd=10.56 ps=15.85
XMD1 vdd dump_gate dump1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.8 as=2.8 pd=21.12 ps=21.12
XMD2 vdd dump_gate dump2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.6 as=5.6 pd=42.24 ps=42.24
XMD3 vdd dump_gate dump3 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.2 as=11.2 pd=84.48 ps=84.48
XMD4 vdd dump_gate dump4 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=22.4 as=22.4 pd=169 ps=169
* The replicas carry nothing at code 31, so XPE2 raises them slowly. Charging their gates and the dump nodes
* at once would add about 1 pC to the switch gates' surge at enable.
XPE1 en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNE1 en_n en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.7125 as=0.7125 pd=5.57 ps=5.57
XPE2 dump_gate en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.4 nf=1 ad=0.7125 as=0.7125 pd=5.57 ps=5.57 $ weak, raises the replicas over about 5 ns
XNE2 dump_gate en_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPE3 en_late en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.4 nf=1 ad=0.7125 as=0.7125 pd=5.57 ps=5.57 $ slow, holds bit 4 back
XNE3 en_late en_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.7125 as=0.7125 pd=5.57 ps=5.57

* BIT DRIVERS
* sel_nk = nand(codek, en). on and off are cross-coupled NANDs: on rises before off falls, and off rises
* before on falls, so a bit always has a path and its drain never drops while it changes sides. The weak
* stacks stretch the overlap to about 1 ns. Every bit has the same driver.
* off rises through 2 um pull-ups, four times weaker than on's, because a leaving bit's current moves to its
* dump node as soon as off conducts. With equal pull-ups a step that turns the MSB on and bit 3 off (15 to 23)
* loses about 15% of the tail current for a nanosecond at slow_cold.
* Bit 4 takes en_late, so at enable the MSB's switch gates charge after the other bits' and the supply surge
* is split in two.
XPA0 sel_n0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPB0 sel_n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNA0 sel_n0 code0 mid_sel0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNB0 mid_sel0 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPC0 on0 sel_n0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85 $ 0.5 ns rise into bit 4's 240 um switch
XPD0 on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XNC0 on0 sel_n0 mid_on0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XND0 mid_on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPF0 off0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XPG0 off0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XPH0 off0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XNF0 off0 code0 mid_off0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNG0 mid_off0 en low_off0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNH0 low_off0 on0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57

XPA1 sel_n1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPB1 sel_n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNA1 sel_n1 code1 mid_sel1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNB1 mid_sel1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPC1 on1 sel_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XPD1 on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XNC1 on1 sel_n1 mid_on1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XND1 mid_on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPF1 off1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XPG1 off1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XPH1 off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XNF1 off1 code1 mid_off1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNG1 mid_off1 en low_off1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNH1 low_off1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57

XPA2 sel_n2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPB2 sel_n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNA2 sel_n2 code2 mid_sel2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNB2 mid_sel2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPC2 on2 sel_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XPD2 on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XNC2 on2 sel_n2 mid_on2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XND2 mid_on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPF2 off2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XPG2 off2 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XPH2 off2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XNF2 off2 code2 mid_off2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNG2 mid_off2 en low_off2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNH2 low_off2 on2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57

XPA3 sel_n3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPB3 sel_n3 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNA3 sel_n3 code3 mid_sel3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNB3 mid_sel3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPC3 on3 sel_n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XPD3 on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XNC3 on3 sel_n3 mid_on3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XND3 mid_on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPF3 off3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XPG3 off3 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XPH3 off3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XNF3 off3 code3 mid_off3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNG3 mid_off3 en low_off3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNH3 low_off3 on3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57

XPA4 sel_n4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPB4 sel_n4 en_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNA4 sel_n4 code4 mid_sel4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNB4 mid_sel4 en_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XPC4 on4 sel_n4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XPD4 on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=1.7 pd=8.56 ps=12.85
XNC4 on4 sel_n4 mid_on4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XND4 mid_on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPF4 off4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XPG4 off4 en_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.28 pd=2.56 ps=2.56
XPH4 off4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.28 as=0.425 pd=2.56 ps=3.85
XNF4 off4 code4 mid_off4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNG4 mid_off4 en_late low_off4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XNH4 low_off4 on4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
.ends krivco_tail_dac
