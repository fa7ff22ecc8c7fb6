Design notes
============

Each entry is a failure met while the converter was designed, with its cause and its fix. Figures name the run that showed them.

Ring current followed the supply
--------------------------------

The first whole-circuit ring_supply run (schematic, tt models, ``signoff sim signoff/ringadc.toml ring_supply --corner tt``) moved both rings by +12.9 % at -40 C and +9.0 % at 125 C when vdd stepped from 1.62 to 1.98 V, against a limit of 2 %. The ring alone, with its current held, moved by -0.16 %. A scratch DC run of the front end at 27 C, not kept in the project, showed the ring current rising from 19.3 to 21.8 uA, each tail unit by 3.5 % and each sink unit by 5.4 %. The fold branch carries 10 uA out of 50 uA, so any relative error between the sinks and the tails reaches the ring multiplied by about five. The uncascoded tails and the bias copies whose drains follow vdd were the cause.

Scratch DC runs of the front end alone then found five terms, in order of size. The copy of the replica current had its drain on a node that follows vdd while the sense diode's did not. The NMOS copy that sets pbias saw its drain move by 0.36 V. The tail units sat on different drain nodes, so their channel-length modulation differed. The fold cascode ran at its knee at 1.62 V. The replica bodies on vdd changed the replica's gain with the supply. The fix gives every tail unit its own lvt cascode, makes the pbias diode lvt so that its NMOS copy can be cascoded at 1.62 V, rebuilds the sink reference from cascoded tail units less a copy whose drain sits on a fixed node, holds the reference cascode's drain at the mid-scale pdiode voltage, and ties the replica bodies to their sources. The ring current at mid input now moves by at most 0.49 % between 1.62 and 1.98 V over tt, ss and ff models at -40 C and 125 C (front end alone, ring node held at 0.8 V, ``python3 sizing/frontend.py``), and ring_supply reads 0.07 % at -40 C and 0.21 % at 125 C (schematic, tt).

Supply step measured an unsettled front end
-------------------------------------------

ring_supply first stepped vdd in the middle of one transient and measured 50 ns after the step. With the cascoded front end that window still read 1.4 % at -40 C and 2.7 % at 125 C, while a window 1 us later read under 0.3 %. The step kicks the sink gate node through the cascodes' overlap and junction capacitance, and the bias nodes recover over 150 to 500 ns. The row is a static supply sensitivity, so the bench now runs each supply end as its own transient from its own operating point, in one deck so that both ends share one mismatch sample.

Whole-circuit runs too slow for CI
----------------------------------

The first adc_tone run, with reltol of 1e-4 and a 20 to 50 ps step limit, had not finished after 50 CPU minutes. A 200 ns run of the whole circuit took 101 s that way and 39 s with the default reltol and a 200 ps step limit, while ring A's period over five cycles moved by 0.03 %. The benches now use the default tolerance and a 200 ps step limit, and write ngspice's own time points rather than a linearized copy, so edge times keep the simulator's resolution.

Start-up bench too short for the slowest ring
----------------------------------------------

The first ring_startup run judged settling from the last five periods of a 150 ns record. At 0.6 V input ring A runs near 22 MHz, so the record held too few periods and the post script stopped with an error. The record was lengthened to 500 ns after enable. The row asks for both rings at full swing, so settle_ns is the time from enable until every tap of both rings has completed one transition from below 10 % to above 90 % of vdd, or the reverse. The stricter time until every period stays within 5 % of the final period is printed beside it as period_settle_ns, and a ring that stops after its first swing fails the bench. At tt these read 29.1 ns and 48.6 ns, both at 0.6 V input on ring A, which then runs near 22 MHz (schematic, ``signoff sim signoff/ringadc.toml ring_startup --corner tt``).

Kv short at ss_cold
-------------------

The first whole-circuit adc_dc runs (schematic) gave a least chord of 163.5 MHz/V at tt, 181.1 at ff_hot and 137.5 at ss_cold, against at least 150, and a span of 458 counts at ss_cold against at least 480. The ring table of ``python3 sizing/ring.py`` shows the cause. At ss_cold the ring node sits near 1.0 V instead of 0.84 V and the MIM is at its high corner, so the ring's 1/(5CV) is about 19 % lower than at tt, while the front end's current slope stays within a few percent of tt. Raising the modulation depth everywhere would push the highest ring frequency at ff_hot past its limit, since it already reads 103 MHz there. The fix needs a front-end slope that follows the ring's C V across corners, which is the corner-matching work that comes next. Both rows stand in signoff/pending with these figures.

Restorer falling edge late at high supply
-----------------------------------------

With the plain cross-coupled PMOS pair of the plan, a tap-driven pull-down gated at 0.6 V could only win against a latch so weak that, at 1.98 V, the restored falling edge came out 1 to 2 ns after the rising one (a ring_core block bench in a scratch folder, not kept in the project). That asymmetry eats into the 4.1 ns shortest phase. Each latch PMOS now has an input-gated head PMOS in series, which weakens the side being pulled down, so the pull-downs need no extra width and both edges have about equal delay.

Keeper slowed the first flip-flop
---------------------------------

A first, always-on keeper of L = 1 um on the first TSPC flip-flop's output pushed clock-to-q at ss_cold to 840 ps (an fdc_slice block bench in a scratch folder, not kept in the project). The keeper is now clocked, closing only during the low clock phase when the output stage is idle, and clock-to-q is 264 to 509 ps at ss_cold.

Clock buffer too slow at ss_cold
--------------------------------

With a 20 um output PMOS the buffered clock rose in 111 ps at ss_cold into twenty flip-flops and the estimated wire, against a 100 ps budget (a clock_buffer block bench in a scratch folder, not kept in the project). The output PMOS is now 28 um, and the rise is 81 ps in the same bench.

Aperture sweep needed a fine time step
--------------------------------------

At a 50 ps step limit the fdc_aperture sweep at ss_cold saw rising tap edges 22 to 33 ps after the clock caught by their own clock, which made a false second aperture and moved the flip point by about 9 ps. At 20 ps the flip point still moved by 2.5 ps. The bench runs at a 10 ps step, where the sweep is monotone and agrees with a separate sweep within 1.5 ps, and costs about 9 CPU minutes a corner.

Input pair in triode at ff_hot
------------------------------

With each lvt pair device's body tied to its own source, the sources sat at 0.50 V at ff_hot against fold nodes at 0.46 V, so the pair ran in triode and ring A's current span fell to about 3.8 uA against 26.8 uA (a front-end sweep in a scratch folder, not kept in the project). The pair bodies now go to vdd. The body effect lifts the sources clear of the fold nodes at every corner. Because the body and the sinks' conductance take part of the steered current, Rd was then set from the swept span (3.87 kOhm) rather than from 10 kOhm less 2/gm.

Tuning window shut at the crossings
-----------------------------------

adc_dc at the three corners and six crossings (schematic, first circuit) gave the lowest Kv at ss, 1.62 V, 125 C with high passives (133.2 MHz/V) and the highest ring frequency at ff, 1.98 V, -40 C with low passives (105.4 MHz). No common scale meets both at least 158 MHz/V and at most 114 MHz, because the highest frequency over the least chord was 0.79 V against 0.72 V. The mean chord spread 1.47 times between those two cases, and the passive corner alone moved Kv by 1.30 times. Split runs at tt gave -6.2 % of Kv for the high resistor corner alone and -6.6 % for the high capacitor corner alone. The 4 x 4 um MIM moves by +16.6 % and -15 % at its corners, because its area capacitance and its edge growth both change.

The attempts below were made with a scratch deck of the front end and ring_core with fdc_slice loads and a static clock, run at the nine cases and not kept in the project. Each figure is the worst case over the nine.

#. Deeper modulation. The fold reference string was lengthened so that the replica sees vref/11, then 2/21 of vref, in place of vref/9. fc/Kv fell by 0.05 and 0.04 V, but the least chord fell with it (least over mean chord 0.95 to 0.92 at tt) because the rings' curves are steepest at low current. At ff, 125 C the low ring came down to about 4 uA, where the restorers no longer toggled on every tap. The window gained about 3 %. Rejected.
#. Wider stage devices (W 12 and 6 um) with a 3 x 3 um MIM. The MIM's share of the stage load fell, the mean chord spread fell from 1.47 to 1.40 times, and the ring node fell by about 40 mV, so ring A stopped at ff, 125 C at the low end of the span. Rejected.
#. Gate load in place of the MIM. Each stage output carries an nfet_01v8_lvt gate of W 4 um and L 1 um, whose source, drain and body are on vss. Its capacitance follows the oxide corner, which runs against the threshold corner (thin oxide comes with fast transistors), and not the capacitor corner. The mean chord spread fell to 1.27 times and the window to 0.70 V. Adopted, with the restorer change of the next note.

With the pair and restorer changes of the next notes the nine cases give a least chord of 162.4 MHz/V (ss, 1.62 V, 125 C, high passives) and a highest ring frequency of 113.3 MHz (ff_hot), so both design targets hold on the schematic, with 8.3 % and 5.9 % left to the specification's limits for extraction and mismatch.

Restorer lost taps at low ring current
--------------------------------------

With the gate load the lowest ring current at ff_hot fell to about 5.3 uA, where the ring node sits at 0.535 V. A ring-alone run at ff_hot with the current forced (``sizing/ring.py`` deck, scratch copy) showed the restorers stop toggling below about 5.5 uA, with some taps crossing twice in 300 ns and others five times. The heads of the latch stay strongly on at 1.98 V because their gate swings only to the ring level. Wider pull-downs and cascodes (W 8 um from 6 um) let the restorer toggle down to 4 uA at ff_hot. Wider pull-downs also shortened the restored low phase, so the output inverter's PMOS got L of 0.3 um to delay the rising output by about as much. A pull-down width of 10 um toggled down to 4 uA too, but its low phase at ss_cold and 40 uA was 4.0 ns against a 6.4 ns high phase, so it was not used. Long latch PMOS (L 0.3 um) did not help at 4 uA.

Second order with fast transistors hot
--------------------------------------

At ff, 1.62 V, 125 C the fitted HD2 was -39.0 dBc and HD3 -42.2 dBc. An operating point of the whole circuit at both ends of the span put the rail-side pair device 35 mV above its vdsat and the fold sinks at or below theirs. The fixes were tried on a DC sweep of the front end alone with the ring nodes held (a scratch copy of the ``sizing/frontend.py`` bench) and then in the scratch harness of the note above.

#. Sinks of W 10 um (vdsat 0.33 V at ff, 125 C, from 0.46 V) and a fold node about 60 mV lower (the ncas replica's bottom device W 6 um from 4 um). HD2 -48.6 and HD3 -48.7 dBc in the scratch harness. The pair device then had 110 mV of drain room, and the remaining second order came from its drain conductance: va moves the rail side's source by 80 mV over the span while the reference side stays, so the two devices see different drain voltages at the two ends.
#. Pair bodies on their sources with the lower fold node. The sources then sat below the fold nodes at ff_hot and the rail-side device went into triode (HD2 -24 dBc). Rejected.
#. A fold node lower still (bottom device W 9 um). The sinks went into triode and took 20 % of the signal current. Rejected.
#. Pair devices of L 1 um and W 400 um (same W/L and gm/ID, four times the area) with the quarter replica scaled alike. HD2 -67.6 and HD3 -63.1 dBc at ff, 1.62 V, 125 C in the scratch harness, and at most -55.0 dBc at any of the nine cases. Adopted. The larger gate loads the divider's output, and fe_bandwidth gives the front end's bandwidth with it.

Wiring of the drawn core lowered Kv
-----------------------------------

The first drawn ring_core, still with the 4 x 4 um MIM, gave a Kv of 141.7 MHz/V on its extraction against 163.8 on the schematic (core_dc at tt, ``signoff sim signoff/ring_core.toml core_dc --corner tt``). Each stage output carried about 17 fF of wiring against the 3 fF that the schematic estimated. With the gate load the stage output carries 14.7 to 15.4 fF of extracted wiring, ring A and ring B alike, so the gate was narrowed in the layout and the schematic together. Extracted Kv at tt against the gate width: 154.0 MHz/V at 4 um, 164.8 at 3 um, 177.2 at 2 um, 182.6 at 1.6 um and 191.5 at 1 um. The width of 1.6 um puts the extracted core where the schematic with estimated loads had been. Over both temperature ends of the three corners the extracted core_dc then gives a least chord of 163.1 MHz/V (ss_cold) and a highest ring frequency of 111.4 MHz (ff_hot process at -40 C), 8.7 % and 7.7 % inside the specification's limits (``signoff sim signoff/ring_core.toml core_dc --at temp=-40,125``).

Wider sinks cost noise
----------------------

The fold sinks of W 10 um run at a gm/ID of 6.6 at tt (``python3 sizing/frontend.py``), above the 5 that the noise budget planned, so their current noise is about 30 % higher than planned. The budget's figure is not rechecked here, because the noise estimate comes from .noise in the model's fitting bench, which is not built yet.

Restored phase too short with mismatch
--------------------------------------

With the restorer's output PMOS at L 0.3 um, the design review's scratch runs with the kit's mismatch models at ff, 1.62 V, 125 C and low passives found restored low phases of 3.91 and 3.99 ns in two of five samples, and 6 lost edges in 100 clocks in each. Most of the skew is the ring's own (0.59 ns between its high and low phases there) and it grows with mismatch. The output PMOS and its copy on outq went first to L 0.5 um. On the extracted core at ff_hot with 1.62 V (``signoff sim signoff/ringadc.toml adc_dc --corner ff_hot --at vdd=1.62 --samples 4``) the shortest restored phase was still 4.08 ns without mismatch, and three of four samples lost up to 9 edges. The sign-off run of the core with L 0.3 um had lost 12 edges at ff_hot and 20 at ff_hot with 1.62 V. Ring-alone runs with the current forced (scratch copy of the ``sizing/ring.py`` deck) gave the skew between the restored high and low phases as about 2 ns for each um of that PMOS's length, and balanced at L 0.8 um at ff, 1.62 V, 125 C, where the skew is largest. It is now L 0.8 um, which leaves the low phase about 0.4 ns longer than the high one at ff, -40 C and at ss_cold. fdc_aperture drives its tap with 100 ps edges, so it does not see the slower restored rising edge. The whole-circuit count_error rows do, over 100 clocks.

The drawn core's schematic runs fast on its own
-----------------------------------------------

Once ring_core was drawn its schematic lost its estimated wire loads, because LVS refuses ideal elements, and its gate load was narrowed to 1.6 um for the extracted wiring. Simulated from the schematic (``signoff sim signoff/ringadc.toml adc_dc --schematic --samples 0`` at each corner's own temperature and supply), the converter therefore runs about 30 % fast: Kv 238, 215 and 260 MHz/V and a highest ring frequency of 133.7, 117.9 and 144.5 MHz at tt, ss_cold and ff_hot, and the FDC loses 70 and 156 edges in 100 clocks at tt and ff_hot. Every bench of both configurations simulates the extraction, so these figures gate nothing. The ring tables of ``python3 sizing/ring.py`` are swept on the same schematic and predict the same high figures (least chord 238.4 MHz/V at tt). The fitted HD2 and HD3 of that run are -61.8 and -72.4 dBc at tt, -60.4 and -65.8 at ss_cold, and -88.9 and -71.4 at ff_hot.

Crossing runs pinned to their point
-----------------------------------

The first ``make crossings`` ran every bench with the crossing's temperature and supply pinned through ``--at``. signoff refused the supply for ring_supply, whose deck steps its own supply between vdd_low and vdd_high, so all six ring_supply runs failed and stand in doc/results/crossings.csv as failed. The script now pins only the temperature for ring_supply, and its six runs were repeated into doc/results/crossings_ring_supply.csv.

FDC bits raced the decimator's clock tree
-----------------------------------------

The FDC outputs change 0.29 to 1.16 ns after the rising edge at the clk pin (fdc_window at ff_hot), and the decimator's clock tree reaches its flip-flops 0.3 to 0.8 ns after the same edge, so an input register on the rising edge raced hold at every clock. The replay bench drove the bits at the falling edge and could not see it. The decimator now takes the FDC bits on the falling edge and passes them to the rising edge with no logic between, and the flow's input delays come from the fdc_window figures. The words and their latency did not change.

Integrator carry short at ss_n40C_1v60
--------------------------------------

The stock flow mapped the integrators' adders to the kit's full-adder and majority cells, about 0.9 ns a carry bit at ss_n40C_1v60, and the routed setup slack was -3.6 ns. With those cells kept out of synthesis and abc aiming at 400 ps, the 7-bit low halves of the integrators still left a nine-gate carry chain, and the second integrator's low carry missed by 74 ps (658 cells). An abc target of 250 ps gave the same netlist. Each integrator is now cut into parts of 5, 4 and 4 bits with registered carries, and the comb input register loads one clock after the strobe, so the combs hold a 24-clock multicycle path. The routed slack is +0.43 ns at ss_n40C_1v60 and +0.62 ns at ss_100C_1v60, and hold +0.19 ns at ff_n40C_1v95, with no route violation and 632 cells (``make flow``). The words and their latency are unchanged, which an Icarus run of the old and new RTL side by side showed over 200,000 clocks with resets mid-stream (scratch bench, not kept).

Ideal model read above the closed form
--------------------------------------

With ideal parameters and a single pair of ring start phases, model_ideal read between 57.7 and 58.8 dB, against the closed form's 57.2 dB and a limit of 58.7 dB. A noise-free ring swept slowly by the tone leaves a quantization error that is not white, and a white uniform error in a numpy copy of the same equations gave the closed form's 54.0 dB a ring. The bench pools four fixed pairs of start phases and reads 58.3 dB (ten random sets of four gave 58.1 to 58.6 dB).

FDC window earlier than the constraint when cold
-------------------------------------------------

The decimator's constraints first took 0.29 ns, the earliest FDC output change at ff_hot, as the smallest input delay. ``make crossings BENCHES=fdc_window`` then gave 0.274 ns with ff transistors at 1.98 V and -40 C (doc/results/crossings_fdc_window.csv). The smallest input delay is now 0.25 ns, and row fdc_window_early_cold holds that case. Because the bits are captured on the falling edge, the hold check against them has about 2 ns of room either way.

Agreement deck ran at the typical supply
----------------------------------------

adc_agreement builds its transistor deck from adc_dc's, which sets vdd to 1.8 V for runs by hand. In the first runs that line followed the corner's header and overrode it, so ss_cold and ff_hot ran at 1.8 V. The slow ring then ran 4 % slower and the fast ring 0.6 % faster than the fit at 1.62 V, and the agreement read 1.06 % of span at ss_cold against at most 1 %. The command now removes the deck's own vdd, so the header's supply holds. A fit with the clock running instead of held moved the ring frequencies by under 1e-4 (ss_cold), so the clock was not the cause and the fit keeps it held.

Sign-off run past its CPU budget
--------------------------------

A clean-clone ``make check`` took 343 CPU minutes (49.6 minutes wall on 8 cores), and CI may run on 2 cores with a 120-minute limit, so the whole run must stay within 180 CPU minutes. Every row, corner, mismatch sample and fault was kept. Each cut below was run beside the figures that it replaces, and unless a figure is named, they moved by less than their scatter between windows of one record or between model seeds.

#. One ngspice thread. The ngspice here is built with OpenMP and runs two threads unless told otherwise, and adc_dc, adc_tone, ring_supply, ring_startup, core_dc and fe_bandwidth did not set it. 120 ns of adc_dc at 0.8 V and tt took 33.1 CPU s on two threads and 23.0 s on one (20.7 and 23.5 s wall, scratch copies of the sign-off deck). Every deck now sets one thread.
#. Own rows at extra corners on shorter benches. Seven of adc_dc's ten runs served only own rows. kv_ss_hot, fmax_ff_cold, hd2_fit_low_supply and hd3_fit_low_supply need only the tuning curve, so they now read adc_tuning, the same circuit and stimulus with each ring's frequency taken over clocks 12 to 62 (256 ns an input in place of 460 ns). count_error_mismatch needs the count over 100 clocks at three inputs, so it reads adc_counts at 0.6, 0.8 and 1.0 V, where the span's ends hold each ring's highest frequency and shortest phase. At tt adc_counts gave adc_dc's count error, span and shortest phase exactly. The fitted harmonics at ff_hot and 1.62 V read -67.4 and -63.2 dBc against -67.1 and -63.4 dBc, inside the scatter between 50-clock windows of one record (HD3 at tt reads -74.5 to -92 dBc over such windows, HD2 -61 to -64.6 dBc).
#. Inputs altered in place where the clock is held. A reset between inputs reloads the SKY130 models and redoes gmin stepping. The fitting deck, whose clock is held, now alters the input source instead, and its five inputs took 72.4 CPU s that way against 91.0 s with resets (side by side, ss_cold). In the decks whose clock runs, the same change made each input slower: the sign-off run with it took 1634 s for adc_dc's three runs against 1282 s, and core_dc and ring_lock_zone rose by a quarter too, so adc_dc, adc_tuning, adc_counts, adc_agreement's transistor deck and ring_lock_zone keep their resets.
#. core_dc holds its clock. The fitting deck had shown the clock to matter little for the ring frequencies, and a held clock runs core_dc nearly three times as fast (71 s against about 200 s a corner). Against the running clock, Kv moved by -0.38 MHz/V at tt (181.90) and +0.34 MHz/V at ss_cold (162.26), a little more than the 0.2 to 0.3 MHz/V between windows of one record, because the clocked FDC inputs load the taps a little differently. adc_dc keeps the running clock for the locked Kv row. The same hold in adc_tuning moved the fitted HD2 at ss_cold by 5.5 dB (-55.6 against -61.1 dBc), so adc_tuning keeps its clock.
#. Records no longer than their figures need. ring_supply measures each supply end over 60 to 160 ns of its own transient (from 100 to 300 ns): 0.396 % against 0.403 % at tt, inside the 0.04 % spread between windows. ring_startup stops 300 ns after enable (from 500 ns), which still holds six periods of the slowest ring, and its settle times at tt did not change. core_dc stops each input at 160 to 220 ns (from 300 ns), and Kv moved by at most 0.1 MHz/V at the three corners.
#. A fit with the inputs that its curve needs. The model carries a degree-4 curve for each ring, which five inputs set, so the fitting deck runs 0.6 to 1.0 V in steps of 0.1 V (from nine inputs). Each input's run ends when the slower ring has passed over three periods after start-up, 250 ns at the span's ends and 160 ns at 0.7 and 0.9 V, at a 200 ps step (from 300 ns at 100 ps). Mid input keeps 250 ns, because 160 ns there lowered the model's SNDR at ss_cold from 53.6 to 52.9 dB through a noisier tap timing. The noise runs take 10 points a decade (from 20). The model's SNDR then read 55.96, 53.21 and 56.26 dB at tt, ss_cold and ff_hot in the sign-off run, against 55.98, 53.58 and 56.24 dB, and error_pct_span read 0.318, 0.181 and 0.283 % against 0.318, 0.181 and 0.142 %, one count more at ff_hot. The ss_cold figure lies 0.13 dB under the least of eight model seeds on the nine-input fit (53.34 to 53.58 dB), which is the cost of the shorter fit. HD3 read -60.75 dBc there against -60.27 dBc, and the offset, gain and noise estimates moved by under 0.1 %.
#. ring_lock_zone dropped its point at the equal-frequency input, which does not enter the ratio, and searches for that input over 130 ns in place of 150 ns. Its six 400 ns points stay, because the rings start in phase and a shorter point reads the same dead zone nearer 1 (an Adler model of the two rings gives 0.82 at 400 ns and 0.90 at 300 ns for a zone of 0.5 mV either side).
#. Faults at the tightest corner. The planted degeneration fault reruns core_dc at ss_cold alone, through row kv_ss_cold (caught at 94.2 MHz/V in the sign-off run), and the mirror fault reruns adc_model at ss_cold alone, through row sndr_ss_cold (caught at 16.8 dB), in place of all three corners. Each row repeats its locked row at the corner where the figure is least.

The clean-clone run of commit 7cfc022 then took 177.3 CPU minutes and 27.9 minutes wall on 8 cores (``.ci/run`` under ``/usr/bin/time``), with both configurations SIGNOFF PASS. By run, in CPU minutes estimated from each run's wall time in that run: fdc_aperture 24.4, adc_model 21.0, adc_agreement 21.1, adc_tone 20.0, ring_lock_zone 19.7, adc_dc 18.9, adc_counts 11.0, adc_tuning 9.8, fdc_window 7.7, ring_supply 6.3, ring_startup 6.1, core_dc 5.5, decimator_flow 2.2 and the two circuit faults 3.0. The margin under 180 CPU minutes is small, and the next savings are in fdc_aperture and ring_lock_zone, whose run lengths set their figures' meaning.

Cuts that were tried and not kept:

* A 10 ps step in fdc_window moved the latest FDC output change at ff_hot from 1.16 to 1.42 ns, past the 1.2 ns limit, and a 200 ns record moved it at ss_cold from 0.823 to 0.807 ns. The bench keeps its 5 ps step and 258 ns. The figure's dependence on the step belongs to the late sampler output of the review of the landed converter.
* A shorter aperture search in fdc_aperture (coarse and medium passes, then 9 edges at 1 ps and 21 at 0.2 ps) took 217 s against 469 s at tt with the same flip points within 0.1 ps, but at ss_cold its finest rising pass reversed once within 0.4 ps of the flip, which the post script refuses. A fine pass of fewer edges would not reach the 7 ps past the flip point that the post script asks for. The 101-edge passes stay.
* A tanh clock without breakpoints saved a third of ring_lock_zone's time steps but put 37 to 55 ps rms of numerical jitter on the FDC clock, against 1.2 ps with the pulse source.
* A larger step limit does not help the whole-circuit decks, whose steps are set by the truncation error at the ring and clock edges. 120 ns of adc_dc took 24.8 CPU s with a 1 ns limit and 24.3 s with a 500 ps step, against 23.0 s at 200 ps.
* ``.options klu`` in adc_dc saved 9 % of CPU at tt but moved count_error from 1 to 2.

Fit runs that stopped were read
-------------------------------

ngspice reports a transient that stops with "Timestep too small" and "simulation(s) aborted", then still runs wrdata, and the fitting code read whatever part of the record had been written. ``fitting.simulate`` now fails on those messages, and ``fitting.ring_timing`` fails a record that ends before its stop time. The first run of the deck without resets showed the value of the check: the tap save list left .noise with nothing to write, and the run stopped instead of passing unnoticed. The deck now drops its saves before the noise runs.

Gain error against an earlier run
---------------------------------

adc_model compared every gain with 9815 word/V, a result copied from an earlier tt run, so gain_error_pct would have gone stale with any change to the circuit. It is now taken against 9250 word/V, the planned Kv of 185 MHz/V a ring through the decimator's 625 and ten counts a ring period, a design value stated once in the bench.

Slow restored edge at the sampler
---------------------------------

The restorer balanced the ring's duty skew by slowing its rising edge: its output PMOS (W 0.42, L 0.8) drove the tap, and the restored taps rose in 1.49, 2.34 and 1.21 ns (10 to 90 %) at tt, ss_cold and ff_hot against a fall of 0.31 to 0.58 ns (adc_dc, extracted core). The skewed inverter now drives an internal node, mid, that only the restorer's own buffer reads, so the delay that balances the phases sits on mid and the tap is driven sharp both ways by two inverters (0.84/0.42, then 2/1). A PMOS gate cap of 0.7 by 1 um on mid stands in for the sampler load that the skew was first set against. adc_dc reads the taps at 0.33 ns both ways at every corner, a figure set by the deck's 200 ps step limit, and a 10 ps step at ss_cold reads 0.13 ns rising and 0.06 ns falling (scratch runs). The cap and buffer sit above the latch, because rows below it lengthened the phase lanes and slowed the rings by 2 %, and the core grew from 63.5 x 67.0 to 63.5 x 77.9 um.

The gate cap trades the phase balance between corners, because the long PMOS that sets the delay spreads more over process and supply than the latch does. At 1 by 1 um one adc_counts mismatch sample at ff, 1.62 V, 125 C fell to a 4.02 ns phase, and at 0.7 by 1 um the least sample reads 4.25 ns. Three cheaper forms were tried and not kept (scratch runs under build/scratch/restorer2, extracted core). One buffer inverter after the skewed stage gave a 0.41 to 0.50 ns fall at ss_cold for every length, ratio, keeper and lvt delay device tried, because the delayed edge keeps its slow slope through a single gain stage. The delay taken from the latch's slow pull-up left the ss_cold phases at 2.5 and 6.0 ns. Without the gate cap and with the skewed PMOS at 0.42/1.6, every adc_dc row held but the least mismatch phase at ff, 1.62 V fell to 3.92 ns, because a longer channel tracks the supply less well than the gate cap.

The buffered restorer costs simulation time in every bench that holds the core: adc_dc at tt took 409 CPU s against 304 s with the old restorer, both started together, and time points rose by 8 %.

Late sampler resolution near the flip point
-------------------------------------------

The sharp restored edge did not remove the late FDC outputs. fdc_window now drives every slice from the restorer's subcircuit at the ring's swing and edge rate, sweeps the tap edges through each flip point at 0.2 ps and to within 0.05 ps of its upper end, and reads q at the falling edge of the clk pin where the decimator takes it. Outputs still change up to 2.76 ns after the rising edge at tt, 3.50 ns at ss_cold and 2.35 ns at ff_hot, and 71, 118 and 41 swept edges are lost or read between rails (scratch runs fdcmerge/tt, ss_cold and ff_hot). The first TSPC flip-flop does not regenerate while clk is high, so a tap edge a few picoseconds from the flip point leaves sample_b at a middle level until the keeper resolves it after clk falls, after the decimator has read the bit. The edge is then lost for good, because the delayed copy takes the resolved value at the next edge. About 2 to 9 ps of tap offset in each 4 ns clock does this, which is the 1 in 1000 to 4000 rate seen in the whole circuit.

A later capture on the rising edge would race the decimator's clock tree (FDC bits raced the decimator's clock tree), so the fix belongs in the slice: its output now comes from the delayed copy (FDC output taken from the delayed copy, below).

The aperture and window figures come from one sweep in fdc_window, which CI runs at tt, ss_cold, ff_hot and ff_hot at -40 C, about 18 CPU minutes against about 35 for the two separate benches. Both the miss count and the latest change grow as the sweep probes closer to the flip point, so they describe the sweep's density as well as the circuit.

FDC output taken from the delayed copy
--------------------------------------

Each slice put out the XOR of its sample and the sample's delayed copy, an edge marker that the decimator read once, on the falling edge, so a sample still resolving at that edge lost its edge for good. The slice now puts out the delayed copy alone, through two inverters, and the decimator marks an edge wherever two successive reads differ. A sample that resolves late then has the whole low phase, with the keeper closed, to settle before the delayed copy takes it at the next rising edge, and the pin changes one TSPC clock-to-q and two inverters after that edge whatever the sample did. Should the copy itself be read between rails, the next read is of a settled copy, so an edge moves by one clock and is never lost or doubled: the reads carry the ring's phase, not its edges. The XOR's eight devices go and one inverter comes in, 28 devices a slice against 34, and the count reaches the word one clock later from the tap; from the FDC pins the decimator's latency is unchanged.

With one output inverter the earliest change came 0.232 ns after the clk pin's edge with ff transistors at 1.98 V and -40 C, under the decimator's 0.25 ns hold bound, so the output has two inverters, the first of minimum size; the earliest change is then 0.265 ns there (scratch runs fw_ff and fw_ff2 of fdc_window). In the sign-off run of commit c31c1a0 the sweep through each flip point, filled to 0.2 ps and narrowed to 0.05 ps at its upper end, found no edge lost, doubled or read between rails in 400, 360 and 540 swept edges at tt, ss_cold and ff_hot and 390 at ff_hot and -40 C. The latest output change was 0.411, 0.600 and 0.321 ns, against 2.76, 3.50 and 2.35 ns before, and in the whole circuit (adc_dc) 0.17, 0.28 and 0.13 ns after the buffered clock. The transistor tone at tt lost no edge and read 53.80 dB, with the model 0.27 dB from it on the same record. adc_dc at tt took 345 CPU s against 409 s before, each run beside one other (scratch run dc_tt, with one output inverter).

Icarus miscounted ``$countones`` of an XOR expression passed straight to ``$fdisplay`` (6 for 00000, seen while the model's count line was rewritten), so the model takes the XOR into a variable first.

Ring currents lagged the input through a moving pole
----------------------------------------------------

The whole-circuit tone at tt read 48.58 dB with HD3 at -49.84 dBc at 468.75 kHz and 55.98 dB with -60.71 dBc at 156.25 kHz, while the static fit gave -79.8 dBc, and the FDC lost only 1 and 2 of about 8660 tap edges in those records. The front end with the drawn core alone and the clock held gave -51.1 dBc for f_a - f_b, each ring 17.6 and 18.7 ns behind the input (core_tone). The mirror input p1 and its four ring-source copies put 192 um2 of gate on each pdiode node, fed by a few microamperes at the span's ends, and the summed lag of the two rings grew from 29.9 ns at mid input to 39.4 ns at the ends (scratch AC sweep with the ring nodes held at 0.8 V).

p1, its ring-source copies and xp_shift are now 0.5 um long at the same width. The swing of the summed lag fell from 9.4 to 4.3 ns in the same sweep, and a mirror of 8 by 0.5 um still left 2.9 ns, so the fold node and the input divider carry the rest. fe_bandwidth's least bandwidth rose from 7.5 to 16.5 MHz. The core alone now lags by 10.6 and 11.8 ns and reads -56.0 dBc at 468.75 kHz (doc/results/tone_dynamics.csv, made before the restorer change). Every row held, and supply_shift rose from 0.44 to 0.65 % at ff_hot. The shorter devices quadruple the threshold variance of the mirror, and over adc_model's eight samples at tt the untrimmed offset's sigma grew from 5.76 to 8.09 mV, the gain error's from 1.91 to 3.17 %, and the least model SNDR fell from 52.98 to 50.93 dB (sign-off run of commit 925f625).

Fitted lag scattered between like runs
--------------------------------------

The fit steps vin by 20 mV after each input's window and reads each ring's lag from the tap edges as a dead time and one pole. A quartic through the five lags let their scatter of about half a nanosecond between like runs set the curvature, which the third harmonic follows: two tt fits of the same circuit, one with the full FDC slices as tap loads and one with their held input stages, gave the model 52.8 and 55.6 dB on the transistor tone's record. The lag is now fitted as k0 + k1 / f(x), with f the ring's fitted curve, because the mirror diode's and the ring node's impedances fall as the ring current rises, and the same two fits then read 53.7 and 52.9 dB.

Held clock, held FDC slices
---------------------------

The fitting deck and core_dc hold the FDC clock low, and then only each sampler's input stage moves, yet the 280 devices of the ten slices were still evaluated at every time point. Those decks now load the taps with the input stage alone (benches/core_surround_held.spice, whose devices a test holds equal to fdc_slice's). The fitting deck at tt took 49.6 CPU s against 88.0 s, with the ring frequencies within 6e-5 of each other and the tap phases within 0.002 cycle, and core_dc at tt took 59 s against 113 s with Kv 182.39 against 182.64 MHz/V (scratch runs model_held, model_full, coredc_held, coredc_full). ring_lock_zone keeps the clocked slices, because the clock's kicks are part of the coupling that it measures.

Sign-off run over its CPU budget again
--------------------------------------

The buffered restorer made every run that holds the core slower: adc_dc at tt took 409 CPU s against 304 s, both started together, from the restorer's 50 devices and 8 % more time points. Two savings were made beside it. fdc_window now makes the aperture and window sweep once in four runs, about 18 CPU minutes against about 35 for the two separate benches, and the fitting deck and core_dc load the taps with the held slices' input stages (the held clock, held FDC slices entry above). adc_agreement's fit leaves out the lag step, which a DC comparison does not use. A clean-clone ``make check`` of commit 925f625 then took 180.6 CPU minutes and 30.7 minutes wall on 8 cores, and of commit 8e6e3b1, with the same figures in every row, 194.3 CPU minutes and 33.7 minutes wall, with the converter's configuration on 6 jobs in place of 8 so that no more runs went at once than there are cores. Both are over the 180 CPU minutes that a 2-core machine needs. By bench, in minutes summed over each bench's runs in the second run: adc_tone 27.3, ring_lock_zone 25.8, adc_agreement 25.1, adc_dc 23.2, fdc_window 20.8, adc_model 19.3, adc_counts 16.0, adc_tuning 14.0, ring_supply 7.6, ring_startup 6.2, core_dc 3.6 and decimator_flow 1.9. Three restorer forms with fewer devices were tried and none kept its rows (slow restored edge at the sampler), so the next saving has to come from the benches.

Sign-off run within its CPU budget on two cores
-----------------------------------------------

The FDC output from the delayed copy takes six devices from each slice, and adc_dc at tt took 345 CPU s against 409 s, each run beside one other. A clean-clone ``make check`` of commit c31c1a0 on all 8 cores still took 212.5 CPU minutes and 37.9 minutes wall, more than the 194.3 of commit 8e6e3b1. adc_model, whose circuit did not change, took 22.0 minutes summed over its runs against 19.3 then, so the same work cost more CPU time in this run than in that one: the CPU time of a run on this machine grows with the number of runs beside it and moves between like runs. The same commit in a clean clone held to two cores (``taskset -c 0,1``, so that ``nproc`` gave 2 and the Makefile ran one job for the core's configuration and two for the converter's) took 160.7 CPU minutes and 82.5 minutes wall, with the same figure in every row and both configurations SIGNOFF PASS. By bench, in minutes summed over the runs that went two at a time there: adc_tone 23.3 (30.2 on 8 cores), adc_agreement 19.6 (28.5), adc_model 19.2 (22.0) and adc_tuning 8.0 (13.3). The earlier benches shared the two cores three ways, so their sums there are wall time, not CPU time. A 2-core machine therefore lands the run inside 120 minutes with about 20 CPU minutes to spare, and an 8-core figure over 180 does not by itself say that it does not. A later clean clone of commit a179570, whose circuits and benches are the same, took 149.6 CPU minutes and 25.3 minutes wall on 8 cores, with the same figure in every row. adc_agreement repeats adc_dc's transistor deck at every corner, most of its 19.6 minutes on two cores, and is the next saving if one is needed, but its locked figure has to come from a bench of its own name.

Front-end sizing script kept the 2 um ring-source copies
--------------------------------------------------------

The datasheet gave about 1 us for the front end to settle from power-up, taken from ``python3 sizing/frontend.py``. When the mirror input and the ring sources were shortened from 2 to 0.5 um, the spice netlists changed but the script's own copies of the ring sources kept l=2. Run on this circuit, the script now gives a ring current of about 2 uA at mid input against about 20 uA, and its settling time is of no circuit that exists. At commit 4f374d3, the last one that the script matched, it gave 1128, 906 and 1098 ns at tt, ss_cold and ff_hot. The committed tables sizing/tables/frontend_*.csv are the ones that run printed. Fix so far: the datasheet gives no settling time from power-up. The script's copies and its tables are not corrected yet, and no bench times the whole circuit from power-up.
