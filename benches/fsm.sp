krivco calibration FSM with a stand-in comparator

.include fsm_io.inc

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
ven en 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
vfloor0 floor0 0 0
vfloor1 floor1 0 0
vfloor2 floor2 0 0
vfloor3 floor3 0 {vdd}
vfloor4 floor4 0 0

xfsm vdd 0 clk_src en floor0 floor1 floor2 floor3 floor4 cmp code0 code1 code2 code3 code4 cmp_clk done fail run krivco_fsm_io

* LOADS
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccmp_clk cmp_clk 0 5f
cdone done 0 5f
cfail fail 0 5f
crun run 0 5f

* STAND-IN COMPARATOR
* The code passes from 13 up. The decision is latched on the rising edge of
* cmp_clk and held, as the comparator's SR latch does.
bcode code_value 0 v=(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / {vdd}
adecide [code_value] [pass] decide_in
.model decide_in adc_bridge in_low=12.5 in_high=12.5 rise_delay=10p fall_delay=10p
astrobe [cmp_clk] [strobe] strobe_in
.model strobe_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alatch pass strobe null null latch_q null hold
.model hold d_dff clk_delay=100p set_delay=100p reset_delay=100p ic=0
acmp [latch_q] [cmp] cmp_out
.model cmp_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
set num_threads=1
save vdd en done fail run cmp_clk code_value
tran 50p 1.2u

* Helper measures are discarded so that only the figures are printed.
let half = v(vdd)[0] / 2
meas tran t_en when v(en)=$&half rise=1 > /dev/null
meas tran t_done when v(done)=$&half rise=1 > /dev/null
meas tran code_idle find v(code_value) at=15n > /dev/null
meas tran run_idle find v(run) at=15n > /dev/null
meas tran code_end find v(code_value) at=1.199u > /dev/null
meas tran fail_v find v(fail) at=1.199u > /dev/null
let t_frozen = t_done + 1n
meas tran code_low min v(code_value) from=$&t_frozen to=1.2u > /dev/null
meas tran code_high max v(code_value) from=$&t_frozen to=1.2u > /dev/null
meas tran strobe_late max v(cmp_clk) from=$&t_frozen to=1.2u > /dev/null

let t_done_ns = (t_done - t_en) * 1e9
let code_final = floor(code_end + 0.5)
let code_frozen = ((code_high - code_low) lt 0.1) * (strobe_late lt half)
print t_done_ns code_final fail_v code_frozen code_idle run_idle
.endc

.end
