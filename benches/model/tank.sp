krivco model tank admittance at band 8 and mid vtune
* The bench adds krivco_analog_sensed, a copy of the level above whose blocks reach the tank through sense
* sources of their own, with its instance and the coil. It sets tail_code to the calibrated code.
.options klu=0
.param band=8 vvar_v=1.4

* SUPPLY AND INPUTS
vsupply vdd_ip 0 {vdd}
ibias 0 iref 100u
rbias iref 0 1meg
ven en 0 {vdd}
vdone done 0 {vdd}
vtune vtune 0 {vdd/2}
vvar vvar 0 {vvar_v}
vstrobe cmp_clk 0 0
vcode0 code0 0 {vdd*(tail_code%2)}
vcode1 code1 0 {vdd*(floor(tail_code/2)%2)}
vcode2 code2 0 {vdd*(floor(tail_code/4)%2)}
vcode3 code3 0 {vdd*(floor(tail_code/8)%2)}
vcode4 code4 0 {vdd*(floor(tail_code/16)%2)}
vband0 band0 0 {vdd*(band%2)}
vband1 band1 0 {vdd*(floor(band/2)%2)}
vband2 band2 0 {vdd*(floor(band/4)%2)}
vband3 band3 0 {vdd*(floor(band/8)%2)}

* DIFFERENTIAL DRIVE, ONE VOLT ACROSS THE TANK
vdrivep tankp 0 dc {vdd} ac 0.5
vdriven tankn 0 dc {vdd} ac 0.5 180

* DIVIDER INPUT STAGE
cwire_divp outp 0 20f
cwire_divn outn 0 20f
xdivp divn outp divs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn divp outn divs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivrp vdd_ip divp 0 sky130_fd_pr__res_high_po w=1.41 l=3.14
xdivrn vdd_ip divn 0 sky130_fd_pr__res_high_po w=1.41 l=3.14
idivref 0 divbias 50u
xdivref divbias divbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdivtail divs divbias 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

.control
ac lin 401 1.5g 3.5g
write tank_fundamental.raw
ac lin 181 3.5g 21.5g
write tank_harmonics.raw

* NO TAIL CURRENT
* Where the core holds the pair with the bank, its loss is read again at code 0, where the pair adds none
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
ac lin 401 1.5g 3.5g
write tank_quiet_fundamental.raw
ac lin 181 3.5g 21.5g
write tank_quiet_harmonics.raw
.endc
.end
