krivco lowest frequency at band 15
.param vvar_v=1.4 t_var=1 var_step=0 t_en=10n t_kick=40n t_step=1 supply_step=0
.include krivco_bench.inc

* BAND 15, VTUNE AT 0.2 V
vtune_source tune_source 0 0.2
vband0 band_source0 0 {vdd}
vband1 band_source1 0 {vdd}
vband2 band_source2 0 {vdd}
vband3 band_source3 0 {vdd}

* ENABLE AND TAIL CODE
* Code 16 lies between the codes where calibration at band 15 and the low end of vtune lands at the supply and
* temperature crossings (18 at ss, 1.98 V and -20 C; 13 at ff, 1.62 V and 100 C). One code moves the frequency
* by about 4 MHz.
.param tail_code=16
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

* FREQUENCY OVER 40 CYCLES FROM 155 NS
.control
set num_threads=1
save v(tankp) v(tankn)
* The charge tolerance of the cal and tune benches, which drops the rejected steps (design notes, section
* "Simulation time")
option chgtol=1e-14
tran 10p 200n 0 8.13p
let tank = v(tankp) - v(tankn)
meas tran t_first when tank=0 rise=1 td=155n
meas tran t_last when tank=0 rise=41 td=155n
let f_low_ghz = 40 / (t_last - t_first) * 1e-9
print f_low_ghz
.endc
