eurhythm-ringadc datasheet
==========================

eurhythm-ringadc digitizes a core supply rail of 0.6 to 1.0 V into a 13-bit signed word at 10 MS/s. The rail and a 0.8 V reference are each divided by three and drive a degenerated lvt PMOS pair, whose folded currents are mirrored with a gain of two into two 5-stage current-fed ring oscillators. Ring A speeds up and ring B slows down as the rail rises. Each of the ten ring taps is restored to full swing and sampled at 250 MHz by a TSPC flip-flop, and a second flip-flop's copy of that sample, one clock later, is the FDC output, so each ring gives five FDC bits a clock that hold its taps. The decimator counts the bits that differ from its previous read, which is that ring's phase advance over the clock, and subtracts the count of ring B from that of ring A and filters the difference with a sinc-squared decimator by 25, so the word is positive for a rail above the reference and the quantization noise is first-order shaped.

Each ring has five inverter stages on its own supply node, which its mirrored current source feeds. Each stage output is loaded by the gate of an lvt NMOS, so the stage load follows the gate oxide rather than the MIM capacitor corner. Each restorer is a latch with cascoded pull-downs, a skewed inverter whose slow rising edge on an internal node balances the ring's high and low phases, and a two-inverter buffer that drives the tap with a sharp edge both ways. The mirror input and the ring sources are 32 by 0.5 um, short so that the gate charge on the mirror node leaves the ring currents a lag of about 11 ns at mid input. ring_core holds both rings, their restorers, stop switches and dummies, and the output current sources, and is drawn (layout/ring_core.py). The other blocks are schematics.

.. code-block:: text

    vin --200R--> divider --va--+                        +--> ring_core A --> 5 restored taps --> fdc_slice x5 --> fdc_a[4:0] --+
                                +--> transconductor -----+                                                                      +--> decimator --> dout[12:0], dout_valid
    vref --100R-> divider --vb--+   (split-source pair,  +--> ring_core B --> 5 restored taps --> fdc_slice x5 --> fdc_b[4:0] --+
                                     fold, 1/Rd fold reference)
    ibias --> bias_mirror --> tail, fold and cascode biases        clk --> clock_buffer --> 20 TSPC flip-flops;  en --> ring_core

Figures in this datasheet name the bench and the run that made them, and say whether they come from the extracted layout, the schematic or the behavioural model. Unless a figure says otherwise it comes from ``make check`` in a clean clone of commit c31c1a0, whose circuits, benches and code are this revision's (``signoff run`` on signoff/ringadc.toml and signoff/ring_core.toml), in which ring_core is simulated from its extracted layout and the other blocks from their schematics with estimated wire loads. The model's figures come from curves, tap timing and noise fitted at the same corner and sample on that same circuit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - vin
     - analog input
     - monitored rail, 0.6 to 1.0 V, through up to 200 ohm; loads it with about 30 kOhm
   * - vref
     - analog input
     - 0.8 V mid-scale reference, through 100 ohm in every bench; loads it with 22.5 kOhm (the 30 kOhm divider and the 90 kOhm fold reference string), so each ohm of source resistance moves the offset by about 36 uV
   * - ibias
     - bias input
     - 10 uA forced into the pin
   * - clk
     - clock input
     - 250 MHz, full swing
   * - en
     - logic input
     - high runs both rings; low holds one tap of each ring low
   * - fdc_a0 to fdc_a4, fdc_b0 to fdc_b4
     - logic outputs
     - FDC bits of rings A and B, each a tap as sampled at the rising edge before, changing 0.26 ns or more after each rising edge at clk (see Timing)
   * - rst_n
     - decimator input
     - asynchronous reset, active low
   * - dout[12:0], dout_valid
     - decimator outputs
     - signed word in two's complement, and a strobe high for one clock in 25, both from rising clk edges

Timing
------

The clock at clk drives the clock buffer of the FDC slices and the decimator's own clock tree. Each FDC output changes at most once a clock, after the clock buffer, the delayed copy's TSPC clock-to-q and two inverters. The decimator takes the FDC bits on the falling edge of its clock and passes them to the rising edge with no logic between, so the bits need only be settled before the falling edge.

.. list-table:: FDC output window after the rising edge at clk, tap edges from the restorer swept to within 0.05 ps of each flip point (fdc_window, schematic slices and clock buffer)
   :header-rows: 1

   * - Corner
     - Earliest change (ns)
     - Latest change (ns)
     - Swept edges
     - Swept edges lost, doubled or read between rails
   * - tt
     - 0.358
     - 0.411
     - 400
     - 0
   * - ss_cold
     - 0.512
     - 0.600
     - 360
     - 0
   * - ff_hot
     - 0.284
     - 0.321
     - 540
     - 0

Each FDC output is the slice's delayed copy of its sample, so it changes one clock-to-q and two inverters after the rising edge whatever the sample did. An edge that reaches the sampler within a few picoseconds of its flip point leaves the first flip-flop between states while clk is high, and the keeper resolves it after clk falls; the delayed copy takes it at the next rising edge, so such an edge is counted one clock later, never lost. fdc_window reads each swept output at three falling edges and counts the changes as the decimator does. In the whole circuit adc_dc saw the latest change at 0.17, 0.28 and 0.13 ns after the buffered clock at tt, ss_cold and ff_hot (row fdc_latest). With ff transistors at 1.98 V and -40 C the earliest change is 0.265 ns (fdc_window, row fdc_window_early_cold). The decimator's constraints take the bits as changing from 0.25 to 1.20 ns after the rising edge.

dout and dout_valid change on rising clk edges, and dout_valid is high for one clock in 25. A single count in the FDC bits at clock n (one bit that differs from its read at clock n - 1) reaches the words strobed at clocks n + 76 and n + 101, and the group delay from the FDC bits to the word is 82 clocks (328 ns), of which 24 are the sinc-squared filter's own (an Icarus run of rtl/decimator.sv with one count, a scratch bench not kept, made when the bits were edge markers; the decimator counts the changed bits in the stage that counted the markers, and decimator_bench holds the words to its reference with the same latency). A tap edge reaches the FDC bits one clock after the rising edge that samples it, so from the tap the delay is one clock longer. The first four words after rst_n is released hold the filter's fill from zero.

The decimator was placed and routed by the kit's stock OpenROAD flow for sky130hd (``make flow``, decimator_flow) and timed one Liberty corner at a time with a 5 % derate. It holds 664 cells in 7876 um2 and routes with no violation.

.. list-table:: Decimator timing at 250 MHz, routed (decimator_flow)
   :header-rows: 1

   * - Liberty corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - ss_100C_1v60
     - +0.629
     - +0.677
   * - ss_n40C_1v60
     - +0.251
     - +0.692
   * - ff_n40C_1v95
     - not judged
     - +0.208

Operating conditions
--------------------

The IP runs from 1.62 to 1.98 V over -40 to 125 C. The corners judged are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, low resistors and capacitors). The decimator is timed against Liberty at up to 100 C, below the IP's 125 C, because the kit's hottest standard-cell corner is 100 C.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Source
   * - Kv per ring, least chord (MHz/V)
     - at least 150
     - 182.6
     - 163.6
     - 200.7
     - adc_dc
     - extracted
   * - Kv per ring at 125 C, ss with high passives (MHz/V)
     - at least 150
     -
     - 164.8
     -
     - adc_tuning
     - extracted
   * - Highest ring frequency (MHz)
     - at most 120
     - 102.7
     - 89.2
     - 111.1
     - adc_dc
     - extracted
   * - Highest ring frequency at -40 C, ff with low passives (MHz)
     - at most 120
     -
     -
     - 111.5
     - adc_tuning
     - extracted
   * - Lowest ring frequency (MHz)
     -
     - 23.2
     - 19.3
     - 21.6
     - adc_dc
     - extracted
   * - Differential count over 100 clocks, 1.0 V less 0.6 V
     - at least 480
     - 630
     - 554
     - 711
     - adc_dc
     - extracted
   * - FDC count error against tap edges, 100 clocks
     - at most 2
     - 1
     - 1
     - 0
     - adc_dc
     - extracted
   * - Shortest restored tap phase (ns)
     - at least 4.1
     - 4.48
     - 4.81
     - 4.32
     - adc_dc
     - extracted
   * - Restored tap edge at the sampler pin, slowest 10 to 90 % rise and fall (ns)
     - at most 0.4
     - 0.33, 0.31
     - 0.33, 0.32
     - 0.33, 0.32
     - adc_dc
     - extracted
   * - Latest FDC output change after the rising clk edge, five DC inputs (ns)
     - at most 1.2
     - 0.17
     - 0.28
     - 0.13
     - adc_dc
     - extracted
   * - Fitted HD2 and HD3 at -1 dBFS (dBc)
     - at most -48
     - -64.1, -77.1
     - -60.8, -61.0
     - -78.7, -64.3
     - adc_dc
     - extracted
   * - Fitted HD2 and HD3 at -1 dBFS, 1.62 V (dBc)
     - at most -48
     -
     -
     - -69.1, -63.7
     - adc_tuning
     - extracted
   * - Power, decimator excluded (mW)
     - at most 1.6 at tt
     - 0.96
     -
     -
     - adc_dc
     - extracted
   * - Mid-input frequency shift, 1.62 to 1.98 V, worst of -40 and 125 C (%)
     - at most 2
     - 0.63
     - 0.54
     - 0.65
     - ring_supply
     - extracted
   * - Start-up to full swing (ns)
     - at most 50
     - 26.5
     - 30.3
     - 44.7
     - ring_startup
     - extracted
   * - SNDR in 2.5 MHz, -1 dBFS tone (dB)
     - at least 44
     - 53.8
     - 53.3
     - 55.1
     - adc_tone
     - extracted
   * - Third harmonic at -1 dBFS (dBc)
     -
     - -58.9
     - -55.8
     - -56.4
     - adc_tone
     - extracted
   * - SNDR and HD3 of the model on the same 64-word record, noise off, four start phases (dB, dBc)
     - at least 44 at tt
     - 53.53, -55.0
     - 52.18, -54.3
     - 56.18, -62.0
     - adc_model
     - model
   * - Lowest -3 dB bandwidth of the ring currents over the span (MHz)
     - 2.5, printed only
     - 17.1
     - 16.5
     - 17.2
     - fe_bandwidth
     - schematic
   * - SNDR in 2.5 MHz, -1 dBFS 200 kHz tone, 4096 words (dB)
     - at least 44 (50 stretch)
     - 55.19
     - 52.86
     - 56.00
     - adc_model
     - model
   * - The same, least of eight mismatch samples (dB)
     - at least 44
     - 50.94
     -
     -
     - adc_model
     - model
   * - Model against transistors, A minus B over 100 clocks, share of span (%)
     - at most 1
     - 0.317
     - 0.181
     - 0.141
     - adc_agreement
     - model and extracted
   * - SQNR in 2.5 MHz, ideal parameters (dB)
     - 55.7 to 58.7
     - 58.34
     -
     -
     - model_ideal
     - model
   * - SQNR gained when the band is halved, ideal parameters (dB)
     - 8 to 10
     - 8.96
     -
     -
     - model_ideal
     - model

The transistor tone at tt (adc_tone, 64 words, 468.75 kHz in bin 3) reads 53.80 dB with HD3 at -58.9 dBc, and the model on the same record 53.53 dB with -55.0 dBc, 0.27 dB apart (goal tone_agreement_db, at most 2 dB). The same record with each FDC bit replaced by its tap read at the rising clock edge reads 54.37 dB, and no edge was lost in it. At ss_cold and ff_hot the same tone on transistors reads 53.33 and 55.05 dB (HD3 -55.8 and -56.4 dBc) against the model's 52.18 and 56.18 dB on the same record, 1.15 and 1.13 dB apart (``make tone-corners`` at commit 3424d7f, doc/results/tone_corners.csv, outside CI). The rest comes from ``make check``. fe_bandwidth simulates the front end alone from its schematic, loaded by copies of the ring sources. With mismatch at ff_hot and 1.62 V, four fixed-seed samples counted at most 1 edge wrong in 100 clocks at 0.6, 0.8 and 1.0 V (adc_counts, row count_error_mismatch). The corner crossings are in doc/results (crossings.csv, crossings_fdc_aperture.csv), from the circuit before the buffered restorer and the shorter mirror, and the tt mismatch run (mismatch.csv) is of this circuit.

.. list-table:: The tone at a second frequency and the core alone, tt (``make tone-dynamics JOBS=3`` at commit 3424d7f, doc/results/tone_dynamics.csv; the whole circuit at 468.75 kHz is CI's adc_tone)
   :header-rows: 1

   * - Run
     - 468.75 kHz, SNDR and HD3
     - 156.25 kHz, SNDR and HD3
   * - Whole circuit, FDC bits decimated (dB, dBc)
     - 53.80, -58.9
     - 57.90, -72.6
   * - Whole circuit, the taps read at each rising clock edge in place of the FDC bits (dB, dBc)
     - 54.37, -58.3
     - 58.41, -71.1
   * - Front end and drawn core alone, f_a - f_b (dB, dBc)
     - 55.11, -56.08
     - 68.64, -70.35

No FDC edge was lost in either whole-circuit record. At 156.25 kHz the whole circuit reads 57.9 dB with its own FDC bits and 58.4 dB with ideal reads of the taps, so the 10.7 dB to the core alone is the quantization of a 64-word record, which the core-alone figure, taken from tap edge times, does not carry. The core alone lags the input by 10.7 ns (ring A) and 12.0 ns (ring B) at both frequencies.

The drawn core alone, fed by the schematic front end with the FDC clock held (signoff/ring_core.toml), has a least Kv chord of 182.4, 162.9 and 200.6 MHz/V at tt, ss_cold and ff_hot (core_dc). Near the equal-frequency input the differential frequency's slope across 1 and 2 mV is 1.001, 0.989 and 1.010 times its slope across 5 mV at tt, ss_cold and ff_hot (ring_lock_zone), so the bench saw no dead zone (the row's bound of 0.8 allows one of about 0.5 mV either side). That bench starts both rings in phase and runs 400 ns a point, so coupling that holds the rings far from in phase, or a lock that takes longer to form, is not covered. It measures 63.5 x 77.9 um (4945 um2).

Gain and offset are untrimmed. The word gain is 9837 LSB/V at tt, 8652 at ss_cold and 11076 at ff_hot (adc_model, from the curves fitted on the extracted core), which is +6.3, -6.5 and +19.7 % against the design gain of 9250 LSB/V, the planned Kv of 185 MHz/V a ring through the decimator. Full scale (0.2 V either side of the reference) therefore reads about 1970 words at tt, 1730 at ss_cold and 2220 at ff_hot, and with the decimator's gain of 625 the word can never pass 3125. The input-referred offset is +1.82, +1.65 and +1.96 mV at tt, ss_cold and ff_hot (adc_model; adc_dc gives +1.8, +1.6 and +2.0 mV from its five inputs), most of it from the 200 ohm rail source and the 100 ohm reference source on unequal loads. The -1 dBFS tone at tt peaks at 1758 words (adc_tone).

.. list-table:: Untrimmed spread with mismatch, eight fixed-seed samples at tt (sample standard deviation)
   :header-rows: 1

   * - Figure
     - Model (adc_model)
     - Transistors (``make mismatch`` at commit 3424d7f, adc_dc)
     - Model with the 2 um mirror (earlier sign-off run)
     - Transistors with the 2 um mirror (earlier ``make mismatch``)
   * - Offset (mV)
     - 8.09
     - 8.66
     - 5.76
     - 4.0
   * - Gain error (%)
     - 3.17
     - 3.13
     - 1.91
     - 2.1

The model's gain error is taken against the design gain of 9250 LSB/V and the transistors' against their own run without mismatch. The two kinds of run draw their mismatch on different netlists (the fitting deck and the whole circuit), so their samples are not the same circuits and the columns are estimates of one spread. Shortening the mirror input and the ring sources from 2 to 0.5 um at the same width quadrupled their threshold variance, and the offset's sigma grew 1.4 times in the model and 2.2 times on transistors, and the gain error's 1.7 and 1.5 times. One transistor sample reads +23.3 mV (sample 7 of doc/results/mismatch.csv, with its Kv of ring A 171.4 MHz/V against 182.6 without mismatch); the other seven give 4.5 mV. Which devices set it was not looked for here.

.. list-table:: Power by block at mid input, 1.8 V (adc_power at tt, ``signoff sim`` outside CI at commit c31c1a0, extracted core; adc_dc's total over its five inputs is 0.960 mW)
   :header-rows: 1

   * - Block
     - Power (mW)
   * - dividers, from vin and vref
     - 0.050
   * - bias mirror, fold reference and transconductor
     - 0.361
   * - ring_core (rings, restorers and ring sources)
     - 0.234
   * - 10 FDC slices
     - 0.104
   * - clock buffer
     - 0.204
   * - total, decimator excluded
     - 0.953

Without the XOR, whose output toggled at every tap edge into the decimator's input, the slices take 0.104 mW, against 0.167 mW with it (adc_power in an earlier run, before the restorer's buffer).

Each ring's supply node runs from 0.74 to 0.86 V over the span at tt, 0.92 to 1.03 V at ss_cold and 0.56 to 0.71 V at ff_hot (adc_dc). The restorers toggle down to a node of about 0.52 V at ff, 125 C and 1.98 V (ring alone with its current forced, scratch runs of the ``sizing/ring.py`` deck not kept in the project), which is the floor that sets the lowest ring current.

No run kept in the project times this circuit's settling from power-up, on the front end alone or on the whole circuit, so this datasheet gives no figure for it. The front end alone was timed (``python3 sizing/frontend.py``) only with the earlier 2 um mirror, which that script's ring-source copies still carry. The rings, fed by the front end's currents, reach their running frequency only after the front end has settled. The bias starts from the 10 uA at ibias alone, which charges pbias and the tail gates. No block in the IP is self-biased, and it contains no feedback amplifier.

Behavioural model
-----------------

The model (model/ringadc_model.sv, run in Icarus with rtl/decimator.sv) advances one phase integrator a ring every clock by the ring's mean frequency over that clock. Each ring's frequency follows its static curve through a first-order lag whose time constant depends on the input, f[n+1] = F(x) + (f[n] - F(x)) exp(-T / tau(x)), taken exactly over a clock with the input held. The lag stands for the mirror node and the ring's own supply node, whose impedances fall as the ring current rises, so the time constant is longest where the ring is slowest. A ring whose lag is the same at every input only delays the word, and the lag's change over the span gives the third harmonic that grows with the tone frequency. Each ring has five taps, each high over its own fitted share of the ring's phase, and each tap has an FDC (a sample at the clock and its delayed copy, which is the output) whose bits feed the decimator RTL unchanged. Long records (the 4096-word tones at every corner and sample, and the sweeps below) use the model, because a tone of that length on transistors would take days.

adc_model fits the model once for every corner and mismatch sample, in one ngspice run of the front end and the extracted ring_core with the FDC slices' input stages as tap loads and the clock held. Five DC inputs from 0.6 to 1.0 V give each ring's frequency from a straight-line fit through its tap edges after start-up, over 250 ns at the span's ends and at 0.8 V and 160 ns at 0.7 and 0.9 V, and the polynomial of fourth degree in vin - 0.8 V through the five points is the ring's curve. Each tap's rising edge and high share are read against tap 0 at 0.8 V. The ten tap edges of a period sit within 3.0, 5.0 and 0.3 % of a period of even spacing at tt, ss_cold and ff_hot (tap_edge_skew_pct).

The same run steps vin by 20 mV after each input's window and runs 50 ns more. Each tap edge after the step is read against a ring that jumps to its new frequency at once, and the delays are fitted as a dead time followed by one pole, whose sum is the ring's lag at that input. The five lags of each ring are fitted as k0 + k1 / f(x), with f the ring's fitted curve, and that curve, sampled over the span, gives the model's polynomial for tau(x). A fourth-degree curve through the five lags would follow their scatter of about 0.5 ns between like runs, which moved the model's tone by up to 3 dB. The FDC slices load the taps through their input stages alone in this run, since the clock is held and nothing else in a slice moves.

The frequency noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. Three .noise runs at 0.8 V, with the rings stopped, take the noise of each ring's supply node and of their difference over 2.44 kHz to 2.5 MHz. Only the generators of the dividers, the bias, the transconductor and the ring sources are summed, and each is referred to vin. The difference becomes white frequency noise on f_a - f_b through the two rings' slopes and is applied half to each ring in antiphase. The common mode, from the same generators, is one shared draw that moves each ring by its own slope, so that it cancels in the difference only as far as the slopes match. The draws come from fixed seeds.

.. list-table:: Noise estimate from .noise, referred to vin, 2.44 kHz to 2.5 MHz (adc_model, extracted core)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Difference (uV rms)
     - 141.1
     - 136.0
     - 151.6
   * - Common mode (uV rms)
     - 473.0
     - 454.9
     - 501.9

The model leaves out the rings' own phase noise and jitter, the clock's jitter, the dynamics of the front end beyond the fitted lag, the tap timing's change with frequency (it keeps the timing at 0.8 V), the edges lost when the first flip-flop resolves after the decimator's read (Timing), and any coupling between the rings. It is checked against the transistors at every corner by adc_agreement, which counts A minus B over 100 clocks at five DC inputs on the whole circuit and in the model fitted at that corner, and at tt on the transistor tone's own record by the goal tone_agreement_db. adc_agreement fits no lag, because a DC input leaves it nothing to do.

With ideal parameters (Kv of 150 MHz/V a ring, 55 MHz at mid input, -1 dBFS, no noise, no decimation) the model gives 58.3 dB of SQNR in 2.5 MHz against the closed form's 57.2 dB, and 9.0 dB more when the band is halved (model_ideal). The closed form is equation 2.17 of Yoder, Ismail and Khalil, VCO-Based Quantizers Using Frequency-to-Digital and Time-to-Digital Converters, section 2.2, with 3 dB added for the pair. The figure pools four fixed pairs of ring start phases, because a noise-free ring swept by a slow tone leaves an error that is not white.

Crossings and mismatch
----------------------

Each block's shortest bench was run once at six crossings of process, supply, temperature and passives that the three corners leave out (``make crossings``, ring_core extracted, outside CI; doc/results/crossings.csv, crossings_ring_supply.csv, crossings_fdc_aperture.csv and crossings_fdc_window.csv). The tables were made at earlier revisions on the circuit before the buffered restorer and the shorter mirror (crossings.csv and crossings_ring_supply.csv at commit 10c365c, the aperture table at b8b2d0a and the window table at eff9329), with the benches as they were then, before fdc_window swept the restored edges through the flip point. The first ring_supply runs failed because the script pinned a supply that the bench sets itself, and they stay in crossings.csv as failed; crossings_ring_supply.csv holds the repeated runs. Apart from those, every bench met at every crossing every row that it prints. The model, the tone and fe_bandwidth were not run there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Kv adc_dc (MHz/V)
     - Kv core_dc (MHz/V)
     - fmax (MHz)
     - fmin (MHz)
     - Count error
     - Shortest phase (ns)
     - Span
     - HD2 fit (dBc)
     - HD3 fit (dBc)
     - Supply shift (%)
     - Start-up (ns)
     - Aperture misses
   * - ss_hot
     - ss, 1.62 V, 125 C, high
     - 164.1
     - 164.1
     - 96.0
     - 24.6
     - 1
     - 4.95
     - 566
     - -66.6
     - -59.0
     - 0.30
     - 29.0
     - 0
   * - ff_cold
     - ff, 1.98 V, -40 C, low
     - 206.9
     - 206.8
     - 111.0
     - 21.8
     - 1
     - 4.25
     - 703
     - -63.0
     - -56.1
     - 0.15
     - 27.7
     - 0
   * - ff_hot_low_supply
     - ff, 1.62 V, 125 C, low
     - 195.2
     - 195.2
     - 109.2
     - 22.4
     - 1
     - 4.41
     - 689
     - -67.1
     - -63.4
     - 0.45
     - 39.6
     - 0
   * - ff_hot_high_rc
     - ff, 1.98 V, 125 C, high
     - 177.8
     - 177.7
     - 97.2
     - 18.6
     - 1
     - 4.89
     - 626
     - -74.2
     - -64.2
     - 0.36
     - 42.1
     - 0
   * - ss_cold_low_rc
     - ss, 1.62 V, -40 C, low
     - 185.6
     - 185.5
     - 102.3
     - 22.1
     - 1
     - 4.47
     - 635
     - -62.5
     - -55.8
     - 0.07
     - 27.4
     - 0
   * - tt_cold_low_rc
     - tt, 1.8 V, -40 C, low
     - 196.4
     - 196.5
     - 106.5
     - 21.8
     - 0
     - 4.38
     - 670
     - -62.5
     - -53.6
     - 0.12
     - 27.3
     - 0

adc_dc at tt with eight fixed-seed mismatch samples (``make mismatch`` at commit 3424d7f, ring_core extracted and the other blocks from their schematics; doc/results/mismatch.csv) misses no row in any sample. The spread of untrimmed offset and gain error over these samples is in the spread table under Performance. Mismatch turns part of the third order into second order, so the fitted HD2 reaches -52.4 dBc in sample 7, against -64.1 dBc without mismatch.

.. list-table::
   :header-rows: 1

   * - Sample
     - Offset (mV)
     - Gain error (%)
     - Kv A (MHz/V)
     - Kv B (MHz/V)
     - Count error
     - HD2 fit (dBc)
     - Rows missed
   * - nominal
     - 1.80
     - 
     - 182.6
     - 183.1
     - 1
     - -64.1
     - none
   * - 1
     - -1.57
     - -3.63
     - 179.2
     - 174.6
     - 0
     - -53.8
     - none
   * - 2
     - -5.73
     - -4.58
     - 180.2
     - 171.7
     - 1
     - -52.7
     - none
   * - 3
     - 6.31
     - -0.36
     - 181.9
     - 183.1
     - 1
     - -69.1
     - none
   * - 4
     - -0.05
     - -1.54
     - 180.6
     - 180.6
     - 0
     - -62.3
     - none
   * - 5
     - 2.35
     - 4.63
     - 186.1
     - 192.4
     - 0
     - -63.3
     - none
   * - 6
     - 4.98
     - -0.13
     - 181.0
     - 185.3
     - 0
     - -86.1
     - none
   * - 7
     - 23.29
     - -3.12
     - 171.4
     - 184.7
     - 0
     - -52.4
     - none
   * - 8
     - 5.92
     - 2.39
     - 186.0
     - 187.4
     - 0
     - -66.5
     - none


Plots
-----

``make plots`` draws the tuning curves (adc_dc at the three corners, extracted), the tt tone spectrum of the whole circuit (adc_tone, extracted) and the model's spectrum at its worst corner (adc_model) from the sign-off run of ``make check``. The sweeps of SNDR against input amplitude and against bandwidth come from ``make model-sweeps`` with the parameters that adc_model fitted at that worst corner (doc/results/model_sweeps.csv). The layout plot is written by ``make layout``.

.. image:: plots/tuning.png

.. image:: plots/model_spectrum.png

.. image:: plots/model_sweeps.png

.. image:: plots/tone_spectrum.png

.. image:: plots/ring_core_layout.png

In the amplitude sweep the model reads less at -15 dBFS than at -20 dBFS. There the rings swing through 50 MHz, where each ring gives exactly two counts a clock and its quantization error repeats instead of being spread by the phase. On the ss_cold fit of the sign-off run of commit c31c1a0 it reads 35.7 dB against 37.9 dB at -20 dBFS (doc/results/model_sweeps.csv). With both rings' curves moved up by 4 MHz the same input read 44.3 dB against 37.6 dB (a scratch run of the model at ss_cold on the fit of an earlier revision). The effect has not been looked for on transistors, whose own ring jitter the model leaves out.
