# eurhythm-ringadc

eurhythm-ringadc is a supply-droop digitizer IP for SKY130. It watches a processor or accelerator core rail of 0.6 to 1.0 V and turns it into a 13-bit signed word at 10 MS/s. The converter is an open-loop, pseudo-differential ring-oscillator ADC with a multiphase frequency-to-digital (FDC) quantizer. Two 5-stage current-fed rings are driven by complementary currents from one folded transconductor, every ring tap is restored to full swing and sampled at 250 MHz by a TSPC flip-flop whose delayed copy is the FDC output, the decimator counts the taps that change between two successive reads, and its sinc-squared filter by 25 turns the difference of the two rings' counts into the output word. The difference cancels even-order tuning distortion, and the quantization noise is first-order shaped (Yoder, Ismail and Khalil, VCO-Based Quantizers Using Frequency-to-Digital and Time-to-Digital Converters, section 2.2).

```
 vin --200R--> divider --va--+                       +--> ring_core A --> 5 restored taps --> fdc_slice x5 --> fdc_a[4:0] --+
                             +--> transconductor ----+                                                                      +--> decimator --> dout[12:0], dout_valid
 vref --100R-> divider --vb--+    (split-source pair,+--> ring_core B --> 5 restored taps --> fdc_slice x5 --> fdc_b[4:0] --+
                                   fold, 1/Rd fold reference)
 ibias --> bias_mirror --> tail, fold and cascode biases        clk --> clock_buffer --> 20 TSPC flip-flops;  en --> ring_core
```

The IP runs from 1.62 to 1.98 V over -40 to 125 C. It takes a 250 MHz clock, a 0.8 V mid-scale reference and a 10 uA bias current (into ibias) from the system. Gain and offset are stated untrimmed.

## Results

ring_core is drawn (layout/ring_core.py) and passes Magic DRC, KLayout DRC and netgen LVS. Unless a row says otherwise, every figure below comes from one `make check` in a clean clone of commit c31c1a0, which differs from this revision in its documents only (`signoff run` on signoff/ringadc.toml and signoff/ring_core.toml), on the named bench. ringadc's benches simulate ring_core from its extracted layout and the other blocks from their schematics with estimated wire loads. ring_core's benches simulate the extracted core fed by the schematic front end. The model's rows come from the behavioural model, fitted by adc_model and adc_agreement at each corner and sample on that same circuit.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Kv per ring, least chord of five inputs | at least 150 MHz/V | 182.6 | 163.6 | 200.7 | adc_dc |
| Kv of the drawn core alone, clock held (kv; kv_ss_cold repeats it at ss_cold) | at least 150 MHz/V | 182.4 | 162.9 | 200.6 | core_dc |
| Kv at 125 C (kv_ss_hot) | at least 150 MHz/V | | 164.8 | | adc_tuning |
| Highest ring frequency | at most 120 MHz | 102.7 | 89.2 | 111.1 | adc_dc |
| Highest ring frequency at -40 C (fmax_ff_cold) | at most 120 MHz | | | 111.5 | adc_tuning |
| FDC count against tap edges, 100 clocks | at most 2 | 1 | 1 | 0 | adc_dc |
| The same with mismatch at 1.62 V, four samples at 0.6, 0.8 and 1.0 V (count_error_mismatch) | at most 2 | | | 1 | adc_counts |
| Shortest restored tap phase | at least 4.1 ns | 4.48 | 4.81 | 4.32 | adc_dc |
| Restored tap edge at the sampler pin, slowest 10 to 90 % rise and fall (tap_rise, tap_fall; read at the deck's 200 ps step limit) | at most 0.4 ns | 0.33, 0.31 | 0.33, 0.32 | 0.33, 0.32 | adc_dc |
| Latest FDC output change after the rising clk edge, whole circuit, five inputs (fdc_latest) | at most 1.2 ns | 0.17 | 0.28 | 0.13 | adc_dc |
| Differential count span, 1.0 V less 0.6 V | at least 480 | 630 | 554 | 711 | adc_dc |
| Fitted HD2 at -1 dBFS | at most -48 dBc | -64.1 | -60.8 | -78.7 | adc_dc |
| Fitted HD3 at -1 dBFS | at most -48 dBc | -77.1 | -61.0 | -64.3 | adc_dc |
| Fitted HD2 and HD3 at 1.62 V (hd2_fit_low_supply, hd3_fit_low_supply) | at most -48 dBc | | | -69.1, -63.7 | adc_tuning |
| Power, decimator excluded | at most 1.6 mW | 0.96 | | | adc_dc |
| Mid-input frequency shift, 1.62 to 1.98 V, worst of -40 and 125 C | at most 2 % | 0.63 | 0.54 | 0.65 | ring_supply |
| Both rings at full swing after enable | at most 50 ns | 26.5 | 30.3 | 44.7 | ring_startup |
| Restored tap edges swept through the sampler's aperture and lost, doubled or read between rails at the decimator's edge (aperture_misses) | 0 | 0 | 0 | 0 | fdc_window |
| Slope near the equal-frequency input over the slope at 5 mV (lock_slope_ratio) | at least 0.8 | 1.001 | 0.989 | 1.010 | ring_lock_zone |
| SNDR in 2.5 MHz, -1 dBFS tone in bin 3 of 64 words, whole circuit on transistors decimated by the RTL (ss_cold and ff_hot from make tone-corners, see below) | at least 44 dB | 53.80 | 53.33 | 55.05 | adc_tone |
| Third harmonic of that tone (printed only) | | -58.9 | -55.8 | -56.4 dBc | adc_tone |
| The model on that tone's record, noise off, four start phases pooled (tone_model; ss_cold and ff_hot printed) | at least 44 dB | 53.53 | 52.18 | 56.18 | adc_model |
| Transistor tone less the model on the same record, magnitude (goal tone_agreement_db; ss_cold and ff_hot from make tone-corners) | at most 2 dB | 0.27 | 1.15 | 1.13 | adc_tone, adc_model |
| Lowest -3 dB bandwidth of the ring currents (stretch, printed) | at least 2.5 MHz | 17.1 | 16.5 | 17.2 | fe_bandwidth |
| SNDR in 2.5 MHz, -1 dBFS 200 kHz tone, 4096 words, model (sndr; sndr_ss_cold repeats it at ss_cold) | at least 44 dB | 55.19 | 52.86 | 56.00 | adc_model |
| The same with mismatch, least of eight samples (sndr_mismatch) | at least 44 dB | 50.94 | | | adc_model |
| The same, stretch goal (sndr_stretch) | at least 50 dB | 55.19 | 52.86 | 56.00 | adc_model |
| Model against transistors, A minus B over 100 clocks at five inputs, share of span | at most 1 % | 0.317 | 0.181 | 0.141 | adc_agreement |
| Model SQNR, ideal parameters, against the closed form's 57.2 dB | 55.7 to 58.7 dB | 58.34 | | | model_ideal |
| SQNR gained when the band is halved, ideal parameters | 8 to 10 dB | 8.96 | | | model_ideal |
| Untrimmed offset and gain error against the design gain of 9250 word/V, sigma of eight samples (offset_spread, gain_spread; stretch, printed) | | 8.09 mV, 3.17 % | | | adc_model |
| Input-referred noise in 2.5 MHz, estimate from .noise (printed only) | | 141.1 | 136.0 | 151.6 uV | adc_model |
| FDC output change after the rising clk edge, tap edges swept to within 0.05 ps of the flip point, earliest and latest (fdc_window_early, fdc_window_late) | 0.25 to 1.2 ns | 0.358 to 0.411 | 0.512 to 0.600 | 0.284 to 0.321 ns | fdc_window |
| Decimator against its reference model, mismatched words | 0 | 0 | | | decimator_bench |
| Decimator output bits unknown after reset, Icarus | 0 | 0 | | | decimator_bench |
| Decimator setup slack, worst of ss_100C_1v60 and ss_n40C_1v60, 5 % derate, routed | at least 0 ns | +0.251 | | | decimator_flow |
| Decimator hold slack, worst of the slow corners and ff_n40C_1v95 | at least 0 ns | +0.208 | | | decimator_flow |
| Detailed-route violations of the decimator | 0 | 0 | | | decimator_flow |
| Input-referred offset, untrimmed (printed only) | | 1.8 | 1.6 | 2.0 mV | adc_dc |
| Lowest ring frequency (printed only) | | 23.2 | 19.3 | 21.6 MHz | adc_dc |
| Ring supply node over the span (printed only) | | 0.74 to 0.86 | 0.92 to 1.03 | 0.56 to 0.71 V | adc_dc |

The transistor tone at ss_cold and ff_hot comes from `make tone-corners` at commit 3424d7f (doc/results/tone_corners.csv), outside CI, on this circuit, beside the model's figure on the same record at the same corner; the locked tone row is judged at tt. The model's figure on the tone's record is printed at every corner. Power is a row at tt only. fe_bandwidth simulates the front end alone (schematic). The corner crossings are tables in doc/results made at the revisions that the datasheet names, before the buffered restorer and the shorter mirror; the transistor mismatch run and the corner tones were made on this circuit. The decimator's rows are judged once, since no transistor corner bears on them, and its flow times the Liberty corners itself. signoff/pending holds one entry, the front end, which is not drawn yet and whose locked limits no configuration includes; both configurations end SIGNOFF PASS.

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

The tests, the layout, then the sign-off run of every configuration in signoff/ side by side (this is what CI runs). The core's configuration takes a quarter of the cores, at least one, and the converter's the rest, at least two. A clean clone of commit a179570 with an empty HOME on 8 cores took 25.3 minutes wall and 149.6 CPU minutes (user and system), exit 0, with both configurations SIGNOFF PASS and the lock passed. Its circuits and benches are those of commit c31c1a0, which in a clean clone held to two cores with `taskset -c 0,1`, so that `nproc` and the Makefile's split saw a 2-core machine, took 82.5 minutes wall and 160.7 CPU minutes, with the same figure in every row. A first 8-core run of c31c1a0 took 37.9 minutes wall and 212.5 CPU minutes: the CPU time of the same runs moves with the machine's load (doc/design_notes.rst, sign-off run within its CPU budget on two cores):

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
