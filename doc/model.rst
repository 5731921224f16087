Phase-noise model
=================

The phase noise of krivco is an estimate. ngspice has no periodic noise analysis, so we take the oscillator's
parameters from AC, .noise and transient runs of the circuit, with the pair, tail DAC and bank extracted, and put
them into Leeson's form with the noise factor of Rael and Abidi ("Physical Processes of Phase Noise in Differential
LC Oscillators", sections "Thermally Induced Phase Noise" and "Proving Leeson's Hypothesis"). Flicker noise and
AM-to-FM conversion in the varactor are not modelled.

Model
-----

``krivco/model.py`` works on the half circuit of the paper, so L, C and R are per side of the tank and V0 is the
differential peak amplitude:

- w0 = 1 / sqrt(L C) and Q = R / (w0 L)
- F = 2 + 8 gamma R I_T / (pi V0) + (8/9) gamma gm_bias R, for the tank's resistance, the switching pair and the
  tail's noise near 2 f0
- L(f_m) = 4 F k T R / V0^2 (f0 / (2 Q f_m))^2
- dw / w0 = 1 / (2 Q^2) sum over n of n^2 (1 - n^2) / ((1 - n^2)^2 + n^2 / Q^2) m_n^2, Groszkowski's shift in the
  form that the paper gives (section "Fundamental Sources of FM in Oscillators"), with m_n = I_n / I_1 of the
  pair's current

Note that the paper's shift carries 1 / (2 Q^2), half of the 1 / Q^2 that is sometimes quoted. A square wave
(m3 = 1/3, m5 = 1/5) gives -1 / (12 Q^2), which the tests check by hand.

The model also runs on its own from a JSON file of parameters, for a PLL study without a simulator:

::

    python3 -m krivco.model params.json --offsets 1e4 1e7

A missing, unknown or garbled parameter stops it with a message that names the parameter. The model bench writes
such a file, ``model_params.json``, into each run folder.

Bench
-----

The ``model`` bench (``krivco/model_bench.py``, decks in ``benches/model/``) is a command bench. At each corner it
composes its decks from the corner's header and netlist, so the pair, tail DAC and bank are the extracted ones,
and runs them in this order:

.. list-table::
   :header-rows: 1

   * - Deck
     - Run
     - Gives
   * - tran
     - calibration with the FSM at band 8 and mid vtune, stopped at 0.76 us (110 ns after the latest done)
     - landing code, V0, frequency and voltage harmonics over the cycles from 40 ns after done, mean tail level
   * - tail_noise
     - tail DAC at the landing code, tail held at its mean level, .noise up to 20 GHz
     - I_T, tail noise at 2 f0 (as gamma gm_bias), the poly resistors' share of the tail noise at 1 MHz
   * - pair_noise
     - balanced pair on an ideal tail source of I_T, AC at 1 MHz and .noise
     - gm, and gamma from the differential drain noise 8 k T gamma gm at f0
   * - poly
     - one res_high_po of the gate-line resistor's size
     - its noise against 4 k T R, which must lie within a factor of 2
   * - tank
     - the level above with every block on the tank behind its own sense source, one volt across the tank,
       AC from 1.5 to 21.5 GHz
     - f0, R and Q from the tank's admittance (the pair's negative conductance left out), the loss of each block,
       and the tank's admittance at the harmonics

The pair's current harmonics are the transient's voltage harmonics times the tank's admittance at each harmonic.
Every noise run uses the sparse solver (``.options klu=0``). The bench exits non-zero when a run fails, a
measurement cannot be made or a noise source reads zero.

It prints ``pn_1mhz_dbc`` and ``f_err_pct`` (the magnitude of the model's frequency, tank f0 with the Groszkowski
shift, against the transient's) for the rows, and every parameter under a name that carries its unit.

Results at the corners
----------------------

Run: ``make model-sweep`` on the tree of commit c174d68, whose first step runs ``signoff sim signoff/krivco.toml
model --corner CORNER`` at each corner side by side. Source: model estimates from extracted-core parameters, the
rest of the circuit from its schematic. The whole target took about 10 minutes of wall time beside one other
simulation: 4 for the three corner runs and 6 for the code sweep below. The runs' CPU times were not recorded. The CI run in the
README gives the same rows from signoff's own run of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - L(1 MHz), dBc/Hz, at most -112 (stretch -118 at typical)
     - -121.8
     - -122.3
     - -121.1
   * - model frequency error, %, at most 1
     - 0.77
     - 1.14 (missed)
     - 0.12
   * - transient frequency (GHz)
     - 2.4568
     - 2.3361
     - 2.5784
   * - tank f0 / with the Groszkowski shift (GHz)
     - 2.4393 / 2.4378
     - 2.3106 / 2.3095
     - 2.5774 / 2.5753
   * - Groszkowski shift (ppm)
     - -630
     - -516
     - -784
   * - landing code, I_T (mA)
     - 13, 6.67
     - 13, 6.55
     - 13, 6.76
   * - V0 (V)
     - 1.191
     - 1.065
     - 1.288
   * - R per side (ohm), Q
     - 129.8, 8.28
     - 115.5, 7.76
     - 144.6, 8.76
   * - L per side (nH), C per side (pF)
     - 1.022, 4.165
     - 1.025, 4.630
     - 1.020, 3.739
   * - gamma, pair gm (mS)
     - 1.66, 25.6
     - 1.66, 26.5
     - 1.77, 22.0
   * - tail noise at 2 f0 (pA/sqrt(Hz)), gm_bias (mS)
     - 46.6, 78.8
     - 43.3, 80.5
     - 48.6, 64.8
   * - F (pair term, tail term)
     - 20.2 (3.08, 15.1)
     - 18.8 (3.01, 13.8)
     - 20.1 (3.41, 14.7)
   * - I_3 / I_1, I_5 / I_1 (%)
     - 25.5, 11.0
     - 21.8, 8.4
     - 31.2, 9.9
   * - loss of the inductor / bank / varactor (% of the tank's conductance)
     - 85.9 / 12.8 / 0.73
     - 85.1 / 13.8 / 0.58
     - 85.8 / 12.6 / 0.84
   * - poly resistor noise against 4 k T R
     - 1.00
     - 1.00
     - 1.00
   * - gate-line resistor's share of the tail noise at 1 MHz (%)
     - 0.32
     - 0.32
     - 0.33

The inductor is the largest loss at every corner. The estimate is about 2 dB worse than the plan's -124 dBc/Hz
because the kit's .noise gives the pair a gamma near 1.7 rather than 1, and the DAC's noise at 2 f0 is that of
about 80 mS rather than 68 mS. The tail term is three quarters of F. The phase-noise rows hold with 9 dB to spare
on -112 and 3.8 dB on the stretch row.

The frequency row is missed at slow_cold. The tank from the small-signal AC run sits 0.71% (typical) and 1.09%
(slow_cold) below the transient, and the Groszkowski shift moves it further down by 0.05 to 0.08%. The small-signal
run takes the pair's capacitance at balance, with both devices on. In the oscillation each device is off for part
of the cycle and the pair commutates the tail's capacitance, which Rael and Abidi show to act as a negative
capacitance across the tank, so the real oscillation runs faster. The model has no term for that reactance (the
paper's kappa term). The three ways of computing the frequency that were tried are recorded in
doc/attempts/model_frequency.rst; the miss stays on the pending list with its figure.

Phase noise against offset
--------------------------

Run: ``python3 -m krivco.model_sweep build/model_sweep 1``, the last step of the same ``make model-sweep``, on the
three corner runs above. Source: model estimates from extracted-core parameters at each corner's calibrated code.
The model holds thermal noise only, so the curve falls 20 dB a decade at every offset. Below the flicker corner,
which the model does not estimate, the real curve is steeper. The datasheet draws the same curves from CI's run.

.. list-table::
   :header-rows: 1

   * - Offset
     - typical (dBc/Hz)
     - slow_cold (dBc/Hz)
     - fast_hot (dBc/Hz)
   * - 10 kHz
     - -81.8
     - -82.3
     - -81.1
   * - 100 kHz
     - -101.8
     - -102.3
     - -101.1
   * - 1 MHz
     - -121.8
     - -122.3
     - -121.1
   * - 10 MHz
     - -141.8
     - -142.3
     - -141.1

Phase noise against tail code
-----------------------------

Run: the same sweep. For every code from the floor code 6 to 31 it runs a 130 ns transient at that fixed code
(band 8, mid vtune) for V0 over the last 30 ns, and the tail DAC's .noise for I_T and the tail noise at 2 f0. The
tank, gamma and the harmonics stay those of the calibrated code at typical. Every amplitude was settled within 2%
over the last 60 ns. The sweep writes ``code_sweep.json``, from which the datasheet draws its curve.

.. list-table::
   :header-rows: 1

   * - Code
     - I_T (mA)
     - V0 (V)
     - F
     - L(1 MHz) (dBc/Hz)
   * - 6
     - 3.08
     - 0.554
     - 12.0
     - -117.4
   * - 7
     - 3.59
     - 0.652
     - 13.0
     - -118.4
   * - 8
     - 4.10
     - 0.755
     - 14.8
     - -119.2
   * - 9
     - 4.62
     - 0.851
     - 15.9
     - -119.9
   * - 10
     - 5.13
     - 0.943
     - 17.1
     - -120.5
   * - 11
     - 5.64
     - 1.031
     - 18.1
     - -121.0
   * - 12
     - 6.16
     - 1.113
     - 19.3
     - -121.4
   * - 13 (calibrated)
     - 6.67
     - 1.192
     - 20.2
     - -121.8
   * - 14
     - 7.18
     - 1.269
     - 21.1
     - -122.1
   * - 15
     - 7.69
     - 1.344
     - 21.8
     - -122.5
   * - 16
     - 8.20
     - 1.420
     - 21.8
     - -123.0
   * - 17
     - 8.71
     - 1.490
     - 22.5
     - -123.3
   * - 18
     - 9.21
     - 1.558
     - 23.3
     - -123.5
   * - 19
     - 9.72
     - 1.623
     - 24.2
     - -123.7
   * - 20
     - 10.22
     - 1.687
     - 25.2
     - -123.8
   * - 21
     - 10.72
     - 1.748
     - 26.2
     - -124.0
   * - 22
     - 11.22
     - 1.808
     - 27.3
     - -124.1
   * - 23
     - 11.72
     - 1.866
     - 28.4
     - -124.2
   * - 24
     - 12.21
     - 1.923
     - 29.5
     - -124.3
   * - 25
     - 12.70
     - 1.978
     - 30.6
     - -124.4
   * - 26
     - 13.19
     - 2.032
     - 31.8
     - -124.4
   * - 27
     - 13.67
     - 2.084
     - 33.0
     - -124.5
   * - 28
     - 14.16
     - 2.137
     - 34.2
     - -124.6
   * - 29
     - 14.64
     - 2.187
     - 35.4
     - -124.6
   * - 30
     - 15.11
     - 2.237
     - 36.5
     - -124.7
   * - 31
     - 15.59
     - 2.285
     - 37.7
     - -124.7

In band 8 the amplitude still rises at code 31, so the sweep does not reach the voltage-limited edge where Rael
and Abidi place the optimum (their Figure 4). The pair term of F grows as I_T / V0 and the estimate flattens above
code 20, but it keeps falling, and the lowest estimate is at code 31, 2.9 dB below the calibrated code. Two things
bound this result. The sweep keeps the tank of the calibrated code, so it misses the loss that a pair driven into
triode adds at large swings, which is what turns the curve up in the paper. The calibration target of 0.65 vdd is
also set by the devices' voltage limits (the pair reaches 2.39 V drain to source at full code), which a larger
swing would exceed. The calibrated code therefore gives up about 3 dB of the model's estimate for device stress.

Planted fault
-------------

``tests/faults/coil_half_inductance_slip.patch`` enters each half of the coil as 2 nH, the coil's differential
inductance. The figures below come from applying it to a scratch copy of the clone and running the two benches
there by hand, not through signoff's fault runner. It is now listed as a ``[[fault]]`` of the bank's configuration
on its tune_high row, the shortest bench that reads frequency: with the patch that run gives 1.98 GHz at typical
against at least 2.60 GHz, and CI's fault run catches it.

.. list-table::
   :header-rows: 1

   * - Figure at typical
     - clean
     - with the patch
   * - cal.f_out_ghz, 2.40 to 2.60 (function_typical)
     - 2.460
     - 1.740 (missed)
   * - model tank f0 (GHz)
     - 2.4394
     - 1.7297
   * - model R per side (ohm), Q
     - 130.4, 8.33
     - 254.6, 11.59
   * - landing code
     - 12
     - 7
   * - model L(1 MHz) (dBc/Hz)
     - -121.4
     - -124.9
   * - model frequency error (%)
     - 0.90
     - 0.67

Runs: ``signoff sim signoff/krivco.toml cal --corner typical --samples 0 --at edge=0`` (411 CPU seconds) and
``signoff sim signoff/krivco.toml model --corner typical`` (345 CPU seconds) in the patched copy of commit b10ada0.
The clean cal figure is the README's CI run. Note that the model bench alone does not catch this slip. The
estimate improves because the larger inductance raises R and Q, so no phase-noise row fails.
