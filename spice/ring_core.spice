.subckt ring_core vdd vss pdiode_a pdiode_b pcas en tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4

* enable inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos, drives ten small gates
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ring a sources
* two copies of the transconductor diode give a mirror gain of 2
xpa1 source_a1 pdiode_a vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7 $ matches the diode device
xca1 ring_a pcas source_a1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2 $ matches the diode cascode
xpa2 source_a2 pdiode_a vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7 $ matches the diode device
xca2 ring_a pcas source_a2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2 $ matches the diode cascode

* ring b sources
xpb1 source_b1 pdiode_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7 $ matches the diode device
xcb1 ring_b pcas source_b1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2 $ matches the diode cascode
xpb2 source_b2 pdiode_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7 $ matches the diode device
xcb2 ring_b pcas source_b2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2 $ matches the diode cascode

* rings
xring_a vdd vss ring_a enb tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 ring_core_ring
xring_b vdd vss ring_b enb tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ring_core_ring

.ends ring_core

.subckt ring_core_ring vdd vss supply enb tap0 tap1 tap2 tap3 tap4

* stages
xstage0 supply vss phase4 phase0 ring_core_stage
xstage1 supply vss phase0 phase1 ring_core_stage
xstage2 supply vss phase1 phase2 ring_core_stage
xstage3 supply vss phase2 phase3 ring_core_stage
xstage4 supply vss phase3 phase4 ring_core_stage

* stop switch and dummies
xstop phase0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, still holds phase0 low against the stage pmos
xdummy1 phase1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the switch
xdummy2 phase2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the switch
xdummy3 phase3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the switch
xdummy4 phase4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the switch

* restorers
xrestore0 vdd vss supply phase0 tap0 ring_core_restorer
xrestore1 vdd vss supply phase1 tap1 ring_core_restorer
xrestore2 vdd vss supply phase2 tap2 ring_core_restorer
xrestore3 vdd vss supply phase3 tap3 ring_core_restorer
xrestore4 vdd vss supply phase4 tap4 ring_core_restorer

.ends ring_core_ring

.subckt ring_core_stage supply vss in out
* the pmos bulk sits on the ring node, so vdd never reaches the stage threshold
xp out in supply supply sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, keeps the node near threshold
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pmos for the mobility ratio
xload vss out vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ gate load, sized with the drawn wiring for the extracted kv; a mim here followed the capacitor corner and widened the kv spread
.ends ring_core_stage

.subckt ring_core_restorer vdd vss supply tap out

* local complement
xip tapb tap supply supply sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so the complement is not late at a 0.6 V node
xin tapb tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt, pulls the complement fully low at a 0.6 V node

* cascoded pull-downs
* cascode gates on the ring node keep each pull-down drain below the ring level at any vdd,
* so the Miller charge that the tap sees does not follow vdd
xdown_t drain_t tap vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wins against the latch down to a 0.51 V ring node at ff, 125 C, 1.98 V
xdown_b drain_b tapb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the tap side
xcas_t outb supply drain_t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as wide as the pull-down
xcas_b outq supply drain_b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as wide as the pull-down

* latch with input-gated heads
* each head is weakened by the input that pulls its side down, which shortens the contention
xhead_t head_t tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak enough to lose at 1.98 V
xhead_b head_b tapb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the tap side
xlatch_t outb outq head_t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the head
xlatch_b outq outb head_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the head

* skewed inverter onto the delay node
* the phases are balanced here by delay, on a node that only the buffer reads. the trip point is set low
* because the falling output waits for the slower latch pull-up
xop mid outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak side of the skew, long to delay the rising edge as much as the latch and the ring delay the falling one
xon mid outb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong side of the skew
xdelay vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ gate cap, inverted up to the buffer trip point at every corner, sized between the fast ring's phase balance at ff_hot and at 1.62 v with mismatch

* tap buffer
* a slow tap edge at the sampler let the tspc pair resolve late, so the tap is driven sharp both ways
xbuffer_in_p midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the nmos
xbuffer_in_n midb mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load on the delay node
xbuffer_out_p out midb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos
xbuffer_out_n out midb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the pmos, 10 to 90 % under 0.4 ns into the sampler pin and its route at ss_cold (half this pair read 0.38 ns)

* gate load copy on outq
* the copy has no channel path, so it loads outq like the skewed inverter loads outb without its crowbar current
xqp vdd outq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the skewed pmos
xqn vss outq vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the skewed nmos

.ends ring_core_restorer
