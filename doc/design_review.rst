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
     - iref and the gate line stay biased while en is low; en acts through the bit switches; trial 0 lasts eight
       cycles.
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
