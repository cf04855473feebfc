* LO lines of the four phases: fifteen mixer gates on each and the drawn wire
* Every line carries the wiring of lo3, the heaviest line of the extracted array (128.0 fF,
* feed included), with the drawn couplings between the lines and the rest to ground. The
* fifteen gates are lumped in one device a line because they are a load, not a matched set.
.subckt lo_lines lo0 lo1 lo2 lo3
xgates0 0 lo0 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fifteen 1 um mixer switches
xgates1 0 lo1 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgates2 0 lo2 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgates3 0 lo3 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* couplings
* Shields between the lines leave consecutive phases under 1 fF. The feeds of lo0 and lo2,
* and of lo1 and lo3, share a gap between coupling capacitors.
c01 lo0 lo1 0.80f
c12 lo1 lo2 0.76f
c23 lo2 lo3 0.76f
c30 lo3 lo0 0.74f
c02 lo0 lo2 4.17f
c13 lo1 lo3 3.94f

* to ground
c0 lo0 0 122.32f
c1 lo1 0 122.53f
c2 lo2 0 122.33f
c3 lo3 0 122.59f
.ends lo_lines
