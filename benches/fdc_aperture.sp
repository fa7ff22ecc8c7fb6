fdc_aperture: one tap edge swept through the first flip-flop's aperture
.include ../spice/clock_buffer.spice
.include ../spice/fdc_slice.spice

.param vdd=1.8
.param rise_start=-100 fall_start=-100 slip=80

* supply and clock
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 200p 200p 1.8n 4n)
rclk clk_source clk 50

* swept tap
* the tap rises near clock 3 + 4k and falls near clock 5 + 4k. its period exceeds four clocks by
* slip, so each edge lands slip ps later on its clock than the one before. starts are in ps from
* the source clock's mid crossing.
vtap tap_source 0 pulse(0 {vdd} {13.05n + rise_start * 1p} 100p 100p {7.9n + (fall_start - rise_start) * 1p} {16n + slip * 1p})
rtap tap_source tap 100

xclock vdd 0 clk clk_int clock_buffer

* one swept slice, nine quiet ones on the same clock
xfdc0 vdd 0 clk_int tap fdc0 fdc_slice
xfdc1 vdd 0 clk_int 0 fdc1 fdc_slice
xfdc2 vdd 0 clk_int 0 fdc2 fdc_slice
xfdc3 vdd 0 clk_int 0 fdc3 fdc_slice
xfdc4 vdd 0 clk_int 0 fdc4 fdc_slice
xfdc5 vdd 0 clk_int 0 fdc5 fdc_slice
xfdc6 vdd 0 clk_int 0 fdc6 fdc_slice
xfdc7 vdd 0 clk_int 0 fdc7 fdc_slice
xfdc8 vdd 0 clk_int 0 fdc8 fdc_slice
xfdc9 vdd 0 clk_int 0 fdc9 fdc_slice

* decimator input registers and wire
cload0 fdc0 0 4f
cload1 fdc1 0 4f
cload2 fdc2 0 4f
cload3 fdc3 0 4f
cload4 fdc4 0 4f
cload5 fdc5 0 4f
cload6 fdc6 0 4f
cload7 fdc7 0 4f
cload8 fdc8 0 4f
cload9 fdc9 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_int) v(tap) v(fdc0)

* step in ps and edges of each polarity, for each pass
compose slips values 80 5 0.2
compose counts values 11 17 101

* the search state lives in the const plot, because every tran opens a new plot
let rise_center = 300
let fall_center = 300
let pass = 0
foreach name coarse medium fine
  let count = const.counts[const.pass]
  let slip = const.slips[const.pass]
  let rise_start = const.rise_center - slip * (count - 1) / 2
  let fall_start = const.fall_center - slip * (count - 1) / 2
  let stop = (16 * count + 14.1) * 1n
  alterparam rise_start = $&rise_start
  alterparam fall_start = $&fall_start
  alterparam slip = $&slip
  reset
  * keep the 10 ps step. at 50 ps the ss_cold sweep caught some late rising edges on their own
  * clock, and at 20 ps its rising flip point moved by 2.5 ps.
  tran 10p $&stop
  wrdata fdc_aperture_$name v(clk_int) v(tap) v(fdc0)

  * center the next pass
  * an edge caught by its own clock shows as fdc0 high just before the next source clock edge,
  * a late one a clock later. the flip lies between the last early edge and the first late one.
  if const.pass < 2
    let count = const.counts[const.pass]
    let slip = const.slips[const.pass]
    let half = vecmax(v(clk_int)) / 2
    let rise_first = const.rise_center - slip * (count - 1) / 2
    let fall_first = const.fall_center - slip * (count - 1) / 2
    let rise_early = 0
    let fall_early = 0
    let rise_found = 0
    let fall_found = 0
    let k = 0
    while k < count
      let read = (4 + 4 * k) * 4n + 1.1n
      let high = vecmax(v(fdc0) * (time ge (read - 100p)) * (time le read))
      if high > half
        let rise_early = 1
      else
        if rise_early * (1 - rise_found) > 0
          let const.rise_center = rise_first + slip * (k - 0.5)
          let rise_found = 1
        end
      end
      let read = (6 + 4 * k) * 4n + 1.1n
      let high = vecmax(v(fdc0) * (time ge (read - 100p)) * (time le read))
      if high > half
        let fall_early = 1
      else
        if fall_early * (1 - fall_found) > 0
          let const.fall_center = fall_first + slip * (k - 0.5)
          let fall_found = 1
        end
      end
      let k = k + 1
    end
    if rise_found * fall_found = 0
      echo fdc_aperture: the $name pass found no flip point
    end
  end

  let const.pass = const.pass + 1
end
.endc
.end
