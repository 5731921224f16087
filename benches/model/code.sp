krivco model transient at a fixed tail code
* The sweep sets tail_code. Band 8 at mid vtune, enable at 10 ns, a 10 mV kick at 20 ns.
.param vvar_v=1.4 t_var=1 var_step=0 t_en=10n t_kick=20n t_step=1 supply_step=0 band=8
.include ../krivco_bench.inc

* BAND, ENABLE AND CODE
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
save v(tankp) v(tankn) v(xdut.tail)
* Charge tolerance and step ceiling of the cal bench
option chgtol=1e-14
tran 10p 130n 0 8.13p
linearize
write model_code.raw
.endc
.end
