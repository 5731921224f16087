krivco peak detector and divider: trip, full-code gate swing, droop and 2f common mode

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias 0 nbias 100u
rbias nbias 0 1meg
XD1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TANK DRIVE
* amp is the differential peak over vdd, cm the 5 GHz common-mode peak in volts, in phase with
* both crests. Code 31 is driven at 1.3/1.8 of vdd a side, above the 1.1 V (slow_cold) and
* 1.33 V (fast_hot) that the tank reaches there. The trip sweep then climbs in 2% steps from
* 0.92 to 1.08 of 0.627, and the last two segments add 30 mV and 60 mV of common mode at 0.627.
vamp amp 0 pwl(0 0 5n 1.444 100n 1.444 101n 0.57684 200n 0.57684
+ 201n 0.58938 260n 0.58938 261n 0.60192 320n 0.60192 321n 0.61446 380n 0.61446
+ 381n 0.627 440n 0.627 441n 0.63954 500n 0.63954 501n 0.65208 560n 0.65208
+ 561n 0.66462 620n 0.66462 621n 0.67716 680n 0.67716 681n 0.627 800n 0.627)
vcm cm 0 pwl(0 0 680n 0 681n 0.03 740n 0.03 741n 0.06 800n 0.06)
btp tpsrc 0 v = {vdd} + 0.5*{vdd}*v(amp)*cos(1.5707963268e10*time) + v(cm)*cos(3.1415926536e10*time)
btn tnsrc 0 v = {vdd} - 0.5*{vdd}*v(amp)*cos(1.5707963268e10*time) + v(cm)*cos(3.1415926536e10*time)
rtp tpsrc tankp 10
rtn tnsrc tankn 10

* DUT
xdiv vdd 0 v50 v60 v70 vtrip krivco_divider
xdet vdd 0 en nbias v50 vtrip tankp tankn peak ref krivco_peak_detector
cinp peak 0 20f
cinn ref 0 20f

* PROBES
bdiff diff 0 v = v(peak) - v(ref)
bquad quad 0 v = (v(tpsrc) - v(tankp))/10*sin(1.5707963268e10*time)

.control
set num_threads=1
save v(vdd) v(peak) v(diff) v(quad) v(xdet.gatep) v(xdet.gaten) i(vdd)
tran 10p 800n 0 10p
meas tran supply avg v(vdd) from=0 to=10n

* full-code gate swing
meas tran gpmax max v(xdet.gatep) from=50n to=100n
meas tran gnmax max v(xdet.gaten) from=50n to=100n
meas tran gpmin min v(xdet.gatep) from=50n to=100n
meas tran gnmin min v(xdet.gaten) from=50n to=100n
let gate_max_v = max(gpmax, gnmax)
let gate_min_v = min(gpmin, gnmin)

* peak minus ref at the end of each step
meas tran d0 avg v(diff) from=180n to=200n
meas tran d1 avg v(diff) from=240n to=260n
meas tran d2 avg v(diff) from=300n to=320n
meas tran d3 avg v(diff) from=360n to=380n
meas tran d4 avg v(diff) from=420n to=440n
meas tran d5 avg v(diff) from=480n to=500n
meas tran d6 avg v(diff) from=540n to=560n
meas tran d7 avg v(diff) from=600n to=620n
meas tran d8 avg v(diff) from=660n to=680n
let steps = vector(9)
let steps[0] = d0
let steps[1] = d1
let steps[2] = d2
let steps[3] = d3
let steps[4] = d4
let steps[5] = d5
let steps[6] = d6
let steps[7] = d7
let steps[8] = d8
let ratios = 0.627*(0.92 + 0.02*vector(9))

* trip by interpolation between the two steps around the sign change
let found = 0
let k = 0
while k < 8
  if steps[k] < 0 & steps[k+1] >= 0
    let slope = (steps[k+1] - steps[k])/(ratios[k+1] - ratios[k])
    let trip_ratio = ratios[k] - steps[k]/slope
    let found = 1
  end
  let k = k + 1
end

if found
  let trip_err_pct = 100*(trip_ratio/0.627 - 1)
  let mv_per_pct = 1000*slope*0.00627

* 2f common mode, as a shift of the trip from the local slope
  meas tran dcm30 avg v(diff) from=720n to=740n
  meas tran dcm60 avg v(diff) from=780n to=800n
  let trip_cm30_pct = -100*(dcm30 - d4)/slope/trip_ratio
  let trip_cm60_pct = -100*(dcm60 - d4)/slope/trip_ratio

* droop after code 31, and settling to 1% of the trip
  meas tran phigh avg v(peak) from=90n to=100n
  meas tran plow avg v(peak) from=180n to=200n
  let fall = phigh - plow
  let level80 = plow + 0.8*fall
  let level20 = plow + 0.2*fall
  let levelset = plow + 0.001*mv_per_pct
  meas tran t80 when v(peak)=$&level80 fall=1 td=100n
  meas tran t20 when v(peak)=$&level20 fall=1 td=100n
  meas tran tset when v(peak)=$&levelset fall=1 td=100n
  let droop_mv_per_ns = 0.6*fall/(t20 - t80)*1e-6
  let settle_ns = (tset - 100n)*1e9

* ripple, tank load and supply current at the trip amplitude
  meas tran pmax max v(peak) from=420n to=440n
  meas tran pmin min v(peak) from=420n to=440n
  let ripple_mv = 1000*(pmax - pmin)
  meas tran quadavg avg v(quad) from=420n to=440n
  let tank_load_ff = -2e15*quadavg/(0.5*0.627*supply*1.5707963268e10)
  meas tran iddavg avg i(vdd) from=420n to=440n
  let idd_ua = -1e6*iddavg

  print trip_ratio trip_err_pct mv_per_pct
  print trip_cm30_pct trip_cm60_pct
  print droop_mv_per_ns settle_ns ripple_mv
  print tank_load_ff idd_ua
else
  echo "error: peak - ref does not change sign over the sweep"
end
print gate_min_v gate_max_v
.endc

.end
