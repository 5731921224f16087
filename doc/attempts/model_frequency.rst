model_frequency
===============

Row: the model's frequency against the transient's at the calibrated code, within 1% at every corner (project
configuration of the whole circuit, after "Physical Processes of Phase Noise in Differential LC Oscillators",
section "Fundamental Sources of FM in Oscillators"). Still missed at slow_cold; it stays in signoff/pending.

Each attempt computes the model's frequency in another way; the transient it is held against is the model bench's
own, at the code that calibration reaches at that corner, with the pair, tail DAC and bank extracted.

1. **Small-signal tank and Groszkowski's shift (kept).** f0 from an AC run of the tank at band 8 and mid vtune
   with every block at its operating point, lowered by Groszkowski's shift from the pair current's harmonics.
   CI run of a59dd8a (``signoff run signoff/krivco.toml``, model bench): -0.77% at typical, -1.14% at slow_cold,
   -0.12% at fast_hot; the CI run of bf00a87, before the bank's on-state plates moved to 0.04 vdd, gave -1.20% at
   slow_cold, where calibration then landed one code lower. Best figure, and the one printed.
2. **Quasi-static describing function, tail free.** Twelve AC runs of the tank with the pair held at differential
   levels V0 cos(theta), weighted by sin^2(theta), in place of the single run at balance. Model bench run at
   typical on the tree of b10ada0: 2.494 GHz against the transient's 2.4601 GHz, +1.4%, worse than attempt 1.
   Not kept; the other corners were not run.
3. **Quasi-static describing function, tail held at its mean level.** As attempt 2, with the tail node held at
   the transient's mean level (0.98 V at typical) at every phase. Same run: 2.438 GHz, -0.9%, no better than
   attempt 1. Not kept; the other corners were not run.

Analysis: the tank's small-signal capacitance takes the pair at balance, where both devices conduct. Over a large
swing each device spends most of the cycle cut off or in triode, and the tail node, which is commutated at twice
the carrier, moves the pair's source capacitance in and out of the tank. Attempt 2 lets the tail follow each
static level and overshoots; attempt 3 pins it and undershoots, so the missing term is the dynamic one between
them, the pair's large-signal reactance with the tail capacitance commutated. A model that needs a transient of
the pair to find it would no longer run from a file of parameters, so the row stays printed as unmet with its best
figure of 1.14%.
