krivco model poly resistor noise check
* The gate-line resistor of the tail DAC, alone on a 1 uA bias. Its open-circuit noise must match 4 k T R.
.options klu=0
xresistor top 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.51
ibias 0 top dc 1u ac 1

.control
op
print v(top)
noise v(top) ibias dec 1 1meg 1g 1
setplot noise1
write poly_noise.raw frequency onoise_spectrum
.endc
.end
