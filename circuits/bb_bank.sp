* Shared baseband capacitor bank, nodes in the order I+ Q+ I- Q-
.subckt bb_bank bb0 bb1 bb2 bb3 vdd vss
xc0 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=60.8 l=60.8 $ 7.4 pF, the rest of the baseband capacitance sits on the group lines
xc1 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=60.8 l=60.8
xc2 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=60.8 l=60.8
xc3 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=60.8 l=60.8
xr0 bb0 vss vss sky130_fd_pr__res_high_po w=0.35 l=105 $ 105 kohm DC bias to 0 V, twenty times the 5 kohm half load, so it takes little signal
xr1 bb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=105
xr2 bb2 vss vss sky130_fd_pr__res_high_po w=0.35 l=105
xr3 bb3 vss vss sky130_fd_pr__res_high_po w=0.35 l=105
.ends bb_bank
