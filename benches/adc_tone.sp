adc_tone: whole converter with a -1 dBFS tone in bin 3, decimated by the RTL afterwards
.include ../spice/ringadc.spice

.param vdd=1.8
* full scale is 0.2 V either side of vref, so -1 dBFS is 0.178 V; bin 3 of 64 words at 10 MS/s
.param amplitude=0.178 tone=468.75k

* supplies and bench signals
vvdd vdd 0 {vdd}
vvin vin_source 0 sin(0.8 {amplitude} {tone})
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
save v(xdut.clk_int) v(fdc_a0) v(fdc_a1) v(fdc_a2) v(fdc_a3) v(fdc_a4) v(fdc_b0) v(fdc_b1) v(fdc_b2) v(fdc_b3) v(fdc_b4)
+ v(xdut.tap_a0) v(xdut.tap_a1) v(xdut.tap_a2) v(xdut.tap_a3) v(xdut.tap_a4)
+ v(xdut.tap_b0) v(xdut.tap_b1) v(xdut.tap_b2) v(xdut.tap_b3) v(xdut.tap_b4)
* 1715 clocks are read: 100 to settle, 64 words of 25, and a few to flush the decimator
tran 200p 6.885u
wrdata adc_tone v(xdut.clk_int) v(fdc_a0) v(fdc_a1) v(fdc_a2) v(fdc_a3) v(fdc_a4) v(fdc_b0) v(fdc_b1) v(fdc_b2) v(fdc_b3) v(fdc_b4)
+ v(xdut.tap_a0) v(xdut.tap_a1) v(xdut.tap_a2) v(xdut.tap_a3) v(xdut.tap_a4)
+ v(xdut.tap_b0) v(xdut.tap_b1) v(xdut.tap_b2) v(xdut.tap_b3) v(xdut.tap_b4)
.endc
.end
