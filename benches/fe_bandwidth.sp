fe_bandwidth: front end into copies of the ring sources, small-signal response of each ring current to vin
.include ../spice/divider.spice
.include ../spice/bias_mirror.spice
.include ../spice/transconductor.spice

.param vdd=1.8
.param vin_level=0.8

* supplies and bench signals
vvdd vdd 0 {vdd}
vvin vin_source 0 dc {vin_level} ac 1
rvin vin_source vin 200
vvref vref_source 0 0.8
rvref vref_source vref 100
iibias vdd ibias 10u

* front end
xdivider_in vin va 0 divider
xdivider_ref vref vb 0 divider
xbias vdd 0 ibias nbias ncas pbias pcas bias_mirror
xgm vdd 0 va vb vref nbias ncas pbias pdiode_a pdiode_b transconductor

* ring sources, copied from ring_core with their wire loads
* the rings are replaced by sources at the ring node level, so their currents can be read
xpa1 source_a1 pdiode_a vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7
xca1 ring_a pcas source_a1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
xpa2 source_a2 pdiode_a vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7
xca2 ring_a pcas source_a2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
xpb1 source_b1 pdiode_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7
xcb1 ring_b pcas source_b1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
xpb2 source_b2 pdiode_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.2 ps=25.7
xcb2 ring_b pcas source_b2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.2
cw_source_a1 source_a1 0 1f
cw_source_a2 source_a2 0 1f
cw_source_b1 source_b1 0 1f
cw_source_b2 source_b2 0 1f
cw_core_pdiode_a pdiode_a 0 4f
cw_core_pdiode_b pdiode_b 0 4f
cw_core_pcas pcas 0 6f
vring_a ring_a 0 0.8
vring_b ring_b 0 0.8

* estimated wire loads between blocks, copied from ringadc
cw_va va 0 5f
cw_vb vb 0 5f
cw_pdiode_a pdiode_a 0 10f
cw_pdiode_b pdiode_b 0 10f
cw_pcas pcas 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vring_a) i(vring_b)
foreach level 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alterparam vin_level = $level
  reset
  ac dec 40 10k 10g
  wrdata fe_bandwidth_$level mag(i(vring_a)) mag(i(vring_b))
end
.endc
.end
