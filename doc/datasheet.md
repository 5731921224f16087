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
assembled core (pair, tail DAC and bank in one cell) drawn and extracted (capacitance only) and every other block
from its schematic; the phase-noise model, whose parameters come from the same circuit; and the calibration logic in Icarus and
through the OpenROAD flow. The phase noise is an estimate, because ngspice has no periodic noise analysis.

## Interface

The analog IP is the subcircuit `krivco_analog`, with ports in this order:

    krivco_analog vdd vss iref en done code0 code1 code2 code3 code4 band0 band1 band2 band3
    +             vtune vvar cmp_clk cmp tankp tankn outp outn

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 100 uA sunk from the chip's bias |
| en | input | tail DAC, buffer, detector and the bank's switched rest string on; connect to krivco_cal's run |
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
| floor[4:0] | input | lowest code that the search may return; must be 6 (operating conditions) |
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
| floor code | 6 (the lowest code shown to start band 15 at ss, 1.62 V, -20 C; a higher floor can hold band 0 above the amplitude limit at ff, 1.62 V, 100 C) |
| clk | 40 MHz, running from en until done |
| Buffer load | a divider input stage (nfet_01v8 pair of 4/0.15 um a side, 0.5 mA tail, resistor loads) and 20 fF of wire a side |
| Buffer output common mode | <!-- common begin --> 1.26 to 1.63 V over the corners and band edges (CI run of commit c541456, 2026-12-25) <!-- common end --> |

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
reasons, in the project's pending list (signoff/pending). The rows pushing and pushing_band_edges read the frequency
150 to 210 ns after a 50 mV supply step, with the tail DAC's gate line still settling behind its 1 Mohm filter (a
time constant of about 16 us): not the settled pushing. phase_noise and phase_noise_stretch are the model's at
band 8 and mid vtune only (Phase noise, below).

<!-- rows begin -->
Generated by krivco/datasheet.py from CI run of commit c541456, 2026-12-25.

| Row | Limit | Unit | Least | typical | Greatest | Met | Source |
|---|---|---|---|---|---|---|---|
| tune_low | at most 2.4 | GHz | 2.094 | 2.211 | 2.33 | yes | extracted core |
| tune_high | at least 2.6 | GHz | 2.665 | 2.782 | 2.904 | yes | extracted core |
| tune_overlap | at least 0 | MHz | 33.84 | 39.99 | 46.5 | yes | extracted core |
| startup | at most 200 | ns | 7.806 |  | 7.806 | yes | extracted core |
| cal_time | at most 1000 | ns | 630.3 | 630.4 | 630.5 | yes | extracted core |
| amplitude | at least -10, at most 10 | % | 0.7691 | 2.409 | 2.409 | yes | extracted core |
| amplitude_mismatch | at least -10, at most 10 | % | -3.579 | -3.579 to 3.398 | 3.398 | yes | extracted core |
| pushing | at most 60 | MHz/V | 3.696 | 12.58 | 16.08 | yes | extracted core |
| power | at most 44 | mW | 32.88 | 32.88 | 32.88 | yes | extracted core |
| function_typical | at least 2.4, at most 2.6 | GHz | 2.449 | 2.449 | 2.449 | yes | extracted core |
| function | at least 0.4 | V | 0.6978 | 0.7542 | 0.7658 | yes | extracted core |
| phase_noise | at most -112 | dBc/Hz | -118 | -115.5 | -114.5 | yes | model, extracted-core parameters |
| phase_noise_stretch | at most -118 | dBc/Hz | -115.5 | -115.5 | -115.5 | no, 1 of 1 runs | model, extracted-core parameters |
| model_frequency | at most 1 | % | 0.1899 | 0.2202 | 0.2202 | yes | model, extracted-core parameters |
| logic_bench | at most 0 |  | 0 | 0 | 0 | yes | RTL in Icarus |
| logic_reset | at most 0 |  | 0 | 0 | 0 | yes | RTL in Icarus |
| logic_setup | at least 0 | ns | 13.47 | 13.47 | 13.47 | yes | routed FSM in OpenROAD |
| logic_hold | at least 0 | ns | 0.098 | 0.098 | 0.098 | yes | routed FSM in OpenROAD |
| logic_routed | at most 0 |  | 0 | 0 | 0 | yes | routed FSM in OpenROAD |
| amplitude_band_edges | at least -10, at most 10 | % | -1.705 | -1.705 to 0.9105 | 2.622 | yes | extracted core |
| amplitude_after_band_change | at least -10, at most 10 | % | 0.7735 |  | 0.7735 | yes | cal_band_change |
| startup_floor_band_15 | at most 200 | ns | 16.91 |  | 16.91 | yes | extracted core |
| pushing_band_edges | at most 60 | MHz/V | 2.076 | 2.076 to 4.988 | 11.22 | yes | extracted core |
| device_stress_after_done | at most 1.98 | V | 1.587 | 1.759 | 1.934 | yes | extracted core |
| device_stress_after_done_band_edges | at most 1.98 | V | 1.428 | 1.561 to 1.759 | 1.932 | yes | extracted core |
| detector_decisions | at most 0 |  | 0 | 0 | 0 | yes | schematic |
| detector_gate_low | at least 0 | V | 0.05371 | 0.06523 | 0.08201 | yes | schematic |
| detector_gate_high | at least 0 | V | 0.063 | 0.07645 | 0.09612 | yes | schematic |
<!-- rows end -->

### Bands

Frequency at both ends of vtune and the average KVCO between them, for each band at each corner, from the tune
bench (calibrated at band 8, then every band at the low and then the high end of vtune).

<!-- bands begin -->
Generated by krivco/datasheet.py from CI run of commit c541456, 2026-12-25. Frequencies in GHz, KVCO in MHz/V.

| Band | typical low | typical high | typical KVCO | slow_cold low | slow_cold high | slow_cold KVCO | fast_hot low | fast_hot high | fast_hot KVCO |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.6744 | 2.7820 | 77 | 2.5682 | 2.6649 | 79 | 2.7881 | 2.9038 | 73 |
| 1 | 2.6349 | 2.7353 | 72 | 2.5275 | 2.6199 | 76 | 2.7503 | 2.8615 | 70 |
| 2 | 2.5988 | 2.6953 | 69 | 2.4895 | 2.5782 | 73 | 2.7142 | 2.8220 | 68 |
| 3 | 2.5639 | 2.6575 | 67 | 2.4534 | 2.5389 | 70 | 2.6790 | 2.7832 | 66 |
| 4 | 2.5273 | 2.6177 | 65 | 2.4169 | 2.4977 | 66 | 2.6418 | 2.7423 | 64 |
| 5 | 2.4936 | 2.5814 | 63 | 2.3805 | 2.4613 | 66 | 2.6084 | 2.7053 | 61 |
| 6 | 2.4610 | 2.5461 | 61 | 2.3470 | 2.4253 | 64 | 2.5758 | 2.6693 | 59 |
| 7 | 2.4309 | 2.5133 | 59 | 2.3162 | 2.3921 | 62 | 2.5458 | 2.6363 | 57 |
| 8 | 2.3986 | 2.4787 | 57 | 2.2811 | 2.3547 | 60 | 2.5141 | 2.6023 | 56 |
| 9 | 2.3668 | 2.4441 | 55 | 2.2508 | 2.3219 | 58 | 2.4826 | 2.5671 | 53 |
| 10 | 2.3379 | 2.4129 | 54 | 2.2215 | 2.2903 | 56 | 2.4540 | 2.5358 | 52 |
| 11 | 2.3106 | 2.3832 | 52 | 2.1940 | 2.2603 | 54 | 2.4268 | 2.5060 | 50 |
| 12 | 2.2816 | 2.3521 | 50 | 2.1650 | 2.2290 | 52 | 2.3985 | 2.4754 | 49 |
| 13 | 2.2558 | 2.3240 | 49 | 2.1393 | 2.2011 | 51 | 2.3728 | 2.4473 | 47 |
| 14 | 2.2295 | 2.2958 | 47 | 2.1134 | 2.1731 | 49 | 2.3469 | 2.4193 | 46 |
| 15 | 2.2112 | 2.2699 | 42 | 2.0941 | 2.1477 | 44 | 2.3299 | 2.3937 | 40 |
<!-- bands end -->

![Tuning curves](datasheet_tuning.png)

### Calibration

![Calibration trace](datasheet_calibration.png)

<!-- calibration begin -->
Generated by krivco/datasheet.py from CI run of commit c541456, 2026-12-25.

| Corner | Landing code | Enable to done (ns) | Amplitude error (%) | Output swing (V) | Output common mode (V) | Power (mW) |
|---|---|---|---|---|---|---|
| typical | 13 | 630 | +2.4 | 0.754 | 1.441 | 32.9 |
| slow_cold | 13 | 631 | +1.6 | 0.766 | 1.261 | 28.7 |
| fast_hot | 13 | 630 | +0.8 | 0.698 | 1.635 | 37.1 |

Largest voltage across a thin-oxide device in steady trial 0 (code 31):

| Case | typical | slow_cold | fast_hot |
|---|---|---|---|
| band 8 | 2.38 V (pair vds) | 2.21 V (pair vds) | 2.52 V (pair vds) |
| band 0, vtune high | 2.88 V (pair vds) | 2.71 V (pair vds) | 2.99 V (pair vds) |
| band 15, vtune low | 2.13 V (pair vds) | 1.96 V (pair vds) | 2.29 V (pair vds) |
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
Groszkowski's shift. Every parameter comes, at each corner, from runs of the extracted assembled core at the code
that calibration reaches there. The last column is the model's frequency against the transient's. Every figure
here is at band 8 and mid vtune, where the transient runs at 2.449, 2.329 and 2.569 GHz at typical, slow_cold and
fast_hot (model record, `make model-sweep` on commit c541456), so slow_cold's lies below the 2.40 to 2.60 GHz
range. The model was not run at the ends of the range; toward 2.60 GHz the tail's df/dI_T is larger.

<!-- model begin -->
Generated by krivco/datasheet.py from CI run of commit c541456, 2026-12-25. Phase noise in dBc/Hz.

| Corner | Code | f0 (GHz) | Q | R (ohm) | V0 (V) | I_T (mA) | F | df/dI_T (MHz/mA) | thermal L(1 MHz) | L(100 kHz) | L(1 MHz) | L(10 MHz) | model - transient (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 13 | 2.431 | 8.272 | 129.2 | 1.186 | 6.667 | 19.84 | -8.901 | -121.9 | -83.73 | -115.5 | -139.8 | 0.2202 |
| slow_cold | 13 | 2.303 | 7.751 | 115 | 1.058 | 6.588 | 18.75 | -4.066 | -122.3 | -90.7 | -118 | -141.2 | 0.1899 |
| fast_hot | 13 | 2.568 | 8.75 | 144 | 1.285 | 6.73 | 20.19 | -10.36 | -121.1 | -81.75 | -114.5 | -138.8 | 0.2157 |

Noise that each input may carry at 1 MHz for its own term to reach -118 dBc/Hz:

| Input | Unit | typical | slow_cold | fast_hot | Least |
|---|---|---|---|---|---|
| vdd | nV/rtHz | 31.7 | 33.9 | 31.2 | 31.2 |
| vtune | nV/rtHz | 17.9 | 17.3 | 18.1 | 17.3 |
| vvar | nV/rtHz | 22 | 21.3 | 22.1 | 21.3 |
| iref | pA/rtHz | 289 | 749 | 210 | 210 |
<!-- model end -->

![Phase noise against offset](datasheet_phase_noise.png)

Against tail code, at typical with the tank, gamma and harmonics of the calibrated code, each code a transient and
a noise run of its own (the model sweep, outside CI):

![Phase noise against tail code](datasheet_pn_code.png)

## For the PLL designer

This section gathers what a PLL around krivco needs. Each figure names the run it comes from and whether it comes
from the model, the schematic or the extracted core. Where a figure was not measured, we say so.

### Choosing the band

Band 0 is the highest and each step of the band code adds capacitance, so the frequency falls by 17 to 47 MHz a
band, the most at the top. The band table under Results gives both ends of every band at each corner (CI run of
commit c541456, extracted core). Neighbouring bands overlap by at least 33.8 MHz at every corner, so every frequency
from 2.40 to 2.60 GHz lies inside some band with vtune between 0.2 V and vdd - 0.2 V. Which band that is depends
on the corner (same run):

| Corner | Bands that reach into 2.40 to 2.60 GHz | Bands that hold 2.40 GHz | Bands that hold 2.60 GHz |
|---|---|---|---|
| typical | 2 to 10 | 8, 9, 10 | 2, 3, 4 |
| slow_cold | 0 to 6 | 5, 6 | 0, 1 |
| fast_hot | 6 to 14 | 12, 13, 14 | 6, 7, 8 |

The PLL should therefore find the band on the chip rather than from a table. A binary search over the four band
bits with vtune held at mid supply and a frequency count against the reference takes four steps. Every band
change costs a new calibration, en low and then high, which takes 630 ns from enable to done at every corner (CI
run of commit c541456, extracted core). The output runs during calibration at changing codes, so the count should
start after done, and the benches read the frequency from 60 ns after done. The calibration cannot be skipped,
because the amplitude at a frozen code moves by more than 10% from band to band.

Each calibration also holds code 31 for the 50 ns of the enable synchroniser and the 100 ns of trial 0. In that
time the pair's drain to source reaches 2.38 V at band 8 and 2.99 V at band 0 with vtune high at fast_hot, above
the 1.98 V rating of a thin-oxide device (CI run of commit c541456, extracted core, table under Calibration). So
every enable costs about 150 ns at up to 3.0 V. We have no lifetime data for thin oxide at 3 V, so this sheet
claims no number of enables that the IP survives. The chip's reliability review has to count the enables of a
product's life, four or five a band search, against that stress.

### Tuning gain

KVCO is far from constant over vtune. The inversion-mode varactors give the most gain in the middle of the range,
84 to 116 MHz/V from 0.48 to 1.04 V in bands 0 to 14 and 66 to 77 MHz/V in band 15, and little near the ends, 25
to 60 MHz/V from 0.2 to 0.48 V and 3 to 21 MHz/V from 1.32 to 1.6 V. Band 0 has the most gain, since there the
varactors are the largest share of the tank's capacitance. The loop should be designed for the mid-range gain and
hold vtune between about 0.5 and 1.3 V by its choice of band, because towards the ends its gain falls by up to a
factor of 30. The averages of the band table under Results are straight lines between the ends and hide this.

Run: the three tune runs of `make kvco`, started side by side by hand, and its reader `python3 -m krivco.tuning
kvco`, 2026-12-25, on commit c541456 (with only documentation edited), at typical (tt, 1.8 V, 27 C). Three tune runs each
calibrate at band 8, hold the landing code (13 in all three) and read every band at two vtune points from the
transient's frequency. Source: extracted krivco_core (the assembled pair, tail DAC and bank), every other block from
its schematic. KVCO in MHz/V between neighbouring points:

| Band | 0.2 to 0.48 V | 0.48 to 0.76 V | 0.76 to 1.04 V | 1.04 to 1.32 V | 1.32 to 1.6 V | least | greatest |
|---|---|---|---|---|---|---|---|
| 0 | 60 | 112 | 116 | 76 | 21 | 21 | 116 |
| 1 | 55 | 107 | 103 | 74 | 20 | 20 | 107 |
| 2 | 51 | 105 | 101 | 70 | 18 | 18 | 105 |
| 3 | 47 | 103 | 101 | 67 | 15 | 15 | 103 |
| 4 | 44 | 103 | 101 | 63 | 12 | 12 | 103 |
| 5 | 41 | 100 | 102 | 60 | 11 | 11 | 102 |
| 6 | 39 | 98 | 101 | 56 | 9 | 9 | 101 |
| 7 | 37 | 96 | 100 | 53 | 8 | 8 | 100 |
| 8 | 33 | 98 | 101 | 48 | 6 | 6 | 101 |
| 9 | 32 | 94 | 99 | 46 | 5 | 5 | 99 |
| 10 | 30 | 91 | 97 | 44 | 5 | 5 | 97 |
| 11 | 29 | 89 | 96 | 41 | 5 | 5 | 96 |
| 12 | 27 | 87 | 95 | 38 | 4 | 4 | 95 |
| 13 | 26 | 85 | 93 | 36 | 4 | 4 | 93 |
| 14 | 25 | 84 | 91 | 34 | 4 | 4 | 91 |
| 15 | 31 | 66 | 77 | 33 | 3 | 3 | 77 |

The model's settled df/dvtune at band 8 and mid vtune, 99.4 MHz/V (`make model-sweep` on commit c541456,
model record), agrees with the 98 to 101 MHz/V here.

### Drift over temperature

At a fixed band and code the frequency falls as the chip warms, by 15.3 MHz over the specified -20 to 100 C, a
least-squares slope of -0.129 MHz/C or -53 ppm/C at band 8. Against the mid-range KVCO of about 100 MHz/V that is
0.15 V of vtune, so a loop that locks near mid vtune and keeps its band and code stays within the range of high
gain over the whole temperature range. A new calibration at a later enable may land on another code, which moves
the frequency by about 4.6 MHz a code (df/dI_T of -8.9 MHz/mA at typical in the model record, 0.51 mA a code).
That case was not run.

Run: `make drift`, 2026-12-25, on commit c541456 (with only documentation edited), at typical process and 1.8 V, band 8, code 13,
mid vtune. The start-up bench runs without calibration at each temperature and the frequency is read over the last
50 ns of 250 ns after enable, with the tail's gate-line filter bypassed as during a search. Source: extracted
krivco_core (the assembled pair, tail DAC and bank), every other block from its schematic. -40 C lies below the
specified range.

| Temperature (C) | f (GHz) | from 27 C (MHz) | differential peak (V) |
|---|---|---|---|
| -40 | 2.4587 | +9.4 | 1.216 |
| -20 | 2.4558 | +6.4 | 1.208 |
| 27 | 2.4493 | +0.0 | 1.189 |
| 100 | 2.4405 | -8.8 | 1.159 |

### Inputs

| Input | Range | Load | Allowed noise at 1 MHz |
|---|---|---|---|
| vtune | 0.2 V to vdd - 0.2 V, frequency rises with it | 1.60 to 1.66 pF at 0.2 V, 0.51 to 0.62 pF at vdd/2 and 0.28 to 0.32 pF at vdd - 0.2 V over the corners. At most 6.6 pA of DC current at typical and 304 pA at fast_hot. | 17.3 nV/rtHz |
| vvar | 1.4 V, the only value simulated | 3.26 to 3.34 pF at 1 MHz through two 20 kohm resistors, no DC current | 21.3 nV/rtHz |
| iref | 100 uA into the pin | The pin sits at 0.77 V (fast_hot) to 0.85 V (slow_cold), where the chip's bias source must deliver its 100 uA. After done, 0.64 to 0.71 of a current on iref at 1 MHz reaches the tail. | 0.21 nA/rtHz |
| vdd | 1.62 to 1.98 V | 18.3 mA at typical after calibration (CI run of commit c541456, extracted core); 22 to 34 uA with en low over the corners (same run, krivco_tail_dac's dac_standby row) | 31.2 nV/rtHz |

The loads come from `make ports`, 2026-12-25, on commit c541456: the schematics of the varactor,
tail DAC, buffer, detector and divider at each corner's process, supply and temperature, with the tank held at
vdd and no oscillation. The allowed noise is the least over the corners of what each input may carry for its own
term to reach -118 dBc/Hz (`make model-sweep` on commit c541456, model record, model with parameters
from the extracted core); the model table under Results gives each corner's figure from the CI run. vtune drives the varactors' sources and drains, whose gates hang from vvar through 20 kohm. A vtune
step therefore moves the frequency at once through the coupling capacitors and then settles with the gates' pole
near 4 MHz, 150 to 190 ns to within 1% (varactor schematic, model record). The loop filter should see that pole
and the capacitance above. How far vvar may move from 1.4 V was not measured.

### Output buffer

The buffer is a resistor-loaded pair with 300 ohm loads from vdd and a tail of 2.1 to 2.6 mA, mirrored from a 50 uA
copy of iref. At rest its output impedance a side is 278 to 282 ohm at 10 MHz and 255 to 259 ohm at 2.5 GHz over the corners (`make
ports`, same run, schematic). The benches load it with the divider's input stage, an nfet_01v8 pair of 4/0.15 um a
side with a 0.5 mA tail and resistor loads, and 20 fF of wire a side. Into that load the differential swing is
0.698 to 0.775 V peak and the common mode 1.26 to 1.63 V over the corners and band edges (CI run of commit
c541456, extracted core). No heavier load was simulated. As an estimate, not a measurement, the 300 ohm loads put the output pole at
2.6 GHz with about 200 fF a side, the buffer's own drains included, so a divider input should stay well below
that.

### Current of each block

| Block | typical | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| tail current at code 13 (through the coil) | 6.67 | 6.65 | 6.63 | mA |
| tail DAC, dumped part and bit drivers (from vdd) | 9.24 | 9.11 | 9.35 | mA |
| buffer, its 50 uA copy of iref included | 2.36 | 2.14 | 2.55 | mA |
| peak detector and replica | 0.039 | 0.040 | 0.037 | mA |
| reference divider and the bank's rest strings | 0.095 | 0.087 | 0.100 | mA |

These come from `make ports` (same run, schematic, at rest with code 13, en and done high). The steering DAC
draws its full 16 mA at every code, the tail taking the code's share and vdd the rest. The comparator draws
current only while it is strobed during calibration, and the bank's inverters and the calibration logic draw none
at rest. Those three were not measured. The whole IP takes 32.9 mW, 18.3 mA, at typical after calibration (CI run
of commit c541456, extracted core).

### The off-core coil

Every bench uses a lumped coil of two 1 nH halves, each with 1.571 ohm in series (a Q of 10 at 2.5 GHz), and the
centre tap on the IP's vdd. The coil the chip uses must match that:

- Inductance 2 nH between tankp and tankn, Q of at least 10 at 2.5 GHz, the route to the core included.
- Centre tap to the IP's own vdd, with low impedance. The whole tail current, about 6.7 mA at the landing code
  (model bench, CI run of commit c541456), flows through it, and the benches feed the IP's rail through 1 ohm.
- Route: the benches load each tank node with 70 fF of route and no route resistance, so the route's resistance
  must be counted inside the Q of 10. A lower Q was not simulated.
- Capacitance budget: at slow_cold the top of band 0 reaches 2.665 GHz against the 2.60 GHz needed, and at
  fast_hot the bottom of band 15 reaches 2.330 GHz against 2.40 GHz (CI run of commit c541456, extracted core).
  We computed from these, and did not simulate, that the product of the tank's inductance and capacitance may rise
  by 5.1% and fall by 5.8%. Extra capacitance only raises it, so the route and the coil's own capacitance may add
  about 180 fF a side beyond the benches' 70 fF, less whatever the inductance lies above 2 nH.
- Self-resonance: the coil's own capacitance counts in that budget. A self-resonance of 15 GHz puts about 113 fF a
  side across the tank and one of 12 GHz about 176 fF, the whole budget, so the coil's self-resonance should lie
  above about 15 GHz to leave room for the route (computed).
- The model has no self-resonance, no coupling to other coils and no substrate loss. None of those was simulated.

## Layout

krivco_core, 143.25 by 219.14 um (31392 um2), drawn by `layout/core.py` (`make layout`; picture by `make
pictures`): the bank at the top, the pair in the middle with its tank routes mirrored up to the bank's sheets and
the coil pins (labelled tankp and tankn, left and right under the bank), and the tail DAC below, reached by the tail
route on the centre line. The varactor, detector, comparator, divider and buffer are not drawn.

![krivco_core](layout_krivco_core.png)

| krivco_pair (207 um2) | krivco_bank (6629 um2) |
|---|---|
| ![pair](layout_krivco_pair.png) | ![bank](layout_krivco_bank.png) |

![krivco_tail_dac (14543 um2)](layout_krivco_tail_dac.png)
