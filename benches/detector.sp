krivco peak detector and divider into the comparator: trip, full-code gate swing, droop and 2f common mode

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias 0 nbias 100u
rbias nbias 0 1meg
XD1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TANK SHAPE
* The tank after done at the calibrated code, band 8, in the cal bench at each corner: third harmonic and
* second-harmonic common mode as shares of the differential fundamental, with their phases against it in
* radians. shape is the half peak-to-peak of the differential wave over its fundamental. The supply names
* the corner.
.param third={vdd < 1.7 ? 0.0122 : vdd > 1.9 ? 0.0137 : 0.0126}
.param third_phase={vdd < 1.7 ? 1.230 : vdd > 1.9 ? 1.867 : 1.599}
.param second={vdd < 1.7 ? 0.0222 : vdd > 1.9 ? 0.0125 : 0.0181}
.param second_phase={vdd < 1.7 ? 2.964 : vdd > 1.9 ? 3.074 : 3.014}
.param shape={vdd < 1.7 ? 1.0018 : vdd > 1.9 ? 0.9938 : 0.9968}

* TANK DRIVE
* amp is the differential half peak-to-peak over vdd, as the cal post measures it, and cm an extra 5 GHz
* common-mode peak in volts, in phase with both crests. Code 31 is driven to 1.3/1.8 of vdd a side at the nodes,
* above the 1.1 V (slow_cold) and 1.33 V (fast_hot) that the tank reaches there. The trip sweep then climbs in 2%
* steps from 0.92 to 1.08 of the 0.612 trip, and the last two segments add 30 mV and 60 mV of common mode at the trip.
* The full-code segment leaves out the tank's own common mode, which dips at the crests and would lower the
* gates, so the gate rows stay as strict as with a pure cosine.
vamp amp 0 pwl(0 0 5n 1.474 100n 1.474 101n 0.56304 200n 0.56304
+ 201n 0.57528 260n 0.57528
+ 261n 0.58752 320n 0.58752
+ 321n 0.59976 380n 0.59976
+ 381n 0.612 440n 0.612
+ 441n 0.62424 500n 0.62424
+ 501n 0.63648 560n 0.63648
+ 561n 0.64872 620n 0.64872
+ 621n 0.66096 680n 0.66096
+ 681n 0.612 800n 0.612)
vcm cm 0 pwl(0 0 680n 0 681n 0.03 740n 0.03 741n 0.06 800n 0.06)
bodd odd 0 v = {vdd}*v(amp)/{shape}*(0.5*cos(1.5707963268e10*time) + 0.5*{third}*cos(4.7123889804e10*time + {third_phase}))
vshaped shaped 0 pwl(0 0 100n 0 101n 1)
beven even 0 v = v(shaped)*{vdd}*v(amp)/{shape}*{second}*cos(3.1415926536e10*time + {second_phase}) + v(cm)*cos(3.1415926536e10*time)
btp tpsrc 0 v = {vdd} + v(odd) + v(even)
btn tnsrc 0 v = {vdd} - v(odd) + v(even)

* SOURCE IMPEDANCE
* Each side sees the tank through a coil half with its loss and the tank's capacitance a side, about 160 ohm
* at 2.5 GHz and a few ohms at the harmonics. The figures below read the nodes, not the sources.
lsp tpsrc lossp 1n
rsp lossp tankp 1.571
csp tpsrc tankp 4p
lsn tnsrc lossn 1n
rsn lossn tankn 1.571
csn tnsrc tankn 4p
vsensep tankp detp 0
vsensen tankn detn 0

* DUT
xdiv vdd 0 en v04 v50 v60 v80 vtrip krivco_divider
xdet vdd 0 en nbias v50 vtrip detp detn peak ref krivco_peak_detector

* COMPARATOR LOAD
* Strobed 15 ns before the end of each step, as the FSM strobes a trial
vstrobe strobe_source 0 pulse(0 {vdd} 185n 100p 100p 10n 60n)
xstrobe strobe_source 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xcmp vdd 0 cmp_clk peak ref cmp krivco_comparator
ccmp cmp 0 5f

* PROBES
bdiff diff 0 v = v(peak) - v(ref)
btank tank 0 v = v(tankp) - v(tankn)
bcurrentc currentc 0 v = i(vsensep)*cos(1.5707963268e10*time)
bcurrents currents 0 v = i(vsensep)*sin(1.5707963268e10*time)
bvoltagec voltagec 0 v = v(tankp)*cos(1.5707963268e10*time)
bvoltages voltages 0 v = v(tankp)*sin(1.5707963268e10*time)

.control
set num_threads=1
save v(vdd) v(peak) v(diff) v(tank) v(currentc) v(currents) v(voltagec) v(voltages) v(xdet.gatep)
+ v(xdet.gaten) i(vdd) v(cmp)
tran 10p 800n 0 10p
meas tran supply avg v(vdd) from=0 to=10n

* full-code gate swing
meas tran gpmax max v(xdet.gatep) from=50n to=100n
meas tran gnmax max v(xdet.gaten) from=50n to=100n
meas tran gpmin min v(xdet.gatep) from=50n to=100n
meas tran gnmin min v(xdet.gaten) from=50n to=100n
let gate_max_v = max(gpmax, gnmax)
let gate_min_v = min(gpmin, gnmin)
meas tran fullmax max v(tank) from=50n to=100n
meas tran fullmin min v(tank) from=50n to=100n
let full_code_amp = (fullmax - fullmin)/2/supply

* peak minus ref as each strobe rises, and the decision after it
meas tran d0 find v(diff) at=184.8n
meas tran c0 find v(cmp) at=205n
meas tran d1 find v(diff) at=244.8n
meas tran c1 find v(cmp) at=265n
meas tran d2 find v(diff) at=304.8n
meas tran c2 find v(cmp) at=325n
meas tran d3 find v(diff) at=364.8n
meas tran c3 find v(cmp) at=385n
meas tran d4 find v(diff) at=424.8n
meas tran c4 find v(cmp) at=445n
meas tran d5 find v(diff) at=484.8n
meas tran c5 find v(cmp) at=505n
meas tran d6 find v(diff) at=544.8n
meas tran c6 find v(cmp) at=565n
meas tran d7 find v(diff) at=604.8n
meas tran c7 find v(cmp) at=625n
meas tran d8 find v(diff) at=664.8n
meas tran c8 find v(cmp) at=685n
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

* tank amplitude over the 15 ns before each strobe, as the cal post reads a trial
let ratios = vector(9)
let amax = 0
let amin = 0
let k = 0
while k < 9
  let stop = 185e-9 + 60e-9*k
  let start = stop - 15e-9
  unlet amax amin
  meas tran amax max v(tank) from=$&start to=$&stop
  meas tran amin min v(tank) from=$&start to=$&stop
  let ratios[k] = (amax - amin)/2/supply
  let k = k + 1
end

let decisions = vector(9)
let decisions[0] = c0
let decisions[1] = c1
let decisions[2] = c2
let decisions[3] = c3
let decisions[4] = c4
let decisions[5] = c5
let decisions[6] = c6
let decisions[7] = c7
let decisions[8] = c8
let wrong_decisions = 0
let k = 0
while k < 9
  if (steps[k] > 0) ne (decisions[k] > supply/2)
    let wrong_decisions = wrong_decisions + 1
  end
  let k = k + 1
end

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
  let trip_vdd = trip_ratio
  let trip_err_pct = 100*(trip_ratio/0.612 - 1)
  let mv_per_pct = 1000*slope*0.00612

* 2f common mode, as a shift of the trip from the local slope
  meas tran dcm30 find v(diff) at=724.8n
  meas tran dcm60 find v(diff) at=784.8n
  let trip_cm30_pct = -100*(dcm30 - d4)/slope/trip_ratio
  let trip_cm60_pct = -100*(dcm60 - d4)/slope/trip_ratio

* droop after code 31, and settling to 1% of the trip
  meas tran phigh avg v(peak) from=90n to=100n
  meas tran plow avg v(peak) from=170n to=184n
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
  meas tran pmax max v(peak) from=412n to=424n
  meas tran pmin min v(peak) from=412n to=424n
  let ripple_mv = 1000*(pmax - pmin)
  meas tran currentcavg avg v(currentc) from=420n to=440n
  meas tran currentsavg avg v(currents) from=420n to=440n
  meas tran voltagecavg avg v(voltagec) from=420n to=440n
  meas tran voltagesavg avg v(voltages) from=420n to=440n
  let susceptance = (currentcavg*voltagesavg - currentsavg*voltagecavg)/(voltagecavg^2 + voltagesavg^2)
  let tank_load_ff = 1e15*susceptance/1.5707963268e10
  meas tran iddavg avg i(vdd) from=420n to=440n
  let idd_ua = -1e6*iddavg

  print trip_vdd trip_err_pct mv_per_pct
  print trip_cm30_pct trip_cm60_pct
  print droop_mv_per_ns settle_ns ripple_mv
  print tank_load_ff idd_ua
else
  echo "error: peak - ref does not change sign over the sweep"
end
let gate_headroom_v = supply - gate_max_v
print gate_min_v gate_max_v gate_headroom_v wrong_decisions full_code_amp
.endc

.end
