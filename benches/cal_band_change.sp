krivco calibration right after a band change
.param vvar_v=1.4 t_var=1 var_step=0 t_kick=80n t_step=750n floor_code=6 t_band=19n
.param supply_step={vdd+0.05 > 1.98 ? -0.05 : 0.05}
.include krivco_bench.inc
.include calibration.inc

* BAND 7 TO BAND 8 JUST BEFORE ENABLE, MID VTUNE
* Every bit toggles 1 ns before en_source rises: bit 3's plates leave v60 for v04 and the lower bits' plates
* leave v04 for v60, so the search starts while the plates and both taps still settle.
vtune_source tune_source 0 {vdd/2}
vband0 band_source0 0 pwl(0 {vdd} {t_band} {vdd} {t_band+100p} 0)
vband1 band_source1 0 pwl(0 {vdd} {t_band} {vdd} {t_band+100p} 0)
vband2 band_source2 0 pwl(0 {vdd} {t_band} {vdd} {t_band+100p} 0)
vband3 band_source3 0 pwl(0 0 {t_band} 0 {t_band+100p} {vdd})

* PROBES
bgap gap 0 v = v(xdut.vtrip) - v(xdut.v50)

.control
save v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(vtune) v(en) v(xdut.tail)
+ v(xdut.dp0) v(xdut.dn0) v(xdut.dp1) v(xdut.dn1) v(xdut.dp2) v(xdut.dn2)
+ v(xdut.dp3) v(xdut.dn3) v(band0) v(band1) v(band2) v(band3) v(xdut.xvaractor.gp) v(xdut.xvaractor.gn)
+ v(xdut.xbuffer.gp) v(xdut.xbuffer.gn) v(xdut.xbuffer.common) v(xdut.xdetector.gatep) v(xdut.xdetector.gaten)
+ v(xdut.xdetector.holdp)
+ v(en_source) v(done) v(fail) v(cmp_clk) v(cmp) v(supply) i(vsupply) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xdut.peak) v(xdut.ref) v(xdut.xdetector.holdref) v(xdut.v04) v(gap)
* The charge tolerance and step ceiling are the cal bench's, for the same reason.
option chgtol=1e-14
tran 10p 0.96u 0 8.13p

* vtrip - v50 over the search against its level at the end
meas tran gap_final avg v(gap) from=650n to=700n
meas tran gap_high max v(gap) from=15n to=650n
meas tran gap_low min v(gap) from=15n to=650n
meas tran v04_high max v(xdut.v04) from=15n to=650n
let gap_rise_mv = 1000*(gap_high - gap_final)
let gap_fall_mv = 1000*(gap_final - gap_low)
print gap_rise_mv gap_fall_mv v04_high
linearize
write cal.raw
.endc
