* front end
xdivider_in vin va 0 divider
xdivider_ref vref vb 0 divider
xbias vdd 0 ibias nbias ncas pbias pcas bias_mirror
xgm vdd 0 va vb vref nbias ncas pbias pdiode_a pdiode_b transconductor

* tap loads with the clock held low
* with clk low only each sampler's input stage moves, so the rest of every slice is left out. the stage is
* the one of fdc_slice_tspc, and tests/test_core_surround.py holds the two alike.
xclock vdd 0 clk clk_int clock_buffer
xfdc_a0 vdd 0 clk_int tap_a0 fdc_slice_held
xfdc_a1 vdd 0 clk_int tap_a1 fdc_slice_held
xfdc_a2 vdd 0 clk_int tap_a2 fdc_slice_held
xfdc_a3 vdd 0 clk_int tap_a3 fdc_slice_held
xfdc_a4 vdd 0 clk_int tap_a4 fdc_slice_held
xfdc_b0 vdd 0 clk_int tap_b0 fdc_slice_held
xfdc_b1 vdd 0 clk_int tap_b1 fdc_slice_held
xfdc_b2 vdd 0 clk_int tap_b2 fdc_slice_held
xfdc_b3 vdd 0 clk_int tap_b3 fdc_slice_held
xfdc_b4 vdd 0 clk_int tap_b4 fdc_slice_held

.subckt fdc_slice_held vdd vss clk d
xp1 x_p d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x clk x_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn5 y x y_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn6 y_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_x x vss 0.5f
cw_y y vss 0.5f
cw_d d vss 1f
.ends fdc_slice_held

* estimated wire loads between blocks, copied from ringadc
cw_va va 0 5f
cw_vb vb 0 5f
cw_pdiode_a pdiode_a 0 10f
cw_pdiode_b pdiode_b 0 10f
cw_pcas pcas 0 10f
cw_clk_int clk_int 0 40f
cw_tap_a0 tap_a0 0 5f
cw_tap_a1 tap_a1 0 5f
cw_tap_a2 tap_a2 0 5f
cw_tap_a3 tap_a3 0 5f
cw_tap_a4 tap_a4 0 5f
cw_tap_b0 tap_b0 0 5f
cw_tap_b1 tap_b1 0 5f
cw_tap_b2 tap_b2 0 5f
cw_tap_b3 tap_b3 0 5f
cw_tap_b4 tap_b4 0 5f

