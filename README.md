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

ring_core is drawn (layout/ring_core.py) and passes Magic DRC, KLayout DRC and netgen LVS. Unless a row says otherwise, every figure below comes from one `make check` in a clean clone of commit 7cfc022, which differs from this revision in its documents and plots only (`signoff run` on signoff/ringadc.toml and signoff/ring_core.toml), on the named bench. ringadc's benches simulate ring_core from its extracted layout and the other blocks from their schematics with estimated wire loads. ring_core's benches simulate the extracted core fed by the schematic front end. The model's rows come from the behavioural model, fitted by adc_model and adc_agreement at each corner and sample on that same circuit.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Kv per ring, least chord of five inputs | at least 150 MHz/V | 182.2 | 162.3 | 199.9 | adc_dc |
| Kv of the drawn core alone, clock held (kv; kv_ss_cold repeats it at ss_cold) | at least 150 MHz/V | 181.9 | 162.3 | 199.9 | core_dc |
| Kv at 125 C (kv_ss_hot) | at least 150 MHz/V | | 163.9 | | adc_tuning |
| Highest ring frequency | at most 120 MHz | 102.6 | 89.2 | 110.5 | adc_dc |
| Highest ring frequency at -40 C (fmax_ff_cold) | at most 120 MHz | | | 111.0 | adc_tuning |
| FDC count against tap edges, 100 clocks | at most 2 | 1 | 0 | 0 | adc_dc |
| The same with mismatch at 1.62 V, four samples at 0.6, 0.8 and 1.0 V (count_error_mismatch) | at most 2 | | | 1 | adc_counts |
| Shortest restored tap phase | at least 4.1 ns | 4.67 | 5.13 | 4.26 | adc_dc |
| Differential count span, 1.0 V less 0.6 V | at least 480 | 629 | 552 | 706 | adc_dc |
| Fitted HD2 at -1 dBFS | at most -48 dBc | -63.7 | -61.2 | -77.9 | adc_dc |
| Fitted HD3 at -1 dBFS | at most -48 dBc | -79.8 | -59.6 | -64.2 | adc_dc |
| Fitted HD2 and HD3 at 1.62 V (hd2_fit_low_supply, hd3_fit_low_supply) | at most -48 dBc | | | -67.4, -63.2 | adc_tuning |
| Power, decimator excluded | at most 1.6 mW | 0.98 | | | adc_dc |
| Mid-input frequency shift, 1.62 to 1.98 V, worst of -40 and 125 C | at most 2 % | 0.40 | 0.29 | 0.44 | ring_supply |
| Both rings at full swing after enable | at most 50 ns | 27.0 | 30.6 | 44.2 | ring_startup |
| Tap edges not counted exactly once in the aperture sweep | 0 | 0 | 0 | 0 | fdc_aperture |
| Slope near the equal-frequency input over the slope at 5 mV (lock_slope_ratio) | at least 0.8 | 1.0077 | 1.0135 | 1.0074 | ring_lock_zone |
| SNDR in 2.5 MHz, -1 dBFS tone, whole circuit decimated by the RTL | at least 44 dB | 48.6 | 50.5 | 49.8 | adc_tone |
| Third harmonic of that tone (printed only) | | -49.8 | -51.3 | -50.6 dBc | adc_tone |
| Lowest -3 dB bandwidth of the ring currents (stretch, printed) | at least 2.5 MHz | 7.97 | 8.57 | 7.48 | fe_bandwidth |
| SNDR in 2.5 MHz, -1 dBFS 200 kHz tone, 4096 words, model (sndr; sndr_ss_cold repeats it at ss_cold) | at least 44 dB | 55.96 | 53.21 | 56.26 | adc_model |
| The same with mismatch, least of eight samples (sndr_mismatch) | at least 44 dB | 52.98 | | | adc_model |
| The same, stretch goal (sndr_stretch) | at least 50 dB | 55.96 | 53.21 | 56.26 | adc_model |
| Model against transistors, A minus B over 100 clocks at five inputs, share of span | at most 1 % | 0.318 | 0.181 | 0.283 | adc_agreement |
| Model SQNR, ideal parameters, against the closed form's 57.2 dB | 55.7 to 58.7 dB | 58.34 | | | model_ideal |
| SQNR gained when the band is halved, ideal parameters | 8 to 10 dB | 8.96 | | | model_ideal |
| Untrimmed offset and gain error against the design gain of 9250 word/V, sigma of eight samples (offset_spread, gain_spread; stretch, printed) | | 5.76 mV, 1.91 % | | | adc_model |
| Input-referred noise in 2.5 MHz, estimate from .noise (printed only) | | 137.9 | 131.6 | 148.8 uV | adc_model |
| FDC output change after the rising clk edge, earliest and latest (fdc_window_early, fdc_window_late) | 0.25 to 1.2 ns | 0.372 to 1.019 | 0.532 to 0.823 | 0.294 to 1.161 ns | fdc_window |
| Decimator against its reference model, mismatched words | 0 | 0 | | | decimator_bench |
| Decimator output bits unknown after reset, Icarus | 0 | 0 | | | decimator_bench |
| Decimator setup slack, worst of ss_100C_1v60 and ss_n40C_1v60, 5 % derate, routed | at least 0 ns | +0.431 | | | decimator_flow |
| Decimator hold slack, worst of the slow corners and ff_n40C_1v95 | at least 0 ns | +0.194 | | | decimator_flow |
| Detailed-route violations of the decimator | 0 | 0 | | | decimator_flow |
| Input-referred offset, untrimmed (printed only) | | 1.8 | 1.6 | 2.0 mV | adc_dc |
| Lowest ring frequency (printed only) | | 23.3 | 19.5 | 21.4 MHz | adc_dc |
| Ring supply node over the span (printed only) | | 0.74 to 0.86 | 0.92 to 1.03 | 0.56 to 0.71 V | adc_dc |

The tone runs at ss_cold and ff_hot come from `make tone-corners` at an earlier revision (commit 10c365c, doc/results/tone_corners.csv), outside CI, whose circuit and tone deck are this revision's apart from the deck's single ngspice thread. They were not rerun. Power is a row at tt only. fe_bandwidth simulates the front end alone (schematic). The corner crossings, the transistor mismatch run and the corner tones are tables in doc/results, each made at the revision that its first line and the datasheet name, on this revision's circuit. The decimator's rows are judged once, since no transistor corner bears on them, and its flow times the Liberty corners itself. signoff/pending is empty.

## Use

The main job, the whole converter on transistors at the typical corner with a -1 dBFS tone, decimated by the RTL (it prints sndr_db and hd3_dbc; it takes about half an hour on one core):

    make tone

The layout of ring_core, written into build/layout/ring_core.gds with a plot in doc/plots/ring_core_layout.png (the plot is generated and committed):

    make layout

The behavioural model, once, with ideal parameters unless PARAMS names a fitted parameter file (each adc_model run writes model_parameters.json into its run folder). Every parameter can be set, for example `make model PARAMS=FILE WORDS=4096 DBFS=-6 TONE_HZ=200e3`, `CURVE_A=55e6,150e6 CURVE_B=55e6,-150e6`, `RING_B_SILENT=1` for ring A alone, or `CLOCKS=131072 WORDS=0` for the undecimated counts:

    make model

SNDR against input amplitude and against bandwidth from the model (a table in doc/results/model_sweeps.csv and a plot in doc/plots/model_sweeps.png):

    make model-sweeps PARAMS=FILE

The decimator's self-checking testbench in Icarus, and the kit's stock OpenROAD flow on the decimator (about 3 minutes on 2 cores):

    make decimator-bench
    make flow

The tests, the layout, then the sign-off run of every configuration in signoff/ side by side (this is what CI runs). The converter's configuration takes every core and the core's a quarter of them, at least one. A clean clone of commit 7cfc022 with an empty HOME took 27.9 minutes wall on 8 cores and 177.3 CPU minutes (user and system, 10635 s), exit 0, both configurations SIGNOFF PASS. On 2 cores the same split comes to about 91 to 100 minutes wall, computed from the per-run times of that run (it was not run on 2 cores):

    make check

The datasheet's plots are drawn from the last sign-off run (needs matplotlib):

    make plots

Five longer runs are kept out of CI. Each writes a table to doc/results, whose first line names the command that made it, and a run that fails stays in its table as failed.

| Command | Runs | Table |
|---|---|---|
| `make crossings` | adc_dc, ring_supply, ring_startup, fdc_window and core_dc at six crossings of process, supply, temperature and passives outside the locked corners, four runs at a time | crossings.csv |
| `make mismatch` | adc_dc at tt without mismatch and with eight fixed-seed samples | mismatch.csv |
| `make tone-corners` | adc_tone and adc_model at ss_cold and ff_hot, the transistor tone beside the model on the same record | tone_corners.csv |
| `make tone-dynamics` | at tt, adc_tone at 156.25 kHz, and the front end with the drawn core alone (core_tone) at 468.75 and 156.25 kHz, which tell the front end's lag from the FDC | tone_dynamics.csv |
| `make model-sweeps PARAMS=FILE` | the model at eleven input levels and eleven bands, from a fitted parameter file | model_sweeps.csv |

`CROSSINGS=ss_hot,ff_cold BENCHES=adc_dc` picks a subset of the crossings, and `CORNERS=ss_cold` one corner of the tone run. The crossing configurations are generated under build/crossings from the ones in signoff/, because CI runs every configuration in signoff/.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification over the corners from the project's own benches, and runs Magic, netgen and KLayout on the drawn core. It is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. There are two configurations: signoff/ringadc.toml judges the whole converter, and signoff/ring_core.toml the drawn core alone. CI fails if either ends FAIL or ERROR.

Four planted faults, each a patch under tests/cases/faults that signoff applies to a copy of the project, must be caught by the row named.

| Fault | Slip | Caught by |
|---|---|---|
| degeneration_length | Rd typed 17.1 um long in place of 7.1 um | ring_core row kv_ss_cold (core_dc at ss_cold) |
| phase_stub_mirror | the layout script shorts ring B's phase stubs to ring A's | ring_core LVS |
| ring_b_mirror_width | ring B's mirror input device typed 16 um wide in place of 32 um | ringadc row sndr_ss_cold (adc_model at ss_cold) |
| first_integrator_sign | the first integrator's middle part adds the difference's sign as one bit in place of its extension | ringadc row decimator_bench |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the analog top ringadc |
| rtl/ | the decimator |
| model/ | the behavioural model of the rings, taps and FDCs, run with the decimator RTL |
| flow/ | the decimator's OpenROAD flow script, its configuration and constraints, and the reader of its reports |
| layout/ | the gdstk script that draws ring_core |
| sizing/ | gm/ID and ring sweeps, and the sizing scripts (`make tables`) |
| benches/ | ngspice decks and their post scripts |
| ringadc/ | the measurement code used by the benches: records, counting, converter figures and fits, AC response corners, spectrum, RTL replay, the model's driver and its fits |
| tests/ | tests of the measurement code (tests/cases holds inputs written here, and the planted faults under tests/cases/faults) |
| tools/ | the scripts of the runs kept out of CI |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, and the tables of the runs kept out of CI (doc/results) |

Tools used: ngspice 45, Icarus Verilog, Verilator, Magic, netgen, Yosys and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3 with numpy, pytest, gdstk and klayout (matplotlib for the plots), and the SKY130 PDK under $PDK_ROOT.
