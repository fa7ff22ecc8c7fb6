.subckt clock_buffer vdd vss clk_in clk_out
xin_p stage1 clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the slow bench clock
xin_n stage1 clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the pmos
xmid1_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=5.16 $ fanout of three
xmid1_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fanout of three
xmid2_p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=10.3 ps=13.2 $ fanout of three
xmid2_n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=7.16 $ fanout of three
xout_p clk_out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.08 pd=33.2 ps=39.9 $ rise under 100 ps into twenty flip-flops at ss_cold
xout_n clk_out stage3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=12.9 ps=16.9 $ fall under 100 ps into twenty flip-flops at ss_cold

cw_clk_in clk_in vss 1f $ estimated wire load
cw_stage1 stage1 vss 1f $ estimated wire load
cw_stage2 stage2 vss 2f $ estimated wire load
cw_stage3 stage3 vss 4f $ estimated wire load
cw_clk_out clk_out vss 20f $ estimated wire load, the run along ten slices
.ends
