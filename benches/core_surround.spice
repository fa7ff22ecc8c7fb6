* front end
xdivider_in vin va 0 divider
xdivider_ref vref vb 0 divider
xbias vdd 0 ibias nbias ncas pbias pcas bias_mirror
xgm vdd 0 va vb vref nbias ncas pbias pdiode_a pdiode_b transconductor

* tap loads
xclock vdd 0 clk clk_int clock_buffer
xfdc_a0 vdd 0 clk_int tap_a0 fdc_a0 fdc_slice
xfdc_a1 vdd 0 clk_int tap_a1 fdc_a1 fdc_slice
xfdc_a2 vdd 0 clk_int tap_a2 fdc_a2 fdc_slice
xfdc_a3 vdd 0 clk_int tap_a3 fdc_a3 fdc_slice
xfdc_a4 vdd 0 clk_int tap_a4 fdc_a4 fdc_slice
xfdc_b0 vdd 0 clk_int tap_b0 fdc_b0 fdc_slice
xfdc_b1 vdd 0 clk_int tap_b1 fdc_b1 fdc_slice
xfdc_b2 vdd 0 clk_int tap_b2 fdc_b2 fdc_slice
xfdc_b3 vdd 0 clk_int tap_b3 fdc_b3 fdc_slice
xfdc_b4 vdd 0 clk_int tap_b4 fdc_b4 fdc_slice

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

.include fdc_loads.spice
