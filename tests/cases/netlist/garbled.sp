* A MOS with a width that is not a number
.subckt top d g s
xn d g s s sky130_fd_pr__nfet_01v8 w=1x l=0.15
.ends top
