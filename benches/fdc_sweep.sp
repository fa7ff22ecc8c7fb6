fdc_sweep: restored tap edges swept through the fdc samplers
.include ../spice/clock_buffer.spice
.include ../spice/fdc_slice.spice
.include ../spice/ring_core.spice
.include sweep_sources.spice

.param vdd=1.8

* supply and clock
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 200p 200p 1.8n 4n)
rclk clk_source clk 50
xclock vdd 0 clk clk_int clock_buffer
cw_clk_int clk_int 0 40f

* ring nodes
* slices 0 to 4 are restored from the ring at the low-current end of the span, 5 to 9 at the high end
vnode_low node_low 0 {node_low}
vnode_high node_high 0 {node_high}

* restorers and taps, loaded as in ringadc
xrestore0 vdd 0 node_low phase0 tap0 ring_core_restorer
xrestore1 vdd 0 node_low phase1 tap1 ring_core_restorer
xrestore2 vdd 0 node_low phase2 tap2 ring_core_restorer
xrestore3 vdd 0 node_low phase3 tap3 ring_core_restorer
xrestore4 vdd 0 node_low phase4 tap4 ring_core_restorer
xrestore5 vdd 0 node_high phase5 tap5 ring_core_restorer
xrestore6 vdd 0 node_high phase6 tap6 ring_core_restorer
xrestore7 vdd 0 node_high phase7 tap7 ring_core_restorer
xrestore8 vdd 0 node_high phase8 tap8 ring_core_restorer
xrestore9 vdd 0 node_high phase9 tap9 ring_core_restorer
cw_tap0 tap0 0 5f
cw_tap1 tap1 0 5f
cw_tap2 tap2 0 5f
cw_tap3 tap3 0 5f
cw_tap4 tap4 0 5f
cw_tap5 tap5 0 5f
cw_tap6 tap6 0 5f
cw_tap7 tap7 0 5f
cw_tap8 tap8 0 5f
cw_tap9 tap9 0 5f

* slices
xfdc0 vdd 0 clk_int tap0 fdc0 fdc_slice
xfdc1 vdd 0 clk_int tap1 fdc1 fdc_slice
xfdc2 vdd 0 clk_int tap2 fdc2 fdc_slice
xfdc3 vdd 0 clk_int tap3 fdc3 fdc_slice
xfdc4 vdd 0 clk_int tap4 fdc4 fdc_slice
xfdc5 vdd 0 clk_int tap5 fdc5 fdc_slice
xfdc6 vdd 0 clk_int tap6 fdc6 fdc_slice
xfdc7 vdd 0 clk_int tap7 fdc7 fdc_slice
xfdc8 vdd 0 clk_int tap8 fdc8 fdc_slice
xfdc9 vdd 0 clk_int tap9 fdc9 fdc_slice

* decimator input and route
* the flow buffers every input port, so each output drives one buffer input (about 2 fF) through
* about 200 um of route (4 fF).
cload0 fdc0 0 6f
cload1 fdc1 0 6f
cload2 fdc2 0 6f
cload3 fdc3 0 6f
cload4 fdc4 0 6f
cload5 fdc5 0 6f
cload6 fdc6 0 6f
cload7 fdc7 0 6f
cload8 fdc8 0 6f
cload9 fdc9 0 6f
.end
