krivco tail DAC, tail current at every code with the tail held at 0.8 V
.include ../analog/krivco_tail_dac.spice

* SUPPLY, BIAS AND CONTROLS
* Enable and done are high, so the gate line hears nbias through the filter, as after calibration
vdd vdd 0 {vdd}
iref 0 nbias 100u
ven en 0 {vdd}
vdone done 0 {vdd}
vtail tail 0 0.8
xdut vdd 0 nbias en done code0 code1 code2 code3 code4 tail krivco_tail_dac

* CODE
* vcode steps through the codes and each bit source takes its binary digit, exact at whole volts
vcode code 0 0
bcode0 code0 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor(floor(v(code) + 0.5)/2))
bcode1 code1 0 v = {vdd}*(floor(floor(v(code) + 0.5)/2) - 2*floor(floor(v(code) + 0.5)/4))
bcode2 code2 0 v = {vdd}*(floor(floor(v(code) + 0.5)/4) - 2*floor(floor(v(code) + 0.5)/8))
bcode3 code3 0 v = {vdd}*(floor(floor(v(code) + 0.5)/8) - 2*floor(floor(v(code) + 0.5)/16))
bcode4 code4 0 v = {vdd}*(floor(floor(v(code) + 0.5)/16) - 2*floor(floor(v(code) + 0.5)/32))

.control
set num_threads=1
save i(vtail)
dc vcode 0 31 1

* STEPS
* Full scale is the tail current at code 31 and an LSB a 31st of it; step k is from code k to k+1
let tail = -1000*i(vtail)
let full_scale = tail[31]
let lsb = full_scale/31
let steps = (tail[1,31] - tail[0,30])/lsb
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let zero = tail[0]
echo "full_scale_ma = $&full_scale"
echo "tail_c0_ma = $&zero"
echo "step_max_lsb = $&step_max"
echo "step_min_lsb = $&step_min"
.endc
.end
