.subckt fdc_slice vdd vss clk d q

* q is the tap as sampled at the clock edge before, and the decimator marks the edges as the xor of
* two successive reads. a sample that resolves late has the whole low phase to settle before the
* delayed copy takes it, and the pin carries only that copy, which changes soon after the edge. a
* copy read between rails moves one edge by one clock, since the next read is settled; it cannot
* lose it, as an edge marker read once can.

* tap sampler
xsample vdd vss clk d sample_b sample_y fdc_slice_tspc
xsample_p sample sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the keeper's gates only, twice minimum
xsample_n sample sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, half the pmos

* clocked keeper
* a plain tspc output floats through the low clock phase and can hold a mid level into the next
* edge, where the delayed copy may read it between rails. the keeper closes a latch around sample_b
* only while clk is low and y is precharged, so it never fights the output stage and a marginal
* sample resolves within the low phase.
xkeep_p1 keep_p sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds a static node
xkeep_p2 sample_b clk keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while clk is high
xkeep_n1 sample_b sample keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds a static node
xkeep_n2 keep_n sample_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while y pulls sample_b high

* delayed copy
* fed from sample_b, whose glitch after the rising edge only dips low and so cannot discharge the
* copy's first stage while it evaluates.
xdelay vdd vss clk sample_b delayed delayed_y fdc_slice_tspc

* output driver into the decimator's input buffer and its route
* two stages, so that q follows the tap and changes late enough for the decimator's hold; with one,
* q changed 0.23 ns after the clk pin's edge at ff and -40 c.
xmid_p delayed_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on the dynamic node, and slow
xmid_n delayed_b delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xout_p q delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ into the decimator's input buffer and route, about 6 fF
xout_n q delayed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the pmos

cw_clk clk vss 2f $ estimated wire load
cw_d d vss 1f $ estimated wire load
cw_sample sample vss 0.5f $ estimated wire load
cw_sample_b sample_b vss 1f $ estimated wire load
cw_delayed delayed vss 0.5f $ estimated wire load
cw_delayed_b delayed_b vss 0.5f $ estimated wire load
cw_q q vss 1f $ estimated wire load
.ends

.subckt fdc_slice_tspc vdd vss clk d qb y

* input stage, x follows not d while clk is low
xp1 x_p d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, two pmos in series
xp2 x clk x_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, two pmos in series
xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, light load on the tap

* precharged stage, y evaluates to not x on the rising edge
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, a whole low phase to precharge
xn5 y x y_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast fall of y keeps the output glitch short
xn6 y_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast fall of y keeps the output glitch short

* output stage
xp7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about even with the nmos pair below
xn8 qb clk qb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, limits the dip before y falls
xn9 qb_n y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, limits the dip before y falls

cw_x x vss 0.5f $ estimated wire load
cw_y y vss 0.5f $ estimated wire load
.ends
