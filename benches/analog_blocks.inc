* LEAF BLOCKS
* A drawn block's configuration supplies only its own cell, so every leaf is included here;
* signoff replaces the copy of each cell that it supplies.
.include ../analog/krivco_inductor.spice
.include ../analog/krivco_pair.spice
.include ../analog/krivco_tail_dac.spice
.include ../analog/krivco_bank.spice
.include ../analog/krivco_core.spice
.include ../analog/krivco_varactor.spice
.include ../analog/krivco_divider.spice
.include ../analog/krivco_peak_detector.spice
.include ../analog/krivco_comparator.spice
.include ../analog/krivco_buffer.spice
