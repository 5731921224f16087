krivco tail-current FM transient, calibrated at band 8 with the FSM, then the tail modulated by a sine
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

* TAIL MODULATION
* The bench places ifm tail vss sin(0 {fm_peak} {fm_hz} {fm_start}) inside krivco_analog, so the sine adds
* to the tail current. 2 MHz is the rate closest to the phase-noise row's 1 MHz offset whose two whole periods
* fit into 1 us of run after calibration. It lies below the varactor gates' bias pole (about 4 MHz), whose lag
* it still shows. 0.2 mA is 3% of the tail current at code 13, small enough for a linear response and large
* enough to move the carrier by 0.8 to 2.1 MHz.
* The sine starts 50 ns after done, which rises near 650 ns at every corner, and the fit waits another 100 ns,
* about 2.5 time constants of the gate bias, for the start of that lag to die away.
.param fm_hz=2meg fm_peak=0.2m fm_start=0.7u fm_fit_start=0.8u fm_stop=1.8u
.csparam fm_hz={fm_hz}
.csparam fm_peak={fm_peak}
.csparam fm_start={fm_start}
.csparam fm_fit_start={fm_fit_start}
.csparam fm_stop={fm_stop}

* The run stops 10 ns after the fit window so that its last cycles are whole. The raw file keeps the solver's
* own time points, because resampling would blur the zero crossings that the frequency comes from.
.control
set num_threads=1
print fm_hz fm_peak fm_start fm_fit_start fm_stop
save v(tankp) v(tankn) v(en_source) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4)
* Charge tolerance and step ceiling of the cal bench
option chgtol=1e-14
tran 10p 1.81u 0 8.13p
write tail_fm.raw
.endc
.end
