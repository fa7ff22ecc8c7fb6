eurhythm-ringadc datasheet
==========================

eurhythm-ringadc digitizes a core supply rail of 0.6 to 1.0 V into a 13-bit signed word at 10 MS/s. The rail and a 0.8 V reference are each divided by three and drive a degenerated lvt PMOS pair, whose folded currents are mirrored with a gain of two into two 5-stage current-fed ring oscillators. Ring A speeds up and ring B slows down as the rail rises. Each of the ten ring taps is restored to full swing and sampled at 250 MHz by two TSPC flip-flops whose XOR marks a tap edge, so each ring gives five FDC bits a clock whose sum counts that ring's phase advance. The decimator subtracts the counts of ring B from those of ring A and filters the difference with a sinc-squared decimator by 25, so the word is positive for a rail above the reference and the quantization noise is first-order shaped.

Figures in this datasheet come from the schematic with estimated wire loads, since no block is drawn yet. Each names the bench that made it, run by ``signoff run signoff/ringadc.toml`` or ``signoff sim signoff/ringadc.toml BENCH --corner CORNER``.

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
     - 0.8 V mid-scale reference, through up to 100 ohm; loads it with 30 kOhm and the fold reference string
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
     - 163.5
     - 137.5 (not met)
     - 181.1
     - adc_dc
   * - Highest ring frequency (MHz)
     - at most 120
     - 90.9
     - 73.8
     - 103.1
     - adc_dc
   * - Lowest ring frequency (MHz)
     -
     - 20.3
     - 15.2
     - 22.4
     - adc_dc
   * - Differential count over 100 clocks, 1.0 V less 0.6 V
     - at least 480
     - 550
     - 458 (not met)
     - 636
     - adc_dc
   * - FDC count error against tap edges, 100 clocks
     - at most 2
     - 0
     - 1
     - 1
     - adc_dc
   * - Power, decimator excluded (mW)
     - at most 1.6 at tt
     - 0.93
     - 0.75
     - 1.23
     - adc_dc
   * - Mid-input frequency shift, 1.62 to 1.98 V (%)
     - at most 2
     - 0.21
     - 0.25
     - 0.30
     - ring_supply
   * - Start-up to full swing (ns)
     - at most 50
     - 29.1
     - 36.6
     - 38.9
     - ring_startup
   * - SNDR in 2.5 MHz, -1 dBFS tone (dB)
     - at least 44
     - 49.4
     -
     -
     - adc_tone
   * - Third harmonic at -1 dBFS (dBc)
     -
     - -49.9
     -
     -
     - adc_tone

Gain and offset are untrimmed. The -1 dBFS tone at tt peaks at 1564 counts of word (adc_tone, schematic), so full scale (0.2 V either side of the reference) reads about 1760 counts. With the decimator's gain of 625 the word can never pass 3125. Gain spread and offset spread over mismatch are not measured yet.

The bias and transconductor take about 1 us to settle from power-up, because pbias charges the tail gates from the 10 uA bias (front end alone, schematic, ``python3 sizing/frontend.py``). No block in the IP is self-biased, and it contains no feedback amplifier.

Plots
-----

.. image:: plots/tuning.png

.. image:: plots/tone_spectrum.png
