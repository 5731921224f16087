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

Every figure below comes from the whole circuit with the pair, tail DAC and bank drawn and extracted (Magic,
capacitance only, fingers folded into one device each) and every other block from its schematic with junction
areas and estimated wire loads. The table's column names the corner.

Run: `bash .ci/run` on a clean clone of commit d9004b4 with shared/ beside it, 2026-12-24 (CI's command;
these rows from `signoff run signoff/krivco.toml`). Source: extracted core, rest schematic.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| tune_low, f at band 15 and vtune 0.2 V (GHz) | at most 2.40 | 2.215 | 2.098 | 2.334 |
| tune_high, f at band 0 and vtune vdd - 0.2 V (GHz) | at least 2.60 | 2.799 | 2.680 | 2.919 |
| tune_overlap, least overlap of adjacent bands (MHz) | at least 0 | 40.1 | 33.8 | 46.7 |
| startup, enable to 90% of final amplitude at code 31 (ns) | at most 200 | | 6.65 | |
| cal_time, enable to done (ns) | at most 1000 | 530 | 530 | 630 |
| amplitude, error against 0.65 vdd at band 8 (%) | within 10 | -3.5 | -4.3 | +1.3 |
| amplitude_mismatch, ten fixed-seed samples (%) | within 10 | -0.9 to +4.0 | | |
| pushing (MHz/V) | at most 60 | 6.9 | 2.1 | 0.2 |
| power after calibration (mW) | at most 44 | 32.4 | | |
| function_typical, output frequency at band 8 (GHz) | 2.40 to 2.60 | 2.460 | | |
| function, differential swing at the divider (V) | at least 0.40 | 0.717 | 0.670 | 0.656 |
| landing code at band 8 | | 12 | 12 | 13 |

Rows of the project's own, from the same run:

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| amplitude_band_edges, band 0 / band 15 (%) | within 10 | -1.1 / +1.8 | +2.4 / 0.0 | +3.1 / +0.8 |
| pushing_band_edges, band 0 / band 15 (MHz/V) | at most 60 | 23.5 / 4.9 | 6.4 / 3.8 | 6.5 / 0.5 |
| startup_floor_band_15, code 6 (ns) | at most 200 | | 16.9 | |
| device_stress_after_done, band 8 (V) | at most 1.98 | 1.83 | 1.65 | 2.01 (pending) |
| device_stress_after_done_band_edges, band 0 / band 15 (V) | at most 1.98 | 1.58 / 1.83 | 1.44 / 1.65 | 1.76 / 2.01 (pending) |
| detector_decisions, wrong over the trip sweep | 0 | 0 | 0 | 0 |
| detector_gate_low / detector_gate_high at code 31 (V) | at least 0 | 0.070 / 0.082 | 0.055 / 0.065 | 0.089 / 0.105 |

The phase-noise rows come from the model bench, whose figures are estimates (ngspice has no periodic noise
analysis). Run: `signoff sim signoff/krivco.toml model` at each corner on the tree of commit b10ada0 (the first step
of `make model-sweep`). Source: model from extracted-core parameters, rest schematic. doc/model.rst has every
parameter and the sweeps.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| phase_noise, L(1 MHz) estimate (dBc/Hz) | at most -112 | -121.4 | -121.9 | -121.1 |
| phase_noise_stretch (dBc/Hz) | at most -118, typical | -121.4 | | |
| model_frequency, model against transient (%) | within 1 | 0.90 | 1.16 (pending) | 0.11 |

`signoff/pending` lists every row that is missed and every part that is not built. Power is higher than the first circuit's 15.9 mW
because the steering DAC draws its full 16 mA at every code. The after-done stress that misses at fast_hot is an on
bank switch, whose gate sits at vdd while its drains dip about 30 mV below ground.

In steady trial 0 (code 31, 100 ns per enable) the largest device voltage is the pair's drain to source: 2.39,
2.23 and 2.53 V at band 8 (typical, slow_cold, fast_hot), 2.89, 2.73 and 3.00 V at band 0, and 2.14, 1.98 and
2.30 V at band 15 (cal bench, same run). This is an operating limit of the IP, listed as code31-stress.

The calibration logic's rows are not in the CI run above. One run of each command bench (`make logic`, `make flow`)
gave:

| Row | Limit | Figure |
|---|---|---|
| logic_bench, failed checks of the self-checking bench (375 calibrations) | 0 | 0 |
| logic_reset, unknown output bits after reset (11 samples of 9 bits) | 0 | 0 |
| logic_setup, worst setup slack, slow corner (ns) | at least 0 | 13.47 |
| logic_hold, worst hold slack, fast corner (ns) | at least 0 | 0.098 |
| logic_routed, violations after detailed routing | 0 | 0 |

The flow times the routed FSM with the kit's ss, 1.60 V, 100 C and ff, 1.95 V, -40 C libraries and a 5% derate,
and took 82 to 88 s of wall time and 114 to 124 s of CPU on two threads in three runs.

The drawn blocks have configurations of their own, each with its locked row on the extracted block, from the same
run:

| Configuration | DRC (KLayout and Magic) | LVS | Locked row | Verdict |
|---|---|---|---|---|
| krivco_pair | clean | match | startup 6.61 ns at slow_cold | PASS, layout fault caught |
| krivco_tail_dac | clean | match | startup 6.56 ns at slow_cold | OPEN: enable surge 18.7% and code-step kick 5.5 mV at fast_hot (own rows) |
| krivco_bank | clean | match | tune_high 2.849 / 2.720 / 2.980 GHz (band 0, code 8) | PASS |

The crossings of the specification's ranges are recorded in doc/crossings.rst.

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

krivco needs the sign-off command `signoff`, installed on the design machines, besides ngspice, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the list in `signoff/pending`.

    make cal        # one cal run at typical, band 8, with the FSM, printing its figures
    make layout     # draws the pair, tail DAC and bank into build/gds/
    make check      # builds the FSM and the layout, runs signoff on every configuration in signoff/, then the tests
    make crossings  # outside CI: the blocks' short benches at the crossings of the specification's ranges
    make pictures   # the layout PNGs in doc/, with KLayout's Python ($PYTHON_EXE)

    make model      # the phase-noise model bench at typical
    make model-sweep   # outside CI: the model bench at each corner, then the model over offset and tail code

`make startup`, `make tune` and `make comparator` run the other benches at one corner each. `make logic` runs the
FSM's self-checking bench and reset test in Icarus, and `make flow` takes the FSM through the stock OpenROAD flow
into build/flow and times it at the slow and fast corners. The model also runs
on its own from a JSON file of parameters (`python3 -m krivco.model params.json`), which each model run writes. The
Python measurements need numpy, the layout script gdstk, and the tests pytest.

## Layout of the tree

| Folder | Contents |
|---|---|
| analog/ | one hand-written subcircuit a block, krivco_analog, the level above, and the divider's generator |
| layout/ | krivco_core.py, the gdstk script that draws the pair, tail DAC and bank, and plot.py for the pictures |
| crossings/ | the configuration of the crossing runs, outside CI |
| rtl/ | krivco_cal, the calibration FSM |
| benches/ | ngspice decks: startup, cal, tune, tune_high, dac_steps, comparator, detector, fsm and their includes; the model bench's decks in benches/model/; the FSM's Icarus benches in benches/logic/ |
| flow/ | the OpenROAD flow's configuration, constraints and the corner timing script of the FSM |
| krivco/ | waveform measurements that the decks' post steps run, the phase-noise model and its command bench, the finger folding of extracted netlists, the logic bench's and flow's command scripts, and the datasheet's generator |
| signoff/ | the sign-off configurations (the whole circuit and each drawn block), the locked limits and the pending list |
| tests/ | measurement tests on signals with known answers, bench tests, planted faults |
| doc/ | design review, design notes, phase-noise model record, crossings record and layout pictures |

## Run time

The whole CI run above (`bash .ci/run`, 8 cores, single-threaded ngspice runs side by side) took 2783 s, 46 min,
against the 30 minutes that CI aims at:

| Step | Wall time |
|---|---|
| signoff krivco, spec (9 cal runs at the corners and band edges, 10 mismatch samples, 3 tune, 2 startup, 3 detector) | 33.4 min |
| signoff krivco, planted circuit fault (startup at slow_cold) | 2.4 min |
| signoff krivco_bank, krivco_pair (with its layout fault), krivco_tail_dac | about 9 min |
| tests (34) | 0.5 min |

The cal and tune runs are most of it. A 10 ps step ceiling and a shorter cal run made cal 1.2 times faster on the
first circuit and tune no faster (design notes, with the figures at both settings), and the steering DAC's drivers
added devices to every run. Bringing CI under 30 minutes is still open (bench-speed in signoff/pending).
