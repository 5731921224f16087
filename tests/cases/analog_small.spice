.subckt krivco_analog vdd vss iref tankp tankn outp
* CORE
xpair tankp tankn tail vss krivco_pair
xdac vdd vss iref tail krivco_tail_dac
rload vdd outp 1k
cwire_tankp tankp vss 70f
.ends krivco_analog
