krivco_comparator: +-3 mV strobes, decision held through the reset that follows
* The common mode comes from a copy of the detector's replica, so it follows process, supply and temperature.
.param dv = 3m

vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xck ck 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xdut vdd 0 cmp_clk inp inn cmp krivco_comparator
ccmp cmp 0 5f

* COMMON MODE
* Two 7/1 followers on 30 uA from 0.67 vdd, as the replica side sits at the trip
vgate_ref gate_ref 0 {0.67*vdd}
xfollow1 vdd gate_ref cm 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xfollow2 vdd gate_ref cm 0 sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
isink cm 0 30u
ccm cm 0 0.2p

* differential steps at 18.5, 43.5, 68.5, 93.5, 118.5 ns (0.1 ns ramps)
vstep step 0 pwl(0 {-dv} 18.5n {-dv} 18.6n {dv} 43.5n {dv} 43.6n {-dv}
+ 68.5n {-dv} 68.6n {dv} 93.5n {dv} 93.6n {-dv} 118.5n {-dv} 118.6n {dv})
bsp sp 0 v = v(cm) + v(step)/2
bsn sn 0 v = v(cm) - v(step)/2
rsp sp inp 2k
rsn sn inn 2k
chp inp 0 0.5p
chn inn 0 0.5p

.control
tran 5p 155n
* cmp_clk rising edges of the five +-3 mV strobes
meas tran c1 when v(cmp_clk)={vdd/2} rise=2
meas tran c2 when v(cmp_clk)={vdd/2} rise=3
meas tran c3 when v(cmp_clk)={vdd/2} rise=4
meas tran c4 when v(cmp_clk)={vdd/2} rise=5
meas tran c5 when v(cmp_clk)={vdd/2} rise=6
* cmp crossings: +3 mV strobes rise, -3 mV strobes fall
meas tran d1 when v(cmp)={vdd/2} rise=1 from=29n to=42n
meas tran d2 when v(cmp)={vdd/2} fall=1 from=54n to=67n
meas tran d3 when v(cmp)={vdd/2} rise=1 from=79n to=92n
meas tran d4 when v(cmp)={vdd/2} fall=1 from=104n to=117n
meas tran d5 when v(cmp)={vdd/2} rise=1 from=129n to=142n
* levels just before the next rising edge, after the whole reset
meas tran p1 find v(cmp) at=54.8n
meas tran n1 find v(cmp) at=79.8n
meas tran p2 find v(cmp) at=104.8n
meas tran n2 find v(cmp) at=129.8n
meas tran p3 find v(cmp) at=154.8n
let cmk = (v(inp) + v(inn)) / 2 - (v(sp) + v(sn)) / 2
meas tran kmax max cmk from=20n to=155n
let r = vector(5)
let r[0] = d1 - c1
let r[1] = d2 - c2
let r[2] = d3 - c3
let r[3] = d4 - c4
let r[4] = d5 - c5
let resolve_ns = vecmax(r) * 1e9
let cmp_pos_v = p1
if p2 < cmp_pos_v
  let cmp_pos_v = p2
end
if p3 < cmp_pos_v
  let cmp_pos_v = p3
end
let cmp_neg_v = n1
if n2 > cmp_neg_v
  let cmp_neg_v = n2
end
let kick_mv = kmax * 1e3
meas tran cm_v avg v(cm) from=10n to=15n
print cmp_pos_v cmp_neg_v resolve_ns kick_mv cm_v
.endc
