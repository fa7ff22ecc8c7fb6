* a cut of an extracted ring_core, for the fitting tests
.subckt ring_core vdd vss pdiode_a pdiode_b pcas en tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4
X5 net_38 pdiode_b vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=2
X7 ring_b pcas net_38 vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X9 xring_a_phase2 xring_a_phase1 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=1 l=0.15
.ends
.subckt divider in out vss
X0 in out pdiode_a vss sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
