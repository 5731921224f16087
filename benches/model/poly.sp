krivco model poly resistor noise check
* The varactor's gate-bias resistor and one strip of the tail DAC's gate-line filter, each alone on a 1 uA bias.
* The open-circuit noise of each must match 4 k T R.
.options klu=0
xgate gate 0 0 sky130_fd_pr__res_high_po w=0.35 l=20.5
ibias_gate 0 gate dc 1u ac 1
xstrip strip 0 0 sky130_fd_pr__res_high_po w=0.35 l=90
ibias_strip 0 strip dc 1u

.control
set num_threads=1
op
print v(gate) v(strip)
noise v(gate) ibias_gate dec 1 1meg 1g 1
setplot noise1
write poly_gate_noise.raw frequency onoise_spectrum
noise v(strip) ibias_gate dec 1 1meg 1g 1
setplot noise3
write poly_strip_noise.raw frequency onoise_spectrum
.endc
.end
