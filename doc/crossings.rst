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

Run: ``make crossings`` in a clean clone of commit d2d5431, 2026-12-24, with the pair, tail DAC and bank drawn and
extracted (fingers folded, see the design notes) and every other block from its schematic. Verdict: 10 of 11 rows
met. The one miss is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow_cold_high_supply
     - fast_hot_low_supply
     - slow_passives_low
     - fast_passives_high
   * - startup, t90 (ns), at most 200
     - 5.75
     - 5.78
     - 5.39
     - 6.88
   * - startup, full-code amplitude (V)
     - 2.27
     - 2.27
     - 2.43
     - 2.10
   * - startup, steady full-code stress (V)
     - 2.36
     - 2.38
     - 2.50
     - 2.26
   * - tune_high short deck, band 0 at code 8 (GHz), at least 2.60
     - 2.716
     - 2.959
     - 2.975
     - 2.700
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
     - 0.605
     - 0.620
     - 0.631
     - 0.600
   * - detector, shift with 30 mV of 2f common mode (%)
     - -3.2
     - -3.0
     - -3.2
     - -3.0
   * - detector, droop (mV/ns) and settling after trial 0 (ns)
     - 16.1, 44
     - 13.7, 40
     - 16.8, 33
     - 13.4, 54
   * - detector, follower gate low and headroom at full code (V)
     - 0.063, 0.073
     - 0.078, 0.092
     - 0.076, 0.090
     - 0.064, 0.075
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
     - 13
   * - amplitude error (%), within 10
     - -5.21
     - -3.06
     - +0.56
     - -3.33
   * - cal_time (ns), at most 1000
     - 630
     - 530
     - 630
     - 630
   * - pushing (MHz/V), at most 60
     - 8.5
     - 1.2
     - 9.2
     - 3.0
   * - swing at the divider (V), at least 0.40
     - 0.873
     - 0.870
     - 0.525
     - 0.514
   * - stress after done (V), at most 1.98
     - 1.72
     - 2.01 (missed)
     - 1.42
     - 1.65
   * - stress in steady trial 0 (V)
     - 2.90
     - 2.09
     - 2.77
     - 2.18

The miss is an on bank switch in band 15 at a 1.98 V supply: its gate sits at vdd and its drains dip about 30 mV
below ground with the tank's common mode. Every off switch, the pair, the varactor, the buffer and the detector
stay within 1.98 V after calibration.

The on bits' plates now rest at a divider tap of 0.04 vdd instead of vss (design notes, section "Repairs of the
first circuit"). We reran only the missed case, ``signoff sim crossings/krivco_crossings.toml cal --corner
slow_cold_high_supply --samples 0 --at edge=2``, on the tree of commit c174d68 with the redrawn bank extracted:
stress after done 1.931 V (met), landing code 18, amplitude error -3.60%, pushing 2.6 MHz/V, swing at the divider
0.868 V, cal_time 530 ns. The other cases of the table were not rerun after this change.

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
