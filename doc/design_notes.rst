Design notes
============

Each entry is a failure met while the circuit was brought up, repaired and drawn, with its cause and the fix that
the design or bench now carries. Figures come from schematic simulations through ``signoff sim`` unless the entry says otherwise.

Oscillator core
---------------

- **Start-up does not wait for the kick.** At full code the differential mode grows with a time constant near
  0.2 ns, so the startup bench oscillates from the solver's residue within a few nanoseconds of the enable edge,
  well before the 10 mV kick 30 ns later. The kick is kept as the plan places it, and t90 is counted from en.
  A physical tank is seeded the same way by device noise, so the figure stands, but it is a bound on the growth
  and the tail's turn-on, not a measure of the kick.
- **A dead oscillator passed the start-up figure.** With no oscillation the final amplitude is zero, so every
  cycle reached "90% of final" and t90 read 0.24 ns. The measurement now needs 0.1 V of final amplitude to call it
  oscillation, and otherwise reports the run length after enable as the least t90, which fails the row.
- **Tank loss is lower than the plan assumed.** The first run landed near code 12 (6.2 mA) for 0.65 vdd at band 8,
  not 14 to 17, because the tank's parallel resistance is higher than the 130 ohm per side of the phase-noise
  budget. One LSB is then about 9% of amplitude rather than 7%, which eats into the amplitude margin.
- **The top band needs less than the floor code.** Calibrated at band 0 with vtune high, every trial passed down to
  the floor code 8, so the search landed on the floor and the cal measurement stopped because no failing trial
  bracketed the trip. The amplitude there is still within 3% of target, because code 8 only just passes. The trip
  error is now printed only where the trials bracket it, and the amplitude row is judged as before.
- **Full code in the top band overstresses the pair.** Trial 0 at band 0 and fast_hot reached 3.57 V gate to drain
  on the pair and -0.44 V on the off bank drains (cal bench at the top band edge), against the 2.5 V that the plan
  accepted for 200 ns. At band 8 and slow_cold the startup bench shows 2.72 V. Nothing is changed yet; the case stays
  on the pending list until trial 0 starts from a lower code or the swing is clamped.
- **Amplitude at a frozen code moves strongly with band.** At code 12 the amplitude ran from 0.93 V (band 15, low
  vtune) to 1.69 V (band 0, high vtune) at typical. A band change must be followed by a new calibration.

Amplitude detection
-------------------

- **Replica with an identical sink.** The followers' loss is about 0.1 V and does not scale with vdd, so a replica
  with the same sink gave -3.5% and +4.2% trip error at the supply-temperature crossings. The replica now runs two
  followers at four times a peak follower's average current.
- **Attenuator against the follower gate.** Small unit MIMs with a 4/1 follower moved the attenuation by 1 to 2%
  over the cap corners, because the gate capacitance does not follow the MIMs. A 3/0.5 follower with larger MIMs of
  equal perimeter-to-area ratio holds it within 1%.
- **Slow droop.** A 0.41 pF hold at 3.8 uA drooped 7.5 mV/ns. A 102 fF hold with a 102 fF filter gives 14 to 17 mV/ns.
- **Hold ripple.** 3 to 4 mV of ripple made the trip depend on where the strobe fell in the cycle. An 11 kohm and
  102 fF filter before the comparator brings it to 0.2 mV.
- **Detector mismatch over its budget.** A 60-seed scratch run at typical gave 1.1% of the trip at one sigma for the
  followers, sinks and divider, so 3.3% at three sigma against the 2% budget for detector and comparator together.
  The follower area is capped by the 0.03 pF tank-load limit and by tracking over the cap corners. The ten
  amplitude_mismatch samples stay within -3.7% and +5.2%, so the row holds, but the budget is not met.
- **Comparator offset.** The kit's pfet mismatch is 5.9 mV um, not the 5 mV um first assumed, and the cross-coupled
  PMOS add their own mismatch at about 0.16 of its value. The input pair is 420/0.15 a side and the cross-coupled PMOS
  20 um, which gave 1.13 mV sigma in 40 fixed-seed samples at typical (scratch runs).
- **Comparator headroom.** The PMOS input needs about 0.95 V between vdd and its common mode at slow_cold to resolve
  in 2 ns. At a fixed 0.8 V common mode it took 3.7 ns. The bench follows the detector's output level over corners.

Logic and co-simulation
-----------------------

- **Unknown input band clocked the FSM twice.** An adc_bridge reports an unknown state between in_low and in_high,
  and Icarus takes 0 to x and x to 1 as two rising edges. Every input bridge has a single threshold at vdd/2.
- **No reset at time zero.** en is low before Icarus starts, so the asynchronous reset sees no falling edge and the
  flops stay unknown until the first clock edge. The benches hold en low across that edge.
- **Clock edges stalled the transient.** With the whole analog block attached, ngspice stopped with "timestep too
  small" on the clock source at the first clock edge after the enable, whatever the edge time or integration method.
  A charge tolerance of 1e-16 (default 1e-14) in the simulator options cleared it, and the clock now starts with a
  rising edge at time zero as the FSM bench does.
- **The logic bench failed its own clock pause.** Held high, the clock stopped on a rising edge, and the bench took
  the state it then watched in the same time step as that edge, before the FSM's nonblocking updates. Every sample
  of the pause then differed from it, and the first run counted 1056 failed checks on a correct FSM. The bench now
  takes the held state 0.1 ns after the edge.

Repairs of the first circuit
----------------------------

- **Larger followers moved the trip by 9%.** The 7 um2 followers that bring the random trip error down add about
  25 fF at the crest, against 6 fF before. With the old 77 fF and 39 fF attenuator the gate saw about 0.56 of the
  tank swing instead of 0.63, and the trip rose out of the detector bench's sweep (typical). The coupling MIM is now
  two 77 fF units and the bottom MIM 70 fF, which gives 0.65 at the gate and about 55 fF on each tank node.
- **The divider could not place the trip.** One of the 50 units moves the trip by about 5% of the amplitude. The
  string now has 100 half-length units, typed out by ``analog/krivco_divider.py``, with vtrip at 67 of them, and the
  bottom MIM trims what a unit cannot.
- **Comparator kickback on the detector's filters.** With the real comparator as its load, each strobe kicks peak
  and ref by a few hundred millivolts, which the 11 kohm filters return within about 20 ns. The 102 fF filter
  capacitors are small against the comparator's 0.3 to 0.55 pF inputs, so the droop after trial 0 is set by the
  whole 0.6 pF. The peak side's sink is now twice the area and current (7.6 uA), for about 15 mV/ns of droop and
  40 to 44 ns to settle within 1% of the trip after a 0.4 V fall (detector bench, every corner), against the
  75 ns to the strobe.
- **Four replica sinks cost simulation time.** The replica's four series stacks of eight devices are one stack
  of four times the width, which has the same area, current and matching and 27 fewer devices.
- **The trip spreads over corners.** On the detector bench the trip is 0.603, 0.615 and 0.626 of the supply at
  slow_cold, typical and fast_hot. The gate capacitance does not follow the MIM corners and the followers' loss
  does not scale with the supply. 30 mV of second-harmonic common mode lowers it by 2.7 to 3.6% more.
- **A band source stalled the solver at a code step.** With a 10 ps step ceiling the cal bench stopped at
  slow_cold with "timestep too small" on the branch of an ideal band source that fed a kit buffer's gate directly,
  at the clock edge of a code step. The band sources now reach the buffers through 1 kohm, as every other input
  does.
- **A looser charge tolerance stalls it too.** chgtol of 1e-14 (the default) cut the cal bench's iterations by a
  third, but stopped with "timestep too small" at a code step, so 1e-16 stays.

- **The floor code capped the amplitude at band 0.** At ff, 1.62 V and 100 C (crossing run) every trial passed down
  to the floor code 8 in band 0, which left the amplitude at +10.2%, since one code there is about 12% of the
  amplitude. The floor on the benches is now 6. Code 6 still starts the oscillator in band 15 at slow_cold, the
  case with the least gm (t90 22 ns, 0.37 V, project row startup_floor_band_15).
- **The comparator bench's common mode was a straight line in vdd.** Fitted between slow_cold and fast_hot, it put
  1.25 V on the PMOS inputs at ss, 1.98 V and -20 C, where the comparator took 7.7 ns. The bench now takes its
  common mode from a copy of the detector's replica (two 7/1 followers on 30 uA from 0.67 vdd), 0.29 to 0.56 V
  over the corners and crossings, and the comparator resolves in 0.34 to 0.80 ns.
- **An on bank switch saw the supply plus its plates' dip.** After calibration an on switch holds its gate at vdd
  while its plates, resting at vss through the off-bias resistors, swing about 30 mV below ground with the tank's
  common mode, so its gate to plate reached 2.01 V at a 1.98 V supply (CI run of bf00a87, fast_hot, band 8 and
  band 15). A wider switch does not help, since it shorts only the difference of the two plates. The inverters that
  bias the plates now pull an on bit's plates to a divider tap at 0.04 vdd (v04) instead of vss, which costs 4% of
  the on switch's gate drive. Cal bench at fast_hot, extracted core with the redrawn bank: 1.932 V at band 8 and
  1.931 V at band 15, plates no lower than +50 mV; the amplitude error moved from +1.38% to +1.05% and pushing
  from 1.15 to 1.30 MHz/V, on the same landing code 13. The off switches stay below 1.81 V. The detector bench,
  which places the divider itself, still had the old port list in the first CI run after the change (a59dd8a) and
  gave no figures; it now takes the new tap as well.
- **Cal and tune did not get twice as fast.** A 10 ps step ceiling (from 5 ps) and a cal run of 0.96 us (from
  1.15 us, since trial 0 is now 100 ns) cut the cal bench's CPU time by a factor of 1.2 and left tune's unchanged,
  because with a charge tolerance of 1e-16 the solver's own steps near 6 ps set the pace. Relaxing the tolerance
  stalls the solver (entry above), and a ceiling that the solver actually reaches moves the output frequency by
  3.5 MHz (10 ps with chgtol 1e-14), the trapezoidal rule's phase error of about (wh)^2/12. The figures at both
  settings, typical, first circuit, one run each through ``signoff sim``:

  ============================== ================ ================
  Figure                         5 ps, 1.15 us    10 ps, 0.96 us
  ============================== ================ ================
  amp_err_pct band 8 / 0 / 15    3.94 / -2.30 /   3.85 / -2.41 /
                                 2.25             2.13
  f_out_ghz band 8 / 0 / 15      2.4968 / 2.9011  2.4959 / 2.9001
                                 / 2.2326         / 2.2310
  pushing_mhz_per_v 8 / 0 / 15   1.49 / 14.4 /    1.34 / 15.2 /
                                 10.2             8.6
  power_mw                       15.887           15.888
  tune f_low / f_high (GHz)      2.2418 / 2.8641  2.2403 / 2.8635
  tune overlap_mhz               40.42            40.54
  CPU, three cal runs / tune     1247 s / 728 s   1036 s / 749 s
  ============================== ================ ================

- **Magic's extraction simulated five times slower.** Every finger of the drawn core came out as a device of its
  own (988 in the tail DAC, 68 in the bank, 34 in the pair), and the startup bench ran for more than 11 minutes
  where the schematic took about 2. ``krivco/fingers.py`` folds each set of fingers that share their nets, model and
  length into one device of the summed width and junctions, keeping every extracted capacitor, and the
  configurations simulate that netlist (``make extract``). The startup bench with the folded core takes 3.5 CPU
  minutes at slow_cold.

Tail DAC
--------

- **Plain steering still kicked the gate line at enable.** With every bit steered to the tail or to a dump node on
  a replica of the pair, code steps left the line alone, but at enable the 31 units leave triode at 0 V for
  saturation and hand about 0.58 pC to the line, +53 mV. Each bit now has a cancel MIM (2^k parts of 0.41 pF) from
  the line to a node that rests one threshold below vdd and is pulled down by that bit's own on signal.
- **One cancel capacitor timed by an inverter chain did not follow the bits.** It left +16 mV at fast_hot, because
  the MSB's drains rise 0.3 ns after the others. The per-bit pull-downs above replaced it.
- **The replicas and switch gates drew 11% more supply in the enable nanosecond.** The dump replicas' gate rises
  over about 5 ns through a weak pull-up, and the MSB is enabled a little later than the other bits.
- **A leaving bit dropped the tail.** A 15% tail dip on the step from code 15 to 23 at slow_cold came from a bit
  whose current moved to its dump as soon as its off switch conducted. The off pull-ups are four times weaker than
  the on ones, so a bit always has a path and changes sides make-before-break.
- **Still open at fast_hot.** The enable surge is 18.7% and a code step moves the line by 5.5 mV (dac_steps bench,
  extracted DAC), because the cancel nodes' rest level, one threshold below vdd, does not follow the 0.81 V rise of
  the drains there, and the tail rises 0.35 V from code 31 to 15. A cascode or a rest level that tracks the drains
  would be needed; both rows are pending.
- **The detector's sinks dip nbias at enable.** Their en-gated stacks pull about 10 mV from nbias when en rises,
  which sags the gate line by 7 to 9 mV a few nanoseconds later. The larger line capacitor and a slight
  under-cancellation offset it here; the detector's sinks staying biased while en is low would remove it.
- **Layout.** Magic's licon.9 asks 0.235 um from a pfet's poly contact to p+, more than parts.nfet gives, so the
  DAC's pfets use a 0.24 um bar gap. The unit array's centre was more than 15 um from a tap (LU.2), so tap rows
  run between the unit rows. res_high_po at l=0.5 left a 10 nm sliver of body in Magic, so XRF is l=0.51.
- **The reference diode's flicker ruled the tail's noise.** With the line fed from the diode through 100 ohm, the
  tail DAC's output noise at 1 MHz was 1.42 nA/rtHz at typical, 98% from the 10/0.5 diode mirrored about 67 times,
  and with df/dI_T near -9 MHz/mA its indirect FM alone put L(1 MHz) near -101 dBc/Hz. Once done is high the line
  now hears the diode through 1 Mohm of res_high_po, a pole near 10 kHz, and a bypass gate closes it again during
  the search so that every trial still settles in its 100 ns.
- **A standard bypass gate was too weak at slow_cold.** The line sits at 0.77 to 0.85 V, so a 10/0.15 nfet and
  10/0.15 pfet in parallel gave 7.3 kohm at slow_cold against the diode's 1.06 kohm (DC run of the gate alone at
  each corner, 10 uA through it). Low-threshold devices of 20 um each give 670 ohm at slow_cold, 93 ohm at typical
  and 65 ohm at fast_hot, and with done high both are off by 0.8 V or more, so the line leaks under 1 pA at
  fast_hot. Going in at done, the gate moves the line by 0.3 mV (dac_steps, schematic, fast_hot).
- **Filter and unit sizes from the noise, not the pole.** A .noise run of the DAC schematic alone at code 13, tail
  held at 0.976 V, typical, gave 0.191 nA/rtHz at 1 MHz with 1 Mohm (units' own flicker 0.173, the resistor
  0.081) and 0.182 with 2 Mohm, so the resistor stays at 1 Mohm. Units of twice the area (73/0.707) gave 0.149 and
  of four times (103.2/1.0) 0.114, but they take that much more charge from the line at enable, which the
  cancellation and the dac_steps rows are built around, so the units keep 51.6/0.5.
- **Pushing rose once the line was filtered.** At typical on the extracted core the cal bench now reads 13.5 MHz/V
  against 2.1 before. Whatever a supply step couples onto the gate line is no longer pulled back by the diode
  within nanoseconds but held by the filter; which capacitance couples it was not traced. The row's limit is
  60 MHz/V, and the model's supply term counts the same path.
- **Currents in the drawn DAC.** Every bias and tail wire and via is now sized from its current with the kit's
  figures derated to 0.68 times for 100 C (Black's equation, exponent 2, 0.9 eV), and the script stops if any
  ratio exceeds 1; the worst is 0.90, the 0.6 um met2 drain tracks of bits 2 and 3 at 1.03 mA. The kit gives no
  figure for li1 or licon, so those are not rated. The centre row of the array carries less than half the current
  of the others, so its source rail is 0.9 um rather than 2 um and rises like the rest. On the resistance
  extraction the largest step is still 1.10 to 1.13 LSB, from code 15 to 16, because the rise bows up in the middle
  of each row and the common centroid does not cancel that shape.

Simulation time
---------------

- **A round step ceiling stopped the co-simulation.** With a charge tolerance of 1e-14 and a 7 ps ceiling the cal
  bench ran at the ceiling and stopped at 437.5 ns (typical) with "timestep too small" and a step of 8.75e-24 s. XSPICE
  cuts each step onto its next event with no lower bound, and on a regular grid of round steps an event time (a
  sample plus the bridges' 10 ps delays) can fall within rounding of the clock source's own breakpoint. The ceiling
  is now 7.13 ps, off the 10 ps grid of the benches' edges and delays. The same runs at slow_cold and
  fast_hot had passed, so a stall of this kind shows only in some runs.
- **Cal and tune are 1.36 and 1.34 times faster, not twice.** The charge tolerance of 1e-14 on the cal, tune and
  startup benches removes the rejected steps (25% of them at 1e-16), and the 7.13 ps ceiling then sets the pace.
  A ceiling of 10 ps moves the frequencies by about 2.8 MHz, the trapezoidal rule's phase error, against the 2 MHz
  allowed. The after-done windows could not be shortened either: the output frequency still creeps by 0.1 MHz
  between 150 and 200 ns after the supply step, which pushing needs settled. The startup bench, which needs no
  settled frequency, also ends at 250 ns instead of 400 ns and runs 3.9 times faster. Figures at typical, extracted
  core, one `signoff sim` run each on the same machine load, old deck (chgtol 1e-16, 10 ps) against new:

  ============================== ====================== ======================
  Figure                         1e-16, 10 ps           1e-14, 7.13 ps
  ============================== ====================== ======================
  cal amplitude per trial (V)    2.2877 / 1.5645 /      2.2873 / 1.5648 /
                                 1.1178                 1.1174
  peak - ref, trial 2 (mV)       +0.19 (pass)           0.00 (fail)
  landing code, amp_err_pct      12, -3.47              13, +3.35
  f_out at codes 31 / 18 / 12    2.38452 / 2.43130 /    2.38390 / 2.43045 /
  (GHz, same window)             2.45970                2.46043
  power_mw                       32.42                  32.46
  stress trial 0 / done (V)      2.391 / 1.827          2.391 / 1.829
  tune f_low / f_high (GHz)      2.21499 / 2.79861      2.21608 / 2.79788
  tune overlap_mhz               40.05                  40.30
  largest band-edge move (MHz)                          1.3 (band 14)
  startup t90 at slow_cold (ns)  6.650                  6.652
  wall time, cal / tune (s)      445 / 858              328 / 638
  ============================== ====================== ======================

  Every continuous figure moves by less than 1.3 MHz or 0.05% of amplitude. The landing code does not: code 12 at
  typical sits 0.2 mV above the trip at the strobe, so the new setting fails it and lands on 13, with the amplitude
  error moving from -3.5% to +3.3%. Both are within the 10% of the specification, and the mismatch samples show
  how far the landing moves with a millivolt at the comparator.

- **CI ran 31.5 minutes once the quiet tail landed.** The clean-clone run of commit 681005c took 1891 s on 8
  cores: the model bench's new runs and the DAC's resistance configuration added about 1900 CPU seconds, and the
  machine was busy to the end. The cal, tune and model transients are held at their step ceiling, so the ceiling
  of those decks is now 8.13 ps instead of 7.13 ps, still off the 10 ps grid. One cal run at typical on the same
  tree (`signoff sim signoff/krivco.toml cal --corner typical --samples 0`, 2026-12-24) took 11.7% fewer steps;
  the output frequency moved from 2.4572 to 2.4565 GHz (-0.7 MHz, inside the 2 MHz above), the amplitude error from
  +2.81% to +2.77%, pushing from 13.49 to 13.40 MHz/V, and the landing code stayed 13. The startup bench keeps
  7.13 ps, since it is short.

- **CI stayed above 30 minutes.** Three attempts, the first two measured by ``bash .ci/run`` on a clean clone on 8
  cores, the third on one bench: the 8.13 ps ceiling of the cal, tune and model transients (entry above; commit 0bf59c2, with the assembled core,
  its configuration and the band-change case added: 2055 s); the cal benches' charge tolerance of 1e-14 in the
  blocks' own benches, which shortened the bank's and core's tune runs inside CI from
  between 108 and 140 s to between 78 and 121 s and dac_steps at fast_hot from 298 to 228 s alone, with the tests run beside the sign-off runs (commit c541456: 2108 s, on a day when each cal run took
  about 15% longer than in the run before); and a divider with 44 fewer resistors in its rest strings, which ran
  the start-up bench at slow_cold in 112 s, as the full one did (same machine load, 2026-12-25, not kept). The
  CPU time of the c541456 run, 14657 s, is 30.5 minutes of all 8 cores even if packed without a gap, so no order
  of the runs meets the aim. What is left is work that repeats: the tune bench and the model's transient each
  calibrate at band 8 again, 0.7 us of the 1.82 and 1.48 us that they simulate at each corner, and the locked
  rows name those benches' figures. The CI time stays in signoff/pending as ci-time.

Phase-noise model
-----------------

Figures in this section come from the model bench with the pair, tail DAC and bank extracted, at typical unless
the entry names a corner.

- **The command bench's decks stopped on the DAC's folded dummy.** Run by hand, ngspice rejected the 318-finger
  dummy device of the extracted tail DAC with "could not find a valid modelname", while the same netlist runs in
  every deck bench. Signoff runs ngspice with a settings file of its own (HSPICE compatibility, one thread), which
  a command bench inherits through ``SPICE_USERINIT_DIR``. The bench relies on it, and ``make model-sweep`` takes
  the settings file of its own signoff run for the code runs that it makes outside signoff.
- **The tail rests far above the plan's 0.3 V.** The mean tail level in the calibrated oscillation is 0.98 V at
  typical. The tail DAC's noise is therefore taken with its output held at the transient's mean level rather than
  at a nominal one.
- **The tank's frequency is low against the transient.** The small-signal tank gives 2.4394 GHz against the
  transient's 2.4601 GHz (-0.85%), and 1.16% low at slow_cold with the Groszkowski shift. We tried a quasi-static
  describing function of the tank, 12 AC runs at differential levels V0 cos(theta) weighted by sin^2, which gave
  2.494 GHz (+1.4%) with the tail free, and 2.438 GHz, no better than small signal, with the tail held at its mean
  level. Neither is kept. The missing term is the pair's large-signal reactance, and the row stays pending.
- **Harmonics read low from interpolated samples.** Resampling the tank voltage onto a finer grid before the
  Fourier sums read a known 1.2 V fundamental 0.05% low, from linear interpolation between 5 ps samples. The sums
  now run over the simulated samples themselves, with only the two window ends interpolated.
- **The kit's pair is noisier than the budget.** .noise gives gamma near 1.7 for the 80/0.15 pair and a tail noise
  at 2 f0 equal to 74 mS of gm_bias, so F is 19 rather than 12. The estimate is -121.4 dBc/Hz, 2.5 dB above the
  plan's -124 dBc/Hz and still 9 dB inside -112.
- **A coil slip improves the estimate.** With each coil half entered as 2 nH (the planted fault) the model reads
  -124.9 dBc/Hz against -121.4 dBc/Hz, because the tank's parallel resistance rises with the inductance, so only a
  frequency row catches it. The fault is aimed at the bank's tune_high bench, one 200 ns run a corner. Its window
  of 100 cycles from 155 ns could not hold the slower oscillation, and the run gave no figure at all. It now times
  40 cycles: 1.98 GHz with the slip, and 2.8486 GHz clean at typical (2.849 GHz with 100 cycles).
- **A stimulus meant for the level above was silently dropped.** The bench joined its leaf blocks and the extra
  text without a line break before reading the subcircuit names, so a copy of krivco_analog with a current source
  on its tail was not seen, and ngspice kept the included one with only a warning. The first tail step read
  df/dI_T near zero. The names are now read with a line break between the two, and the tail-modulation bench fails
  when its log shows a redefined subcircuit.
- **The supply's sensitivity depends on frequency.** A supply step first reaches the varactor gates through the
  coupling capacitors (about -59 MHz/V in the first 25 ns), then relaxes through their pole near 4 MHz to about
  -13 MHz/V. The allowed supply noise is taken from the larger of the two readings.
- **The gate terms are larger than estimated.** The vvar step gives about -88 MHz/V for both gates together, so
  each gate's 19 kohm resistor is worth about -125 dBc/Hz and the two about -122 dBc/Hz at 1 MHz, not the -126
  estimated from half the KVCO. The vvar window still moves by 1.5 to 3.4% of its step 140 ns after it, so the
  gate terms may read 0.1 to 0.3 dB low.

Assembled core and repairs
--------------------------

- **The pair's tail had nowhere to go.** Its tail bus lay between the two tank buses, so a route could leave it
  only sideways or over one tank bus, and either would load one side more than the other. The pair is now turned a
  quarter turn: tankp's bus lies on the left, tankn's on the right and the tail bus on the centre line, which the
  tail leaves downwards to the DAC and the tank routes upwards to the bank, whose halves are mirrored about the
  same line. The extraction gives tankp 148.34 fF and tankn 148.42 fF of wiring, -0.07 fF apart (``make
  extract``).
- **The tail route's met3 came too close to the tail vias.** The route's met3 ended within met3 spacing of the
  outer source strips' via2, so the tail bus now runs 0.1 um past the outer strips and encloses them.
- **A split switch crowded its neighbour.** With each bank switch drawn as two mirrored halves, bit 0's switch
  grew and its substrate ring came within spacing of bit 1's lane; its centre moved from 3.875 to 4.3 um.
- **Magic counted a net's junctions twice again.** In the assembled core a shorted dummy finger took the whole
  junction area of its net once more besides each finger's share (26.65 um2 on the pair's tail, 98.3 um2 in the
  core). A shorted dummy carries no current, so the folding now drops a device whose drain, gate and source are
  one net, as LVS does, and writes nine significant figures.
- **Probes changed name with the netlist.** A bank node read xdut.xcore.xbank_dp0 with the core extracted and
  xdut.xcore.xbank.dp0 with the bank alone. The bank's switch nodes are now ports of the bank and of the core, and
  the benches read xdut.dp0 to xdut.dp3 and xdut.dn0 to xdut.dn3 whichever netlist stands for the core.
- **The pair's gain hid the bank's loss.** The model leaves the pair's negative conductance out of the tank and
  keeps only its susceptance. In the assembled core the pair and the bank are one block, so the same rule dropped
  the bank's loss as well. The core's conductance is now read from a second AC run at code 0, where the pair
  carries no tail current and only its junctions and wires load the tank. At typical the core takes 12.7% of the
  tank's loss and the inductor 86.0% (``make model-sweep`` on the tree of commit 0bf59c2, 2026-12-25).
- **The buffer's tail mirror had no headroom at slow_cold.** With the gates on v70 and a series en switch, the
  mirror had about 0.10 V across it after done at slow_cold and gave about 1.8 mA instead of 2.5. The gates now
  rest on v80, the pair is 20/0.15, and no switch sits in the tail (next entry). One cal run at slow_cold
  (``signoff sim signoff/krivco.toml cal startup --corner slow_cold --samples 0``, 2026-12-25, extracted core)
  reads 0.36 V across the tail after done, 0.30 V at its lowest, and 0.77 V of differential swing at the
  divider.
- **The buffer's mirror gate pulled the tail DAC's reference.** The first repair of the headroom switched the
  mirror's gate with en and charged it from nbias through 50 kohm. Each enable then took the mirror's gate charge, about 1 pC by
  estimate, from the tail DAC's reference over some 200 ns. In the DAC's own configuration (CI run of commit 0bf59c2, extracted DAC) the
  gate line moved 10.99 mV after enable at typical against 10 mV, and 5.83 mV at the first code step at
  slow_cold. The IP's supply current was still rising 100 ns after enable (16.5 mA against 18.35 mA settled at
  typical), which hid the DAC's own enable surge: the row read 9.9% at fast_hot. Putting the mirror's gate back on
  nbias behind an 80/0.15 series switch still left 10.12 mV at fast_hot, 4.4 mV of it from the mirror, whose channel
  charge changes as its drain rises out of triode (5.73 mV with the mirror's gate tied to vss; ``signoff sim
  signoff/krivco_tail_dac.toml dac_steps --corner fast_hot``, 2026-12-25), and the switch took 35 mV of the
  headroom. The mirror now takes its gate from a diode of its own, a 5/0.5 finger fed with a 50 uA copy of the
  reference through a pfet mirror that en switches, so its gate charge never reaches nbias and no switch sits in
  the tail. dac_steps then reads 9.29 mV after enable at typical and 5.72 mV at fast_hot (same command at
  each corner, 2026-12-25). A DC run of the buffer with the reference's two 5/0.5 fingers gives 2.32 mA of tail
  at typical, 2.04 mA at slow_cold and 2.55 mA at fast_hot: the copy runs at a higher drain voltage than the
  diode, and the mirror's gate sits 13 mV below nbias at slow_cold.
- **The bank's rest string broke the standby current.** The bank's rest string (next entry) drew its 80 uA with
  en low too, so the IP drew 92.9, 80.5 and 121.5 uA in standby at typical, slow_cold and fast_hot against the
  50 uA of dac_standby (CI run of commit 0bf59c2, krivco_tail_dac). Switching the string from vdd with en, so
  that v04 and v60 fell to vss in standby, broke band 0: plates that start from vss under trial 0's swing are
  pumped low, bits 2 and 3 still rested at 0.69 and 0.48 V against 0.96 V 50 to 100 ns after done, and pushing at band
  0 and slow_cold rose from 8.1 to 34.5 MHz/V (cal bench at slow_cold, 2026-12-25). A keeping string of the same
  taps cannot hold them alone while the switched string's middle hangs between the taps, so en now switches the
  string at vdd and joins its own taps to v04 and v60 through an nfet and a transmission gate, and an always-on
  keeping string of 25 units of about 20 kohm (3.6 uA) holds v04 and v60 in standby. A DC run of the divider reads
  v60 at 0.600 of vdd with en low and 14 mV lower with en high at typical (the head switch's drop); pushing at
  band 0 and slow_cold reads 7.8 MHz/V again and dac_steps 34.3 uA of standby at fast_hot (CI run of commit
  c541456).
- **The bank's rest tap moved the trip.** The on-plates rested on v04, a tap of the string that also gives v50 and
  vtrip, and the charge that the plates trade at a band change moved the trip by up to 42 mV. v04 and v60 now come
  from strings of their own (previous entry). A cal run that turns band 7 to band 8 1 ns before enable (every bit toggles;
  ``signoff sim signoff/krivco.toml cal_band_change`` at each corner on the tree of commit 0bf59c2, 2026-12-25,
  extracted core) moves vtrip - v50 by at most 4.7 mV up and 4.2 mV down during the search (fast_hot), and lands
  at +0.76%, +2.39% and +1.57% of amplitude at fast_hot, typical and slow_cold; at slow_cold the settled band
  gives +1.57% as well.
- **Start-up slowed by about 1.2 ns.** At slow_cold the start-up bench reads 7.81 ns at code 31 and 16.91 ns at the
  floor code in band 15 (``signoff sim signoff/krivco.toml cal startup --corner slow_cold --samples 0``,
  2026-12-25, extracted core), against 6.65 and 15.99 ns in the CI run of commit 681005c. With the buffer's gate
  charged from nbias through 50 kohm the same bench had read 8.22 and 17.36 ns, and 7.92 and 16.55 ns with the
  buffer of commit 681005c. The rest came with the assembled core's extraction and the divider's new taps, which
  were not run apart. Both stay far inside 200 ns.