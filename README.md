# krivco

krivco is a 2.4 to 2.6 GHz differential LC VCO hard IP on SKY130 for the clock PLL of a SerDes chip. An NMOS
cross-coupled pair drives a centre-tapped tank whose 2 nH inductor (Q of 10) lies outside the core. A 5-bit
binary-weighted NMOS mirror DAC sets the tail current, a 4-bit switched MIM bank selects the coarse band and an
AC-coupled inversion-mode varactor pair tunes within it. After enable, a 40 MHz FSM searches the DAC for the lowest
code whose amplitude passes a peak detector and a StrongARM comparator. The trip sits just below a differential peak
of 0.65 of the supply, the voltage-limited edge where Rael and Abidi show the phase noise to be lowest ("Physical
Processes of Phase Noise in Differential LC Oscillators", section "Thermally Induced Phase Noise"). A resistor-loaded
CML buffer drives the PLL's divider.

```
             vdd (centre tap)
          +-- L 2 nH, Q 10 (off core) --+
          |                             |
    tankp +--+------+------+-------+----+ tankn ---> buffer ---> outp/outn (divider)
          |  |      |      |       |    |
          | pair   bank  varactor  peak detector + replica ---> comparator ---> cmp
          |  |    band[3:0] vtune,vvar        ^ divider taps                     |
          |  +-- tail --+                                                        v
          |     5-bit mirror DAC <-- code[4:0], en <-- krivco_cal (clk, en, floor) --> done, fail
          |     iref 100 uA
```

The pair, tail DAC and bank are drawn by `layout/krivco_core.py` (`make layout`, pictures by `make pictures`):

| krivco_pair (207 um2) | krivco_bank (6629 um2) |
|---|---|
| ![pair](doc/layout_krivco_pair.png) | ![bank](doc/layout_krivco_bank.png) |

![krivco_tail_dac (14113 um2)](doc/layout_krivco_tail_dac.png)

- Pair: two 80/0.15 devices in 5 um fingers, interdigitated ABBA so that both share one centroid, a shorted dummy
  finger at each end, tank buses of 2 um on met1 to met3 in parallel.
- Tail DAC: the 31 mirror units and the reference in one common-centroid array with dummies around it, the
  steering switches, dump replicas and bit drivers beside it, and the gate line's 9.4 pF MIM.
- Bank: 1, 2, 4 and 8 equal 7.75 um MIM units a side, the two sides mirrored about the centre line under met4 tank
  sheets, the switches in the middle and the off-bias resistors and inverters below.

## Results

Every figure below is from the schematic (kit devices with junction areas and estimated wire loads), simulated by
`signoff run signoff/krivco.toml` as CI runs it; the table's column names the corner. None comes from an extracted
layout, since nothing is drawn yet, and there is no phase-noise figure yet because the model is not built.

Run: `make check` on a clean clone, 2026-12-23 (CI's command). All figures from the schematic.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| tune_low, f at band 15 and vtune 0.2 V (GHz) | at most 2.40 | 2.242 | 2.126 | 2.362 |
| tune_high, f at band 0 and vtune vdd - 0.2 V (GHz) | at least 2.60 | 2.864 | 2.736 | 2.995 |
| tune_overlap, least overlap of adjacent bands (MHz) | at least 0 | 40.4 | 34.3 | 46.9 |
| startup, enable to 90% of final amplitude at code 31 (ns) | at most 200 | | 4.8 | |
| cal_time, enable to done (ns) | at most 1000 | 630 | 630 | 630 |
| amplitude, error against 0.65 vdd at band 8 (%) | within 10 | +3.9 | +4.1 | +2.2 |
| amplitude_mismatch, ten fixed-seed samples (%) | within 10 | -3.7 to +5.2 | | |
| amplitude_band_edges, band 0 / band 15 (%) | within 10 | -2.3 / +2.3 | +0.4 / +1.1 | +3.7 / +1.5 |
| pushing (MHz/V) | at most 60 | 1.5 | 6.3 | 4.9 |
| power after calibration (mW) | at most 44 | 15.9 | | |
| function_typical, output frequency at band 8 (GHz) | 2.40 to 2.60 | 2.497 | | |
| function, differential swing at the divider (V) | at least 0.40 | 0.741 | 0.710 | 0.658 |
| landing code at band 8 | | 13 | 13 | 13 |

Phase noise, the model's frequency error and the logic rows are not measured yet; `signoff/pending` lists them with
every other part that is not built. At code 31 (startup bench, slow_cold) the pair sees 2.72 V gate to drain and
2.81 V drain to source, and the off bank switches' drains dip to -0.31 V, which is why code 31 is only allowed in
trial 0. The band-edge amplitudes come from the same cal bench with the band and vtune at the ends of the range; at
band 0 the search lands on the floor code 8 at typical and slow_cold, where that code already passes.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 100 uA into the reference diode, from the chip's bias |
| en | input | analog enable: tail DAC, buffer and detector; driven by the FSM's run output |
| code[4:0] | input | tail DAC code, from the FSM |
| band[3:0] | input | coarse band, 1 adds capacitance |
| vtune | input | fine tuning, 0.2 V to vdd - 0.2 V |
| vvar | input | varactor gate bias, 1.4 V in every bench |
| cmp_clk | input | comparator strobe, from the FSM |
| cmp | output | latched decision, 1 when the amplitude passes |
| tankp, tankn | inout | tank nodes, to the off-core inductor |
| outp, outn | output | buffer output to the divider |

| krivco_cal port | Direction | Function |
|---|---|---|
| clk | input | 40 MHz; must run from en until done |
| en | input | asynchronous; low resets the FSM and drops run |
| floor[4:0] | input | lowest code the search may return; 6 in every bench |
| cmp | input | sampled on the edge that ends each trial |
| code[4:0], cmp_clk | output | to the analog block |
| run | output | en after two flops of the clock, cleared at once when en falls; drives the analog en |
| done, fail | output | calibration finished; full code did not pass |

Rules of use:

- The code is calibrated for one band. After every band change the PLL must calibrate again (en low, then high),
  because the tank's loss changes with frequency and the amplitude at a frozen code moves by far more than 10%.
- The analog en follows run, so a stopped clock leaves the oscillator off rather than at full code.
- Full code (31) drives the pair to about 3 V gate to drain. It is allowed only during trial 0 of a calibration
  (100 ns per enable); continuous operation at code 31 is not.
- floor must be 6 or more: code 6 is the lowest shown to start the oscillator in band 15 at slow_cold, and a floor of
  8 held band 0 at +10% of amplitude at ff, 1.62 V and 100 C.

## Use

krivco needs the sign-off command `signoff`, installed on the design machines, besides ngspice, Icarus Verilog and the
SKY130 PDK under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the list in `signoff/pending`.

    make cal        # one cal run at typical, band 8, with the FSM, printing its figures
    make layout     # draws the pair, tail DAC and bank into build/gds/
    make check      # builds the FSM and the layout, runs signoff on every configuration in signoff/, then the tests
    make crossings  # outside CI: the blocks' short benches at the crossings of the specification's ranges
    make pictures   # the layout PNGs in doc/, with KLayout's Python ($PYTHON_EXE)

`make startup`, `make tune` and `make comparator` run the other benches at one corner each. The
Python measurements need numpy, the layout script gdstk, and the tests pytest.

## Layout of the tree

| Folder | Contents |
|---|---|
| analog/ | one hand-written subcircuit a block, krivco_analog, the level above, and the divider's generator |
| layout/ | krivco_core.py, the gdstk script that draws the pair, tail DAC and bank, and plot.py for the pictures |
| crossings/ | the configuration of the crossing runs, outside CI |
| rtl/ | krivco_cal, the calibration FSM |
| benches/ | ngspice decks: startup, cal, tune, tune_high, dac_steps, comparator, detector, fsm and their includes |
| krivco/ | waveform measurements that the decks' post steps run |
| signoff/ | the sign-off configurations (the whole circuit and each drawn block), the locked limits and the pending list |
| tests/ | measurement tests on signals with known answers, bench tests, planted faults |
| doc/ | design review, design notes, crossings record and layout pictures |

## Run time

Single-threaded ngspice runs, timed in the CI run above with eight runs side by side on eight cores:

| Bench | Simulated | CPU time a run |
|---|---|---|
| startup (slow_cold) | 0.4 us | 2.2 min |
| cal | 1.15 us | 8 min |
| tune | 1.9 us | 13 to 14.5 min |
| comparator | 155 ns | 6 s |
| fsm | 1.2 us | 15 s |

A whole `make check` (19 cal runs, 3 tune runs, the startup run, the planted fault and the tests) took 27.6 minutes
of wall time on eight cores in the last CI run, and 31 minutes in the run before it. The cal runs are most of it.
