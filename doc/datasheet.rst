eurhythm-ringadc datasheet
==========================

eurhythm-ringadc digitizes a core supply rail of 0.6 to 1.0 V into a 13-bit signed word at 10 MS/s. The rail and a 0.8 V reference are each divided by three and drive a degenerated lvt PMOS pair, whose folded currents are mirrored with a gain of two into two 5-stage current-fed ring oscillators. Ring A speeds up and ring B slows down as the rail rises. Each of the ten ring taps is restored to full swing and sampled at 250 MHz by two TSPC flip-flops whose XOR marks a tap edge, so each ring gives five FDC bits a clock whose sum counts that ring's phase advance. The decimator subtracts the counts of ring B from those of ring A and filters the difference with a sinc-squared decimator by 25, so the word is positive for a rail above the reference and the quantization noise is first-order shaped.

Each ring has five inverter stages on its own supply node, which its mirrored current source feeds. Each stage output is loaded by the gate of an lvt NMOS, so the stage load follows the gate oxide rather than the MIM capacitor corner. ring_core holds both rings, their restorers, stop switches and dummies, and the output current sources, and is drawn (layout/ring_core.py). The other blocks are schematics.

Figures in this datasheet name the bench and the run that made them. Unless a figure says otherwise it comes from ``make check`` (``signoff run`` on signoff/ringadc.toml and signoff/ring_core.toml), in which ring_core is simulated from its extracted layout and the other blocks from their schematics with estimated wire loads.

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
     - FDC bits of rings A and B, changing shortly after each rising clock edge and stable by its falling edge
   * - dout[12:0], dout_valid
     - decimator outputs
     - signed word, and a strobe high for one clock in 25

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
   * - Kv per ring, least chord (MHz/V)
     - at least 150
     - 182.2
     - 162.3
     - 199.9
     - adc_dc
   * - Kv per ring at 125 C, ss with high passives (MHz/V)
     - at least 150
     -
     - 164.1
     -
     - adc_dc
   * - Highest ring frequency (MHz)
     - at most 120
     - 102.6
     - 89.2
     - 110.5
     - adc_dc
   * - Highest ring frequency at -40 C, ff with low passives (MHz)
     - at most 120
     -
     -
     - 111.0
     - adc_dc
   * - Lowest ring frequency (MHz)
     -
     - 23.3
     - 19.5
     - 21.4
     - adc_dc
   * - Differential count over 100 clocks, 1.0 V less 0.6 V
     - at least 480
     - 629
     - 552
     - 706
     - adc_dc
   * - FDC count error against tap edges, 100 clocks
     - at most 2
     - 1
     - 0
     - 0
     - adc_dc
   * - Shortest restored tap phase (ns)
     - at least 4.1
     - 4.67
     - 5.13
     - 4.26
     - adc_dc
   * - Fitted HD2 and HD3 at -1 dBFS (dBc)
     - at most -48
     - -63.7, -79.8
     - -61.2, -59.6
     - -77.9, -64.2
     - adc_dc
   * - Fitted HD2 and HD3 at -1 dBFS, 1.62 V (dBc)
     - at most -48
     -
     -
     - -67.1, -63.4
     - adc_dc
   * - Power, decimator excluded (mW)
     - at most 1.6 at tt
     - 0.98
     -
     -
     - adc_dc
   * - Mid-input frequency shift, 1.62 to 1.98 V, worst of -40 and 125 C (%)
     - at most 2
     - 0.40
     - 0.30
     - 0.45
     - ring_supply
   * - Start-up to full swing (ns)
     - at most 50
     - 27.0
     - 30.6
     - 44.2
     - ring_startup
   * - SNDR in 2.5 MHz, -1 dBFS tone (dB)
     - at least 44
     - 48.6
     - 50.5
     - 49.8
     - adc_tone
   * - Third harmonic at -1 dBFS (dBc)
     -
     - -49.8
     - -51.3
     - -50.6
     - adc_tone
   * - Lowest -3 dB bandwidth of the ring currents over the span (MHz)
     - 2.5, printed only
     - 7.97
     - 8.57
     - 7.48
     - fe_bandwidth

The tone at ss_cold and ff_hot comes from ``make tone-corners`` (doc/results/tone_corners.csv), the rest from ``make check``. fe_bandwidth simulates the front end alone from its schematic, loaded by copies of the ring sources. With mismatch at ff_hot and 1.62 V, four fixed-seed samples counted at most 1 edge wrong in 100 clocks (row count_error_mismatch). The corner crossings and the tt mismatch run are in doc/results (crossings.csv, crossings_fdc_aperture.csv, mismatch.csv).

The drawn core alone, fed by the schematic front end (signoff/ring_core.toml), has a least Kv chord of 182.4, 161.9 and 199.9 MHz/V at tt, ss_cold and ff_hot (core_dc). Its rings do not pull each other: near the equal-frequency input the differential frequency's slope across 1 and 2 mV is 1.005 to 1.008 times its slope across 5 mV (ring_lock_zone). It measures 63.5 x 67.0 um (4256 um2).

Gain and offset are untrimmed. The fitted differential gain is 392 MHz/V at tt, 347 at ss_cold and 443 at ff_hot (adc_dc). The input-referred offset is +1.8, +1.6 and +2.0 mV at tt, ss_cold and ff_hot, most of it from the 200 ohm rail source and the 100 ohm reference source on unequal loads. The -1 dBFS tone at tt peaks at 1750 counts of word (adc_tone), so full scale (0.2 V either side of the reference) reads about 1960 counts. With the decimator's gain of 625 the word can never pass 3125.

Each ring's supply node runs from 0.74 to 0.86 V over the span at tt, 0.92 to 1.03 V at ss_cold and 0.56 to 0.71 V at ff_hot (adc_dc). The restorers toggle down to a node of about 0.52 V at ff, 125 C and 1.98 V (ring alone with its current forced, scratch runs of the ``sizing/ring.py`` deck not kept in the project), which is the floor that sets the lowest ring current.

The bias and transconductor take about 1 us to settle from power-up, because pbias charges the tail gates from the 10 uA bias (front end alone, schematic, ``python3 sizing/frontend.py``). No block in the IP is self-biased, and it contains no feedback amplifier.

Crossings and mismatch
----------------------

Each block's shortest bench was run once at six crossings of process, supply, temperature and passives that the three corners leave out (``make crossings``, ring_core extracted, outside CI; doc/results/crossings.csv, crossings_ring_supply.csv and crossings_fdc_aperture.csv). Every row of the specification holds at every crossing. The first ring_supply runs failed because the script pinned a supply that the bench sets itself, and they stay in crossings.csv as failed; crossings_ring_supply.csv holds the repeated runs.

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

adc_dc at tt with eight fixed-seed mismatch samples (``make mismatch``, ring_core extracted; doc/results/mismatch.csv) misses no row. The untrimmed offset has a mean of +2.6 mV and a standard deviation of 4.0 mV over the eight samples, and the gain error against the run without mismatch a standard deviation of 2.1 %. Mismatch turns part of the third order into second order, so the fitted HD2 reaches -55.6 dBc in one sample.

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
     - 182.2
     - 182.6
     - 1
     - -63.7
     - none
   * - 1
     - 1.11
     - -1.65
     - 180.7
     - 179.2
     - 0
     - -55.6
     - none
   * - 2
     - 3.83
     - -3.55
     - 178.2
     - 176.4
     - 0
     - -62.0
     - none
   * - 3
     - 7.11
     - 0.31
     - 182.1
     - 183.8
     - 1
     - -72.2
     - none
   * - 4
     - 0.04
     - -0.46
     - 181.6
     - 182.2
     - 0
     - -61.0
     - none
   * - 5
     - -4.47
     - 3.07
     - 186.3
     - 186.8
     - 0
     - -60.2
     - none
   * - 6
     - 0.93
     - 1.45
     - 184.7
     - 185.8
     - 0
     - -62.6
     - none
   * - 7
     - 8.01
     - -1.82
     - 178.9
     - 180.6
     - 1
     - -93.4
     - none
   * - 8
     - 3.89
     - 0.32
     - 183.4
     - 182.4
     - 1
     - -64.7
     - none


Plots
-----

The tuning curves and the tt spectrum are drawn by ``make plots`` from the sign-off run of ``make check`` (ring_core extracted). The layout plot is written by ``make layout``.

.. image:: plots/tuning.png

.. image:: plots/tone_spectrum.png

.. image:: plots/ring_core_layout.png
