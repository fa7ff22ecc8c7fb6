ring_lock_zone: ring_core fed by the front end at 1, 2 and 5 mV either side of the input where both rings run at one frequency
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
vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p 1.8n 4n)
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
save v(vdd) v(vin_source) v(tap_a0) v(tap_a1) v(tap_a2) v(tap_a3) v(tap_a4) v(tap_b0) v(tap_b1) v(tap_b2) v(tap_b3) v(tap_b4)

* search state, kept in the const plot because every tran opens a new plot
let difference = vector(2)
let pass = 0
let x0 = 0
* compose reads a minus sign after a value as a subtraction, so the negative offsets stand in parentheses
compose offsets values (-5e-3) (-2e-3) (-1e-3) 1e-3 2e-3 5e-3

* equal-frequency input
* tap 0 of each ring from 50 ns to the end of the run, the period count rounded from the first period
foreach level 0.79 0.81
  alterparam vin_level = $level
  reset
  tran 200p 130n
  let half = v(vdd)[0] / 2
  meas tran first_a when v(tap_a0)=$&half rise=1 td=50n
  meas tran second_a when v(tap_a0)=$&half rise=2 td=50n
  meas tran last_a when v(tap_a0)=$&half rise=last
  meas tran first_b when v(tap_b0)=$&half rise=1 td=50n
  meas tran second_b when v(tap_b0)=$&half rise=2 td=50n
  meas tran last_b when v(tap_b0)=$&half rise=last
  let periods_a = floor((last_a - first_a) / (second_a - first_a) + 0.5)
  let periods_b = floor((last_b - first_b) / (second_b - first_b) + 0.5)
  if (periods_a lt 3) + (periods_b lt 3) > 0
    echo Error: ring_lock_zone saw fewer than three periods of a ring between 50 and 130 ns at $level V
    quit
  end
  let const.difference[const.pass] = periods_a / (last_a - first_a) - periods_b / (last_b - first_b)
  let const.pass = const.pass + 1
end

* ring a must be the slower ring at 0.79 V and the faster at 0.81 V
if (const.difference[0] ge 0) + (const.difference[1] le 0) > 0
  echo Error: ring_lock_zone found f_a - f_b of $&const.difference Hz at 0.79 and 0.81 V, which does not cross zero upwards
  quit
end
let const.x0 = 0.79 + 0.02 * const.difference[0] / (const.difference[0] - const.difference[1])
echo ring_lock_zone: equal-frequency input $&const.x0 V

* 1, 2 and 5 mV either side of x0
* each record holds v(vin_source), so the post reads every level from its own record.
* the rings leave the stop state in phase, and 400 ns is shorter than the lock time of a zone under
* about 2 mV. pulling then flattens the inner slopes by an amount that depends on the phase at which the
* coupling holds the rings, and steepens them when that phase is near anti-phase.
let const.pass = 0
foreach label m5 m2 m1 p1 p2 p5
  let level = const.x0 + const.offsets[const.pass]
  alterparam vin_level = $&level
  reset
  tran 200p 400n
  wrdata ring_lock_zone_$label v(vin_source) v(tap_a0) v(tap_a1) v(tap_a2) v(tap_a3) v(tap_a4) v(tap_b0) v(tap_b1) v(tap_b2) v(tap_b3) v(tap_b4)
  let const.pass = const.pass + 1
end
.endc
.end
