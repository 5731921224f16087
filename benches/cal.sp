krivco calibration with the FSM
.param vvar_v=1.4 t_var=1 var_step=0 t_kick=80n t_step=750n edge=0 floor_code=6
.param band={edge == 1 ? 0 : edge == 2 ? 15 : 8}
.param supply_step={vdd+0.05 > 1.98 ? -0.05 : 0.05}
.include krivco_bench.inc
.include calibration.inc

* BAND 8 AT MID VTUNE, OR AN END OF THE RANGE
* edge 1 is the top of the range (band 0, vtune high), edge 2 the bottom (band 15, vtune low)
vtune_source tune_source 0 {edge == 1 ? vdd - 0.2 : edge == 2 ? 0.2 : vdd/2}
vband0 band_source0 0 {vdd*(band%2)}
vband1 band_source1 0 {vdd*(floor(band/2)%2)}
vband2 band_source2 0 {vdd*(floor(band/4)%2)}
vband3 band_source3 0 {vdd*(floor(band/8)%2)}

.control
save v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(vtune) v(en) v(xdut.tail)
+ v(xdut.dp0) v(xdut.dn0) v(xdut.dp1) v(xdut.dn1) v(xdut.dp2) v(xdut.dn2)
+ v(xdut.dp3) v(xdut.dn3) v(band0) v(band1) v(band2) v(band3) v(xdut.xvaractor.gp) v(xdut.xvaractor.gn)
+ v(xdut.xbuffer.gp) v(xdut.xbuffer.gn) v(xdut.xbuffer.common) v(xdut.xdetector.gatep) v(xdut.xdetector.gaten)
+ v(xdut.xdetector.holdp)
+ v(en_source) v(done) v(fail) v(cmp_clk) v(cmp) v(supply) i(vsupply) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.peak) v(xdut.ref) v(xdut.xdetector.holdref)
* A charge tolerance of 1e-14 lets the step reach its ceiling, which stays off round values: XSPICE
* steps onto every event, and an event that falls within rounding of a source's breakpoint gives
* a step near 1e-23 s and stops the run.
option chgtol=1e-14
tran 10p 0.96u 0 8.13p
linearize
write cal.raw
.endc
