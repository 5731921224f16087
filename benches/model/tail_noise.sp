krivco model tail DAC noise at the calibrated code, filter in
* The bench sets tail_code, and v_tail, the mean tail level of the calibrated transient.
.options klu=0

* SUPPLY, BIAS AND CODE
vsupply vdd 0 {vdd}
ibias 0 iref dc 100u ac 1
rbias iref 0 1meg
ven en 0 {vdd}
vdone done 0 {vdd}
vcode0 code0 0 {vdd*(tail_code%2)}
vcode1 code1 0 {vdd*(floor(tail_code/2)%2)}
vcode2 code2 0 {vdd*(floor(tail_code/4)%2)}
vcode3 code3 0 {vdd*(floor(tail_code/8)%2)}
vcode4 code4 0 {vdd*(floor(tail_code/16)%2)}

* TAIL HELD AT ITS OSCILLATING LEVEL
* hsense turns the tail current into a node voltage for .noise, one volt an ampere
xdac vdd 0 iref en done code0 code1 code2 code3 code4 tail krivco_tail_dac
vtail tail 0 dc {v_tail} ac 0
hsense sense 0 vtail 1

* The noise run's inoise_spectrum refers the tail's noise to ibias, which gives the transfer from iref. The AC
* run after it drives the tail alone for the DAC's output conductance.
.control
set num_threads=1
op
print i(vtail)
noise v(sense) ibias dec 10 10k 20g 1
setplot noise1
write tail_noise.raw
alter ibias acmag = 0
alter vtail acmag = 1
ac lin 1 1meg 1meg
let g_out = -real(i(vtail))
print g_out
.endc
.end
