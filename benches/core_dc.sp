core_dc: ring_core fed by the front end at five DC inputs, frequencies from the tap edges
.include ../spice/divider.spice
.include ../spice/bias_mirror.spice
.include ../spice/transconductor.spice
.include ../spice/ring_core.spice
.include ../spice/fdc_slice.spice
.include ../spice/clock_buffer.spice

.param vdd=1.8
.param vin_level=0.8

* supplies and bench signals
vvdd vdd 0 {vdd}
vvin vin_source 0 {vin_level}
rvin vin_source vin 200
vvref vref_source 0 0.8
rvref vref_source vref 100
iibias vdd ibias 10u
* the clock is held low to cut the run time by nearly three. against a running clock that moved kv by
* -0.4 and +0.3 mhz/v at tt and ss_cold. the fdc slices still load the taps.
vclk clk_source 0 0
rclk clk_source clk 50
ven en_source 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_source en 1k

xcore vdd 0 pdiode_a pdiode_b pcas en tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ring_core

* front end and tap loads
.include core_surround_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tap_a0) v(tap_a1) v(tap_a2) v(tap_a3) v(tap_a4) v(tap_b0) v(tap_b1) v(tap_b2) v(tap_b3) v(tap_b4)

* run length per input, the same as the post's STOPS
* the window opens at 50 ns. the ring near 19 MHz at 0.6 and 1.0 V (ss_cold) needs 170 ns of it for three
* rising edges at any phase, and the fast ring's count scatter sets the 110 and 130 ns at the inner inputs.
let pass = 0
compose stops values 220e-9 180e-9 160e-9 180e-9 220e-9
foreach level 0.6 0.7 0.8 0.9 1.0
  let stop = const.stops[const.pass]
  alter vvin dc = $level
  tran 200p $&stop
  wrdata core_dc_$level v(tap_a0) v(tap_a1) v(tap_a2) v(tap_a3) v(tap_a4) v(tap_b0) v(tap_b1) v(tap_b2) v(tap_b3) v(tap_b4)
  let const.pass = const.pass + 1
end
.endc
.end
