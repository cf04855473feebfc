* LO line of one phase: fifteen mixer gates and the drawn wire
* The fifteen gates are lumped in one device because they are a load, not a matched set.
.subckt lo_line lo
xgates 0 lo 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fifteen 1 um mixer switches
cwire lo 0 244.4f $ lo2 of the extracted slice array, the heaviest of the four lines
.ends lo_line
