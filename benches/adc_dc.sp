adc_dc: whole converter at five DC inputs
.include ../spice/ringadc.spice

.param vdd=1.8
.param vin_level=0.8

* supplies and bench signals
vvdd vdd 0 {vdd}
vvin vin_source 0 {vin_level}
rvin vin_source vin 200
vvref vref_source 0 0.8
rvref vref_source vref 100
iibias vdd ibias 10u
vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p 1.8n 4n)
rclk clk_source clk 50
ven en_source 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_source en 1k

xdut vdd 0 vin vref ibias clk en fdc_a0 fdc_a1 fdc_a2 fdc_a3 fdc_a4 fdc_b0 fdc_b1 fdc_b2 fdc_b3 fdc_b4 ringadc

.include fdc_loads.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin_source) v(vref_source) i(vvdd) i(vvin) i(vvref) v(xdut.clk_int)
+ v(fdc_a0) v(fdc_a1) v(fdc_a2) v(fdc_a3) v(fdc_a4) v(fdc_b0) v(fdc_b1) v(fdc_b2) v(fdc_b3) v(fdc_b4)
+ v(xdut.tap_a0) v(xdut.tap_a1) v(xdut.tap_a2) v(xdut.tap_a3) v(xdut.tap_a4)
+ v(xdut.tap_b0) v(xdut.tap_b1) v(xdut.tap_b2) v(xdut.tap_b3) v(xdut.tap_b4)
+ v(xdut.xcore.ring_a) v(xdut.xcore.ring_b)
foreach level 0.6 0.7 0.8 0.9 1.0
  alterparam vin_level = $level
  reset
  tran 200p 460n
  wrdata adc_dc_$level v(vin_source) v(vref_source) i(vvdd) i(vvin) i(vvref) v(xdut.clk_int)
  + v(fdc_a0) v(fdc_a1) v(fdc_a2) v(fdc_a3) v(fdc_a4) v(fdc_b0) v(fdc_b1) v(fdc_b2) v(fdc_b3) v(fdc_b4)
  + v(xdut.tap_a0) v(xdut.tap_a1) v(xdut.tap_a2) v(xdut.tap_a3) v(xdut.tap_a4)
  + v(xdut.tap_b0) v(xdut.tap_b1) v(xdut.tap_b2) v(xdut.tap_b3) v(xdut.tap_b4)
  + v(xdut.xcore.ring_a) v(xdut.xcore.ring_b)
end
.endc
.end
