# krivco

Status: not signed off. In the CI run of commit c541456 the whole circuit's configuration, with the assembled core
drawn and extracted, ends SIGNOFF PASS, and so do the configurations of krivco_core, krivco_pair, krivco_bank and the
tail DAC's resistance bench; krivco_tail_dac ends SIGNOFF OPEN on its own row dac_gate_step (5.95 mV at fast_hot
against 5 mV). `signoff/pending` also holds the code-31 stress of trial 0, the bench speed, the detector's mismatch
estimate and the CI time (35.1 minutes against the 30 that CI aims at). The stretch row of phase noise (at most -118
dBc/Hz at typical) is missed at -115.5 dBc/Hz. No release run was made.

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
          |     5-bit mirror DAC <-- code[4:0], en, done <-- krivco_cal (clk, en, floor) --> fail
          |     iref 100 uA
```

In short, with the run and the source of each figure (the sections below give the rest, and the datasheet's
section for the PLL designer gives the band choice, KVCO over vtune, drift, the inputs' loads, the buffer, each
block's current and what the off-core coil must be):

| Figure | Value | Run | Source |
|---|---|---|---|
| Frequency | 2.211 to 2.782 GHz at typical, 2.094 to 2.904 GHz over the corners, in 16 bands that overlap by at least 33.8 MHz | CI run of commit c541456 | extracted core |
| KVCO | 42 to 77 MHz/V at typical, each band's average over vtune | CI run of commit c541456 | extracted core |
| KVCO over vtune | 84 to 116 MHz/V from 0.48 to 1.04 V in bands 0 to 14 (66 to 77 in band 15), falling to 3 to 21 MHz/V from 1.32 to 1.6 V, at typical | `make kvco`, 2026-12-25, on commit c541456 | extracted core |
| Phase noise | -83.7 dBc/Hz at 100 kHz, -115.5 at 1 MHz and -139.8 at 10 MHz at typical; -118.0 and -114.5 at 1 MHz at slow_cold and fast_hot. All at band 8 and mid vtune, 2.449, 2.329 and 2.569 GHz at the three corners (slow_cold's below 2.40 GHz); the model was not run at the ends of the range, and toward 2.60 GHz the tail's df/dI_T is larger | CI run of commit c541456; frequencies from the model record | model, parameters from the extracted core |
| Current and power | 18.3 mA, 32.9 mW at typical after calibration; 22 to 34 uA with en low | CI run of commit c541456 | extracted core (standby: extracted tail DAC) |
| Area | core 31392 um2 (143.25 by 219.14 um): pair 207 um2, bank 6629 um2, tail DAC 14543 um2 and the routes that join them. The varactor, detector, comparator, divider and buffer are not drawn. | `make layout` | drawn layout |
| Supply and temperature | 1.62 to 1.98 V, -20 to 100 C | the specification's ranges, whose ends every run's corners take | |

The core is drawn by `layout/core.py` from the pair, tail DAC and bank of `layout/pair.py`, `layout/tail_dac.py`
and `layout/bank.py` (`make layout`, picture by `make pictures`): the bank at the top, the pair in the middle with
its tank routes mirrored up to the bank's sheets and the coil pins, and the tail DAC below, reached by the tail route
on the centre line.

![krivco_core](doc/layout_krivco_core.png)

- Pair: two 80/0.15 devices in 5 um fingers, interdigitated ABBA so that both share one centroid, a shorted dummy
  finger at each end, tank buses on met1 to met3 in parallel, turned so that the tail leaves on the centre line.
- Tail DAC: the 31 mirror units and the reference in one common-centroid array with dummies around it, the
  steering switches, dump replicas and bit drivers beside it, the gate line's 9.4 pF MIM and its filter.
- Bank: 1, 2, 4 and 8 equal 7.75 um MIM units a side, the two sides mirrored about the centre line under met4 tank
  sheets, each switch two mirrored halves, the off-bias resistors and inverters below.
- Every wire and via that carries tank, tail or bias current is sized from its current, derated to 100 C; the
  scripts print their worst ratio of current to the kit's figure: 0.91 (pair), 0.90 (tail DAC) and 0.58 (core).

## Results

Every figure below comes from the whole circuit with the assembled core (pair, tail DAC and bank in one cell)
drawn and extracted by Magic, capacitance only, fingers folded into one device each, and every other block from
its schematic with junction areas and estimated wire loads. The phase-noise rows come from the model, whose
parameters come from the same circuit, and the logic rows from the RTL in Icarus and the routed FSM in OpenROAD.
signoff's own table marks the circuit's rows "on the schematic", because the level above, krivco_analog, is a
schematic; its run report lists build/extracted/krivco_core.folded.spice, the assembled core's extraction, among
the netlists that the benches simulated. The table's column names the corner. The [datasheet](doc/datasheet.md)
gives the same run's figures with the band table and curves.

Run: `bash .ci/run` on a clean clone of commit c541456 with shared/ beside it, 2026-12-25 (CI's command; these
rows from `signoff run signoff/krivco.toml`). Source: extracted core, rest schematic.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| tune_low, f at band 15 and vtune 0.2 V (GHz) | at most 2.40 | 2.211 | 2.094 | 2.330 |
| tune_high, f at band 0 and vtune vdd - 0.2 V (GHz) | at least 2.60 | 2.782 | 2.665 | 2.904 |
| tune_overlap, least overlap of adjacent bands (MHz) | at least 0 | 40.0 | 33.8 | 46.5 |
| startup, enable to 90% of final amplitude at code 31 (ns) | at most 200 |  | 7.81 |  |
| cal_time, enable to done (ns) | at most 1000 | 630 | 631 | 630 |
| amplitude, error against 0.65 vdd at band 8 (%) | within 10 | +2.4 | +1.6 | +0.8 |
| amplitude_mismatch, ten fixed-seed samples (%) | within 10 | -3.6 to +3.4 | | |
| pushing, frequency 150 to 210 ns after a 50 mV supply step, gate line still settling; not the settled pushing (MHz/V) | at most 60 | 12.6 | 3.7 | 16.1 |
| power after calibration (mW) | at most 44 | 32.9 |  |  |
| function_typical, output frequency at band 8 (GHz) | 2.40 to 2.60 | 2.449 |  |  |
| function, differential swing at the divider (V) | at least 0.40 | 0.754 | 0.766 | 0.698 |
| phase_noise, L(1 MHz) model estimate at band 8, mid vtune (dBc/Hz) | at most -112 | -115.5 | -118.0 | -114.5 |
| phase_noise_stretch, model estimate at band 8, mid vtune (dBc/Hz) | at most -118, typical | -115.5 |  |  |
| landing code at band 8 | | 13 | 13 | 13 |

Rows of the project's own, from the same run:

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| amplitude_band_edges, band 0 / band 15 (%) | within 10 | -1.7 / +0.9 | +1.4 / -1.5 | +2.6 / +0.3 |
| amplitude_after_band_change, band 7 to 8 just before enable (%) | within 10 | | | +0.77 |
| pushing_band_edges, band 0 / band 15, read as pushing above (MHz/V) | at most 60 | 2.1 / 5.0 | 7.8 / 3.3 | 11.2 / 9.1 |
| startup_floor_band_15, code 6 (ns) | at most 200 | | 16.91 | |
| device_stress_after_done, band 8 (V) | at most 1.98 | 1.76 | 1.59 | 1.93 |
| device_stress_after_done_band_edges, band 0 / band 15 (V) | at most 1.98 | 1.56 / 1.76 | 1.43 / 1.59 | 1.74 / 1.93 |
| detector_decisions, wrong over the trip sweep | 0 | 0 | 0 | 0 |
| detector_gate_low / detector_gate_high at code 31 (V) | at least 0 | 0.065 / 0.076 | 0.054 / 0.063 | 0.082 / 0.096 |
| model_frequency, model against transient (%) | within 1 | 0.22 | 0.19 | 0.22 |
| logic_bench, failed checks over 375 calibrations | 0 | 0 |  |  |
| logic_reset, unknown output bits after reset | 0 | 0 |  |  |
| logic_setup, worst setup slack, slow library corner (ns) | at least 0 | 13.47 |  |  |
| logic_hold, worst hold slack, fast library corner (ns) | at least 0 | 0.098 |  |  |
| logic_routed, violations after detailed routing | 0 | 0 |  |  |

The logic rows are command benches with no corners: the logic bench and reset test run in Icarus, and the flow
times the routed FSM with the kit's ss, 1.60 V, 100 C and ff, 1.95 V, -40 C libraries and a 5% derate itself.
The phase noise is an estimate, since ngspice has no periodic noise analysis; doc/model.rst has every parameter
of the model, its terms at 1 MHz and its sweeps over offset and tail code. At typical and fast_hot half of
L(1 MHz) is the tail's flicker turned into FM, and the two varactor gates' bias resistors take a fifth; the
thermal terms alone would give -121.9, -122.3 and -121.1 dBc/Hz.

`signoff/pending` lists every row that is missed and every part that is not built. Power is higher than the first
circuit's 15.9 mW because the steering DAC draws its full 16 mA at every code. Pushing at band 8 reads 12.6 and 16.1
MHz/V at typical and fast_hot, against 2.1 and 1.3 MHz/V in the CI run of ba0f100, before the tail DAC's gate-line
filter: at the supply step the output frequency falls by about 2.3 MHz and has come back to within 0.6 MHz of its
old value 150 to 210 ns later, where the row reads it (cal bench at typical, same run). The slow part is the tail
DAC's gate line: behind its 1 Mohm filter and 15.6 pF it settles with a time constant of about 16 us, so the rows
read neither the settled pushing nor the response to fast supply noise.

In steady trial 0 (code 31, 100 ns per enable) the largest device voltage is the pair's drain to source: 2.38,
2.21 and 2.52 V at band 8 (typical, slow_cold, fast_hot), 2.88, 2.71 and 2.99 V at band 0, and 2.13, 1.96 and
2.29 V at band 15 (cal bench, same run). This is an operating limit of the IP, stated in the datasheet and listed as code31-stress.

The drawn blocks have configurations of their own, each with its locked row on the extracted block, from the same
run:

| Configuration | DRC (KLayout and Magic) | LVS | Locked row | Verdict |
|---|---|---|---|---|
| krivco_core | clean | match | tune_low 2.202 / 2.091 / 2.316 GHz (band 15, vtune 0.2 V, code 13) | PASS |
| krivco_pair | clean | match | startup 14.71 ns at slow_cold | PASS, layout fault caught |
| krivco_tail_dac | clean | match | startup 14.56 ns at slow_cold | OPEN: dac_gate_step 3.40 / 4.46 / 5.95 mV (own row); dac_gate_enable 9.29 / 7.81 / 5.72 mV, dac_enable_surge 0.64 / 0.80 / 2.65% and dac_standby 22.0 / 22.6 / 34.3 uA met |
| krivco_tail_dac_rc, the DAC with wire resistance | clean | match | none: full scale 15.78 / 15.56 / 15.82 mA, steps between adjacent codes 0.98 to 1.13 LSB (own rows) | PASS |
| krivco_bank | clean | match | tune_high 2.840 / 2.712 / 2.970 GHz (band 0, code 8) | PASS, coil fault caught |

Three figures a row are typical, slow_cold and fast_hot. The start-up of a block's configuration counts from
enable like the whole circuit's, but its core is otherwise a schematic with no asymmetry to start from, so the
oscillation sets off about 6 ns later than in the extracted core and then grows at the same rate. The tail DAC's
enable surge is met because the buffer's current now comes in over tens of nanoseconds after enable while the
DAC overshoots in the first few; the DAC's own overshoot is unchanged (doc/attempts/dac_enable_surge.rst).

The whole circuit's configuration catches its logic fault (a slip in the search bounds, caught by the logic bench)
and its circuit fault (a core tank port slip, caught by the startup row).

The detector bench, driven with the tank's measured harmonics and common mode through the tank's source impedance,
trips at 0.624, 0.617 and 0.630 of vdd at typical, slow_cold and fast_hot; the cal trials of the same run, read
between trials from peak - ref, trip at 0.627, 0.619 and 0.632. The buffer's tail keeps 0.36 V after done at
slow_cold, 0.30 V at its lowest (cal.buffer_tail_v, same run). The core's extraction gives tankp 148.34 fF and
tankn 148.42 fF of wiring, 0.07 fF apart (`make extract`).

The crossings of the specification's ranges are recorded in doc/crossings.rst.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 100 uA into the reference diode, from the chip's bias |
| en | input | analog enable: tail DAC, buffer, detector and the bank's switched rest string; driven by the FSM's run output |
| done | input | filter in: high after calibration, the tail DAC's gate line then hears its reference through 1 Mohm; driven by the FSM's done |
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
| floor[4:0] | input | lowest code the search may return; must be 6 (rules of use) |
| cmp | input | sampled on the edge that ends each trial |
| code[4:0], cmp_clk | output | to the analog block |
| run | output | en after two flops of the clock, cleared at once when en falls; drives the analog en |
| done, fail | output | calibration finished (drives the analog done); full code did not pass |

Rules of use:

- The code is calibrated for one band. After every band change the PLL must calibrate again (en low, then high),
  because the tank's loss changes with frequency and the amplitude at a frozen code moves by far more than 10%.
- A clock that stops before run rises leaves the oscillator off. One that stops later holds the code in force, full
  code (up to 3.0 V on the pair) during trial 0, so the clock must run from en until done.
- Full code (31) drives the pair to about 3 V gate to drain. It is allowed only during trial 0 of a calibration
  (100 ns per enable); continuous operation at code 31 is not.
- floor must be 6: 6 is the lowest code shown to start band 15 at slow_cold, and a higher floor can hold band 0
  above the amplitude limit at ff, 1.62 V and 100 C, where the search's lowest passing code is 7 (crossings record).

## Use

krivco needs the sign-off command `signoff`, installed on the design machines, besides ngspice, Icarus Verilog,
Magic, Netgen, KLayout, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list
in `signoff/pending`. CI's test command is `make check` (`bash .ci/run`), which runs the unit tests beside the sign-off runs.

On a fresh machine that has those tools, two commands set krivco up and run it. Each installs make and patch with
apt where they are missing and numpy, pytest, gdstk and matplotlib with pip, checks that the tools are there, and
then runs its make target:

    bash tools/setup cal     # one calibration at typical, band 8, printing its figures
    bash tools/setup test    # the unit tests

`bash tools/setup check` runs every configuration in signoff/ with the tests, as CI does.

`make help` lists every target with one line each. `make cal`, `make startup` and `make tune` take CORNER (typical,
slow_cold or fast_hot) and BAND (0 to 15), and `make cal` also EDGE (1 for band 0 at vtune high, 2 for band 15 at
vtune low). A value outside those is refused before anything runs, and each target names its corner, band and run
folder under build/sim/. `make cal` judges every row of the cal bench at the corner asked for, so at slow_cold
and fast_hot it prints function_typical, the band-8 frequency that the specification asks at typical only, as
missed and exits 1; every figure is still printed.

    make cal        # one cal run at typical, band 8, with the FSM, printing its figures
    make layout     # draws the pair, tail DAC, bank and the core that joins them into build/gds/
    make check      # builds the FSM and the layout, runs signoff on every configuration in signoff/ and the tests
    make crossings  # outside CI: the blocks' short benches at the crossings of the specification's ranges
    make pictures   # the layout PNGs in doc/, with KLayout's Python ($PYTHON_EXE)

    make model      # the phase-noise model bench at typical
    make model-sweep   # outside CI: the model bench at each corner, then the model over offset and tail code
    make datasheet RUN="..." SWEEP_RUN="..."   # outside CI: doc/datasheet.md's tables and curves

    make kvco       # outside CI: KVCO over vtune in every band at typical, into build/kvco/kvco.txt
    make drift      # outside CI: frequency at band 8 and code 13 from -40 to 100 C, into build/drift/drift.txt
    make ports      # outside CI: vtune's and vvar's load, iref's voltage, the buffer's output, block currents

`make startup`, `make tune` and `make comparator` run the other benches at one corner each. `make logic` runs the
FSM's self-checking bench and reset test in Icarus, and `make flow` takes the FSM through the stock OpenROAD flow
into build/flow and times it at the slow and fast corners. The model also runs on its own from a JSON file of
parameters (`python3 -m krivco.model params.json`), which each model run writes. `make datasheet` reads the last
sign-off run of the whole circuit (RUN_FOLDER, build/signoff/krivco by default) and the last model sweep
(build/model_sweep), and RUN and SWEEP_RUN name those runs in every table and curve. It writes all of its tables
and curves or none, and a missing input names the target that makes it. The long targets print a line with the
time as each configuration or run starts and ends, and `make model-sweep`, `make tail-fm`, `make kvco`, `make drift`
and `make ports` write into a new folder that replaces the last one only when complete. The Python measurements need
numpy, the layout script gdstk, the tests pytest, and the datasheet's curves matplotlib, which CI does not install
since CI does not draw them.

## Layout of the tree

| Folder | Contents |
|---|---|
| analog/ | one hand-written subcircuit a block, krivco_core (pair, tail DAC and bank) and krivco_analog, the levels above, and the divider's generator |
| layout/ | the gdstk scripts: krivco_core.py writes the GDS of pair.py, tail_dac.py, bank.py and core.py, which joins them; logic_rows.py draws the tail DAC's bit drivers, enable and bypass logic, parts.py the shared devices, vias and current limits; plot.py the pictures |
| crossings/ | the configuration of the crossing runs, outside CI |
| rtl/ | krivco_cal, the calibration FSM |
| benches/ | ngspice decks: startup, cal, tune, tune_high, dac_steps, comparator, detector, fsm and their includes; the model bench's decks in benches/model/; the FSM's Icarus benches in benches/logic/ |
| flow/ | the OpenROAD flow's configuration, constraints and the corner timing script of the FSM |
| krivco/ | waveform measurements that the decks' post steps run, the phase-noise model and its command bench, the finger folding of extracted netlists, the logic bench's and flow's command scripts, the datasheet's generator and the readers of the KVCO, drift and port runs |
| signoff/ | the sign-off configurations (the whole circuit and each drawn block), the locked limits and the pending list |
| tools/ | setup, which installs the packages that krivco needs and then runs a make target |
| tests/ | measurement tests on signals with known answers, bench tests, planted faults |
| doc/ | datasheet and its curves, design review, design notes, phase-noise model record, crossings record, the records of rows missed after three attempts (doc/attempts/) and layout pictures |

## Run time

The whole CI run above (`bash .ci/run` on a clean clone of c541456, 8 cores, single-threaded ngspice runs side by
side) took 2108 s, 35.1 min, against the 30 minutes that CI aims at; it is listed in `signoff/pending` as ci-time.
Its CPU time was 14657 s, 30.5 minutes of all 8 cores even without a gap. A second clean-clone run, of commit
7781a22, which changed only the documentation and the wording of `signoff/pending`, took 2102 s and gave the same
figures and verdicts. `make check` runs the whole circuit's
configuration on all cores and the drawn blocks' configurations one after another beside it on two, then the
tests:

| Step | Wall time |
|---|---|
| signoff krivco, spec (9 cal runs at the corners and band edges, 10 mismatch samples, the band change, 3 tune, 2 startup, 3 detector, 3 model, logic, flow) | 2008 s |
| signoff krivco, planted faults (logic bench, startup at slow_cold), after its spec | 78 s |
| beside it: krivco_bank (with its coil fault) 398 s, krivco_core 196 s, krivco_pair (with its layout fault) 134 s, krivco_tail_dac 610 s, krivco_tail_dac_rc 217 s, tests (226) 43 s | 1598 s |
| layout, extraction, lock, before both | about 20 s |

The design notes, section "Simulation time", record the attempts to shorten the runs and why 30 minutes is not in
reach while the tune bench and the model each calibrate again.
