.subckt krivco_core tankp tankn tail vdd vss iref en done code0 code1 code2 code3 code4 band0 band1 band2 band3
+ v60 v04 dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3
* The tail and the bank's switch nodes are ports, so that a bench probes them under one name whether this
* cell is simulated from its schematic or from its flat extraction
xpair tankp tankn tail vss krivco_pair
xdac vdd vss iref en done code0 code1 code2 code3 code4 tail krivco_tail_dac
xbank tankp tankn band0 band1 band2 band3 v60 v04 vss dp0 dp1 dp2 dp3 dn0 dn1 dn2 dn3 krivco_bank
.ends krivco_core
