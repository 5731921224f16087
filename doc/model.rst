Phase-noise model
=================

The phase noise of krivco is an estimate. ngspice has no periodic noise analysis, so we take the oscillator's
parameters from AC, .noise and transient runs of the circuit, with the pair, tail DAC and bank extracted, and put
them into Leeson's form with the noise factor of Rael and Abidi ("Physical Processes of Phase Noise in Differential
LC Oscillators", sections "Thermally Induced Phase Noise" and "Proving Leeson's Hypothesis"), plus their indirect
FM (section "Fundamental Sources of FM in Oscillators"): every low-frequency noise that moves the frequency. The
indirect FM holds the tail's flicker, which sets the phase noise at 1 MHz.

Model
-----

``krivco/model.py`` works on the half circuit of the paper, so L, C and R are per side of the tank and V0 is the
differential peak amplitude:

- w0 = 1 / sqrt(L C) and Q = R / (w0 L)
- F = 2 + 8 gamma R I_T / (pi V0) + (8/9) gamma gm_bias R, for the tank's resistance, the switching pair and the
  tail's noise near 2 f0
- thermal term: 4 F k T R / V0^2 (f0 / (2 Q f_m))^2
- indirect FM of each source x: K_x^2 S_x(f_m) / (2 f_m^2), with K_x = df/dx and S_x the source's noise density,
  interpolated on log axes between the .noise run's points
- L(f_m) is the thermal term plus every indirect-FM term, the sources taken as independent
- dw / w0 = 1 / (2 Q^2) sum over n of n^2 (1 - n^2) / ((1 - n^2)^2 + n^2 / Q^2) m_n^2, Groszkowski's shift, with
  m_n = I_n / I_1 of the pair's current
- dw / w0 = -kappa / (2 Q^2 w0 L) with kappa = B R^2, the paper's reactive term, where B is the tank's
  large-signal susceptance per side at f0 and V0; this is -B w0 L / 2

Note that the paper's Groszkowski shift carries 1 / (2 Q^2), half of the 1 / Q^2 that is sometimes quoted. A
square wave (m3 = 1/3, m5 = 1/5) gives -1 / (12 Q^2), which the tests check by hand, as they check the indirect FM
and the reactive term on hand-worked cases.

The indirect-FM sources are:

.. list-table::
   :header-rows: 1

   * - Source
     - Density
     - Sensitivity
   * - tail
     - tail DAC's output noise with done high (filter in), tail held at its mean level in the oscillation
     - df/dI_T, from a +0.2 mA step into the tail node
   * - gate_p, gate_n
     - each varactor gate's noise from its own 19 kohm bias resistor, tank held at the supply through the coil
     - half of df/dvvar each
   * - vvar
     - the bench's vvar source behind 1 kohm, both gates alike
     - df/dvvar, from a +20 mV step
   * - vtune
     - the bench's vtune source behind 1 kohm and 10 pF
     - df/dvtune, from a +20 mV step
   * - vdd
     - the bench's supply behind 1 ohm
     - df/dvdd, from a +50 mV step (-50 mV where that would pass 1.98 V)
   * - pair
     - the tail node's noise with the pair on an ideal tail, times the tail DAC's output conductance
     - df/dI_T

The pair's term is an estimate of its common-mode noise only. Its differential part turns into FM only through
asymmetry, which the model leaves out. For each input pin the bench also prints the noise that the pin may carry
at 1 MHz for its term alone to reach -118 dBc/Hz, sqrt(2 f_m^2 L) / abs(K). For vdd and vtune, K there is the
larger of the settled reading and one taken 5 to 25 ns after the step, because a step on either first reaches the
varactor gates through their coupling capacitors and then relaxes through the gates' pole near 4 MHz. For iref it
is the tail's allowed noise over the transfer from the iref source to the tail current at 1 MHz.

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
     - calibration with the FSM at band 8 and mid vtune, then after done a current step into the tail node at
       760 ns and steps on vvar, vtune and the supply 180 ns apart, to 1.48 us
     - landing code, V0, frequency and voltage harmonics over the cycles from 40 ns after done to the first step,
       mean tail level, and the frequency 140 to 180 ns after each step
   * - tail_noise
     - tail DAC at the landing code with done high, tail held at its mean level, .noise from 10 kHz to 20 GHz
     - I_T, tail noise at 2 f0 (as gamma gm_bias) and at every offset, the filter's share at 1 MHz, the transfer
       from iref, the output conductance
   * - pair_noise
     - balanced pair on an ideal tail source of I_T, AC at 1 MHz and .noise
     - gm, gamma from the differential drain noise 8 k T gamma gm at f0, the tail node's noise
   * - gate_noise
     - varactor with its bias, the inputs behind the benches' source resistances, .noise
     - each gate's noise and each input pin's noise
   * - poly
     - one res_high_po of each size whose noise the estimate uses (the varactor's bias, a filter strip)
     - its noise against 4 k T R, which must lie within a factor of 2
   * - tank
     - the level above with every block on the tank behind its own sense source, one volt across the tank,
       AC from 1.5 to 21.5 GHz
     - f0, R and Q from the tank's admittance (the pair's negative conductance left out), the loss of each block,
       and the tank's admittance at the harmonics. The assembled core holds the pair with the bank behind one
       sense source, so the same AC runs are repeated at code 0, where the pair carries no current, and the
       core's loss is read there; its susceptance is read at the landing code
   * - drive
     - the same sensed level above driven by a sine of V0 at the small-signal f0
     - each block's fundamental susceptance, and their sum B

The pair's current harmonics are the transient's voltage harmonics times the tank's admittance at each harmonic.
Every noise run uses the sparse solver (``.options klu=0``). The bench exits non-zero when a run fails, a
measurement cannot be made or a noise source reads zero. It prints ``pn_1mhz_dbc`` and ``f_err_pct`` for the
rows, L at 100 kHz and 10 MHz, the share of every term at 1 MHz, and every parameter under a name that carries its
unit. The model's frequency never uses the oscillator transient's frequency, which is only its reference.

Results at the corners
----------------------

Run: ``make model-sweep`` on the tree of commit e572b54, whose first step runs ``signoff sim signoff/krivco.toml
model --corner CORNER`` at each corner side by side (about 10 minutes each). Source: model estimates from
extracted-core parameters, the rest of the circuit from its schematic. The CI run in the README gives the same rows
from signoff's own run of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - L(1 MHz), dBc/Hz, at most -112 (stretch -118 at typical)
     - -115.3
     - -117.9
     - -114.5
   * - L(100 kHz) / L(10 MHz), dBc/Hz
     - -83.9 / -139.7
     - -90.5 / -141.1
     - -82.0 / -138.7
   * - thermal term alone at 1 MHz, dBc/Hz
     - -121.8
     - -122.3
     - -121.1
   * - share at 1 MHz, %: thermal / tail / gates / vvar / vtune
     - 22.6 / 52.4 / 20.2 / 1.9 / 2.9
     - 36.6 / 21.1 / 34.7 / 3.0 / 4.6
     - 22.1 / 54.4 / 18.8 / 1.9 / 2.9
   * - tail noise at 1 MHz (nA/sqrt(Hz)), filter resistor's share (%)
     - 0.190, 17.2
     - 0.190, 13.6
     - 0.186, 22.8
   * - df/dI_T (MHz/mA)
     - -9.19
     - -4.35
     - -10.57
   * - df/dvvar / df/dvtune / df/dvdd, settled (MHz/V)
     - -84.1 / 100.5 / -14.2
     - -86.9 / 103.4 / -6.4
     - -82.6 / 99.3 / -17.3
   * - allowed at 1 MHz: vdd / vtune / vvar (nV/sqrt(Hz))
     - 31.3 / 17.7 / 21.7
     - 33.7 / 17.2 / 21.3
     - 30.7 / 17.9 / 21.9
   * - model frequency error, %, at most 1
     - +0.20
     - +0.17
     - +0.18
   * - transient frequency (GHz)
     - 2.4572
     - 2.3367
     - 2.5786
   * - tank f0 / model frequency (GHz)
     - 2.4393 / 2.4620
     - 2.3106 / 2.3406
     - 2.5774 / 2.5834
   * - Groszkowski shift / reactive term (ppm)
     - -626 / +9921
     - -509 / +13456
     - -788 / +3135
   * - pair capacitance, balanced / driven at V0 (fF)
     - 113.0 / 52.7
     - 114.5 / 34.6
     - 111.1 / 83.8
   * - landing code, I_T (mA), V0 (V)
     - 13, 6.67, 1.191
     - 13, 6.55, 1.064
     - 13, 6.76, 1.289
   * - F (pair term, tail term)
     - 20.1 (3.08, 15.0)
     - 18.7 (3.02, 13.7)
     - 20.1 (3.41, 14.7)

The phase_noise row holds at every corner, with 2.5 dB to spare at fast_hot. The stretch row (-118 dBc/Hz at
typical) is missed by 2.7 dB. At typical and fast_hot the tail's indirect FM is half the total, and almost all of
it is the mirror units' own flicker (0.17 of the 0.19 nA/sqrt(Hz) at 1 MHz on the schematic), which the gate-line
filter cannot reach. The two varactor gates' 19 kohm bias resistors come next, about -122 dBc/Hz together. At
slow_cold df/dI_T is less than half, so the gates and the thermal term lead there.

The reactive term closes the frequency: the pair's capacitance in the oscillation is half of its balanced value or
less, because each device is off for part of the cycle and the tail is commutated at 2 f0, so the oscillation runs
faster than the small-signal tank. Attempt 4 of the frequency record (doc/attempts/model_frequency.rst) has the
figures of each block's shift.

Phase noise against offset
--------------------------

Run: ``python3 -m krivco.model_sweep build/model_sweep 1``, the last step of the same ``make model-sweep``, on the
three corner runs above. Source: model estimates from extracted-core parameters at each corner's calibrated code.
Below about 1 MHz the indirect FM rules and the curve falls 30 dB a decade; below 30 kHz the tail's reference
flicker, which the gate-line filter's pole near 10 kHz no longer holds back, steepens it further. The datasheet
draws the same curves from CI's run.

.. list-table::
   :header-rows: 1

   * - Offset
     - typical (dBc/Hz)
     - slow_cold (dBc/Hz)
     - fast_hot (dBc/Hz)
   * - 10 kHz
     - -44.9
     - -51.7
     - -43.6
   * - 100 kHz
     - -83.9
     - -90.5
     - -82.0
   * - 300 kHz
     - -100.6
     - -105.3
     - -99.2
   * - 1 MHz
     - -115.3
     - -117.9
     - -114.5
   * - 3 MHz
     - -127.1
     - -128.9
     - -126.2
   * - 10 MHz
     - -139.7
     - -141.1
     - -138.7

A PLL's loop suppresses the VCO's phase noise inside its bandwidth, so the figures below about 1 MHz matter to
the loop's design rather than to the output.

Transistor check of the conversion
----------------------------------

Run: ``make tail-fm`` on the tree of commit e572b54, outside CI (about 10 minutes for the three corners side by
side). It calibrates as the model's transient does, then from 750 ns drives a 2 MHz sine of 0.2 mA peak into the
tail node and reads the frequency deviation from the zero-crossing periods of the tank voltage, fitted to a sine
at 2 MHz. Source: extracted core, transistor transient. This is apart from the model's own step, which it checks.

.. list-table::
   :header-rows: 1

   * - Corner
     - modulated, df/dI_T (MHz/mA), phase
     - model's step, df/dI_T (MHz/mA)
   * - typical
     - -8.98, -1.8 deg
     - -9.19
   * - slow_cold
     - -3.95, -3.3 deg
     - -4.35
   * - fast_hot
     - -10.50, -1.5 deg
     - -10.57

The modulated figure lies within 2% of the step at typical and fast_hot and 9% below it at slow_cold, so the step
overstates the conversion there, if anything. The small lag is the varactor gates' pole near 4 MHz.

Phase noise against tail code
-----------------------------

Run: the same sweep. For every code from the floor code 6 to 31 it runs a 130 ns transient at that fixed code
(band 8, mid vtune) for V0 over the last 30 ns, and the tail DAC's .noise for I_T, the tail noise at 2 f0 and at
every offset. The tank, gamma, the harmonics and every sensitivity (df/dI_T among them) stay those of the
calibrated code at typical. The sweep writes ``code_sweep.json``, from which the datasheet draws its curve.

.. list-table::
   :header-rows: 1

   * - Code
     - I_T (mA)
     - V0 (V)
     - F
     - thermal (dBc/Hz)
     - tail (dBc/Hz)
     - L(1 MHz) (dBc/Hz)
   * - 6
     - 3.08
     - 0.556
     - 11.95
     - -117.44
     - -121.91
     - -114.98
   * - 7
     - 3.59
     - 0.655
     - 13.00
     - -118.50
     - -121.19
     - -115.37
   * - 8
     - 4.10
     - 0.757
     - 14.65
     - -119.24
     - -120.54
     - -115.52
   * - 9
     - 4.62
     - 0.853
     - 15.76
     - -119.96
     - -119.97
     - -115.61
   * - 10
     - 5.13
     - 0.946
     - 16.91
     - -120.55
     - -119.45
     - -115.62
   * - 11
     - 5.64
     - 1.033
     - 17.94
     - -121.06
     - -118.99
     - -115.57
   * - 12
     - 6.16
     - 1.116
     - 19.19
     - -121.43
     - -118.56
     - -115.46
   * - 13 (calibrated)
     - 6.67
     - 1.195
     - 20.09
     - -121.83
     - -118.16
     - -115.35
   * - 14
     - 7.18
     - 1.270
     - 20.94
     - -122.18
     - -117.79
     - -115.23
   * - 15
     - 7.69
     - 1.345
     - 21.70
     - -122.52
     - -117.44
     - -115.10
   * - 16
     - 8.20
     - 1.422
     - 21.84
     - -122.98
     - -117.10
     - -114.97
   * - 17
     - 8.71
     - 1.491
     - 22.55
     - -123.25
     - -116.79
     - -114.82
   * - 18
     - 9.21
     - 1.559
     - 23.38
     - -123.48
     - -116.49
     - -114.66
   * - 19
     - 9.72
     - 1.624
     - 24.23
     - -123.68
     - -116.21
     - -114.50
   * - 20
     - 10.22
     - 1.687
     - 25.22
     - -123.84
     - -115.95
     - -114.34
   * - 21
     - 10.72
     - 1.748
     - 26.23
     - -123.98
     - -115.69
     - -114.17
   * - 22
     - 11.22
     - 1.808
     - 27.30
     - -124.10
     - -115.45
     - -114.01
   * - 23
     - 11.72
     - 1.866
     - 28.41
     - -124.20
     - -115.21
     - -113.85
   * - 24
     - 12.21
     - 1.923
     - 29.53
     - -124.29
     - -114.99
     - -113.69
   * - 25
     - 12.70
     - 1.978
     - 30.70
     - -124.36
     - -114.77
     - -113.54
   * - 26
     - 13.19
     - 2.031
     - 31.89
     - -124.43
     - -114.56
     - -113.39
   * - 27
     - 13.67
     - 2.084
     - 33.07
     - -124.50
     - -114.37
     - -113.24
   * - 28
     - 14.16
     - 2.136
     - 34.23
     - -124.56
     - -114.17
     - -113.09
   * - 29
     - 14.64
     - 2.186
     - 35.41
     - -124.62
     - -113.99
     - -112.95
   * - 30
     - 15.12
     - 2.236
     - 36.55
     - -124.67
     - -113.81
     - -112.82
   * - 31
     - 15.59
     - 2.285
     - 37.69
     - -124.73
     - -113.64
     - -112.68

The thermal term keeps falling with code, but the tail's indirect FM grows with I_T, since the units' flicker
current grows with it while df/dI_T is held at the calibrated code's value. The total is flat within 0.3 dB from
code 7 to 14, lowest at code 10 (-115.6 dBc/Hz), and the calibrated code gives up 0.3 dB against it. That flat
bottom rests on one sensitivity for every code; the real df/dI_T changes with amplitude, so the sweep says no more
than that the calibrated code lies in the flat part.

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
