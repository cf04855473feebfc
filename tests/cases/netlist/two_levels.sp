* Two levels of subcircuit over the kit's devices
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 $ pull-up
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends inverter

.subckt buffer in out vdd vss
xfirst in mid vdd vss inverter
xsecond mid out vdd vss inverter
xr out tap vss sky130_fd_pr__res_high_po w=0.35 l=20
xc tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends buffer
