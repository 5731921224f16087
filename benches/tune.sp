krivco tuning range and band overlap
.param vvar_v=1.4 t_kick=80n t_step=1 supply_step=0
.param tune_low=0.2 tune_high={vdd-0.2}
.include krivco_bench.inc
.include fsm_io.inc
.include tune_bands.inc

* TUNING VOLTAGE
* Low end through calibration and the first sweep, then 120 ns to settle at the high end
vtune_source tune_source 0 pwl(0 {tune_low} 1280n {tune_low} 1281n {tune_high})

* FSM: CALIBRATE AT BAND 8
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
ven_source en_source 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
vfloor_low floor_low 0 0
vfloor_high floor_high 0 {vdd}
xfsm vdd_logic 0 clock_source en_source floor_low floor_low floor_low floor_high floor_low cmp
+ code0 code1 code2 code3 code4 cmp_clk done fail en krivco_fsm_io

.control
save v(en_source) v(done) v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(vtune) v(band0) v(band1) v(band2) v(band3)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
tran 5p 1.9u 0 5p
linearize
write tune.raw v(en_source) v(done) v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(vtune) v(band0) v(band1) v(band2)
+ v(band3) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
