adc_power: power of each block at mid input, each block on its own supply source
.include ../spice/divider.spice
.include ../spice/bias_mirror.spice
.include ../spice/transconductor.spice
.include ../spice/ring_core.spice
.include ../spice/fdc_slice.spice
.include ../spice/clock_buffer.spice

.param vdd=1.8

* one supply source a block
vvdd_front vdd_front 0 {vdd}
vvdd_core vdd_core 0 {vdd}
vvdd_fdc vdd_fdc 0 {vdd}
vvdd_clock vdd_clock 0 {vdd}

* bench signals
vvin vin_source 0 0.8
rvin vin_source vin 200
vvref vref_source 0 0.8
rvref vref_source vref 100
iibias vdd_front ibias 10u
vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p 1.8n 4n)
rclk clk_source clk 50
ven en_source 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_source en 1k

* blocks as in ringadc
xdivider_in vin va 0 divider
xdivider_ref vref vb 0 divider
xbias vdd_front 0 ibias nbias ncas pbias pcas bias_mirror
xgm vdd_front 0 va vb vref nbias ncas pbias pdiode_a pdiode_b transconductor
xcore vdd_core 0 pdiode_a pdiode_b pcas en tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ring_core
xclock vdd_clock 0 clk clk_int clock_buffer
xfdc_a0 vdd_fdc 0 clk_int tap_a0 fdc_a0 fdc_slice
xfdc_a1 vdd_fdc 0 clk_int tap_a1 fdc_a1 fdc_slice
xfdc_a2 vdd_fdc 0 clk_int tap_a2 fdc_a2 fdc_slice
xfdc_a3 vdd_fdc 0 clk_int tap_a3 fdc_a3 fdc_slice
xfdc_a4 vdd_fdc 0 clk_int tap_a4 fdc_a4 fdc_slice
xfdc_b0 vdd_fdc 0 clk_int tap_b0 fdc_b0 fdc_slice
xfdc_b1 vdd_fdc 0 clk_int tap_b1 fdc_b1 fdc_slice
xfdc_b2 vdd_fdc 0 clk_int tap_b2 fdc_b2 fdc_slice
xfdc_b3 vdd_fdc 0 clk_int tap_b3 fdc_b3 fdc_slice
xfdc_b4 vdd_fdc 0 clk_int tap_b4 fdc_b4 fdc_slice

* estimated wire loads between blocks, as in ringadc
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin_source) v(vref_source) i(vvdd_front) i(vvdd_core) i(vvdd_fdc) i(vvdd_clock) i(vvin) i(vvref)
tran 200p 200n
wrdata adc_power v(vin_source) v(vref_source) i(vvdd_front) i(vvdd_core) i(vvdd_fdc) i(vvdd_clock) i(vvin) i(vvref)
.endc
.end
