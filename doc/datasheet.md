# krivco datasheet

krivco is a 2.4 to 2.6 GHz differential LC VCO hard IP on SKY130 for the clock PLL of a SerDes chip. It works from
1.62 to 1.98 V and -20 to 100 C. An NMOS cross-coupled pair drives a centre-tapped tank whose 2 nH inductor (Q of 10)
lies off the core. A 5-bit steering DAC of 16 mA full scale sets the tail current, a 4-bit MIM bank selects one of
16 overlapping bands and an AC-coupled varactor pair tunes within a band. After each enable the calibration logic
(krivco_cal) searches the DAC for the lowest code whose amplitude passes a peak detector and comparator. The
calibrated differential peak sits near 0.65 of the supply, at the edge of the voltage-limited region where Rael and
Abidi show the phase noise to be lowest ("Physical Processes of Phase Noise in Differential LC Oscillators").

```
             vdd (centre tap)
          +-- L 2 nH, Q 10 (off core) --+
          |                             |
    tankp +--+------+------+-------+----+ tankn ---> buffer ---> outp/outn (divider)
          |  |      |      |       |    |
          | pair   bank  varactor  peak detector + replica ---> comparator ---> cmp
          |  |    band[3:0] vtune,vvar        ^ divider taps                     |
          |  +-- tail --+                                                        v
          |     5-bit steering DAC <-- code[4:0], en, done <-- krivco_cal (clk, en, floor) --> fail
          |     iref 100 uA
```

The figures on this sheet come from three sources, named in every table: the transistor-level circuit with the
pair, tail DAC and bank drawn and extracted (capacitance only) and every other block from its schematic; the phase-
noise model, whose parameters come from the same extracted netlists; and the calibration logic in Icarus and
through the OpenROAD flow. The phase noise is an estimate, because ngspice has no periodic noise analysis.

## Interface

The analog IP is the subcircuit `krivco_analog`, with ports in this order:

    krivco_analog vdd vss iref en done code0 code1 code2 code3 code4 band0 band1 band2 band3
    +             vtune vvar cmp_clk cmp tankp tankn outp outn

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 100 uA sunk from the chip's bias |
| en | input | tail DAC, buffer and detector on; connect to krivco_cal's run |
| done | input | high after calibration: the tail DAC's gate line then hears its reference through a 1 Mohm filter; connect to krivco_cal's done |
| code[4:0] | input | tail DAC code, from krivco_cal |
| band[3:0] | input | coarse band; a 1 adds capacitance, so band 0 is the highest |
| vtune | input | fine tuning, 0.2 V to vdd - 0.2 V; frequency rises with vtune |
| vvar | input | varactor gate bias |
| cmp_clk | input | comparator strobe, from krivco_cal |
| cmp | output | latched decision, 1 when the amplitude passes |
| tankp, tankn | inout | tank nodes, to the off-core inductor and its centre tap at vdd |
| outp, outn | output | buffer output to the PLL's divider |

The calibration logic is the SystemVerilog module `krivco_cal`:

| Port | Direction | Function |
|---|---|---|
| clk | input | 40 MHz |
| en | input | asynchronous; low resets the search and drops run |
| floor[4:0] | input | lowest code that the search may return |
| cmp | input | sampled on the clock edge that ends each trial |
| code[4:0], cmp_clk | output | to krivco_analog |
| run | output | en synchronised by two flops; drives krivco_analog's en |
| done, fail | output | calibration finished (drives krivco_analog's done); full code did not pass |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 100 C |
| iref | 100 uA |
| vvar | 1.4 V |
| vtune | 0.2 V to vdd - 0.2 V |
| floor code | 6 (the lowest code shown to start band 15 at ss, 1.62 V, -20 C) |
| clk | 40 MHz, running from en until done |
| Buffer load | a divider input stage (nfet_01v8 pair of 4/0.15 um a side, 0.5 mA tail, resistor loads) and 20 fF of wire a side |
| Buffer output common mode | <!-- common begin --> 1.31 to 1.66 V over the corners and band edges (CI run of commit ba0f100, 2026-12-24) <!-- common end --> |

Each enable runs one calibration. Code 31 is applied for the 50 ns of the enable synchroniser and the 100 ns of trial
0, during which the tank is voltage-limited and the thin-oxide devices see more than their 1.98 V rating (table
below). That stress, about 150 ns per enable, is an operating limit of the IP: the PLL must not hold en high with
the clock stopped before done, and a band change needs a new calibration (en low, then high), because the amplitude
at a frozen code moves by more than 10% across the bands.

## Results

Every row of the specification and of the project, with its least, typical and greatest value over the corners
(typical is 1.8 V, 27 C, tt; slow_cold 1.62 V, -20 C, ss with high resistors and capacitors; fast_hot 1.98 V, 100 C,
ff with low resistors and capacitors). Rows with mismatch samples or band edges give the spread of all their runs,
and Met says whether every run of the row lies within its limit. The rows that do not are listed, with their
reasons, in the project's pending list (signoff/pending).

<!-- rows begin -->
Generated by krivco/datasheet.py from CI run of commit ba0f100, 2026-12-24.

| Row | Limit | Unit | Least | typical | Greatest | Met | Source |
|---|---|---|---|---|---|---|---|
| tune_low | at most 2.4 | GHz | 2.099 | 2.216 | 2.335 | yes | extracted core |
| tune_high | at least 2.6 | GHz | 2.675 | 2.794 | 2.918 | yes | extracted core |
| tune_overlap | at least 0 | MHz | 33.98 | 40.32 | 46.73 | yes | extracted core |
| startup | at most 200 | ns | 6.65 |  | 6.65 | yes | extracted core |
| cal_time | at most 1000 | ns | 630.1 | 630.1 | 630.1 | yes | extracted core |
| amplitude | at least -10, at most 10 | % | 1.046 | 2.827 | 2.827 | yes | extracted core |
| amplitude_mismatch | at least -10, at most 10 | % | -1.459 | -1.459 to 3.4 | 3.4 | yes | extracted core |
| pushing | at most 60 | MHz/V | 1.296 | 2.126 | 2.15 | yes | extracted core |
| power | at most 44 | mW | 32.45 | 32.45 | 32.45 | yes | extracted core |
| function_typical | at least 2.4, at most 2.6 | GHz | 2.457 | 2.457 | 2.457 | yes | extracted core |
| function | at least 0.4 | V | 0.655 | 0.7342 | 0.7342 | yes | extracted core |
| phase_noise | at most -112 | dBc/Hz | -122.3 | -121.8 | -121.1 | yes | model, extracted-core parameters |
| phase_noise_stretch | at most -118 | dBc/Hz | -121.8 | -121.8 | -121.8 | yes | model, extracted-core parameters |
| model_frequency | at most 1 | % | 0.1198 | 0.7723 | 1.142 | no, 1 of 3 runs | model, extracted-core parameters |
| logic_bench | at most 0 |  | 0 | 0 | 0 | yes | RTL in Icarus |
| logic_reset | at most 0 |  | 0 | 0 | 0 | yes | RTL in Icarus |
| logic_setup | at least 0 | ns | 13.47 | 13.47 | 13.47 | yes | routed FSM in OpenROAD |
| logic_hold | at least 0 | ns | 0.098 | 0.098 | 0.098 | yes | routed FSM in OpenROAD |
| logic_routed | at most 0 |  | 0 | 0 | 0 | yes | routed FSM in OpenROAD |
| amplitude_band_edges | at least -10, at most 10 | % | -1.132 | -1.132 to 1.142 | 3.032 | yes | extracted core |
| startup_floor_band_15 | at most 200 | ns | 16.93 |  | 16.93 | yes | extracted core |
| pushing_band_edges | at most 60 | MHz/V | 1.521 | 2.89 to 9.426 | 11.67 | yes | extracted core |
| device_stress_after_done | at most 1.98 | V | 1.586 | 1.759 | 1.932 | yes | extracted core |
| device_stress_after_done_band_edges | at most 1.98 | V | 1.438 | 1.578 to 1.758 | 1.931 | yes | extracted core |
| detector_decisions | at most 0 |  | 0 | 0 | 0 | yes | schematic |
| detector_gate_low | at least 0 | V | 0.05453 | 0.06991 | 0.08932 | yes | schematic |
| detector_gate_high | at least 0 | V | 0.06461 | 0.08216 | 0.1046 | yes | schematic |
<!-- rows end -->

### Bands

Frequency at both ends of vtune and the average KVCO between them, for each band at each corner, from the tune
bench (calibrated at band 8, then every band at the low and then the high end of vtune).

<!-- bands begin -->
Generated by krivco/datasheet.py from CI run of commit ba0f100, 2026-12-24. Frequencies in GHz, KVCO in MHz/V.

| Band | typical low | typical high | typical KVCO | slow_cold low | slow_cold high | slow_cold KVCO | fast_hot low | fast_hot high | fast_hot KVCO |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.6848 | 2.7941 | 78 | 2.5778 | 2.6754 | 80 | 2.8003 | 2.9175 | 74 |
| 1 | 2.6450 | 2.7462 | 72 | 2.5363 | 2.6292 | 76 | 2.7614 | 2.8731 | 71 |
| 2 | 2.6087 | 2.7054 | 69 | 2.4986 | 2.5874 | 73 | 2.7246 | 2.8328 | 68 |
| 3 | 2.5727 | 2.6664 | 67 | 2.4616 | 2.5476 | 70 | 2.6885 | 2.7930 | 66 |
| 4 | 2.5367 | 2.6266 | 64 | 2.4271 | 2.5071 | 66 | 2.6516 | 2.7523 | 64 |
| 5 | 2.5017 | 2.5894 | 63 | 2.3888 | 2.4700 | 67 | 2.6171 | 2.7145 | 62 |
| 6 | 2.4687 | 2.5538 | 61 | 2.3548 | 2.4337 | 65 | 2.5842 | 2.6784 | 60 |
| 7 | 2.4379 | 2.5203 | 59 | 2.3234 | 2.3998 | 63 | 2.5535 | 2.6446 | 58 |
| 8 | 2.4065 | 2.4857 | 57 | 2.2889 | 2.3631 | 61 | 2.5226 | 2.6109 | 56 |
| 9 | 2.3738 | 2.4514 | 55 | 2.2578 | 2.3294 | 59 | 2.4904 | 2.5756 | 54 |
| 10 | 2.3446 | 2.4199 | 54 | 2.2282 | 2.2975 | 57 | 2.4615 | 2.5441 | 52 |
| 11 | 2.3166 | 2.3897 | 52 | 2.2000 | 2.2669 | 55 | 2.4336 | 2.5135 | 51 |
| 12 | 2.2879 | 2.3588 | 51 | 2.1711 | 2.2356 | 53 | 2.4057 | 2.4832 | 49 |
| 13 | 2.2615 | 2.3302 | 49 | 2.1448 | 2.2071 | 51 | 2.3793 | 2.4544 | 48 |
| 14 | 2.2352 | 2.3018 | 48 | 2.1187 | 2.1788 | 49 | 2.3533 | 2.4262 | 46 |
| 15 | 2.2164 | 2.2755 | 42 | 2.0993 | 2.1528 | 44 | 2.3350 | 2.4000 | 41 |
<!-- bands end -->

![Tuning curves](datasheet_tuning.png)

### Calibration

![Calibration trace](datasheet_calibration.png)

<!-- calibration begin -->
Generated by krivco/datasheet.py from CI run of commit ba0f100, 2026-12-24.

| Corner | Landing code | Enable to done (ns) | Amplitude error (%) | Output swing (V) | Output common mode (V) | Power (mW) |
|---|---|---|---|---|---|---|
| typical | 13 | 630 | +2.8 | 0.734 | 1.456 | 32.4 |
| slow_cold | 13 | 630 | +2.3 | 0.693 | 1.308 | 28.1 |
| fast_hot | 13 | 630 | +1.0 | 0.655 | 1.657 | 36.4 |

Largest voltage across a thin-oxide device in steady trial 0 (code 31):

| Case | typical | slow_cold | fast_hot |
|---|---|---|---|
| band 8 | 2.38 V (pair vds) | 2.22 V (pair vds) | 2.52 V (pair vds) |
| band 0, vtune high | 2.88 V (pair vds) | 2.73 V (pair vds) | 3.00 V (pair vds) |
| band 15, vtune low | 2.13 V (pair vds) | 1.97 V (pair vds) | 2.30 V (pair vds) |
<!-- calibration end -->

### Phase noise

The phase noise is an estimate of the model, not a simulation: ngspice has no periodic noise analysis. The model is
Leeson's form with Rael and Abidi's three thermal noise terms (the tank's resistance, the switching pair and the
tail's noise near twice the carrier), plus their indirect FM: every low-frequency noise that moves the frequency
adds K^2 S(f_m) / (2 f_m^2), where K is the frequency's sensitivity to that source and S its noise density. The
sources are the tail current (its flicker chiefly, from the tail DAC's .noise with the gate-line filter in), each
varactor gate's bias resistor, the vvar, vtune and supply inputs behind the benches' source resistances, and the
pair's common mode. Each K comes from a step in the model's own transient after calibration. The indirect FM
falls 30 dB a decade, so it rules below about 1 MHz and gives the curve its 1/f^3 region. The model's frequency
adds the tank's large-signal susceptance, read from a deck that drives the tank at the oscillation's amplitude, to
Groszkowski's shift. Every parameter comes, at each corner, from runs of the extracted pair, tail DAC and bank at
the code that calibration reaches there. The last column is the model's frequency against the transient's.

<!-- model begin -->
Generated by krivco/datasheet.py from CI run of commit ba0f100, 2026-12-24.

| Corner | Code | f0 (GHz) | Q | R (ohm) | V0 (V) | I_T (mA) | F | L(1 MHz) (dBc/Hz) | model - transient (%) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 13 | 2.439 | 8.283 | 129.7 | 1.191 | 6.667 | 20.2 | -121.8 | -0.7723 |
| slow_cold | 13 | 2.311 | 7.762 | 115.5 | 1.065 | 6.554 | 18.77 | -122.3 | -1.142 |
| fast_hot | 13 | 2.577 | 8.759 | 144.6 | 1.288 | 6.758 | 20.12 | -121.1 | -0.1198 |
<!-- model end -->

![Phase noise against offset](datasheet_phase_noise.png)

Against tail code, at typical with the tank, gamma and harmonics of the calibrated code, each code a transient and
a noise run of its own (the model sweep, outside CI):

![Phase noise against tail code](datasheet_pn_code.png)

## Layout

| krivco_pair | krivco_bank |
|---|---|
| ![pair](layout_krivco_pair.png) | ![bank](layout_krivco_bank.png) |

![krivco_tail_dac](layout_krivco_tail_dac.png)
