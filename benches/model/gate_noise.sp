krivco model varactor gate-bias and input noise, tank held at the supply through the coil
* Sources as in the benches: the supply behind 1 ohm, vtune behind 1 kohm and 10 pF, vvar behind 1 kohm.
.options klu=0
.param vvar_v=1.4

* SUPPLY AND TUNING INPUTS
vsupply supply 0 {vdd}
rsupply supply vdd_ip 1
vtune_source tune_source 0 {vdd/2}
rtune tune_source vtune 1k
ctune vtune 0 10p
cwire_vtune vtune 0 20f
vvar_source var_source 0 dc {vvar_v} ac 1
rvar var_source vvar 1k
cwire_vvar vvar 0 20f

* TANK AND VARACTOR
xcoil tankp tankn vdd_ip krivco_inductor
xvaractor tankp tankn vtune vvar 0 krivco_varactor

* Every run names vvar_source as its input, the only source with an AC value, so each inoise_spectrum is
* referred to the vvar source.
.control
set num_threads=1
op
noise v(xvaractor.gp) vvar_source dec 10 10k 100meg 1
setplot noise1
write gate_p_noise.raw
noise v(xvaractor.gn) vvar_source dec 10 10k 100meg 1
setplot noise3
write gate_n_noise.raw
noise v(vvar) vvar_source dec 10 10k 100meg 1
setplot noise5
write vvar_noise.raw
noise v(vtune) vvar_source dec 10 10k 100meg 1
setplot noise7
write vtune_noise.raw
noise v(vdd_ip) vvar_source dec 10 10k 100meg 1
setplot noise9
write vdd_noise.raw
.endc
.end
