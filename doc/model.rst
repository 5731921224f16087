Phase-noise model
=================

The phase noise of krivco is an estimate. ngspice has no periodic noise analysis, so we take the oscillator's
parameters from AC, .noise and transient runs of the circuit, with the assembled core (pair, tail DAC and bank in
one cell) extracted, and put them into Leeson's form with the noise factor of Rael and Abidi ("Physical Processes
of Phase Noise in Differential LC Oscillators", sections "Thermally Induced Phase Noise" and "Proving Leeson's
Hypothesis"), plus their indirect FM (section "Fundamental Sources of FM in Oscillators"): every low-frequency
noise that moves the frequency. The indirect FM holds the tail's flicker, which sets the phase noise at 1 MHz.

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

Run: ``make model-sweep`` on the tree of commit 0bf59c2, 2026-12-25, whose first step runs ``signoff sim
signoff/krivco.toml model --corner CORNER`` at each corner side by side (about 13 minutes each). Source: model
estimates from the assembled core's extraction (pair, tail DAC, bank and the routes between them in one cell), the
rest of the circuit from its schematic. The CI run in the README gives the same rows from signoff's own run of the
bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - L(1 MHz), dBc/Hz, at most -112 (stretch -118 at typical)
     - -115.5
     - -118.0
     - -114.5
   * - L(100 kHz) / L(10 MHz), dBc/Hz
     - -83.7 / -139.8
     - -90.7 / -141.2
     - -81.8 / -138.8
   * - thermal term alone at 1 MHz, dBc/Hz
     - -121.9
     - -122.3
     - -121.1
   * - share at 1 MHz, %: thermal / tail / gates / vvar / vtune
     - 23.0 / 51.9 / 20.3 / 1.9 / 2.9
     - 37.5 / 19.5 / 35.3 / 3.0 / 4.7
     - 22.3 / 54.4 / 18.6 / 1.9 / 2.8
   * - tail noise at 1 MHz (nA/sqrt(Hz)), filter resistor's share (%)
     - 0.193, 19.0
     - 0.192, 15.0
     - 0.189, 25.2
   * - df/dI_T (MHz/mA)
     - -8.91
     - -4.09
     - -10.36
   * - df/dvvar / df/dvtune / df/dvdd, settled (MHz/V)
     - -83.0 / 99.4 / -13.3
     - -86.8 / 103.3 / -5.1
     - -81.9 / 98.7 / -16.4
   * - allowed at 1 MHz: vdd / vtune / vvar (nV/sqrt(Hz)), iref (pA/sqrt(Hz))
     - 31.6 / 17.9 / 22.0, 289
     - 34.1 / 17.2 / 21.3, 744
     - 31.1 / 18.0 / 22.1, 210
   * - model frequency error, %, at most 1
     - +0.22
     - +0.19
     - +0.22
   * - transient frequency (GHz)
     - 2.4487
     - 2.3287
     - 2.5692
   * - tank f0 / model frequency (GHz)
     - 2.4311 / 2.4541
     - 2.3033 / 2.3331
     - 2.5682 / 2.5748
   * - Groszkowski shift / reactive term (ppm)
     - -612 / +10061
     - -509 / +13454
     - -764 / +3305
   * - core capacitance (pair, bank and routes), small-signal / driven at V0 (fF)
     - 708.1 / 647.6
     - 782.4 / 702.7
     - 638.2 / 610.7
   * - tank loss, %: inductor / core / varactor / buffer and detector
     - 86.0 / 12.7 / 0.7 / 0.6
     - 85.2 / 13.7 / 0.6 / 0.5
     - 86.1 / 12.5 / 0.8 / 0.6
   * - landing code, I_T (mA), V0 (V)
     - 13, 6.67, 1.186
     - 13, 6.59, 1.058
     - 13, 6.73, 1.285
   * - F (pair term, tail term)
     - 19.8 (3.08, 14.8)
     - 18.7 (3.04, 13.7)
     - 20.2 (3.39, 14.8)

The phase_noise row holds at every corner, with 2.5 dB to spare at fast_hot. The stretch row (-118 dBc/Hz at
typical) is missed by 2.5 dB. At typical and fast_hot the tail's indirect FM is half the total, and almost all of
it is the mirror units' own flicker (0.17 of the 0.19 nA/sqrt(Hz) at 1 MHz on the schematic), which the gate-line
filter cannot reach. The two varactor gates' 19 kohm bias resistors come next, about -122 dBc/Hz together. At
slow_cold df/dI_T is less than half, so the gates and the thermal term lead there.

Against the sweep of the three blocks extracted apart (commit e572b54), the assembled core moves L(1 MHz) by less
than 0.2 dB at every corner and the transient's frequency down by 8.5 MHz at typical, with the tank routes and the buffer's pair of twice
the width (not run apart).
With the pair and the bank in one extracted cell the model reads their capacitance together, and their loss from a
second AC run at code 0 (design notes, section "Assembled core and repairs").

The reactive term closes the frequency: the pair's capacitance in the oscillation is half of its balanced value or
less, because each device is off for part of the cycle and the tail is commutated at 2 f0, so the oscillation runs
faster than the small-signal tank. Attempt 4 of the frequency record (doc/attempts/model_frequency.rst) has the
figures of each block's shift, from the blocks extracted apart.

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
     - -51.9
     - -43.6
   * - 100 kHz
     - -83.7
     - -90.7
     - -81.8
   * - 300 kHz
     - -100.6
     - -105.4
     - -99.1
   * - 1 MHz
     - -115.5
     - -118.0
     - -114.5
   * - 3 MHz
     - -127.2
     - -128.9
     - -126.3
   * - 10 MHz
     - -139.8
     - -141.2
     - -138.8

A PLL's loop suppresses the VCO's phase noise inside its bandwidth, so the figures below about 1 MHz matter to
the loop's design rather than to the output.

Transistor check of the conversion
----------------------------------

Run: ``make tail-fm`` on the tree of commit e572b54, outside CI (about 10 minutes for the three corners side by
side). It calibrates as the model's transient does, then from 750 ns drives a 2 MHz sine of 0.2 mA peak into the
tail node and reads the frequency deviation from the zero-crossing periods of the tank voltage, fitted to a sine
at 2 MHz. Source: the pair, tail DAC and bank extracted apart, transistor transient. This is apart from the
model's own step, which it checks. It was not run again on the assembled core, whose model step reads -8.91,
-4.09 and -10.36 MHz/mA (results above); the table keeps the step of the same commit beside it.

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
     - 0.543
     - 11.81
     - -117.32
     - -122.12
     - -114.98
   * - 7
     - 3.59
     - 0.639
     - 12.87
     - -118.37
     - -121.38
     - -115.38
   * - 8
     - 4.10
     - 0.740
     - 14.37
     - -119.16
     - -120.74
     - -115.58
   * - 9
     - 4.62
     - 0.835
     - 15.49
     - -119.88
     - -120.16
     - -115.68
   * - 10
     - 5.13
     - 0.926
     - 16.64
     - -120.47
     - -119.64
     - -115.69
   * - 11
     - 5.64
     - 1.013
     - 17.71
     - -120.98
     - -119.16
     - -115.65
   * - 12
     - 6.16
     - 1.096
     - 18.93
     - -121.37
     - -118.72
     - -115.55
   * - 13 (calibrated)
     - 6.67
     - 1.174
     - 19.91
     - -121.75
     - -118.31
     - -115.44
   * - 14
     - 7.18
     - 1.249
     - 20.87
     - -122.09
     - -117.93
     - -115.32
   * - 15
     - 7.69
     - 1.323
     - 21.74
     - -122.41
     - -117.58
     - -115.18
   * - 16
     - 8.20
     - 1.400
     - 22.42
     - -122.77
     - -117.24
     - -115.05
   * - 17
     - 8.71
     - 1.469
     - 23.16
     - -123.04
     - -116.93
     - -114.90
   * - 18
     - 9.22
     - 1.536
     - 23.96
     - -123.28
     - -116.63
     - -114.74
   * - 19
     - 9.72
     - 1.601
     - 24.82
     - -123.49
     - -116.34
     - -114.58
   * - 20
     - 10.22
     - 1.664
     - 25.75
     - -123.66
     - -116.07
     - -114.42
   * - 21
     - 10.73
     - 1.724
     - 26.74
     - -123.81
     - -115.81
     - -114.25
   * - 22
     - 11.23
     - 1.783
     - 27.77
     - -123.94
     - -115.56
     - -114.09
   * - 23
     - 11.72
     - 1.841
     - 28.85
     - -124.05
     - -115.32
     - -113.93
   * - 24
     - 12.22
     - 1.897
     - 29.85
     - -124.16
     - -115.09
     - -113.77
   * - 25
     - 12.71
     - 1.951
     - 30.97
     - -124.25
     - -114.87
     - -113.62
   * - 26
     - 13.20
     - 2.004
     - 32.09
     - -124.33
     - -114.65
     - -113.46
   * - 27
     - 13.69
     - 2.056
     - 33.22
     - -124.40
     - -114.45
     - -113.31
   * - 28
     - 14.17
     - 2.108
     - 34.32
     - -124.47
     - -114.25
     - -113.17
   * - 29
     - 14.65
     - 2.157
     - 35.44
     - -124.53
     - -114.06
     - -113.02
   * - 30
     - 15.13
     - 2.206
     - 36.56
     - -124.59
     - -113.88
     - -112.88
   * - 31
     - 15.61
     - 2.254
     - 37.66
     - -124.65
     - -113.71
     - -112.75

The thermal term keeps falling with code, but the tail's indirect FM grows with I_T, since the units' flicker
current grows with it while df/dI_T is held at the calibrated code's value. The total is flat within 0.4 dB from
code 7 to 14, lowest at code 10 (-115.7 dBc/Hz), and the calibrated code gives up 0.25 dB against it. That flat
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
