core_tone: front end and ring_core under the adc_tone stimulus, clock held, tap edges only
.include ../spice/divider.spice
.include ../spice/bias_mirror.spice
.include ../spice/transconductor.spice
.include ../spice/ring_core.spice
.include ../spice/fdc_slice.spice
.include ../spice/clock_buffer.spice

.param vdd=1.8
* the same tone as adc_tone: -1 dBFS, bin 3 of 64 words at 10 MS/s unless a run sets another
.param amplitude=0.178 tone=468.75k

* supplies and bench signals
vvdd vdd 0 {vdd}
vvin vin_source 0 sin(0.8 {amplitude} {tone})
rvin vin_source vin 200
vvref vref_source 0 0.8
rvref vref_source vref 100
iibias vdd ibias 10u
* the clock is held, so the fdc slices load the taps without sampling them
vclk clk_source 0 0
rclk clk_source clk 50
ven en_source 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_source en 1k

xcore vdd 0 pdiode_a pdiode_b pcas en tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ring_core

* front end and tap loads
.include core_surround.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap_a0) v(tap_a1) v(tap_a2) v(tap_a3) v(tap_a4) v(tap_b0) v(tap_b1) v(tap_b2) v(tap_b3) v(tap_b4)
* the same 6.885 us as adc_tone, whose words 4 to 67 span 0.5 to 6.9 us
tran 200p 6.885u
wrdata core_tone v(tap_a0) v(tap_a1) v(tap_a2) v(tap_a3) v(tap_a4) v(tap_b0) v(tap_b1) v(tap_b2) v(tap_b3) v(tap_b4)
.endc
.end
