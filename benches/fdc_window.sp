fdc_window: change of the FDC outputs after the rising clock edge at the clk pin
.include ../spice/clock_buffer.spice
.include ../spice/fdc_slice.spice

.param vdd=1.8

* supply and clock
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 200p 200p 1.8n 4n)
rclk clk_source clk 50
xclock vdd 0 clk clk_int clock_buffer
cw_clk_int clk_int 0 40f

* tap drivers
* each tap comes from a copy of the restorer's output inverter, whose long pmos gives the slow rising
* edge that the drawn core shows. ring a runs near the top of its range and ring b near the bottom,
* and each tap lags the one before by 0.6 of a period, as in a five-stage ring.
vdrive_a0 drive_a0 0 pulse(0 {vdd} 2.000n 100p 100p 4.465n 9.13n)
vdrive_a1 drive_a1 0 pulse(0 {vdd} 7.478n 100p 100p 4.465n 9.13n)
vdrive_a2 drive_a2 0 pulse(0 {vdd} 3.826n 100p 100p 4.465n 9.13n)
vdrive_a3 drive_a3 0 pulse(0 {vdd} 9.304n 100p 100p 4.465n 9.13n)
vdrive_a4 drive_a4 0 pulse(0 {vdd} 5.652n 100p 100p 4.465n 9.13n)
vdrive_b0 drive_b0 0 pulse(0 {vdd} 2.000n 100p 100p 21.25n 42.7n)
vdrive_b1 drive_b1 0 pulse(0 {vdd} 27.62n 100p 100p 21.25n 42.7n)
vdrive_b2 drive_b2 0 pulse(0 {vdd} 10.54n 100p 100p 21.25n 42.7n)
vdrive_b3 drive_b3 0 pulse(0 {vdd} 36.16n 100p 100p 21.25n 42.7n)
vdrive_b4 drive_b4 0 pulse(0 {vdd} 19.08n 100p 100p 21.25n 42.7n)

.subckt tap_driver vdd vss drive tap
xp tap drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn tap drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_tap tap vss 5f
.ends tap_driver

xtap_a0 vdd 0 drive_a0 tap_a0 tap_driver
xtap_a1 vdd 0 drive_a1 tap_a1 tap_driver
xtap_a2 vdd 0 drive_a2 tap_a2 tap_driver
xtap_a3 vdd 0 drive_a3 tap_a3 tap_driver
xtap_a4 vdd 0 drive_a4 tap_a4 tap_driver
xtap_b0 vdd 0 drive_b0 tap_b0 tap_driver
xtap_b1 vdd 0 drive_b1 tap_b1 tap_driver
xtap_b2 vdd 0 drive_b2 tap_b2 tap_driver
xtap_b3 vdd 0 drive_b3 tap_b3 tap_driver
xtap_b4 vdd 0 drive_b4 tap_b4 tap_driver

* slices
xfdc_a0 vdd 0 clk_int tap_a0 fdc_a0 fdc_slice
xfdc_a1 vdd 0 clk_int tap_a1 fdc_a1 fdc_slice
xfdc_a2 vdd 0 clk_int tap_a2 fdc_a2 fdc_slice
xfdc_a3 vdd 0 clk_int tap_a3 fdc_a3 fdc_slice
xfdc_a4 vdd 0 clk_int tap_a4 fdc_a4 fdc_slice
xfdc_b0 vdd 0 clk_int tap_b0 fdc_b0 fdc_slice
xfdc_b1 vdd 0 clk_int tap_b1 fdc_b1 fdc_slice
xfdc_b2 vdd 0 clk_int tap_b2 fdc_b2 fdc_slice
xfdc_b3 vdd 0 clk_int tap_b3 fdc_b3 fdc_slice
xfdc_b4 vdd 0 clk_int tap_b4 fdc_b4 fdc_slice

* decimator input and route
* the flow buffers every input port, so each output drives one buffer input (about 2 fF) through
* about 200 um of route (4 fF).
cload_a0 fdc_a0 0 6f
cload_a1 fdc_a1 0 6f
cload_a2 fdc_a2 0 6f
cload_a3 fdc_a3 0 6f
cload_a4 fdc_a4 0 6f
cload_b0 fdc_b0 0 6f
cload_b1 fdc_b1 0 6f
cload_b2 fdc_b2 0 6f
cload_b3 fdc_b3 0 6f
cload_b4 fdc_b4 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(tap_a0) v(tap_b0) v(fdc_a0) v(fdc_a1) v(fdc_a2) v(fdc_a3) v(fdc_a4)
+ v(fdc_b0) v(fdc_b1) v(fdc_b2) v(fdc_b3) v(fdc_b4)
tran 5p 258n
wrdata fdc_window v(clk) v(tap_a0) v(tap_b0) v(fdc_a0) v(fdc_a1) v(fdc_a2) v(fdc_a3) v(fdc_a4)
+ v(fdc_b0) v(fdc_b1) v(fdc_b2) v(fdc_b3) v(fdc_b4)
.endc
.end
