krivco model transient, calibrated at band 8 with the FSM, then a step on each input
* The bench sets the steps after done: t_var and var_step on vvar, t_tune and tune_step on vtune, t_step and
* supply_step on the supply, and a current step into the tail node inside the level above.
.param vvar_v=1.4 t_kick=80n floor_code=6 band=8
.include ../krivco_bench.inc
.include ../calibration.inc
.include ../fsm_io.inc

* BAND 8 AT MID VTUNE
vtune_source tune_source 0 pwl(0 {vdd/2} {t_tune} {vdd/2} {t_tune+1n} {vdd/2+tune_step})
vband0 band_source0 0 {vdd*(band%2)}
vband1 band_source1 0 {vdd*(floor(band/2)%2)}
vband2 band_source2 0 {vdd*(floor(band/4)%2)}
vband3 band_source3 0 {vdd*(floor(band/8)%2)}

* Done comes by 660 ns at every corner; the bench's steps follow from 760 ns, 180 ns apart.
.control
set num_threads=1
save v(tankp) v(tankn) v(xdut.tail) v(en_source) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4)
* Charge tolerance and step ceiling of the cal bench
option chgtol=1e-14
tran 10p 1.48u 0 8.13p
linearize
write model_tran.raw
.endc
.end
