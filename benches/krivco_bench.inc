* SUPPLIES
* The IP's rail comes through 1 ohm; kit cells and the divider stage have rails of their own
vsupply supply 0 pwl(0 {vdd} {t_step} {vdd} {t_step+1n} {vdd+supply_step})
rsupply supply vdd_ip 1
vlogic vdd_logic 0 {vdd}
vload vdd_load 0 {vdd}

* BIAS CURRENT
ibias 0 iref 100u
rbias iref 0 1meg

* TUNING INPUTS
* The loop filter's capacitor and resistor stand behind vtune
rtune tune_source vtune 1k
ctune vtune 0 10p
vvar_source var_source 0 pwl(0 {vvar_v} {t_var} {vvar_v} {t_var+1n} {vvar_v+var_step})
rvar var_source vvar 1k

* BAND SELECT
* The 1 kohm source resistance keeps an ideal source off the cells' gates, where it stalled the solver at code steps
rband0 band_source0 band_in0 1k
rband1 band_source1 band_in1 1k
rband2 band_source2 band_in2 1k
rband3 band_source3 band_in3 1k
xband0 band_in0 0 0 vdd_logic vdd_logic band0 sky130_fd_sc_hd__buf_2
xband1 band_in1 0 0 vdd_logic vdd_logic band1 sky130_fd_sc_hd__buf_2
xband2 band_in2 0 0 vdd_logic vdd_logic band2 sky130_fd_sc_hd__buf_2
xband3 band_in3 0 0 vdd_logic vdd_logic band3 sky130_fd_sc_hd__buf_2

* OSCILLATOR
.include analog_blocks.inc
.include ../analog/krivco_analog.spice
xcoil tankp tankn vdd_ip krivco_inductor
xdut vdd_ip 0 iref en done code0 code1 code2 code3 code4 band0 band1 band2 band3 vtune vvar
+ cmp_clk cmp tankp tankn outp outn krivco_analog

* DIVIDER INPUT STAGE
cwire_divp outp 0 20f
cwire_divn outn 0 20f
xdivp divn outp divs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivn divp outn divs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdivrp vdd_load divp 0 sky130_fd_pr__res_high_po w=1.41 l=3.14
xdivrn vdd_load divn 0 sky130_fd_pr__res_high_po w=1.41 l=3.14
idivref 0 divbias 50u
xdivref divbias divbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdivtail divs divbias 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* START-UP KICK
* A 1 ns pulse of 40 uA across the tank: about 10 mV differential
ikick tankp tankn pulse(0 40u {t_kick} 100p 100p 1n 1)
