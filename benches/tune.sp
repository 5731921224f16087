krivco tuning range and band overlap
.param vvar_v=1.4 t_var=1 var_step=0 t_kick=80n t_step=1 supply_step=0 floor_code=6
.param tune_low=0.2 tune_high={vdd-0.2}
.include krivco_bench.inc
.include calibration.inc
.include tune_bands.inc

* TUNING VOLTAGE
* Low end through calibration and the first sweep, then 160 ns to settle at the high end
vtune_source tune_source 0 pwl(0 {tune_low} 1180n {tune_low} 1181n {tune_high})

.control
save v(en_source) v(done) v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(vtune) v(band0) v(band1) v(band2) v(band3)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
* Looser charge tolerance and a ceiling off round values, as on the cal bench
option chgtol=1e-14
tran 10p 1.82u 0 8.13p
linearize
write tune.raw v(en_source) v(done) v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(vtune) v(band0) v(band1) v(band2)
+ v(band3) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
