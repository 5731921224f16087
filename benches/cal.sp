krivco calibration with the FSM
.param vvar_v=1.4 t_kick=95n t_step=1u
.param supply_step={vdd+0.05 > 1.98 ? -0.05 : 0.05}
.include krivco_bench.inc
.include fsm_io.inc

* BAND 8
vtune_source tune_source 0 {vdd/2}
vband0 band_source0 0 0
vband1 band_source1 0 0
vband2 band_source2 0 0
vband3 band_source3 0 {vdd}

* FSM: 40 MHz CLOCK, ENABLE AT 20 NS, FLOOR 8
vclock clock_source 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
ven_source en_source 0 pulse(0 {vdd} 20n 100p 100p 1 2)
vfloor_low floor_low 0 0
vfloor_high floor_high 0 {vdd}
xfsm vdd_logic 0 clock_source en_source floor_low floor_low floor_low floor_high floor_low cmp
+ code0 code1 code2 code3 code4 cmp_clk done fail en krivco_fsm_io

.control
save v(en_source) v(done) v(fail) v(cmp_clk) v(cmp) v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(supply) i(vsupply)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.tail) v(xdut.xbank.dp0) v(xdut.xbank.dn0)
+ v(xdut.xbank.dp1) v(xdut.xbank.dn1) v(xdut.xbank.dp2) v(xdut.xbank.dn2) v(xdut.xbank.dp3) v(xdut.xbank.dn3)
tran 5p 1.3u 0 5p
linearize
write cal.raw v(en_source) v(done) v(fail) v(cmp_clk) v(cmp) v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(supply) i(vsupply)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(xdut.tail) v(xdut.xbank.dp0) v(xdut.xbank.dn0)
+ v(xdut.xbank.dp1) v(xdut.xbank.dn1) v(xdut.xbank.dp2) v(xdut.xbank.dn2) v(xdut.xbank.dp3) v(xdut.xbank.dn3)
.endc
