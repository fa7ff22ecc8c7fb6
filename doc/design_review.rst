Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in writing it. They worked concrete cases by calculation from the plan's equations, the SKY130 model files and the sky130_fd_sc_hd Liberty tables, and simulated no circuit. The plan carries the fixes below. A second reading of the plan, also without simulation, gave the cases in the second table. The third table holds the findings of the corner runs on the first whole circuit, which were simulated.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Kv taken as f/I instead of df/dI. The ring node rises with current (0.68 to 0.99 V over the span at tt), so the least chord is 110 to 130 MHz/V and the span 420 to 446 counts.
     - high
     - Kv is read from the swept ring curve at the real node voltage. The ring runs near threshold with wide devices and a MIM-dominated load, so its node stays within 0.6 to 1.0 V and rises by under 15% across the span.
     - adc_dc rows kv and span at every corner, with each ring's node voltage printed at each input; the predicted least chord printed by sizing/ring.py at each corner
   * - 2
     - Third order from the bend in f(I). A 46% node rise gives -43 to -49 dBc of third harmonic at -1 dBFS, so SNDR of 42 to 48 dB. A 20 mV offset turns it into -46 dBc of second order.
     - high
     - Node rise under 15%, the pair's compressive third order set against the rings' expansive one through Rd, a budget of -52 dBc from the swept curves, offset under 5 mV sigma, and fitted curves in the model.
     - adc_tone row tone with its printed hd3_dbc; adc_model rows sndr and sndr_mismatch (model not built yet, listed in signoff/pending)
   * - 3
     - Transconductor region does not fit Rd. Rd of 8 kOhm leaves 2/gm = 2 kOhm, a gm/ID of 25 at 40 uA and a W/L of about 1800.
     - medium
     - gm/ID of about 15 from the table, and Rd = 10 kOhm - 2/gm. With the pair bodies on vdd, which the ff_hot headroom needed, Rd was then set from the swept span to 3.87 kOhm.
     - the sizes printed by sizing/frontend.py; adc_dc row kv
   * - 4
     - Decimator setup fails at 250 MHz. At ss_n40C_1v60 with a 5% derate about 2.7 ns is left for logic, against 4.8 ns for popcount, subtraction and a 13-bit addition in one cycle.
     - high
     - Popcounts and difference registered, integrators split with a registered carry, combs at the output rate under an enable with a multicycle path.
     - decimator_flow rows setup_slack and hold_slack (flow not built yet, listed in signoff/pending)
   * - 5
     - A tap can toggle twice in a clock although f < fs/2. Ring asymmetry and restorer skew make 3.8 to 3.97 ns pulses at 120 MHz, and 2 to 18 counts are lost in 100 clocks.
     - medium
     - Shortest restored phase at least 4.1 ns, highest ring frequency about 110 MHz, restorer with equal edge delays.
     - adc_dc row count_error and its printed shortest_phase_ns
   * - 6
     - Modulation depth follows the resistor corner. At low resistors and -40 C the low ring gets 3.7 uA, and a 1% error in I0 is 22% of the fold branch.
     - medium
     - The fold current follows 1/Rd through a replica of the degenerated pair, so fc/Kv holds across corners. The restorer is sized for the lowest ring current.
     - adc_dc printed fmin_mhz and row count_error at every corner; the crossing at low resistors and cold (not run yet)
   * - 7
     - Supply shift misses the restorers' Miller charge. Tap-driven pull-downs swing 0 to VDD, and 5 MOhm tails add about 0.7% through the fold, giving 1.45% to 2.2% against 2%.
     - medium
     - A fixed-gate NMOS cascode above each tap-driven pull-down, and tails of L of 4 um or more.
     - ring_supply row supply_shift at -40 C and 125 C at every corner
   * - 8
     - Noise budget does not close at 125 C. Thermal noise is 161 uV rms and sink flicker at L = 2 um adds 207 uV, against 200 uV.
     - medium
     - Sinks of L of 8 um or more at gm/ID of 5 or less, divider units of about 10 kOhm, a pair of 50 um2 or more, the budget stated at 125 C.
     - the noise estimate of adc_model from .noise at ff_hot, and row sndr_stretch (model not built yet, listed in signoff/pending)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The interleaved rings can lock together near 0.8 V. About 1 fF between an A tap and a B tap couples 1 % of a 100 fF tap load and can pull the rings together over about 0.5 MHz, a dead zone of about 1.4 mV at the input. The DC inputs are 100 mV apart and the tone crosses the zone in about 5 ns, so no bench would see it.
     - medium
     - Not built yet. Coupling between the rings exists only once ring_core is drawn. The layout must shield ring A's taps from ring B's, and an extracted DC bench at 1, 2 and 5 mV either side of the equal-frequency input must show the differential count following the tuning slope.
     - listed in signoff/pending as ring_lock_zone
   * - 2
     - A plain TSPC first stage can hold a mid level through the cycle, so the XOR reads the old value while the second flip-flop samples the new one, and the edge is lost for good rather than delayed. The error is not noise-shaped, and at about 1 ps of window it is under 0.1 event in 100 clocks, so count_error cannot see it.
     - medium
     - Fixed. The first flip-flop of fdc_slice carries a clocked keeper that closes a latch around its output during the low clock phase only, so a marginal sample resolves before the next edge. Without the keeper a scratch sweep at tt left the sampled node 140 mV from mid-rail at the next edge for one offset. With it, every swept edge was counted exactly once at tt, ss_cold and ff_hot.
     - fdc_aperture row aperture_misses at every corner (101 edges of each polarity 0.2 ps apart, centred on that polarity's flip point)
   * - 3
     - Separate noise figures for each ring understate the differential noise. Noise from the dividers, Rd and the pair reaches the rings in antiphase, so two independent sources give 1.41 n where the difference carries 2 n, and shared bias noise is counted as differential when it should cancel.
     - medium
     - Not built yet. The model must take .noise of the difference of the two ring currents and apply it antiphase, half to each ring, and apply common-mode noise from one shared source.
     - listed in signoff/pending as noise_antiphase, to be covered by adc_model rows sndr and sndr_mismatch
