dac_enable_surge and dac_gate_step
==================================

Rows of the project's own in the drawn tail DAC's configuration, judged by the dac_steps bench on the extracted
DAC: the supply current after enable overshoots its settled value by at most 10% (dac_enable_surge), and a code
step moves the gate line by at most 5 mV (dac_gate_step). dac_gate_step is missed at fast_hot and stays in
signoff/pending; dac_enable_surge has been met since attempt 5, for the reason given there.
They come from the second finding of the review of the first circuit, whose enable drew 29.8 mA against 17.8 mA
settled (67%).

1. **Current steering with dump replicas (d2d5431).** Every bit is steered to the tail or to a dump node on a
   replica of the pair, so the units stay in saturation across a code step. Code steps left the line alone, but at
   enable the 31 units leave triode at 0 V and hand about 0.58 pC to the gate line, +53 mV (design notes, section
   "Tail DAC").
2. **One cancellation capacitor timed by an inverter chain.** A single MIM from the gate line, pulled down by an
   inverter chain after enable, took back that charge. It left +16 mV on the line at fast_hot, because the MSB's
   drains rise 0.3 ns after the others. Not kept.
3. **Cancellation split by bit, MSB enable delayed (8781940, kept).** Each bit has a cancel MIM of 2^k parts of
   0.41 pF from the line to a node one threshold below vdd, pulled down by that bit's own on signal; off
   pull-ups four times weaker than the on ones make every bit change sides make-before-break. CI run of bf00a87
   (``signoff run -j 2 signoff/krivco_tail_dac.toml``): enable surge 5.8% typical, 0.9% slow_cold, 18.7% fast_hot;
   gate step 2.9 mV typical, 4.0 mV slow_cold, 5.5 mV fast_hot. Best figures, and the ones printed.

4. **The redrawn DAC with its gate-line filter.** The gate line now reaches the diode through a low-threshold
   bypass gate during the search in place of the 100 ohm resistor, and the layout was redrawn for the currents
   it carries (the units' source rails fed from both ends, each bit's drains on met3). The cancellation is
   unchanged. ``signoff sim signoff/krivco_tail_dac.toml dac_steps --corner fast_hot`` on the redrawn, extracted
   DAC: enable surge 18.4%, gate step 5.3 mV; the schematic alone gives 14.9% and 4.5 mV at fast_hot, so the
   layout's parasitics still add about 3.5 points and 0.8 mV.

5. **The buffer's tail biased from a diode of its own (kept).** Not a change to the DAC: the buffer's tail mirror,
   which sat on nbias, now takes its gate from a local diode fed with a 50 uA copy of the reference that en
   switches, so its channel charge at enable no longer reaches the DAC's gate line, and the buffer's 2.3 mA comes
   in over some tens of nanoseconds after enable instead of at once (design notes, section "Assembled core and repairs").
   ``signoff sim signoff/krivco_tail_dac.toml dac_steps`` at each corner, 2026-12-25, extracted DAC: enable
   surge 0.64% typical, 0.80% slow_cold, 2.65% fast_hot; gate step 3.40 mV typical, 4.46 mV slow_cold, 5.95 mV
   fast_hot. The DAC's own overshoot in the first nanoseconds is unchanged; the IP's supply no longer rises above
   its settled value by more than 10% because the buffer's current is not yet there when the DAC overshoots. The
   gate step at fast_hot is worse than in attempt 4 (5.3 mV); with the buffer's mirror on nbias behind a series
   switch the same run read 5.42 mV, and with the mirror removed 5.96 mV.

The surge percentages of attempts 1 and 2 were not recorded; only their gate-line kicks were.

Analysis: at fast_hot the cancel nodes' rest level, one threshold below vdd, does not follow the 0.81 V rise of the
units' drains at enable, and from code 31 to 15 the tail rises by 0.35 V, which couples through the units' Cgd. A
cascode on the units, or a cancel rest level that tracks the drains, would hold both; either changes the drawn
array and is not yet tried.
