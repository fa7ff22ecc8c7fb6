.include divider.spice
.include bias_mirror.spice
.include transconductor.spice
.include ring_core.spice
.include fdc_slice.spice
.include clock_buffer.spice

.subckt ringadc vdd vss vin vref ibias clk en fdc_a0 fdc_a1 fdc_a2 fdc_a3 fdc_a4 fdc_b0 fdc_b1 fdc_b2 fdc_b3 fdc_b4

* rail and reference dividers
xdivider_in vin va vss divider
xdivider_ref vref vb vss divider

* bias and transconductor
xbias vdd vss ibias nbias ncas pbias pcas bias_mirror
xgm vdd vss va vb vref nbias ncas pbias pdiode_a pdiode_b transconductor

* rings with restorers
xcore vdd vss pdiode_a pdiode_b pcas en tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ring_core

* clock
xclock vdd vss clk clk_int clock_buffer

* frequency-to-digital slices
xfdc_a0 vdd vss clk_int tap_a0 fdc_a0 fdc_slice
xfdc_a1 vdd vss clk_int tap_a1 fdc_a1 fdc_slice
xfdc_a2 vdd vss clk_int tap_a2 fdc_a2 fdc_slice
xfdc_a3 vdd vss clk_int tap_a3 fdc_a3 fdc_slice
xfdc_a4 vdd vss clk_int tap_a4 fdc_a4 fdc_slice
xfdc_b0 vdd vss clk_int tap_b0 fdc_b0 fdc_slice
xfdc_b1 vdd vss clk_int tap_b1 fdc_b1 fdc_slice
xfdc_b2 vdd vss clk_int tap_b2 fdc_b2 fdc_slice
xfdc_b3 vdd vss clk_int tap_b3 fdc_b3 fdc_slice
xfdc_b4 vdd vss clk_int tap_b4 fdc_b4 fdc_slice

* estimated wire loads between blocks
cw_va va vss 5f
cw_vb vb vss 5f
cw_pdiode_a pdiode_a vss 10f
cw_pdiode_b pdiode_b vss 10f
cw_pcas pcas vss 10f
cw_clk_int clk_int vss 40f
cw_tap_a0 tap_a0 vss 5f
cw_tap_a1 tap_a1 vss 5f
cw_tap_a2 tap_a2 vss 5f
cw_tap_a3 tap_a3 vss 5f
cw_tap_a4 tap_a4 vss 5f
cw_tap_b0 tap_b0 vss 5f
cw_tap_b1 tap_b1 vss 5f
cw_tap_b2 tap_b2 vss 5f
cw_tap_b3 tap_b3 vss 5f
cw_tap_b4 tap_b4 vss 5f
.ends
