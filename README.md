# krivco

Status: not signed off. The last recorded CI run, of commit ba0f100, ended SIGNOFF OPEN and its release run
SIGNOFF FAIL. Still open in `signoff/pending` are the tail DAC's enable surge and gate step at fast_hot, the code-31
stress of trial 0, the bench speed, the detector's mismatch estimate and the assembled core, which is not drawn yet.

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
| Frequency | 2.216 to 2.794 GHz at typical, 2.099 to 2.918 GHz over the corners, in 16 bands that overlap by at least 34 MHz | CI run of commit ba0f100 | extracted core |
| KVCO | 42 to 78 MHz/V at typical, each band's average over vtune | CI run of commit ba0f100 | extracted core |
| KVCO over vtune | 70 to 125 MHz/V from 0.48 to 1.04 V, falling to 3 to 27 MHz/V from 1.32 to 1.6 V, at typical | `make kvco`, 2026-12-25, uncommitted tree on commit 681005c | schematic |
| Phase noise at typical | -83.9 dBc/Hz at 100 kHz, -115.3 at 1 MHz and -139.7 at 10 MHz, with -117.9 and -114.5 at 1 MHz at slow_cold and fast_hot. The CI run below predates the model's indirect FM and gives -121.8 at 1 MHz. | `make model-sweep` on commit e572b54 (doc/model.rst) | model, extracted-core parameters |
| Current and power | 18.0 mA, 32.4 mW at typical after calibration | CI run of commit ba0f100 | extracted core |
| Area | pair 207 um2, bank 6629 um2 and tail DAC 14113 um2. The assembled core and the other blocks are not drawn. | the layout pictures below | drawn layout |
| Supply and temperature | 1.62 to 1.98 V, -20 to 100 C | the specification's ranges, whose ends every run's corners take | |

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
areas and estimated wire loads. The phase-noise rows come from the model, whose parameters come from the same
circuit, and the logic rows from the RTL in Icarus and the routed FSM in OpenROAD. signoff's own table marks the
circuit's rows "on the schematic", because the level above, krivco_analog, is a schematic; its run report lists
the three folded extractions as the netlists of the pair, tail DAC and bank. The table's column names the corner.
The [datasheet](doc/datasheet.md) gives the same run's figures with the band table and curves.

Run: `bash .ci/run` on a clean clone of commit ba0f100 with shared/ beside it, 2026-12-24 (CI's command; these
rows from `signoff run signoff/krivco.toml`). Source: extracted core, rest schematic.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| tune_low, f at band 15 and vtune 0.2 V (GHz) | at most 2.40 | 2.216 | 2.099 | 2.335 |
| tune_high, f at band 0 and vtune vdd - 0.2 V (GHz) | at least 2.60 | 2.794 | 2.675 | 2.918 |
| tune_overlap, least overlap of adjacent bands (MHz) | at least 0 | 40.3 | 34.0 | 46.7 |
| startup, enable to 90% of final amplitude at code 31 (ns) | at most 200 | | 6.65 | |
| cal_time, enable to done (ns) | at most 1000 | 630 | 630 | 630 |
| amplitude, error against 0.65 vdd at band 8 (%) | within 10 | +2.8 | +2.3 | +1.0 |
| amplitude_mismatch, ten fixed-seed samples (%) | within 10 | -1.5 to +3.4 | | |
| pushing (MHz/V) | at most 60 | 2.1 | 2.1 | 1.3 |
| power after calibration (mW) | at most 44 | 32.4 | | |
| function_typical, output frequency at band 8 (GHz) | 2.40 to 2.60 | 2.457 | | |
| function, differential swing at the divider (V) | at least 0.40 | 0.734 | 0.693 | 0.655 |
| phase_noise, L(1 MHz) model estimate (dBc/Hz) | at most -112 | -121.8 | -122.3 | -121.1 |
| phase_noise_stretch, model estimate (dBc/Hz) | at most -118, typical | -121.8 | | |
| landing code at band 8 | | 13 | 13 | 13 |

Rows of the project's own, from the same run:

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| amplitude_band_edges, band 0 / band 15 (%) | within 10 | -1.1 / +1.1 | +2.3 / -1.1 | +3.0 / +0.4 |
| pushing_band_edges, band 0 / band 15 (MHz/V) | at most 60 | 9.4 / 2.9 | 11.7 / 4.0 | 6.3 / 1.5 |
| startup_floor_band_15, code 6 (ns) | at most 200 | | 16.9 | |
| device_stress_after_done, band 8 (V) | at most 1.98 | 1.76 | 1.59 | 1.93 |
| device_stress_after_done_band_edges, band 0 / band 15 (V) | at most 1.98 | 1.58 / 1.76 | 1.44 / 1.58 | 1.76 / 1.93 |
| detector_decisions, wrong over the trip sweep | 0 | 0 | 0 | 0 |
| detector_gate_low / detector_gate_high at code 31 (V) | at least 0 | 0.070 / 0.082 | 0.055 / 0.065 | 0.089 / 0.105 |
| model_frequency, model against transient (%) | within 1 | 0.77 | 1.14 (pending) | 0.12 |
| logic_bench, failed checks over 375 calibrations | 0 | 0 | | |
| logic_reset, unknown output bits after reset | 0 | 0 | | |
| logic_setup, worst setup slack, slow library corner (ns) | at least 0 | 13.47 | | |
| logic_hold, worst hold slack, fast library corner (ns) | at least 0 | 0.098 | | |
| logic_routed, violations after detailed routing | 0 | 0 | | |

The logic rows are command benches with no corners: the logic bench and reset test run in Icarus, and the flow
times the routed FSM with the kit's ss, 1.60 V, 100 C and ff, 1.95 V, -40 C libraries and a 5% derate itself.
The phase noise is an estimate, since ngspice has no periodic noise analysis; doc/model.rst has every parameter
of the model and its sweeps over offset and tail code.

`signoff/pending` lists every row that is missed and every part that is not built. The model's frequency is
1.14% below the transient at slow_cold, because the small-signal tank has no term for the pair's large-signal
reactance; three ways of computing it are recorded in doc/attempts/. Power is higher than the first circuit's
15.9 mW because the steering DAC draws its full 16 mA at every code.

In steady trial 0 (code 31, 100 ns per enable) the largest device voltage is the pair's drain to source: 2.38,
2.22 and 2.52 V at band 8 (typical, slow_cold, fast_hot), 2.88, 2.73 and 3.00 V at band 0, and 2.13, 1.97 and
2.30 V at band 15 (cal bench, same run). This is an operating limit of the IP, stated in the datasheet and listed
as code31-stress.

The drawn blocks have configurations of their own, each with its locked row on the extracted block, from the same
run:

| Configuration | DRC (KLayout and Magic) | LVS | Locked row | Verdict |
|---|---|---|---|---|
| krivco_pair | clean | match | startup 6.6 ns at slow_cold | PASS, layout fault caught |
| krivco_tail_dac | clean | match | startup 6.6 ns at slow_cold | OPEN: enable surge 18.7% and code-step kick 5.5 mV at fast_hot (own rows) |
| krivco_bank | clean | match | tune_high 2.849 / 2.720 / 2.980 GHz (band 0, code 8) | PASS, coil fault caught |

The whole circuit's configuration ends SIGNOFF OPEN, with its logic fault (a slip in the search bounds, caught by
the logic bench) and its circuit fault (a pair tank port slip, caught by the startup row) caught.

Release: `signoff run --release signoff/krivco.toml`, run once on the same clean clone of ba0f100 after CI (1298 s
for its rows), ends **SIGNOFF FAIL**. The release bars allow no open item, and model_frequency (1.14% at slow_cold,
against at most 1%) is open; every other row of the whole circuit passed, and both planted faults were caught. The
three drawn blocks' configurations were not run with the release bars; in CI, krivco_tail_dac ends OPEN on its own
rows dac_enable_surge and dac_gate_step, open items that the release bars do not allow. krivco is not released.

The crossings of the specification's ranges are recorded in doc/crossings.rst.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 100 uA into the reference diode, from the chip's bias |
| en | input | analog enable: tail DAC, buffer and detector; driven by the FSM's run output |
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
| floor[4:0] | input | lowest code the search may return; 6 in every bench |
| cmp | input | sampled on the edge that ends each trial |
| code[4:0], cmp_clk | output | to the analog block |
| run | output | en after two flops of the clock, cleared at once when en falls; drives the analog en |
| done, fail | output | calibration finished (drives the analog done); full code did not pass |

Rules of use:

- The code is calibrated for one band. After every band change the PLL must calibrate again (en low, then high),
  because the tank's loss changes with frequency and the amplitude at a frozen code moves by far more than 10%.
- The analog en follows run, so a stopped clock leaves the oscillator off rather than at full code.
- Full code (31) drives the pair to about 3 V gate to drain. It is allowed only during trial 0 of a calibration
  (100 ns per enable); continuous operation at code 31 is not.
- floor must be 6 or more: code 6 is the lowest shown to start the oscillator in band 15 at slow_cold, and a floor of
  8 held band 0 at +10% of amplitude at ff, 1.62 V and 100 C.

## Use

krivco needs the sign-off command `signoff`, installed on the design machines, besides ngspice, Icarus Verilog,
Magic, Netgen, KLayout, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list
in `signoff/pending`. CI's test command is `make check` (`bash .ci/run`), which ends with the unit tests.

On a fresh machine that has those tools, two commands set krivco up and run it. Each installs make and patch with
apt where they are missing and numpy, pytest, gdstk and matplotlib with pip, checks that the tools are there, and
then runs its make target:

    bash tools/setup cal     # one calibration at typical, band 8, printing its figures
    bash tools/setup check   # every configuration in signoff/, then the tests, as CI runs them

`make help` lists every target with one line each. `make cal`, `make startup` and `make tune` take CORNER (typical,
slow_cold or fast_hot) and BAND (0 to 15), and `make cal` also EDGE (1 for band 0 at vtune high, 2 for band 15 at
vtune low). A value outside those is refused before anything runs, and each target names its corner, band and run
folder under build/sim/.

    make cal        # one cal run at typical, band 8, with the FSM, printing its figures
    make layout     # draws the pair, tail DAC and bank into build/gds/
    make check      # builds the FSM and the layout, runs signoff on every configuration in signoff/, then the tests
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
| analog/ | one hand-written subcircuit a block, krivco_analog, the level above, and the divider's generator |
| layout/ | krivco_core.py, the gdstk script that draws the pair, tail DAC and bank, and plot.py for the pictures |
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

The whole CI run above (`bash .ci/run` on a clean clone of ba0f100, 8 cores, single-threaded ngspice runs side by
side) took 1590 s, 26.5 min, against the 30 minutes that CI aims at. `make check` runs the whole circuit's
configuration on all cores and the three drawn blocks' configurations one after another beside it on two:

| Step | Wall time |
|---|---|
| signoff krivco, spec (9 cal runs at the corners and band edges, 10 mismatch samples, 3 tune, 2 startup, 3 detector, 3 model, logic, flow) | 24.6 min |
| signoff krivco, planted faults (logic bench, startup at slow_cold) | 1.1 min |
| signoff krivco_bank (with its coil fault), krivco_pair (with its layout fault), krivco_tail_dac, beside it | about 18 min |
| layout, extraction, lock and tests (110) | about 1 min |

The cal and tune benches run 1.36 and 1.34 times faster than on the first drawn core at equal load (charge
tolerance 1e-14, 7.13 ps step ceiling; design notes, section "Simulation time", with the figures at both
settings), not the twice that was aimed at, and stay on the pending list as bench-speed.
