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

Run: ``signoff sim signoff/krivco.toml model --corner CORNER`` at each corner, side by side, on the tree of commit
b10ada0 (the first step of ``make model-sweep``). Source: model estimates from extracted-core parameters, the
rest of the circuit from its schematic. CPU time is that of the whole bench at one corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - L(1 MHz), dBc/Hz, at most -112 (stretch -118 at typical)
     - -121.4
     - -121.9
     - -121.1
   * - model frequency error, %, at most 1
     - 0.90
     - 1.16 (missed)
     - 0.11
   * - transient frequency (GHz)
     - 2.4601
     - 2.3366
     - 2.5781
   * - tank f0 / with the Groszkowski shift (GHz)
     - 2.4394 / 2.4380
     - 2.3106 / 2.3095
     - 2.5773 / 2.5753
   * - Groszkowski shift (ppm)
     - -555
     - -490
     - -789
   * - landing code, I_T (mA)
     - 12, 6.16
     - 12, 6.05
     - 13, 6.76
   * - V0 (V)
     - 1.118
     - 0.997
     - 1.292
   * - R per side (ohm), Q
     - 130.4, 8.33
     - 116.4, 7.82
     - 145.2, 8.79
   * - L per side (nH), C per side (pF)
     - 1.022, 4.165
     - 1.025, 4.630
     - 1.020, 3.740
   * - gamma, pair gm (mS)
     - 1.67, 24.8
     - 1.67, 25.7
     - 1.77, 22.0
   * - tail noise at 2 f0 (pA/sqrt(Hz)), gm_bias (mS)
     - 45.3, 74.3
     - 41.8, 75.0
     - 48.6, 64.8
   * - F (pair term, tail term)
     - 19.4 (3.05, 14.4)
     - 18.0 (3.01, 13.0)
     - 20.2 (3.42, 14.8)
   * - I_3 / I_1, I_5 / I_1 (%)
     - 24.2, 9.6
     - 21.5, 8.1
     - 31.2, 10.6
   * - loss of the inductor / bank / varactor (% of the tank's conductance)
     - 86.3 / 12.3 / 0.73
     - 85.8 / 13.1 / 0.59
     - 86.2 / 12.3 / 0.85
   * - poly resistor noise against 4 k T R
     - 1.00
     - 1.00
     - 1.00
   * - gate-line resistor's share of the tail noise at 1 MHz (%)
     - 0.32
     - 0.32
     - 0.33
   * - CPU time (s)
     - 345
     - 339
     - 433

The inductor is the largest loss at every corner. The estimate is about 2.5 dB worse than the plan's -124 dBc/Hz
because the kit's .noise gives the pair a gamma near 1.7 rather than 1, and the DAC's noise at 2 f0 is that of
about 75 mS rather than 68 mS. The tail term is three quarters of F. The phase-noise rows hold with 9 dB to spare
on -112 and 3 dB on the stretch row.

The frequency row is missed at slow_cold. The tank from the small-signal AC run sits 0.85% (typical) and 1.1%
(slow_cold) below the transient, and the Groszkowski shift moves it further down by 0.05%. The small-signal run
takes the pair's capacitance at balance, with both devices on. In the oscillation each device is off for part of
the cycle and the pair commutates the tail's capacitance, which Rael and Abidi show to act as a negative
capacitance across the tank, so the real oscillation runs faster. The model has no term for that reactance yet
(the paper's kappa term). The miss stays on the pending list with its figure.

Phase noise against offset
--------------------------

Run: ``python3 -m krivco.model_sweep build/model_sweep 2``, the last step of ``make model-sweep CODE_STEP=2``, on the
three corner runs above. Source: model estimates from extracted-core parameters at each corner's calibrated code.
The model holds thermal noise only, so the curve falls 20 dB a decade at every offset. Below the flicker corner,
which the model does not estimate, the real curve is steeper.

.. list-table::
   :header-rows: 1

   * - Offset
     - typical (dBc/Hz)
     - slow_cold (dBc/Hz)
     - fast_hot (dBc/Hz)
   * - 10 kHz
     - -81.4
     - -81.9
     - -81.1
   * - 100 kHz
     - -101.4
     - -101.9
     - -101.1
   * - 1 MHz
     - -121.4
     - -121.9
     - -121.1
   * - 10 MHz
     - -141.4
     - -141.9
     - -141.1

Phase noise against tail code
-----------------------------

Run: the same ``python3 -m krivco.model_sweep build/model_sweep 2`` (414 CPU seconds for the code runs). For every
second code from the floor code 6 to 30 it runs a 130 ns transient at that fixed code (band 8, mid vtune) for V0
over the last 30 ns, and the tail DAC's .noise for I_T and the tail noise at 2 f0. The tank, gamma and the
harmonics stay those of the calibrated code at typical. We swept every second code to keep the run short, and the
calibrated code 12 is among them. Every amplitude was settled within 2% over the last 60 ns.

.. list-table::
   :header-rows: 1

   * - Code
     - I_T (mA)
     - V0 (V)
     - F
     - L(1 MHz) (dBc/Hz)
   * - 6
     - 3.08
     - 0.556
     - 12.1
     - -117.4
   * - 8
     - 4.10
     - 0.758
     - 14.9
     - -119.2
   * - 10
     - 5.13
     - 0.948
     - 17.2
     - -120.5
   * - 12 (calibrated)
     - 6.16
     - 1.118
     - 19.4
     - -121.4
   * - 14
     - 7.18
     - 1.274
     - 21.2
     - -122.2
   * - 16
     - 8.20
     - 1.425
     - 21.9
     - -123.0
   * - 20
     - 10.22
     - 1.693
     - 25.3
     - -123.9
   * - 24
     - 12.21
     - 1.928
     - 29.6
     - -124.3
   * - 30
     - 15.11
     - 2.242
     - 36.7
     - -124.7

Codes 18, 22, 26 and 28 lie on the same smooth curve (-123.5, -124.1, -124.5 and -124.6 dBc/Hz). In band 8 the
amplitude still rises at code 30, so the sweep does not reach the voltage-limited edge where Rael and Abidi place
the optimum (their Figure 4). The pair term of F grows as I_T / V0 and the estimate flattens above code 20, but it
keeps falling, and the lowest estimate is at code 30, 3.3 dB below the calibrated code. Two things bound this
result. The sweep keeps the tank of the calibrated code, so it misses the loss that a pair driven into triode adds
at large swings, which is what turns the curve up in the paper. The calibration target of 0.65 vdd is also set by
the devices' voltage limits (the pair reaches 2.39 V drain to source at full code), which a larger swing would
exceed. The calibrated code therefore gives up about 3 dB of the model's estimate for device stress.

Planted fault
-------------

``tests/faults/coil_half_inductance_slip.patch`` enters each half of the coil as 2 nH, the coil's differential
inductance. It is listed as a ``[[fault]]`` on the function_typical row, one cal run at typical. We applied it to a
scratch copy of the clone and ran the two benches there by hand, not through signoff's fault runner.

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
