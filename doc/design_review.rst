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

