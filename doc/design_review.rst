Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in writing it. They worked concrete cases by calculation from the plan's equations, the SKY130 model files and the sky130_fd_sc_hd Liberty tables, and simulated no circuit. The plan carries the fixes below. A second reading of the plan, also without simulation, gave the cases in the second table. The third table holds the findings of the corner runs on the first whole circuit, which were simulated. The next two tables hold the reviews of the gate load and front-end change and of the interface between the FDC slices and the decimator, and the last one the review of the converter once the specification stood.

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
     - Kv is read from the swept ring curve at the real node voltage. The ring runs near threshold with wide devices. The plan's MIM-dominated load became a gate load (third table), and the node runs 0.56 to 1.03 V over the corners, with up to 29 % rise at ff_hot.
     - adc_dc rows kv and span and adc_tuning row kv_ss_hot on the extracted core, with each ring's node voltage printed at each input; ring_core row kv; make crossings, which includes ss hot and low resistors cold (doc/results)
   * - 2
     - Third order from the bend in f(I). A 46% node rise gives -43 to -49 dBc of third harmonic at -1 dBFS, so SNDR of 42 to 48 dB. A 20 mV offset turns it into -46 dBc of second order.
     - high
     - Node rise under 15%, the pair's compressive third order set against the rings' expansive one through Rd, a budget of -52 dBc from the swept curves, offset under 5 mV sigma, and fitted curves in the model.
     - adc_tone row tone with its printed hd3_dbc; adc_model rows sndr at every corner and sndr_mismatch over eight samples, from curves fitted on the extracted core; adc_dc rows hd2_fit and hd3_fit
   * - 3
     - Transconductor region does not fit Rd. Rd of 8 kOhm leaves 2/gm = 2 kOhm, a gm/ID of 25 at 40 uA and a W/L of about 1800.
     - medium
     - gm/ID of about 15 from the table, and Rd = 10 kOhm - 2/gm. With the pair bodies on vdd, which the ff_hot headroom needed, Rd was then set from the swept span to 3.87 kOhm.
     - the sizes printed by sizing/frontend.py; adc_dc row kv
   * - 4
     - Decimator setup fails at 250 MHz. At ss_n40C_1v60 with a 5% derate about 2.7 ns is left for logic, against 4.8 ns for popcount, subtraction and a 13-bit addition in one cycle.
     - high
     - Popcounts and difference registered, integrators split in three parts with registered carries, combs at the output rate under an enable with a multicycle path.
     - decimator_flow rows setup_slack, hold_slack and route_violations, routed and timed at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95
   * - 5
     - A tap can toggle twice in a clock although f < fs/2. Ring asymmetry and restorer skew make 3.8 to 3.97 ns pulses at 120 MHz, and 2 to 18 counts are lost in 100 clocks.
     - medium
     - Shortest restored phase at least 4.1 ns, highest ring frequency about 110 MHz, restorer with equal edge delays.
     - adc_dc rows count_error and shortest_phase, and adc_counts row count_error_mismatch (four samples at ff_hot with 1.62 V)
   * - 6
     - Modulation depth follows the resistor corner. At low resistors and -40 C the low ring gets 3.7 uA, and a 1% error in I0 is 22% of the fold branch.
     - medium
     - The fold current follows 1/Rd through a replica of the degenerated pair, so fc/Kv holds across corners. The restorer is sized for the lowest ring current.
     - adc_dc printed fmin_mhz and row count_error at every corner; make crossings at ss and tt with low resistors at -40 C (doc/results)
   * - 7
     - Supply shift misses the restorers' Miller charge. Tap-driven pull-downs swing 0 to VDD, and 5 MOhm tails add about 0.7% through the fold, giving 1.45% to 2.2% against 2%.
     - medium
     - A fixed-gate NMOS cascode above each tap-driven pull-down, and tails of L of 4 um or more.
     - ring_supply row supply_shift at -40 C and 125 C at every corner
   * - 8
     - Noise budget does not close at 125 C. Thermal noise is 161 uV rms and sink flicker at L = 2 um adds 207 uV, against 200 uV.
     - medium
     - Sinks of L of 8 um or more at gm/ID of 5 or less, divider units of about 10 kOhm, a pair of 50 um2 or more, the budget stated at 125 C.
     - adc_model figure noise_estimate_uv (from .noise, at every corner) and rows sndr and sndr_stretch, which carry that noise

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
     - The drawn core places a grounded shield between every ring A and ring B wire. Its extraction holds 0.047 fF between the phase nodes of the two rings in total (largest 0.014 fF) and none between their taps. The bench ring_lock_zone finds the equal-frequency input and measures the differential frequency from tap edge times 1, 2 and 5 mV either side of it. The slope across 1 and 2 mV must be at least 0.8 of the slope across 5 mV, which allows a dead zone of about 0.5 mV either side, under the 0.8 mV rms in-band error that 44 dB allows at -1 dBFS. The bench starts both rings in phase and runs 400 ns a point, so a weak pull that holds the rings far from in phase can read near 1 too. That case is not covered.
     - ring_core row lock_slope_ratio at every corner, on the extracted core
   * - 2
     - A plain TSPC first stage can hold a mid level through the cycle, so the XOR reads the old value while the second flip-flop samples the new one, and the edge is lost for good rather than delayed. The error is not noise-shaped, and at about 1 ps of window it is under 0.1 event in 100 clocks, so count_error cannot see it.
     - medium
     - Fixed. The first flip-flop of fdc_slice carries a clocked keeper that closes a latch around its output during the low clock phase only, so a marginal sample resolves before the next edge. Without the keeper a scratch sweep at tt left the sampled node 140 mV from mid-rail at the next edge for one offset. The later sweep with the restorer's own edge, read where the decimator reads, found edges within a few picoseconds of the flip point that resolved after that read (review of the landed converter, finding 1). The slice's output is now the delayed copy, which takes the sample only after the keeper has had the low phase to resolve it, and the decimator counts the bits that change between reads, so an edge can move by one clock but not be lost.
     - fdc_window row aperture_misses at every corner (edges filled 0.2 ps apart through each flip region and narrowed to 0.05 ps at its upper end)
   * - 3
     - Separate noise figures for each ring understate the differential noise. Noise from the dividers, Rd and the pair reaches the rings in antiphase, so two independent sources give 1.41 n where the difference carries 2 n, and shared bias noise is counted as differential when it should cancel.
     - medium
     - Fixed. adc_model takes .noise of the two ring nodes and of their difference, referred to vin, from the front end's and the ring sources' generators. The difference is applied antiphase, half to each ring, and the common mode from one shared draw scaled by each ring's slope.
     - adc_model rows sndr and sndr_mismatch, with figures noise_estimate_uv and noise_common_estimate_uv

Corner runs of the first whole circuit
--------------------------------------

adc_dc at the three corners and at six crossings of the first whole circuit (schematic), with HD2, HD3 and offset predicted from a fit through the five differential frequencies.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The tuning window is nearly shut. The least Kv came at ss, 1.62 V, 125 C with high passives (133.2 MHz/V) and the highest ring frequency at ff, 1.98 V, -40 C with low passives (105.4 MHz). Their ratio leaves no common scale that meets both limits with room, because the mean chord spreads 1.47 times, mostly with the passive corner.
     - high
     - The MIM stage load became an nfet_01v8_lvt gate, which follows the oxide corner instead of the capacitor corner, and the restorer's pull-downs were widened to work at the lower ring current that follows. The extracted core spreads 1.27 times and meets both limits with 7.7 % or more to spare at both temperature ends of every corner.
     - adc_tuning rows kv_ss_hot and fmax_ff_cold, adc_dc rows kv and fmax at every corner on the extracted core, ring_core row kv; make crossings (doc/results)
   * - 2
     - Linearity fails with ff transistors hot, worst at 1.62 V: fitted HD2 -39.0 dBc and HD3 -42.2 dBc. The rail-side pair device had 35 mV of drain room and the fold sinks ran at their knee.
     - high
     - Sinks of twice the width, a fold node 60 mV lower, and pair devices of L 1 um (W 400 um) whose drain conductance no longer turns the moving level of va into second order.
     - adc_dc rows hd2_fit and hd3_fit at every corner, adc_tuning rows hd2_fit_low_supply and hd3_fit_low_supply at ff_hot with 1.62 V; make tone-corners (doc/results)
   * - 3
     - Systematic offset of 4.4 to 6.5 mV from the 200 ohm source on the 30 kOhm divider, with vref fed from an ideal source in every bench.
     - medium
     - The divider keeps its impedance, which the noise budget set. vref is fed through a stated 100 ohm in every bench, and its load of the divider and the fold reference string offsets part of the input's drop. The untrimmed offset is printed and stated in the datasheet.
     - adc_dc figure offset_mv at every corner; make mismatch (doc/results)
   * - 4
     - The fold branch falls to a few microamperes at the span's ends and drives the mirror gates, a pole estimated at 10 to 25 MHz that moves with the signal.
     - medium
     - None needed. The lowest -3 dB bandwidth of either ring current over the span is 7.5 to 8.6 MHz at the three corners (schematic), above the 2.5 MHz band.
     - fe_bandwidth figure bw_min_mhz, printed by the stretch row fe_bandwidth
   * - 5
     - The design review's text said that cases were worked by hand, which is not what was done.
     - low
     - The text now says that the cases were worked by calculation without simulation.
     - this document

Review of the gate load and front-end change
--------------------------------------------

The change of the stage load from a MIM to a gate, the wider restorer pull-downs, the longer pair and the wider sinks were reviewed by a reviewer who had no part in them and who ran scratch ngspice decks on the schematic, with and without the kit's mismatch models. Checks that held: the least chord and the highest ring frequency at the corners and crossings run, the fitted HD2 and HD3 (at or below -59.7 dBc), the fold, tail and ring-source headroom at 1.62 V, the supply shift (at most 0.54 %), the start-up (31.4 ns), the front-end bandwidth (7.08 MHz at ss hot) and the input-referred noise in 2.5 MHz (148.7 uV at ff_hot and 170.8 uV at ss hot, against 180 uV).

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - At ff, 1.62 V, 125 C with low passives, ring A at 110.7 MHz had a shortest restored low phase of 4.03 ns. The ring itself gave 0.59 ns of the 0.90 ns between its high and low phases and the restorer 0.16 ns. Two of five mismatch samples then shortened it to 3.91 and 3.99 ns, and each lost 6 edges in 100 clocks against a limit of 2.
     - high
     - The restorer's output PMOS and its copy on outq were lengthened from 0.3 to 0.8 um, which delays the rising output further. At 0.5 um the reviewer's schematic decks gave 4.12 and 4.21 ns and no lost edge for the same samples, but the extracted core still lost up to 9 edges in three of four samples.
     - adc_dc row shortest_phase at every corner and adc_counts row count_error_mismatch (four samples at ff_hot with 1.62 V); make mismatch and make crossings (doc/results)
   * - 2
     - The ring node no longer holds the plan's 0.6 to 1.0 V with under 15 % rise. It runs 0.543 to 0.703 V at ff, 125 C (29 % rise) and up to 1.056 V at ss, -40 C with low passives. At ff, 1.98 V, 125 C with high passives the lowest node is 22 mV (about 4.6 sigma of mismatch) above the restorer's floor.
     - low
     - None in the circuit. The datasheet states the measured node range, and adc_dc prints each ring's node at each input.
     - adc_dc printed vring figures; make crossings (doc/results)
   * - 3
     - The vref pin loads the reference with 22.5 kOhm (the divider and the fold reference string), so the offset moves by 35.8 uV for every ohm of the reference's source resistance, +1.8 mV at the benches' 100 ohm.
     - low
     - The datasheet gives the vref input resistance and this sensitivity.
     - adc_dc figure offset_mv

Review of the decimator interface
---------------------------------

A review of the timing between the FDC slices and the decimator, made when the decimator's bench and flow were built, found the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The FDC bits change after the clock buffer, the TSPC clock-to-q and the XOR, 0.27 to 1.16 ns after the rising edge at the clk pin, and the decimator's input register captured them on the rising edge of its own clock tree, whose insertion delay is of the same size. That is a hold race at every edge, and the replay bench, with ideal delays, cannot see it.
     - high
     - The decimator takes the FDC bits on the falling edge and passes them to the rising edge with no logic between. The flow's input delays bound the FDC output window, 0.25 ns at least and 1.20 ns at most after the rising edge. Since the slice puts out its delayed copy, the bits change after that copy's clock-to-q and two inverters, and the decimator's edge count (an XOR of two successive reads) sits after the rising-edge register.
     - fdc_window rows fdc_window_early and fdc_window_late at every corner and fdc_window_early_cold at ff, 1.98 V, -40 C; make crossings BENCHES=fdc_window (doc/results); decimator_flow rows setup_slack and hold_slack

Review of the landed converter
------------------------------

Held once the specification stood, on the netlists, the sign-off run's waveforms, scratch decks, every bench and every document. Every finding is fixed in this revision.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The sampler sees a slow rising edge, and its output can settle after the decimator reads it on the falling edge. The restored taps rise in 1.46, 2.32 and 1.13 ns at tt, ss_cold and ff_hot, and FDC outputs in adc_dc changed up to 2.21 ns after the rising edge at ss_cold, about 1 in 1000 to 4000 transitions. Such an edge is lost for good, and count_error over 100 clocks cannot see that rate.
     - high
     - Fixed. The restorer drives the tap through a buffer, with the delay that balances the phases on an internal node (design notes, slow restored edge at the sampler). The late outputs remained after that, because the first flip-flop does not regenerate while clk is high and an edge within a few picoseconds of its flip point resolved after the falling-edge read (design notes, late sampler resolution near the flip point). The slice now puts out its delayed copy, which takes the sample after the keeper has had the low phase to resolve it, and the decimator counts the bits that differ between two reads, so a late sample moves an edge by one clock at most (design notes, FDC output taken from the delayed copy).
     - adc_dc rows tap_rise, tap_fall and fdc_latest at every corner; fdc_window, which drives its slices from the restorer, sweeps the edges to within 0.05 ps of each flip point and reads q at the decimator's edge three times, counting the changes as the decimator does (rows aperture_misses and fdc_window_late); adc_tone prints the lost edges over its record
   * - 2
     - The ring currents follow the input through a pole that moves with the signal, and the model is static. The transistor tone at tt reads 48.6 dB with HD3 at -49.8 dBc in bin 3 of 64, where the model on the same record reads 56.2 to 58.8 dB, and HD3 falls to -61.8 dBc for a tone a third as fast.
     - high
     - Fixed. The mirror input and the ring sources are 0.5 um long, which halves the lag's swing over the span (design notes, ring currents lagged the input through a moving pole), and the model carries each ring's lag against the input, fitted from a step at each fit input at the bench's corner and sample.
     - adc_model prints the model's SNDR and HD3 on adc_tone's own record (row tone_model at tt), the goal tone_agreement_db holds the two within 2 dB, make tone-corners sets them side by side at ss_cold and ff_hot, and make tone-dynamics runs the second tone frequency and the core alone (doc/results, both made on this circuit at commit 3424d7f)
   * - 3
     - A fit run that stopped mid-transient could still give figures, because the fit failed only on a non-zero exit or a line beginning with "error", while ngspice writes the part of the record that it reached.
     - medium
     - Fixed. The fit fails on a stopped analysis and on a record that ends before its stop time.
     - tests/test_fitting.py, with a truncated record and a log of a stopped run
   * - 4
     - Documents gave figures that the revision's run did not make: lock_slope_ratio and core_dc's Kv from before a bench change, a gain error against a copied constant, "the rings do not pull each other", "every row holds at every crossing", and corner tones said to be of the same revision.
     - low
     - Fixed. The figures come from the sign-off run that the README names, the gain error is taken against a design value stated in adc_model, and the sentences say what was run.
     - README and datasheet against that run
   * - 5
     - The datasheet gave the 2 um mirror's mismatch spread as this circuit's, and read a front-end-alone settling time as the converter's.
     - low
     - Fixed. It gives mismatch.csv's figures and no settling time.
     - datasheet against doc/results/mismatch.csv
