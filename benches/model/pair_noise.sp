krivco model pair transconductance and noise at the tail current
* The bench sets i_tail, the tail DAC's current at the calibrated code. Both tank nodes sit at the supply,
* so the pair is balanced, each device carrying half the tail current.
.options klu=0

* BALANCED PAIR
vp tankp 0 dc {vdd} ac 0.5
vn tankn 0 dc {vdd} ac 0.5 180
itail tail 0 {i_tail}
xpair tankp tankn tail 0 krivco_pair

* DIFFERENTIAL DRAIN CURRENT
hp sense middle vp 1
hn middle 0 vn -1

* On the ideal tail source the pair's common-mode noise current moves only the tail node
.control
set num_threads=1
ac lin 1 1meg 1meg
let gm_pair = real(i(vp) - i(vn))
print gm_pair
noise v(sense) vp dec 10 100k 20g 1
setplot noise1
write pair_noise.raw frequency onoise_spectrum
noise v(tail) vp dec 10 10k 100meg 1
setplot noise3
write pair_tail_noise.raw frequency onoise_spectrum
.endc
.end
