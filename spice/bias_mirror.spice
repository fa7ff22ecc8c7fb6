.subckt bias_mirror vdd vss ibias nbias ncas pbias pcas
* input diode
xn_diode input nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ l=2 unit, 1 ua/um keeps vdsat near 0.1 v for the low pcas node
xn_input ibias nbias input vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=2.32 ps=42.9 $ lvt cascode gated by nbias itself, so the input unit sits at the vds of the cascoded copies
xr_nbias ibias nbias vss sky130_fd_pr__res_high_po_0p35 l=2 $ joins the input pin to the gate net, no dc current

* tail bias diode
xn_pbias pbias_copy nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ copy of the input unit
xn_pbias_cascode pbias nbias pbias_copy vss sky130_fd_pr__nfet_01v8_lvt w=160 l=2 nf=8 ad=23.2 as=29 pd=2.32 ps=42.9 $ pbias follows vdd, so the copy needs a cascode
xp_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16 $ one 10 ua tail unit

* nmos cascode gate
xp_ncas ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16 $ tail unit
xn_ncas_top ncas ncas ncas_low vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=0.58 ps=31.16 $ replica of the fold cascode
xn_ncas_bottom ncas_low ncas vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58 $ l=8 like the sinks, width puts the fold node between the sink knee and the pair drain limit

* pmos cascode gate
xn_pcas pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ copy of the input unit
xp_pcas_bottom pcas pcas pcas_high vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16 $ replica of the mirror cascode p2
xp_pcas_top pcas_high pcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ triode, drops about 0.28 v so p1 keeps vdsat + 0.1 v

* estimated wire loads
cw_nbias nbias vss 5f $ estimated wire load, runs to the transconductor
cw_pbias pbias vss 8f $ estimated wire load, runs to all tails
cw_ncas ncas vss 5f $ estimated wire load
cw_pcas pcas vss 10f $ estimated wire load, runs to both rings
cw_ncas_low ncas_low vss 1f $ estimated wire load
cw_pcas_high pcas_high vss 1f $ estimated wire load
cw_input input vss 1f $ estimated wire load
cw_pbias_copy pbias_copy vss 1f $ estimated wire load
.ends bias_mirror
