model_frequency
===============

Row: the model's frequency against the transient's at the calibrated code, within 1% at every corner (project
configuration of the whole circuit, after "Physical Processes of Phase Noise in Differential LC Oscillators",
section "Fundamental Sources of FM in Oscillators"). Attempt 4 meets it at every corner, on the schematic and on the
extracted core, and the row has left the pending list.

Each attempt computes the model's frequency in another way; the transient it is held against is the model bench's
own, at the code that calibration reaches at that corner, with the pair, tail DAC and bank extracted in attempts 1
to 3, and from their schematics and then extracted in attempt 4.

1. **Small-signal tank and Groszkowski's shift (replaced by attempt 4).** f0 from an AC run of the tank at band 8 and mid vtune
   with every block at its operating point, lowered by Groszkowski's shift from the pair current's harmonics.
   CI run of a59dd8a (``signoff run signoff/krivco.toml``, model bench): -0.77% at typical, -1.14% at slow_cold,
   -0.12% at fast_hot; the CI run of bf00a87, before the bank's on-state plates moved to 0.04 vdd, gave -1.20% at
   slow_cold, where calibration then landed one code lower.
2. **Quasi-static describing function, tail free.** Twelve AC runs of the tank with the pair held at differential
   levels V0 cos(theta), weighted by sin^2(theta), in place of the single run at balance. Model bench run at
   typical on the tree of b10ada0: 2.494 GHz against the transient's 2.4601 GHz, +1.4%, worse than attempt 1.
   Not kept; the other corners were not run.
3. **Quasi-static describing function, tail held at its mean level.** As attempt 2, with the tail node held at
   the transient's mean level (0.98 V at typical) at every phase. Same run: 2.438 GHz, -0.9%, no better than
   attempt 1. Not kept; the other corners were not run.

4. **Driven tank, large-signal susceptance (kept).** A plain deck (``benches/model/drive.sp``) drives the tank of
   the sensed level above, each block on its own sense source, with a sine of the transient's amplitude V0 at the
   small-signal f0, and reads each block's fundamental admittance over the whole periods from 60 ns to 100 ns,
   after the varactor gates' bias has settled. The sum of the blocks' susceptances, which is zero at f0 in the
   small-signal run, is the tank's large-signal susceptance B, and the model applies Rael and Abidi's reactive
   term, dw / w0 = -kappa / (2 Q^2 w0 L) with kappa = B R^2 a side, beside Groszkowski's shift. No transient of
   the oscillator enters the model's frequency. Model bench runs on the schematic of the pair, tail DAC and bank
   (``signoff sim signoff/krivco.toml model --corner CORNER --samples 0 --schematic``, working tree on commit
   c57b472):

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow_cold
        - fast_hot
      * - model against transient (%)
        - +0.180
        - +0.165
        - +0.178
      * - pair capacitance, small-signal / driven (fF)
        - 97.1 / 47.6
        - 98.7 / 31.4
        - 95.2 / 73.4
      * - tank's large-signal susceptance B, differential (uS)
        - -477
        - -733
        - -99
      * - reactive term / Groszkowski's shift (ppm)
        - +7609 / -790
        - +11084 / -715
        - +1663 / -864
      * - tank f0, model, transient (GHz)
        - 2.4855, 2.5025, 2.4980
        - 2.3500, 2.3744, 2.3705
        - 2.6316, 2.6337, 2.6290

   The pair's susceptance falls by 774, 993 and 361 uS (typical, slow_cold, fast_hot) and the varactor's rises by
   333, 298 and 295 uS; the detector adds about -36 uS and every linear block less than 3 uS, which is the
   driven run's numerical error. The model lies 0.17 to 0.18% above the transient at every corner.

   The same bench on the extracted pair, tail DAC and bank (``make model-sweep`` on the tree of commit e572b54,
   whose first step runs ``signoff sim signoff/krivco.toml model --corner CORNER`` at each corner):

   .. list-table::
      :header-rows: 1

      * - Figure
        - typical
        - slow_cold
        - fast_hot
      * - model against transient (%)
        - +0.196
        - +0.168
        - +0.185
      * - pair capacitance, small-signal / driven (fF)
        - 113.0 / 52.7
        - 114.5 / 34.6
        - 111.1 / 83.8
      * - tank's large-signal susceptance B, differential (uS)
        - -633
        - -904
        - -190
      * - reactive term / Groszkowski's shift (ppm)
        - +9921 / -626
        - +13456 / -509
        - +3135 / -788
      * - tank f0, model, transient (GHz)
        - 2.4393, 2.4620, 2.4572
        - 2.3106, 2.3406, 2.3367
        - 2.5774, 2.5834, 2.5786

Analysis: the tank's small-signal capacitance takes the pair at balance, where both devices conduct. Over a large
swing each device spends most of the cycle cut off or in triode, and the tail node, which is commutated at twice
the carrier, moves the pair's source capacitance in and out of the tank. Attempt 2 lets the tail follow each
static level and overshoots; attempt 3 pins it and undershoots, so the missing term is the dynamic one between
them, the pair's large-signal reactance with the tail capacitance commutated. Attempt 4 finds that reactance with a
driven run of the tank instead of a transient of the oscillator, so the model still runs from its file of
parameters, where B is one more entry.
