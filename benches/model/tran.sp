krivco model transient, calibrated at band 8 with the FSM
.param vvar_v=1.4 t_var=1 var_step=0 t_kick=80n t_step=1 supply_step=0 floor_code=6 band=8
.include ../krivco_bench.inc
.include ../calibration.inc
.include ../fsm_io.inc

* BAND 8 AT MID VTUNE
vtune_source tune_source 0 {vdd/2}
vband0 band_source0 0 {vdd*(band%2)}
vband1 band_source1 0 {vdd*(floor(band/2)%2)}
vband2 band_source2 0 {vdd*(floor(band/4)%2)}
vband3 band_source3 0 {vdd*(floor(band/8)%2)}

* The run stops 110 ns after the latest done seen on the cal bench (650 ns at fast_hot), which leaves
* 70 ns of settled oscillation for the amplitude, harmonics and frequency.
.control
set num_threads=1
save v(tankp) v(tankn) v(xdut.tail) v(en_source) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4)
* Charge tolerance and step ceiling of the cal bench
option chgtol=1e-14
tran 10p 0.76u 0 7.13p
linearize
write model_tran.raw
.endc
.end
