ring_supply: ring frequencies at mid input with the supply stepped from its low to its high end
.include ../spice/ringadc.spice

.param vdd=1.8 vdd_low=1.62 vdd_high=1.98

* each supply end is its own run from its own operating point
.param use_high=0
.param supply={vdd_low + use_high*(vdd_high - vdd_low)}
vvdd vdd 0 {supply}
vvin vin_source 0 0.8
rvin vin_source vin 200
vvref vref_source 0 0.8
rvref vref_source vref 100
iibias vdd ibias 10u
vclk clk_source 0 pulse(0 {supply} 2n 200p 200p 1.8n 4n)
rclk clk_source clk 50
ven en_source 0 pulse(0 {supply} 5n 100p 100p 1 2)
ren en_source en 1k

xdut vdd 0 vin vref ibias clk en fdc_a0 fdc_a1 fdc_a2 fdc_a3 fdc_a4 fdc_b0 fdc_b1 fdc_b2 fdc_b3 fdc_b4 ringadc

.include fdc_loads.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tap_a0) v(xdut.tap_a1) v(xdut.tap_a2) v(xdut.tap_a3) v(xdut.tap_a4)
+ v(xdut.tap_b0) v(xdut.tap_b1) v(xdut.tap_b2) v(xdut.tap_b3) v(xdut.tap_b4)
foreach end 0 1
  alterparam use_high = $end
  reset
  tran 200p 160n
  wrdata ring_supply_$end v(xdut.tap_a0) v(xdut.tap_a1) v(xdut.tap_a2) v(xdut.tap_a3) v(xdut.tap_a4)
  + v(xdut.tap_b0) v(xdut.tap_b1) v(xdut.tap_b2) v(xdut.tap_b3) v(xdut.tap_b4)
end
.endc
.end
