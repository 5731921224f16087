Crossings
=========

The corners of the specification's table put slow devices with a low supply and the cold end, and fast devices
with a high supply and the hot end. We ran each block's shortest bench once more, outside CI, at the four crossings
that the ranges also allow, with ``make crossings`` (``signoff run crossings/krivco_crossings.toml --only spec``).
Its configuration lives outside signoff/ and holds every bench to the specification's rows unchanged, with the
project's own rows for the comparator and the detector.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and MIMs
   * - slow_cold_high_supply
     - ss
     - 1.98 V
     - -20 C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 100 C
     - low
   * - slow_passives_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - fast_passives_high
     - ff
     - 1.98 V
     - 100 C
     - high

The cal bench runs at both band edges (edge 1: band 0 with vtune at vdd - 0.2 V, edge 2: band 15 with vtune at
0.2 V) at the first two crossings only. The fsm bench has no analog corner, and the dac_steps bench was not run at
the crossings.

Final run
---------

Run: ``signoff run crossings/krivco_crossings.toml --only spec -v -j 3`` (the command of ``make crossings``, on
three cores), 2026-12-25, on the tree of commit 0bf59c2, with the assembled core drawn and extracted as one cell
(fingers folded, see the design notes) and every other block from its schematic. Verdict: 11 of 11 rows met, in
1122 s. The buffer, the divider's taps and the detector bench are those of the same tree (design notes, section
"Assembled core and repairs"). Commit c541456 then changed the buffer's tail bias and switched the bank's rest
string with en (same section); the crossings were not run again on that tree.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_passives_low
     - fast_passives_high
   * - startup, t90 (ns), at most 200
     - 8.64
     - 7.18
     - 6.34
     - 8.92
   * - startup, full-code amplitude (V)
     - 2.25
     - 2.25
     - 2.41
     - 2.09
   * - startup, steady full-code stress (V)
     - 2.35
     - 2.37
     - 2.49
     - 2.24
   * - tune_high short deck, band 0 at code 8 (GHz), at least 2.60
     - 2.705
     - 2.946
     - 2.963
     - 2.690
   * - comparator, resolve time on 3 mV (ns), at most 2
     - 0.45
     - 0.48
     - 0.80
     - 0.34
   * - comparator, input common mode (V)
     - 0.49
     - 0.36
     - 0.29
     - 0.56
   * - detector, trip (share of vdd)
     - 0.609
     - 0.633
     - 0.646
     - 0.603
   * - detector, shift with 30 mV of 2f common mode (%)
     - -2.9
     - -2.7
     - -2.9
     - -2.7
   * - detector, droop (mV/ns) and settling after trial 0 (ns)
     - 16.3, 45
     - 13.9, 41
     - 17.0, 33
     - 13.5, 55
   * - detector, follower gate low and headroom at full code (V)
     - 0.062, 0.071
     - 0.072, 0.085
     - 0.071, 0.084
     - 0.062, 0.072
   * - detector, wrong decisions over the sweep, at most 0
     - 0
     - 0
     - 0
     - 0

.. list-table:: Cal bench at the band edges
   :header-rows: 1

   * - Figure
     - slow_cold_high_supply, band 0
     - slow_cold_high_supply, band 15
     - fast_hot_low_supply, band 0
     - fast_hot_low_supply, band 15
   * - landing code
     - 9
     - 18
     - 7
     - 14
   * - amplitude error (%), within 10
     - -6.13
     - -4.21
     - +0.51
     - +3.05
   * - cal_time (ns), at most 1000
     - 630
     - 530
     - 630
     - 630
   * - pushing (MHz/V), at most 60
     - 0.8
     - 2.8
     - 2.5
     - 4.8
   * - swing at the divider (V), at least 0.40
     - 0.911
     - 0.904
     - 0.638
     - 0.643
   * - stress after done (V), at most 1.98
     - 1.72
     - 1.93
     - 1.42
     - 1.58
   * - stress in steady trial 0 (V)
     - 2.86
     - 2.05
     - 2.74
     - 2.14
   * - trip between trials, cal post (share of vdd)
     - 0.609
     - 0.617
     - 0.621
     - 0.626

The detector bench's trip lies within 0.012 of vdd of the cal trials' trip at both crossings where both ran
(0.609 against 0.609 and 0.617; 0.633 against 0.621 and 0.626). The largest amplitude error is -6.1%, at
slow_cold_high_supply in band 0. Every stress after calibration stays within 1.98 V; the on bank switch in band 15
at a 1.98 V supply, the miss of the earlier runs below, reads 1.93 V.

Earlier runs
------------

``make crossings`` in a clean clone of commit d2d5431, 2026-12-24, with the pair, tail DAC and bank extracted
apart, met 10 of 11 rows. The miss was the stress after done on the on bank switch in band 15 at
slow_cold_high_supply, 2.008 V: its gate sits at vdd and its drains dipped about 30 mV below ground with the
tank's common mode. The on bits' plates then moved to a tap of 0.04 vdd (design notes, section "Repairs of the
first circuit"), and a rerun of that case alone on commit c174d68 read 1.931 V.

First run and what it changed
-----------------------------

The first ``make crossings`` ran on the schematic core of commit de68a4b (floor code 8). Three rows missed:

- amplitude_band_edges, +10.18% at fast_hot_low_supply in band 0. Every trial passed down to the floor code 8.
  The floor is now 6, and the project row startup_floor_band_15 shows that code 6 starts the oscillator in band 15
  at slow_cold (t90 22 ns on the schematic). A rerun of that case landed on code 7 at -1.52%.
- comparator_resolve, 7.73 ns at slow_cold_high_supply. The bench's common mode was a straight line in vdd and put
  1.25 V on the PMOS inputs. It now comes from a copy of the detector's replica (0.49 V there), and the comparator
  resolves in 0.45 ns.
- device_stress_after_done, 2.008 V at slow_cold_high_supply in band 15: the on bank switch above, unchanged.
