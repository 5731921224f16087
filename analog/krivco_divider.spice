.subckt krivco_divider vdd vss v50 v60 v70 vtrip

* STRING
* Fifty identical 1.8 kohm units (90 kohm, 20 uA at 1.8 V). Every tap sits a whole number
* of units up, so its fraction of vdd holds over corners and temperature. The wide unit keeps
* the v50-to-vtrip mismatch near 0.4 mV (1 sigma).

* 25 units to v50
XR1 vss n1 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR8 n7 n8 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR9 n8 n9 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR13 n12 n13 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR14 n13 n14 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR15 n14 n15 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR16 n15 n16 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR17 n16 n17 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR18 n17 n18 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR19 n18 n19 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR20 n19 n20 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR21 n20 n21 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR22 n21 n22 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR23 n22 n23 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR24 n23 n24 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR25 n24 v50 vss sky130_fd_pr__res_high_po w=2.85 l=14.5

* 5 units to v60
XR26 v50 n26 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR27 n26 n27 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR28 n27 n28 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR29 n28 n29 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR30 n29 v60 vss sky130_fd_pr__res_high_po w=2.85 l=14.5

* 4 units to vtrip, at 34/50
XR31 v60 n31 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR32 n31 n32 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR33 n32 n33 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR34 n33 vtrip vss sky130_fd_pr__res_high_po w=2.85 l=14.5

* 1 unit to v70
XR35 vtrip v70 vss sky130_fd_pr__res_high_po w=2.85 l=14.5

* 15 units to vdd
XR36 v70 n36 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR37 n36 n37 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR38 n37 n38 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR39 n38 n39 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR40 n39 n40 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR41 n40 n41 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR42 n41 n42 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR43 n42 n43 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR44 n43 n44 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR45 n44 n45 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR46 n45 n46 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR47 n46 n47 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR48 n47 n48 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR49 n48 n49 vss sky130_fd_pr__res_high_po w=2.85 l=14.5
XR50 n49 vdd vss sky130_fd_pr__res_high_po w=2.85 l=14.5

* DECOUPLING
* 1.8 pF a tap holds the tank's feed through the gate-bias resistors to about 0.1 mV.
XC50 v50 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC60 v60 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC70 v70 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCTRIP vtrip vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
