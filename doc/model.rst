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

Run: ``make model-sweep`` on commit c541456, 2026-12-25, whose first step runs ``signoff sim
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
     - 23.0 / 51.8 / 20.4 / 1.9 / 2.9
     - 37.6 / 19.3 / 35.3 / 3.0 / 4.7
     - 22.3 / 54.4 / 18.6 / 1.9 / 2.8
   * - tail noise at 1 MHz (nA/sqrt(Hz)), filter resistor's share (%)
     - 0.193, 19.0
     - 0.192, 15.0
     - 0.189, 25.2
   * - df/dI_T (MHz/mA)
     - -8.90
     - -4.07
     - -10.36
   * - df/dvvar / df/dvtune / df/dvdd, settled (MHz/V)
     - -83.2 / 99.4 / -13.3
     - -86.6 / 103.0 / -5.5
     - -81.9 / 98.6 / -16.5
   * - allowed at 1 MHz: vdd / vtune / vvar (nV/sqrt(Hz)), iref (pA/sqrt(Hz))
     - 31.7 / 17.9 / 22.0, 289
     - 33.9 / 17.3 / 21.3, 749
     - 31.2 / 18.1 / 22.1, 210
   * - model frequency error, %, at most 1
     - +0.22
     - +0.19
     - +0.22
   * - transient frequency (GHz)
     - 2.4487
     - 2.3288
     - 2.5692
   * - tank f0 / model frequency (GHz)
     - 2.4311 / 2.4541
     - 2.3033 / 2.3332
     - 2.5682 / 2.5747
   * - Groszkowski shift / reactive term (ppm)
     - -612 / +10076
     - -509 / +13499
     - -764 / +3301
   * - core capacitance (pair, bank and routes), small-signal / driven at V0 (fF)
     - 708.1 / 647.7
     - 782.4 / 702.8
     - 638.3 / 610.7
   * - tank loss, %: inductor / core / varactor / buffer and detector
     - 86.1 / 12.7 / 0.7 / 0.6
     - 85.2 / 13.6 / 0.6 / 0.5
     - 86.1 / 12.5 / 0.8 / 0.6
   * - landing code, I_T (mA), V0 (V)
     - 13, 6.67, 1.186
     - 13, 6.59, 1.058
     - 13, 6.73, 1.285
   * - F (pair term, tail term)
     - 19.8 (3.08, 14.8)
     - 18.8 (3.03, 13.7)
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
     - -52.0
     - -43.6
   * - 100 kHz
     - -83.7
     - -90.7
     - -81.8
   * - 300 kHz
     - -100.6
     - -105.5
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

Run: ``make tail-fm`` on commit c541456, 2026-12-25, outside CI (about 13 minutes for the three corners side by
side). It calibrates as the model's transient does, then from 750 ns drives a 2 MHz sine of 0.2 mA peak into the
tail node and reads the frequency deviation from the zero-crossing periods of the tank voltage, fitted to a sine
at 2 MHz. Source: the assembled core extracted, transistor transient. This is apart from the model's own step,
which it checks; the step's column is the model's df/dI_T of the same commit (results above).

.. list-table::
   :header-rows: 1

   * - Corner
     - modulated, df/dI_T (MHz/mA), phase
     - model's step, df/dI_T (MHz/mA)
   * - typical
     - -8.71, -1.8 deg
     - -8.90
   * - slow_cold
     - -3.68, -3.5 deg
     - -4.07
   * - fast_hot
     - -10.32, -1.5 deg
     - -10.36

The modulated figure lies within 2% of the step at typical and fast_hot and 10% below it at slow_cold, so the step
overstates the conversion there, if anything. The small lag is the varactor gates' pole near 4 MHz. On the three
blocks extracted apart (commit e572b54) the same check gave -8.98, -3.95 and -10.50 MHz/mA against steps of -9.19,
-4.35 and -10.57.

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
     - 0.552
     - 11.76
     - -117.48
     - -122.13
     - -115.07
   * - 7
     - 3.59
     - 0.650
     - 12.82
     - -118.52
     - -121.39
     - -115.46
   * - 8
     - 4.10
     - 0.752
     - 14.32
     - -119.31
     - -120.75
     - -115.64
   * - 9
     - 4.62
     - 0.847
     - 15.44
     - -120.02
     - -120.17
     - -115.73
   * - 10
     - 5.13
     - 0.940
     - 16.58
     - -120.61
     - -119.65
     - -115.74
   * - 11
     - 5.64
     - 1.027
     - 17.66
     - -121.11
     - -119.17
     - -115.69
   * - 12
     - 6.16
     - 1.110
     - 18.86
     - -121.50
     - -118.73
     - -115.59
   * - 13
     - 6.67
     - 1.189
     - 19.83
     - -121.88
     - -118.33
     - -115.48
   * - 14
     - 7.18
     - 1.265
     - 20.77
     - -122.22
     - -117.95
     - -115.35
   * - 15
     - 7.69
     - 1.340
     - 21.63
     - -122.54
     - -117.59
     - -115.21
   * - 16
     - 8.20
     - 1.417
     - 22.28
     - -122.90
     - -117.26
     - -115.08
   * - 17
     - 8.71
     - 1.487
     - 23.03
     - -123.17
     - -116.94
     - -114.92
   * - 18
     - 9.21
     - 1.554
     - 23.85
     - -123.41
     - -116.64
     - -114.76
   * - 19
     - 9.72
     - 1.620
     - 24.74
     - -123.61
     - -116.35
     - -114.60
   * - 20
     - 10.22
     - 1.683
     - 25.68
     - -123.78
     - -116.08
     - -114.44
   * - 21
     - 10.72
     - 1.744
     - 26.69
     - -123.92
     - -115.82
     - -114.27
   * - 22
     - 11.22
     - 1.804
     - 27.74
     - -124.04
     - -115.57
     - -114.11
   * - 23
     - 11.72
     - 1.862
     - 28.83
     - -124.15
     - -115.33
     - -113.95
   * - 24
     - 12.21
     - 1.919
     - 29.84
     - -124.26
     - -115.10
     - -113.79
   * - 25
     - 12.70
     - 1.973
     - 30.97
     - -124.35
     - -114.88
     - -113.63
   * - 26
     - 13.19
     - 2.027
     - 32.09
     - -124.42
     - -114.67
     - -113.48
   * - 27
     - 13.68
     - 2.080
     - 33.22
     - -124.50
     - -114.47
     - -113.33
   * - 28
     - 14.16
     - 2.132
     - 34.32
     - -124.57
     - -114.27
     - -113.19
   * - 29
     - 14.64
     - 2.181
     - 35.44
     - -124.63
     - -114.09
     - -113.04
   * - 30
     - 15.12
     - 2.232
     - 36.55
     - -124.69
     - -113.90
     - -112.90
   * - 31
     - 15.59
     - 2.280
     - 37.65
     - -124.75
     - -113.73
     - -112.77

The thermal term keeps falling with code, but the tail's indirect FM grows with I_T, since the units' flicker
current grows with it while df/dI_T is held at the calibrated code's value. The total is flat within 0.4 dB from
code 7 to 14, lowest at code 10 (-115.7 dBc/Hz), and the calibrated code gives up 0.26 dB against it. That flat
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
