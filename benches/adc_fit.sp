adc_fit: front end and ring_core at five DC inputs, tap edges and .noise of the ring nodes
.include @HEADER@
.include @NETLIST@

.param vin_level=0.8

* supplies and bench signals
* the clock is held low, because with it running the ring frequencies moved by under 1e-4 and the
* fitted model's sndr by 0.3 db at ss_cold, for twice the run time
vvdd vdd 0 {vdd}
vvin vin_source 0 dc {vin_level} ac 1
* a small step at the end of each input's window gives the front end's lag, read from the tap edges after it
vstep vin_step vin_source pulse(0 0 1 100p 100p 1 2)
rvin vin_step vin 200
vvref vref_source 0 0.8
rvref vref_source vref 100
iibias vdd ibias 10u
vclk clk 0 0
ven en_source 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren en_source en 1k

xcore vdd 0 pdiode_a pdiode_b pcas en tap_a0 tap_a1 tap_a2 tap_a3 tap_a4 tap_b0 tap_b1 tap_b2 tap_b3 tap_b4 ring_core

* front end and tap loads
.include @ROOT@/benches/core_surround_held.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
save v(tap_a0) v(tap_a1) v(tap_a2) v(tap_a3) v(tap_a4) v(tap_b0) v(tap_b1) v(tap_b2) v(tap_b3) v(tap_b4)
* the input is altered in place, because a reset reloads the models and redoes gmin stepping at every input
let pass = 0
compose stops values @STOPS@
foreach level @LEVELS@
  let stop = const.stops[const.pass]
  let end = stop + @SETTLE@
  alter vvin dc = $level
  alter @vstep[pulse] = [ 0 @STEP_SIZE@ $&stop 100p 100p 1 2 ]
  tran @STEP@ $&end
  wrdata fit_$level v(tap_a0) v(tap_a1) v(tap_a2) v(tap_a3) v(tap_a4) v(tap_b0) v(tap_b1) v(tap_b2) v(tap_b3) v(tap_b4)
  let const.pass = const.pass + 1
end

* en is low at the operating point, so each ring sits stopped in one state. only the front end's and the
* ring sources' generators are summed afterwards, because the stopped stages say nothing of a running ring.
* the tap saves are dropped first, because without a reset they leave .noise nothing to write
if @NOISE@ = 1
  delete all
  alter vvin dc = 0.8
  noise v(xcore.ring_a) vvin dec 10 @BAND_LOW@ @BAND@ 1
  write noise_a.raw all
  noise v(xcore.ring_b) vvin dec 10 @BAND_LOW@ @BAND@ 1
  write noise_b.raw all
  noise v(xcore.ring_a, xcore.ring_b) vvin dec 10 @BAND_LOW@ @BAND@ 1
  write noise_difference.raw all
end
.endc
.end
