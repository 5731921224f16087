Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic alone. Each finding below gives the
failing case it was shown with, its severity, what the design does about it and the run that covers it. A second
reading of the plan added the cases numbered S1 to S3; where they touch a part that is built, the fix is in the
circuit and the run is named, and where the part is not built yet, the case waits on the pending list.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PMOS-input StrongARM rests with both outputs low, the forbidden input of a NAND latch, so every trial passed
       and the search stopped at the floor code with half the amplitude.
     - fatal
     - NOR SR latch that holds through reset; cmp_clk high evaluates through an inverter to the PMOS tail; strobe in
       the trial's last cycle, decision sampled 25 ns later.
     - comparator bench (held decision after reset, both signs); amplitude rows at every corner and in mismatch
   * - 2
     - One LSB moves a current-limited tank by 1/(c - 1). With the trip at 0.65 vdd and the trip errors on top, the
       worst mismatch sample lands above +10%.
     - serious
     - Trip half a landing step low, at 0.627 vdd. The cal bench prints the landing code and the trip error.
     - amplitude and amplitude_mismatch rows; cal.landing_code and cal.trip_err_pct
   * - 3
     - en switched the bias off, so each enable recharged the DAC gate line from 100 uA and full code could still be
       short when trial 0 was strobed.
     - serious
     - iref and the gate line stay biased while en is low; en acts through the bit switches. Trial 0 lasted eight
       cycles in the first circuit and is back to four (review of the first circuit, finding 1).
     - startup row at slow_cold; cal_time row at every corner; the cal bench's supply current per trial
   * - 4
     - At code 31 the tank swings about 2.6 V differential, so the pair sees about 2.5 V gate to drain and the off bank
       switches' junctions dip below ground.
     - serious
     - Detector fed through a capacitive attenuator; bank off bias at 0.6 vdd; the startup and cal benches print the
       peak device voltages; continuous operation at code 31 is not allowed.
     - peak voltages printed by startup and cal at every corner they run; the band 0 cal run at fast_hot holds
       trial 0 in the top band, the crossing case of this finding
   * - 5
     - A kick at enable decays in the passive tank before the tail is on, so start-up is seeded by the solver.
     - minor
     - The kick fires 30 ns after en and t90 is counted from en. See the design notes for what the bench showed.
     - startup row
   * - 6
     - The simulation budget left out the fault reruns and the varactor bias settling.
     - minor
     - One vtune step with 150 ns to settle; the circuit fault aims at the one-corner startup row.
     - CI wall time in the README
   * - 7
     - A 0.1 pF MIM moves by +14.5% and -13.3% between cap corners, not 11.5%.
     - minor
     - Kept in the frequency budget.
     - tune rows at slow_cold and fast_hot

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The code is frozen at the calibration band. When the PLL then selects another band the tank loss changes with
       frequency, and the amplitude moves by up to 20% at a frozen code.
     - serious
     - A band change must be followed by a new calibration (en low, then high); the port table says so. The tune bench
       calibrates again at both ends of the range.
     - project row amplitude_band_edges (the cal bench at band 0 and band 15) at every corner
   * - S2
     - Each follower reads one tank node, so a common-mode second harmonic adds to the detected peak but not to the
       differential amplitude.
     - serious
     - The fixed tank capacitance goes from each tank node to vss rather than across the tank, which lowers the
       common-mode resonance well below twice the output frequency.
     - amplitude_band_edges and amplitude rows
   * - S3
     - en turns the analog on at once while the FSM waits for its clock, so a stopped clock leaves the oscillator at
       code 31 with no limit in time.
     - serious
     - The analog en is the FSM's synchronised enable (run), which rises only once the clock has passed en through
       two flops and falls with en. The clock must run until done.
     - cal and tune benches drive the analog en from run; fsm bench holds run low while en is low

Review of the first circuit
---------------------------

The landed schematic was read with the waveforms of one CI run, as a designer reads a circuit at a review. The
findings are repairs, each with the run that now covers it. Figures of those runs are in the README and the design
notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Full code overstresses the tank's thin-oxide devices in steady trial 0, not only in the enable surge: pair
       gate to drain 2.2 to 2.5 V at band 8 and up to 3.57 V at band 0, fast_hot.
     - serious
     - Trial 0 is one trial time (100 ns). The startup and cal benches print the peak voltage across every
       thin-oxide device on the tank or its coupled nodes for the enable peak, steady trial 0 and after done. No
       device was changed, since a higher-threshold pair raises the trial-0 swing (R1).
     - project rows device_stress_after_done at every corner and band edge; what stays above 1.98 V in trial 0 is
       the pending row code31-stress with its figures
   * - 2
     - Enable and code steps kick the DAC's gate line through the Cgd of 31 units: 29.8 mA at enable against
       17.8 mA, and a 17% amplitude dip after a step from code 31 to 19.
     - serious
     - Current steering into dump nodes held at the tail's level by replicas of the pair, a larger gate line, and
       charge cancellation at enable; standby current stays at the bias.
     - project rows dac_gate_enable, dac_gate_step, dac_enable_surge and dac_standby of the drawn DAC at every
       corner; the surge and the step kick at fast_hot are pending with their figures
   * - 3
     - At band 0 the search stops at the floor code, whose amplitude does not scale with the supply.
     - serious (predicted)
     - The floor is 6 rather than 8, since a crossing run showed every trial passing down to code 8 at ff, 1.62 V
       and 100 C (+10.2%). Code 6 starts band 15 at slow_cold.
     - project rows amplitude_band_edges at every corner and startup_floor_band_15; cal at both band edges at the
       supply-temperature crossings
   * - 4
     - The second-harmonic common mode shifts the single-ended crest, so the trip sat near 0.646 vdd instead of
       0.627.
     - serious
     - The trip is measured directly on the detector bench at every corner (including its common-mode shift) and
       placed near 0.61 vdd; the remaining spread is recorded.
     - detector bench at every corner; amplitude rows
   * - 5
     - The comparator's 0.3 to 0.55 pF inputs dwarf the detector's 102 fF filters, so the detector's time
       constants and droop were wrong and neither block bench saw its neighbour.
     - serious
     - The detector bench drives the real comparator, strobed like a trial. The sizes' comments give the measured
       droop and settling.
     - detector bench (droop, settling, decisions against the sign of peak minus ref)
   * - 6
     - The trip could not be observed: peak, ref and the hold nodes were not saved, and the bracketed trip error had
       3 to 5% resolution.
     - serious
     - The cal bench saves them and prints peak minus ref at each strobe; the detector bench finds the trip by
       interpolation at each corner.
     - cal post log; detector.trip_ratio
   * - 7
     - cmp_clk of the startup bench came from an ideal source, the start-up overshoot was not printed, and pushing was
       judged at band 8 only.
     - minor
     - Every IP pin is driven through a kit cell or a source impedance; the startup bench prints overshoot_pct;
       pushing is a row at both band edges too.
     - startup bench; project row pushing_band_edges
   * - 8
     - Comments disagreed with the circuit (varactor settling, bank step, comparator size, buffer switch drop), and
       the comparator file opened with a header.
     - minor
     - Comments corrected; the comparator has no header.
     - reading of the netlists
   * - 9
     - CI cost 156 CPU minutes, too much for the drawn core and the model still to come.
     - minor
     - Shorter cal and tune runs and a 10 ps step ceiling; the figures at both settings are in the design notes.
     - CI wall time in the README

Review of the repairs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A higher-threshold pair raises the steady full-code swing, because the tank's trough sits at the tail.
     - serious
     - The pair keeps nfet_01v8; no device change is counted as a stress repair.
     - trial-0 stress figures of the startup and cal benches
   * - R2
     - At band 0 one code step near the floor is 11.5 to 12.2% of the amplitude, so the trip must sit lower than
       the band 8 step suggests.
     - serious
     - A finer divider (100 units) and an attenuator trim put the trip near 0.61 vdd on the detector bench, and the
       floor is 6 (finding 3).
     - amplitude_band_edges at every corner and at the crossings
   * - R3
     - The crest shift from the second-harmonic common mode spans 3.9% over corners and band edges.
     - serious
     - Accepted and recorded: the detector bench prints the shift for 30 mV and 60 mV of common mode.
     - detector.trip_cm30_pct and trip_cm60_pct at every corner
   * - R4
     - The random trip error is 3.2 to 3.6% at 3 sigma with 3/0.5 followers.
     - serious
     - 7 um2 followers with the attenuator rebalanced, the peak side's sink doubled in area, the comparator kept at
       its size.
     - amplitude_mismatch row (ten fixed-seed samples)
   * - R5
     - Steering through nfet dump switches leaves an off unit's drain away from the tail, and steering with en
       draws 15 mA while disabled.
     - minor
     - Dump nodes sit on replicas of the pair at its current density and are cut off with en.
     - dac_steps bench (standby current, kick after each step)

Review of the drawn core
------------------------

The landed design of the drawn core was read with one CI run's raw files and logs, in three parts
(circuits, layout, model), and the planned repairs were then worked through by arithmetic. The findings
first marked "next" (D3's pair strips, D5, D8 to D11, the rest of D12, P5) were taken with the assembled core;
each row says what was done and what was not.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The tail's low-frequency noise reaches the carrier as FM and the model left it out. The tail DAC gave
       1.42 nA/rtHz at 1 MHz at typical, 98% from the reference diode's flicker mirrored about 67 times, and with
       df/dI_T near -9 MHz/mA Rael and Abidi's indirect FM put L(1 MHz) near -101 dBc/Hz against the printed
       -121.8.
     - fatal
     - The model gained the indirect FM, L = K^2 S / (2 f_m^2), for the tail, each varactor gate, vvar, vtune, the
       supply and the pair's common mode, with each K from a step in the model's own transient after done and each
       S from a .noise run. The gate line now hears the diode through 1 Mohm once done is high (a pole near
       10 kHz), bypassed by a low-threshold gate during the search, which takes the tail to 0.19 nA/rtHz at 1 MHz,
       mostly the units' own flicker. The modulated-tail check reads df/dI_T apart from the model's step.
     - phase_noise at every corner in CI; make tail-fm outside CI, recorded in the model record
   * - D2
     - The model's frequency missed the transient by 1.14% at slow_cold, because the pair's capacitance in the
       oscillation is not its small-signal one.
     - serious
     - A driven deck puts V0 at the small-signal f0 across the tank and reads each block's fundamental
       susceptance; the sum is the tank's large-signal susceptance, which the model's frequency applies as Rael
       and Abidi's reactive term. Attempt 4 of the frequency record.
     - model_frequency at every corner in CI
   * - D3
     - Bias and tail currents ran in strips and vias far above the kit's current figures (bit 4's 8.26 mA in one
       0.26 um met1 jumper, 11 times; the vdd track to the dumps 5.7 times; the pair's drain strips 1.37 times).
     - fatal
     - The tail DAC is redrawn with every bias and tail wire and via rated against the kit's figures derated to
       100 C, and its script prints the worst ratio (0.90). With the assembled core every tank and tail wire and
       via of the pair and of the core script is rated the same way: the pair's drain strips are met1 and met2 of
       0.29 um each (1.0 mA, worst ratio 0.91), and the core's worst is 0.58, the tail's 3 um met3 exit.
     - the scripts' current tables (``make layout``); DRC and LVS of krivco_tail_dac, krivco_pair and
       krivco_core in CI
   * - D4
     - The units' sources returned on 0.5 um rails to one edge, a source rise of 18 to 51 mV that the common
       centroid does not cancel.
     - serious
     - The rails are 2 um and fed from both ends into the line capacitor's bottom plate; the script prints a
       first-order rise of 2.8 to 4.5 mV over the units and 3.8 mV at the reference. A DC bench on Magic's
       resistance extraction holds full scale and the steps between codes as rows of a configuration of their
       own.
     - krivco_tail_dac_rc: dac_full_scale, dac_step_max, dac_step_min in CI
   * - D5
     - The core is never assembled, so the tank and tail routes are unchecked.
     - serious
     - layout/core.py draws krivco_core: the pair turned a quarter turn so that its tail bus lies on the centre
       line and leaves downwards to the DAC (3 um met3 and met4, widening to 6 um), the tank routes mirrored about
       that line up to the bank's sheets and the coil pins, vss straps joining the three rings. Its configuration
       holds the locked tune_low row on the extracted core, and the whole circuit simulates that extraction. The
       extraction gives tankp 148.34 fF and tankn 148.42 fF of wiring, -0.07 fF apart.
     - krivco_core: DRC, LVS and tune_low at every corner in CI; ``make extract`` prints the tank capacitance
   * - D6
     - After done the dump replicas carry 9.2 mA, 16.6 mW of the 32.4 mW at typical.
     - serious
     - Not done. Stopping the dumped current without moving the gate line takes a microsecond or more while the
       line is still bypassed (P1), and power, amplitude and pushing are read after done on the cal bench, whose
       19 runs in CI would each grow by about 0.4 us, more than CI's 30 minutes allow. Power is met (32.4 mW
       against 44 mW), so the dump stays on.
     - power at typical in CI
   * - D7
     - The tail's thermal noise near 2 f0 is about three quarters of F.
     - serious
     - Weighed, not changed. Units of four times the area (103.2/1.0) would also lower the units' flicker from
       0.17 to 0.105 nA/rtHz at 1 MHz, but they quadruple the charge that the gate line takes at enable, which
       the cancellation and the dac_steps rows are built around. The units keep 51.6/0.5.
     - model bench's F and shares at every corner in CI
   * - D8
     - The buffer's tail mirror has about 0.10 V across it after done at slow_cold.
     - minor
     - The gates rest on v80 instead of v70, the pair is 20/0.15, and the mirror takes its gate from a diode of
       its own, fed with a 50 uA copy of the reference that en switches, so no switch sits in the tail and the
       mirror's gate charge never reaches the tail DAC's reference. The tail has 0.36 V across it at slow_cold
       after done (0.30 V at its lowest), and the swing comment gives the simulated swing.
     - cal.buffer_tail_v and buffer_tail_min_v at every corner in CI; ``signoff sim signoff/krivco.toml cal
       startup --corner slow_cold --samples 0``, 2026-12-25 (design notes, section Assembled core and repairs)
   * - D9
     - The bank's on-plates rest on v04, a tap of the string that sets the trip, so a band change moves the trip.
     - minor
     - v04 and v60 come from strings of their own: one of 80 uA that en switches, and an always-on keeping
       string of 3.6 uA that holds them in standby. A cal case that turns band 7 to band 8 (every bit
       toggles) 1 ns before enable moves vtrip - v50 by at most 4.7 mV over the search at every corner, and the
       amplitude lands within 0.01% of the settled band's at slow_cold.
     - amplitude_after_band_change at fast_hot in CI; the same bench at typical and slow_cold, 2026-12-25
   * - D10
     - The detector bench drives a pure cosine while the tank carries harmonics and common mode.
     - minor
     - The bench now drives the tank's third harmonic and second-harmonic common mode, as shares and phases read
       from a cal run's tank at each corner, through a coil half and the tank's capacitance a side, and reads the
       amplitude as the cal post does. It prints trip_vdd beside the cal bench's trip_vdd, read between trials
       from peak - ref: 0.624, 0.617 and 0.630 of vdd against 0.627, 0.619 and 0.632 at typical, slow_cold and
       fast_hot (CI run of commit c541456).
     - detector.trip_vdd and cal.trip_vdd at every corner in CI
   * - D11
     - Layout details: the DAC's LSB one slot off centre, no dummy MIM ring in the bank, uneven bank switch strips,
       devices drawn twice in two ways, placements without reasons, six significant figures in the folding.
     - minor
     - Done: the bit drivers in a file of their own (layout/logic_rows.py); each bank switch two mirrored halves,
       so that both nets own an outer strip and their junctions are equal; pfet, ntap and nwell one helper each
       in layout/parts.py; nine significant figures in the folding, whose test case keeps the number as Magic
       writes it; a reason beside each placement constant of the new core script (the blocks' scripts were not
       read again for this). Not done: the dummy MIM ring
       around the bank's arrays, which would cover the tank routes' and pins' edges of the assembled core, and
       the DAC's LSB split across the centre, which needs the array's slots drawn again; both stay findings of
       this review.
     - DRC and LVS in CI; tests
   * - D12
     - Documents claimed what the runs did not back, and the model's measure() had no test with known answers.
     - minor
     - The sentences on flicker are corrected in the model record and the datasheet. measure() is tested on a
       synthetic set of runs that catches a factor of 2 in R, C, gamma or gm, and the Groszkowski test now checks
       a shift. The buffer's swing comment gives the simulated swings (D8), and the crossings were run again on
       the assembled core and their record replaced.
     - tests; reading
   * - D13
     - The varactor's 19 kohm gate-bias resistors put about 18 nV/rtHz on each gate at 1 MHz, unfiltered.
     - serious
     - Kept at 19 kohm and put into the model as two gate terms of the indirect FM. The measured vvar sensitivity
       is about -88 MHz/V, both gates together, so the two terms come to about -122 dBc/Hz rather than the -126
       estimated from half the KVCO.
     - model bench's gate shares at every corner in CI
   * - P1
     - Stopping the dump current after done kicks the gate line by about -22 mV.
     - serious
     - The dump stays on (D6), so there is no such kick. The filter going in at done moves the line by 0.3 mV
       (dac_steps, schematic, fast_hot).
     - dac_steps: gate_done_mv
   * - P2
     - A larger varactor bias resistor first makes D13 worse and puts a slow pole in the vtune path.
     - serious
     - The 19 kohm resistors are kept.
     - model bench
   * - P3
     - The filter resistor's own noise sets a floor, and a bypass switch of 9/0.15 was said to be off at only
       about 5 Mohm at ff and 100 C.
     - serious
     - R is 1 Mohm from gm_T sqrt(4kT/R) / (2 pi f C): 0.08 nA/rtHz at 1 MHz against the units' 0.17. The bypass is
       a transmission gate of low-threshold devices, because the line sits at 0.77 to 0.85 V and a standard gate
       gave 7.3 kohm at slow_cold. Once done is high both devices are off by 0.8 V or more, and the line and
       nbias leak under 1 pA at fast_hot.
     - tail_noise share of the filter at every corner in CI
   * - P4
     - An iref step no longer reaches the tail once the line is filtered, and reading the model's own step again
       compares the parameter with itself.
     - serious
     - The model steps a current straight into the tail node after done. A separate bench modulates the tail at
       2 MHz and reads the deviation from the zero crossings.
     - model bench; make tail-fm outside CI, recorded in the model record
   * - P5
     - Probes of an extracted cell's inner nets change name between configurations.
     - serious
     - The bank's switch nodes dp0 to dp3 and dn0 to dn3 are ports of the bank and of krivco_core, so every
       bench reads xdut.dp0 and the like whichever netlist stands for the core. The tail was a port already.
     - cal and startup in CI, on the core's extraction
