.subckt divider in out vss
* three equal units, wide poly for ratio matching
xr_top in mid vss sky130_fd_pr__res_high_po_1p41 l=42 $ about 10 kohm at tt, 59 um2 for ratio matching
xr_middle mid out vss sky130_fd_pr__res_high_po_1p41 l=42 $ same unit
xr_bottom out vss vss sky130_fd_pr__res_high_po_1p41 l=42 $ same unit

* estimated wire loads
cw_mid mid vss 2f $ estimated wire load
cw_out out vss 3f $ estimated wire load, route to the pair gate
.ends divider
