* A MOS with three nodes
.subckt top d g s
xn d g s sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top
