# eurhythm-ringadc

eurhythm-ringadc is a supply-droop digitizer IP for SKY130. It watches a processor or accelerator core rail of 0.6 to 1.0 V and turns it into a 13-bit signed word at 10 MS/s. The converter is an open-loop, pseudo-differential ring-oscillator ADC with a multiphase frequency-to-digital (FDC) quantizer. Two 5-stage current-fed rings are driven by complementary currents from one folded transconductor, every ring tap is restored to full swing and sampled at 250 MHz by a pair of TSPC flip-flops whose XOR marks an edge, and a sinc-squared decimator by 25 turns the difference of the two rings' counts into the output word. The difference cancels even-order tuning distortion, and the quantization noise is first-order shaped (Yoder, Ismail and Khalil, VCO-Based Quantizers Using Frequency-to-Digital and Time-to-Digital Converters, section 2.2).

```
 vin --200R--> divider --va--+                       +--> ring_core A --> 5 restored taps --> fdc_slice x5 --> fdc_a[4:0] --+
                             +--> transconductor ----+                                                                      +--> decimator --> dout[12:0], dout_valid
 vref --100R-> divider --vb--+    (split-source pair,+--> ring_core B --> 5 restored taps --> fdc_slice x5 --> fdc_b[4:0] --+
                                   fold, 1/Rd fold reference)
 ibias --> bias_mirror --> tail, fold and cascode biases        clk --> clock_buffer --> 20 TSPC flip-flops;  en --> ring_core
```

The IP runs from 1.62 to 1.98 V over -40 to 125 C. It takes a 250 MHz clock, a 0.8 V mid-scale reference and a 10 uA bias current (into ibias) from the system. Gain and offset are stated untrimmed.

## Results

Every figure below comes from the schematic (no block is drawn yet) with estimated wire loads, from one `signoff run signoff/ringadc.toml` of this revision, on the named bench.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Kv per ring, least chord of five inputs | at least 150 MHz/V | 163.5 | **137.5** | 181.1 | adc_dc |
| Highest ring frequency | at most 120 MHz | 90.9 | 73.8 | 103.1 | adc_dc |
| FDC count against tap edges, 100 clocks | at most 2 | 0 | 1 | 1 | adc_dc |
| Differential count span, 1.0 V less 0.6 V | at least 480 | 550 | **458** | 636 | adc_dc |
| Power, decimator excluded | at most 1.6 mW | 0.93 | 0.75 | 1.23 | adc_dc |
| Mid-input frequency shift, 1.62 to 1.98 V, worst of -40 and 125 C | at most 2 % | 0.21 | 0.25 | 0.30 | ring_supply |
| Both rings at full swing after enable | at most 50 ns | 29.1 | 36.6 | 38.9 | ring_startup |
| SNDR in 2.5 MHz, -1 dBFS tone, whole circuit decimated by the RTL | at least 44 dB | 49.4 | | | adc_tone |
| Third harmonic of that tone (printed only) | | -49.9 dBc | | | adc_tone |
| Lowest ring frequency (printed only) | | 20.3 | 15.2 | 22.4 MHz | adc_dc |
| Shortest restored tap phase (printed only) | at least 4.1 ns planned | 5.28 | 6.33 | 4.55 | adc_dc |
| Ring supply node, 0.6 to 1.0 V input (printed only) | 0.6 to 1.0 V planned | 0.76 to 0.88 | 0.95 to 1.05 | 0.56 to 0.70 | adc_dc |

Bold figures miss their limit and stand in signoff/pending. Power is a row at tt only; the other corners are printed. The rows of the behavioural model (SNDR at every corner, with mismatch, the model's agreement with the transistors and its ideal SQNR), the decimator's bench and flow, and the drawn ring_core are not built yet and are listed in signoff/pending.

## Use

The main job, the whole converter on transistors at the typical corner with a -1 dBFS tone, decimated by the RTL (it prints sndr_db and hd3_dbc; it takes about 25 minutes on one core):

    make tone

The tests, then the sign-off run (this is what CI runs):

    make check

Three longer runs are kept out of CI. Each writes a table to doc/results, whose first line names the command that made it, and a run that fails stays in its table as failed.

| Command | Runs | Table |
|---|---|---|
| `make crossings` | adc_dc, ring_supply, ring_startup, fdc_aperture and core_dc at six crossings of process, supply, temperature and passives outside the locked corners, four runs at a time | crossings.csv |
| `make mismatch` | adc_dc at tt without mismatch and with eight fixed-seed samples | mismatch.csv |
| `make tone-corners` | adc_tone at ss_cold and ff_hot | tone_corners.csv |

`CROSSINGS=ss_hot,ff_cold BENCHES=adc_dc` picks a subset of the crossings, and `CORNERS=ss_cold` one corner of the tone run. The crossing configurations are generated under build/crossings from the ones in signoff/, because CI runs every configuration in signoff/.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification over the corners from the project's own benches. It is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the analog top ringadc |
| rtl/ | the decimator |
| sizing/ | gm/ID and ring sweeps, and the sizing scripts (`make tables`) |
| benches/ | ngspice decks and their post scripts |
| ringadc/ | the measurement code used by the benches: records, counting, converter figures and fits, AC response corners, spectrum, RTL replay |
| tests/ | tests of the measurement code (tests/cases holds inputs written here) |
| tools/ | the scripts of the runs kept out of CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, and the tables of the runs kept out of CI (doc/results) |

Tools used: ngspice 45, Icarus Verilog, Verilator, Python 3 with numpy and pytest, and the SKY130 PDK under $PDK_ROOT.
