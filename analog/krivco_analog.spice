.subckt krivco_analog vdd vss iref en done code0 code1 code2 code3 code4 band0 band1 band2 band3
+ vtune vvar cmp_clk cmp tankp tankn outp outn
* CORE
* The tail and the bank's switch nodes leave the core as ports, so benches probe them here
xcore tankp tankn tail vdd vss iref en done code0 code1 code2 code3 code4 band0 band1 band2 band3 v60 v04
+ dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 krivco_core
xvaractor tankp tankn vtune vvar vss krivco_varactor

* FIXED TANK CAPACITANCE
* Split to vss on each side, not across the tank, so the common mode rests far below the second harmonic
xfixedp tankp vss sky130_fd_pr__cap_mim_m3_1 w=35.06 l=35.06
xfixedn tankn vss sky130_fd_pr__cap_mim_m3_1 w=35.06 l=35.06

* AMPLITUDE DETECTION
xdivider vdd vss en v04 v50 v60 v80 vtrip krivco_divider
xdetector vdd vss en iref v50 vtrip tankp tankn peak ref krivco_peak_detector
xcomparator vdd vss cmp_clk peak ref cmp krivco_comparator

* OUTPUT
xbuffer vdd vss en iref v80 tankp tankn outp outn krivco_buffer

* SUPPLY DECOUPLING
* About 20 pF holds the rail through the tank's second-harmonic current
xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* ESTIMATED WIRE LOADS
* The core carries its own extracted wiring, the tank route from pair to bank and the tail route among it,
* so the tank keeps only its route from the core's coil pins to the off-core coil
cwire_tankp tankp vss 70f
cwire_tankn tankn vss 70f
cwire_iref iref vss 30f
cwire_en en vss 20f
cwire_done done vss 20f
cwire_code0 code0 vss 10f
cwire_code1 code1 vss 10f
cwire_code2 code2 vss 10f
cwire_code3 code3 vss 10f
cwire_code4 code4 vss 10f
cwire_band0 band0 vss 10f
cwire_band1 band1 vss 10f
cwire_band2 band2 vss 10f
cwire_band3 band3 vss 10f
cwire_vtune vtune vss 20f
cwire_vvar vvar vss 20f
cwire_v04 v04 vss 20f
cwire_v50 v50 vss 20f
cwire_v60 v60 vss 20f
cwire_v80 v80 vss 20f
cwire_vtrip vtrip vss 10f
cwire_peak peak vss 10f
cwire_ref ref vss 10f
cwire_cmp_clk cmp_clk vss 10f
cwire_cmp cmp vss 5f
cwire_outp outp vss 15f
cwire_outn outn vss 15f
.ends krivco_analog
