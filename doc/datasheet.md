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
          |     5-bit steering DAC <-- code[4:0], en <-- krivco_cal (clk, en, floor) --> done, fail
          |     iref 100 uA
```

The figures on this sheet come from three sources, named in every table: the transistor-level circuit with the
pair, tail DAC and bank drawn and extracted (capacitance only) and every other block from its schematic; the phase-
noise model, whose parameters come from the same extracted netlists; and the calibration logic in Icarus and
through the OpenROAD flow. The phase noise is an estimate, because ngspice has no periodic noise analysis.

## Interface

The analog IP is the subcircuit `krivco_analog`, with ports in this order:

    krivco_analog vdd vss iref en code0 code1 code2 code3 code4 band0 band1 band2 band3
    +             vtune vvar cmp_clk cmp tankp tankn outp outn

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 100 uA sunk from the chip's bias |
| en | input | tail DAC, buffer and detector on; connect to krivco_cal's run |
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
| done, fail | output | calibration finished; full code did not pass |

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
| Buffer output common mode | <!-- common begin --> <!-- common end --> |

Each enable runs one calibration. Code 31 is applied for the 50 ns of the enable synchroniser and the 100 ns of trial
0, during which the tank is voltage-limited and the thin-oxide devices see more than their 1.98 V rating (table
below). That stress, about 150 ns per enable, is an operating limit of the IP: the PLL must not hold en high with
the clock stopped before done, and a band change needs a new calibration (en low, then high), because the amplitude
at a frozen code moves by more than 10% across the bands.

## Results

Every row of the specification and of the project, with its least, typical and greatest value over the corners
(typical is 1.8 V, 27 C, tt; slow_cold 1.62 V, -20 C, ss with high resistors and capacitors; fast_hot 1.98 V, 100 C,
ff with low resistors and capacitors). Rows with mismatch samples or band edges give the spread of all their runs.

<!-- rows begin -->
<!-- rows end -->

### Bands

Frequency at both ends of vtune and the average KVCO between them, for each band at each corner, from the tune
bench (calibrated at band 8, then every band at the low and then the high end of vtune).

<!-- bands begin -->
<!-- bands end -->

![Tuning curves](datasheet_tuning.png)

### Calibration

![Calibration trace](datasheet_calibration.png)

<!-- calibration begin -->
<!-- calibration end -->

### Phase noise

The phase noise is an estimate of the model, not a simulation: ngspice has no periodic noise analysis. The model is
Leeson's form with Rael and Abidi's three thermal noise terms (the tank's resistance, the switching pair and the
tail's noise near twice the carrier), and Groszkowski's shift for its frequency. Its tank, pair and tail parameters
come, at each corner, from AC, noise and transient runs of the extracted pair, tail DAC and bank at the code that
calibration reaches there. It holds no flicker noise, so its curve falls 20 dB a decade at every offset and says
nothing below the flicker corner. The last column is the model's frequency against the transient's.

<!-- model begin -->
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
