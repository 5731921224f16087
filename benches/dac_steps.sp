krivco tail DAC at enable and through code steps
.param vvar_v=1.4 t_var=1 var_step=0 t_en=10n t_kick=40n t_step=1 supply_step=0
.include krivco_bench.inc

* BAND 8, VTUNE AT MID SUPPLY
vtune_source tune_source 0 {vdd/2}
vband0 band_source0 0 0
vband1 band_source1 0 0
vband2 band_source2 0 0
vband3 band_source3 0 {vdd}
vstrobe strobe_source 0 0
xstrobe strobe_source 0 0 vdd_logic vdd_logic cmp_clk sky130_fd_sc_hd__buf_2

* ENABLE AT 10 NS, THEN CODES 31, 15, 23, 19, 21 AND 20, 100 NS EACH, AND DONE AT 610 NS
ven_source en_source 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
xen en_source 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__buf_2
vcode0 code_source0 0 pwl(0 {vdd} 510n {vdd} 510.1n 0)
vcode1 code_source1 0 pwl(0 {vdd} 410n {vdd} 410.1n 0)
vcode2 code_source2 0 pwl(0 {vdd} 310n {vdd} 310.1n 0 410n 0 410.1n {vdd})
vcode3 code_source3 0 pwl(0 {vdd} 210n {vdd} 210.1n 0)
vcode4 code_source4 0 pwl(0 {vdd} 110n {vdd} 110.1n 0 210n 0 210.1n {vdd})
xcode0 code_source0 0 0 vdd_logic vdd_logic code0 sky130_fd_sc_hd__buf_2
xcode1 code_source1 0 0 vdd_logic vdd_logic code1 sky130_fd_sc_hd__buf_2
xcode2 code_source2 0 0 vdd_logic vdd_logic code2 sky130_fd_sc_hd__buf_2
xcode3 code_source3 0 0 vdd_logic vdd_logic code3 sky130_fd_sc_hd__buf_2
xcode4 code_source4 0 0 vdd_logic vdd_logic code4 sky130_fd_sc_hd__buf_2
vdone_source done_source 0 pwl(0 0 610n 0 610.1n {vdd})
xdone done_source 0 0 vdd_logic vdd_logic done sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(xdut.xcore.xdac.gate) v(xdut.tail) v(tankp) v(tankn) i(vsupply)
* The charge tolerance of the cal and tune benches, which drops the rejected steps (design notes, section
* "Simulation time")
option chgtol=1e-14
tran 10p 710n 0 10p
linearize

* STANDBY, EN LOW
* The whole IP, divider string included, so it bounds the DAC's own share
let len = length(time)
let step = time[1] - time[0]
let first = floor(2n/step)
let last = floor(9.5n/step)
let ip_standby = -1e6*mean(i(vsupply)[first,last])
echo "ip_standby_ua = $&ip_standby"

* MOVING AVERAGES
* 1 ns windows span 2.5 cycles of the tank and 5 of the tail ripple; element j covers samples j to j+n-1
let n = floor(1n/step)
let count = vector(len) + 1
let supply = -1000*i(vsupply)
let sum = avg(supply)*count
let supply_avg = (sum[n,len-1] - sum[0,len-1-n])/n
let gate = 1000*v(xdut.xcore.xdac.gate)
let sum = avg(gate)*count
let gate_avg = (sum[n,len-1] - sum[0,len-1-n])/n
let tail = v(xdut.tail)
let sum = avg(tail)*count
let tail_avg = (sum[n,len-1] - sum[0,len-1-n])/n
let square = (v(tankp) - v(tankn))^2
let sum = avg(square)*count
let amplitude = sqrt(2*(sum[n,len-1] - sum[0,len-1-n])/n)

* SEGMENTS
* Settled values are the last 20 ns of each 100 ns; peaks and excursions are over the whole segment. A dip
* is the amplitude's fall below the lower of the two settled levels around a step.
let gate_step_worst = 0
let supply_step_worst = 0
let dip_worst = 0
let tail_lowest = 10
let previous = 0
let segment = 0
foreach code 31 15 23 19 21 20
  let start = floor((10n + segment*100n)/step)
  let stop = floor((110n + segment*100n)/step)
  let settle = floor((90n + segment*100n)/step)
  let supply_settled = mean(supply[settle,stop])
  let supply_peak = vecmax(supply_avg[start,stop-n])
  let supply_over = 100*(supply_peak/supply_settled - 1)
  let gate_settled = mean(gate[settle,stop])
  let gate_excursion = vecmax(abs(gate_avg[start,stop-n] - gate_settled))
  let tail_settled = mean(tail[settle,stop])
  let tail_low = vecmin(tail_avg[start,stop-n])
  let amplitude_settled = mean(amplitude[settle-n,stop-n])
  echo "idd_c{$code}_ma = $&supply_settled"
  echo "idd_peak_c{$code}_ma = $&supply_peak"
  echo "idd_over_c{$code}_pct = $&supply_over"
  echo "gate_c{$code}_mv = $&gate_settled"
  echo "gate_excursion_c{$code}_mv = $&gate_excursion"
  echo "tail_c{$code}_v = $&tail_settled"
  echo "tail_low_c{$code}_v = $&tail_low"
  echo "amplitude_c{$code}_v = $&amplitude_settled"
  if segment eq 0
    echo "gate_enable_mv = $&gate_excursion"
    echo "idd_enable_over_pct = $&supply_over"
  else
    let gate_step_worst = gate_step_worst + (gate_excursion - gate_step_worst)*(gate_excursion gt gate_step_worst)
    let supply_step_worst = supply_step_worst + (supply_over - supply_step_worst)*(supply_over gt supply_step_worst)
    let floor_level = amplitude_settled + (previous - amplitude_settled)*(previous lt amplitude_settled)
    let dip = 100*(1 - vecmin(amplitude[start,stop-n])/floor_level)
    let dip_worst = dip_worst + (dip - dip_worst)*(dip gt dip_worst)
    echo "amplitude_dip_c{$code}_pct = $&dip"
  end
  let tail_lowest = tail_lowest + (tail_low - tail_lowest)*(tail_low lt tail_lowest)
  let previous = amplitude_settled
  let segment = segment + 1
end
echo "gate_step_mv = $&gate_step_worst"

* FILTER IN AT DONE
* The line before done against its largest 1 ns move over the 100 ns after it
let before = floor(590n/step)
let start = floor(610n/step)
let stop = floor(710n/step)
let gate_before = mean(gate[before,start])
let gate_done = vecmax(abs(gate_avg[start,stop-n] - gate_before))
let supply_before = mean(supply[before,start])
let supply_after = mean(supply[stop-floor(20n/step),stop])
let supply_done = 100*(supply_after/supply_before - 1)
echo "gate_done_mv = $&gate_done"
echo "idd_done_pct = $&supply_done"
echo "idd_step_over_pct = $&supply_step_worst"
echo "amplitude_step_dip_pct = $&dip_worst"
echo "tail_lowest_v = $&tail_lowest"
.endc
