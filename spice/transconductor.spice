.subckt transconductor vdd vss va vb vref nbias ncas pbias pdiode_a pdiode_b
* tails, four 10 ua units a side, each under its own cascode
xt_a0 tail_a0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16 $ lvt so that pbias leaves room for a cascoded nmos copy at 1.62 v
xk_a0 source_a ptail tail_a0 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74 $ holds every tail drain at the same vsd, so the units track whatever their load does
xt_a1 tail_a1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_a1 source_a ptail tail_a1 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xt_a2 tail_a2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_a2 source_a ptail tail_a2 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xt_a3 tail_a3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_a3 source_a ptail tail_a3 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xt_b0 tail_b0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_b0 source_b ptail tail_b0 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xt_b1 tail_b1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_b1 source_b ptail tail_b1 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xt_b2 tail_b2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_b2 source_b ptail tail_b2 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xt_b3 tail_b3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_b3 source_b ptail tail_b3 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74

* tail cascode gate
xn_ptail ptail_copy nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ copy of the bias input unit
xn_ptail_cascode ptail nbias ptail_copy vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=2.32 ps=42.9 $ same cascode as the bias input
xp_ptail ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ narrow diode, puts the tail vsd near vdsat + 0.05 v

* split-source pair
* bodies go to vdd, because the body effect lifts the sources clear of the fold nodes at ff_hot
xm_a fold_a va source_a vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=16 ad=58 as=65.25 pd=4.64 ps=55.22 $ gm/id near 15 at 40 ua; l=1 because at l=0.5 the drain conductance turned the moving gate level of va into second order at ff, 125 C
xm_b fold_b vb source_b vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=16 ad=58 as=65.25 pd=4.64 ps=55.22 $ matched to xm_a
xr_degeneration source_a source_b vss sky130_fd_pr__res_high_po_0p69 l=7.1 $ about 3.9 kohm, set from the swept span because the body tie and the sink conductance take part of the steered current

* fold sinks, four 12.5 ua units a side
xs_a0 fold_a nfold vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ l=8 for flicker noise; w=10 keeps vdsat under the fold node at ff, 125 C, 1.62 V
xs_a1 fold_a nfold vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xs_a2 fold_a nfold vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xs_a3 fold_a nfold vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xs_b0 fold_b nfold vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xs_b1 fold_b nfold vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xs_b2 fold_b nfold vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
xs_b3 fold_b nfold vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58

* fold cascodes
xc_a pdiode_a ncas fold_a vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=0.58 ps=31.16 $ wide for a low vdsat under the mirror input
xc_b pdiode_b ncas fold_b vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=0.58 ps=31.16

* mirror input side
xp1_a mirror_a pdiode_a vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ p1, shared size with the ring sources; short, because these five gates set the ring current's slowest pole at a few ua
xp2_a pdiode_a pcas mirror_a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ p2
xp1_b mirror_b pdiode_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xp2_b pdiode_b pcas mirror_b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16

* local p2 gate, same stack as in bias_mirror
xn_pcas pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ copy of the bias input unit
xp_pcas_bottom pcas pcas pcas_high vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ replica of p2
xp_pcas_top pcas_high pcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ triode drop for p1 headroom

* fold reference taps, 5/9 and 6/9 of vref
xr_string0 vref string1 vss sky130_fd_pr__res_high_po_0p69 l=20 $ 10 kohm units, 9 ua from vref
xr_string1 string1 string2 vss sky130_fd_pr__res_high_po_0p69 l=20
xr_string2 string2 tap_high vss sky130_fd_pr__res_high_po_0p69 l=20
xr_string3 tap_high tap_low vss sky130_fd_pr__res_high_po_0p69 l=20
xr_string4 tap_low string5 vss sky130_fd_pr__res_high_po_0p69 l=20
xr_string5 string5 string6 vss sky130_fd_pr__res_high_po_0p69 l=20
xr_string6 string6 string7 vss sky130_fd_pr__res_high_po_0p69 l=20
xr_string7 string7 string8 vss sky130_fd_pr__res_high_po_0p69 l=20
xr_string8 string8 vss vss sky130_fd_pr__res_high_po_0p69 l=20

* quarter replica of the pair, driven by vref/9
* bodies sit on their own sources so that j does not follow vdd through the body effect, and the fifth rd unit stands in for the pair's gmb
xt_r0 tail_r0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16 $ one tail unit
xk_r0 source_r0 ptail tail_r0 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xt_r1 tail_r1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_r1 source_r1 ptail tail_r1 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xm_r0 sense_r0 tap_low source_r0 source_r0 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=1.16 ps=51.74 $ quarter of the pair, same finger
xm_r1 sense_r1 tap_high source_r1 source_r1 sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=1.16 ps=51.74
xr_replica0 source_r0 replica1 vss sky130_fd_pr__res_high_po_0p69 l=7.6 $ five rd units
xr_replica1 replica1 replica2 vss sky130_fd_pr__res_high_po_0p69 l=7.6
xr_replica2 replica2 replica3 vss sky130_fd_pr__res_high_po_0p69 l=7.6
xr_replica3 replica3 replica4 vss sky130_fd_pr__res_high_po_0p69 l=7.6
xr_replica4 replica4 source_r1 vss sky130_fd_pr__res_high_po_0p69 l=7.6
xn_sense0 sense_low0 sense_r0 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.74 $ dummy load keeps both replica drains alike
xc_sense0 sense_r0 nbias sense_low0 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=1.16 ps=51.74
xn_sense1 sense_low1 sense_r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.74 $ lvt diode keeps the replica drain below its gate plus vt at ff_hot
xc_sense1 sense_r1 nbias sense_low1 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=1.16 ps=51.74 $ same cascode as the copy, so both sit at one vds

* i0/4 + j into the sink reference, as two tail units less a copy of i0/4 - j
* these tails cancel against the pair tails, and no pmos mirror sits in the path
xt_s0 tail_s0 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_s0 fold_bias ptail tail_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xt_s1 tail_s1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16
xk_s1 fold_bias ptail tail_s1 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=4 ad=13.92 as=20.88 pd=1.16 ps=49.74
xn_copy copy sense_r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=4 ad=8.7 as=13.05 pd=1.16 ps=31.74
xc_copy fold_bias nbias copy vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=1.16 ps=51.74

* sink reference, cascoded like the fold
xc_reference fold_shift ncas fold_replica vss sky130_fd_pr__nfet_01v8 w=37.5 l=1 nf=2 ad=5.44 as=10.9 pd=0.58 ps=38.66 $ fold cascode density at 12.5 ua, so fold_replica sits at the fold voltage
xs_reference fold_replica fold_bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ sink unit, gate from the top of the stack
xr_nfold fold_bias nfold vss sky130_fd_pr__res_high_po_0p35 l=2 $ short link to the sink gates

* reference cascode drain at the mid-scale pdiode voltage
* at 1.62 v the fold cascodes sit near their knee, so the reference cascode must see the same drain voltage or the sinks drift apart with vdd
xp_shift shift_gate shift_low vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ half of p1 at 5 ua, so shift_low sits at the mid-scale pdiode voltage
xn_shift_diode shift_gate shift_gate shift_low vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16
xn_shift_sink shift_low nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58 $ half the bias input unit
xn_shift fold_bias shift_gate fold_shift vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1 nf=2 ad=3.63 as=7.25 pd=0.58 ps=26.16 $ follower at the diode density for 12.5 ua

* estimated wire loads
cw_source_a source_a vss 10f $ estimated wire load, wide pair source
cw_source_b source_b vss 10f $ estimated wire load
cw_fold_a fold_a vss 8f $ estimated wire load
cw_fold_b fold_b vss 8f $ estimated wire load
cw_pdiode_a pdiode_a vss 15f $ estimated wire load, runs to ring a
cw_pdiode_b pdiode_b vss 15f $ estimated wire load, runs to ring b
cw_mirror_a mirror_a vss 2f $ estimated wire load
cw_mirror_b mirror_b vss 2f $ estimated wire load
cw_nfold nfold vss 8f $ estimated wire load, eight sink gates
cw_pcas pcas vss 3f $ estimated wire load
cw_pcas_high pcas_high vss 1f $ estimated wire load
cw_tap_low tap_low vss 2f $ estimated wire load
cw_tap_high tap_high vss 2f $ estimated wire load
cw_source_r0 source_r0 vss 3f $ estimated wire load
cw_source_r1 source_r1 vss 3f $ estimated wire load
cw_sense_r0 sense_r0 vss 2f $ estimated wire load
cw_sense_r1 sense_r1 vss 2f $ estimated wire load
cw_sense_low0 sense_low0 vss 1f $ estimated wire load
cw_sense_low1 sense_low1 vss 1f $ estimated wire load
cw_fold_bias fold_bias vss 2f $ estimated wire load
cw_fold_replica fold_replica vss 1f $ estimated wire load
cw_fold_shift fold_shift vss 1f $ estimated wire load
cw_shift_gate shift_gate vss 1f $ estimated wire load
cw_shift_low shift_low vss 1f $ estimated wire load
cw_string1 string1 vss 1f $ estimated wire load
cw_string2 string2 vss 1f $ estimated wire load
cw_string5 string5 vss 1f $ estimated wire load
cw_string6 string6 vss 1f $ estimated wire load
cw_string7 string7 vss 1f $ estimated wire load
cw_string8 string8 vss 1f $ estimated wire load
cw_replica1 replica1 vss 1f $ estimated wire load
cw_replica2 replica2 vss 1f $ estimated wire load
cw_replica3 replica3 vss 1f $ estimated wire load
cw_replica4 replica4 vss 1f $ estimated wire load
cw_ptail ptail vss 8f $ estimated wire load, fourteen cascode gates
cw_ptail_copy ptail_copy vss 1f $ estimated wire load
cw_copy copy vss 1f $ estimated wire load
cw_tail_a0 tail_a0 vss 1f $ estimated wire load
cw_tail_a1 tail_a1 vss 1f $ estimated wire load
cw_tail_a2 tail_a2 vss 1f $ estimated wire load
cw_tail_a3 tail_a3 vss 1f $ estimated wire load
cw_tail_b0 tail_b0 vss 1f $ estimated wire load
cw_tail_b1 tail_b1 vss 1f $ estimated wire load
cw_tail_b2 tail_b2 vss 1f $ estimated wire load
cw_tail_b3 tail_b3 vss 1f $ estimated wire load
cw_tail_r0 tail_r0 vss 1f $ estimated wire load
cw_tail_r1 tail_r1 vss 1f $ estimated wire load
cw_tail_s0 tail_s0 vss 1f $ estimated wire load
cw_tail_s1 tail_s1 vss 1f $ estimated wire load
.ends transconductor
