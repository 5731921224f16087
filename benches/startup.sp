krivco start-up
.param vvar_v=1.4 t_var=1 var_step=0 t_en=10n t_kick=40n t_step=1 supply_step=0
.include krivco_bench.inc

* BAND 8 AT FULL CODE, ENABLE AT 10 NS
* The floor code in band 15 is a project row, run by setting tail_code and band
.param tail_code=31 band=8
vtune_source tune_source 0 {vdd/2}
vband0 band_source0 0 {vdd*(band%2)}
vband1 band_source1 0 {vdd*(floor(band/2)%2)}
vband2 band_source2 0 {vdd*(floor(band/4)%2)}
vband3 band_source3 0 {vdd*(floor(band/8)%2)}
ven_source en_source 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
xen en_source 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
vcode0 code_source0 0 {vdd*(tail_code%2)}
vcode1 code_source1 0 {vdd*(floor(tail_code/2)%2)}
vcode2 code_source2 0 {vdd*(floor(tail_code/4)%2)}
vcode3 code_source3 0 {vdd*(floor(tail_code/8)%2)}
vcode4 code_source4 0 {vdd*(floor(tail_code/16)%2)}
xcode0 code_source0 0 0 vdd_logic vdd_logic code0 sky130_fd_sc_hd__buf_2
xcode1 code_source1 0 0 vdd_logic vdd_logic code1 sky130_fd_sc_hd__buf_2
xcode2 code_source2 0 0 vdd_logic vdd_logic code2 sky130_fd_sc_hd__buf_2
xcode3 code_source3 0 0 vdd_logic vdd_logic code3 sky130_fd_sc_hd__buf_2
xcode4 code_source4 0 0 vdd_logic vdd_logic code4 sky130_fd_sc_hd__buf_2
* DONE LOW, BYPASS CLOSED AS DURING THE SEARCH
vdone_source done_source 0 0
xdone done_source 0 0 vdd_logic vdd_logic done sky130_fd_sc_hd__buf_2
vstrobe strobe_source 0 0
xstrobe strobe_source 0 0 vdd_logic vdd_logic cmp_clk sky130_fd_sc_hd__buf_2

.control
save v(tankp) v(tankn) v(outp) v(outn) v(vdd_ip) v(vtune) v(en) v(xdut.tail)
+ v(xdut.dp0) v(xdut.dn0) v(xdut.dp1) v(xdut.dn1) v(xdut.dp2) v(xdut.dn2)
+ v(xdut.dp3) v(xdut.dn3) v(band0) v(band1) v(band2) v(band3) v(xdut.xvaractor.gp) v(xdut.xvaractor.gn)
+ v(xdut.xbuffer.gp) v(xdut.xbuffer.gn) v(xdut.xbuffer.common) v(xdut.xdetector.gatep) v(xdut.xdetector.gaten)
+ v(xdut.xdetector.holdp)
* Looser charge tolerance and a ceiling off round values, as on the cal bench
option chgtol=1e-14
tran 5p 250n 0 7.13p
linearize
write startup.raw
.endc
