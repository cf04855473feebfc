* LO lines of the four phases: fifteen mixer gates on each and the drawn wire
* Every line carries the wiring of the heaviest line of the extracted array (128.33 fF, feed
* included; the four lie within 0.02 fF), with the drawn couplings between the lines and the
* rest to ground. The fifteen gates are lumped in one device a line because they are a load,
* not a matched set.
.subckt lo_lines lo0 lo1 lo2 lo3
xgates0 0 lo0 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fifteen 1 um mixer switches
xgates1 0 lo1 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgates2 0 lo2 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xgates3 0 lo3 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* couplings
* Shields between the lines leave consecutive phases about 1 fF apart. The feeds of lo0 and
* lo2, and of lo1 and lo3, share a gap between coupling capacitors.
c01 lo0 lo1 1.20f
c12 lo1 lo2 0.99f
c23 lo2 lo3 0.83f
c30 lo3 lo0 0.90f
c02 lo0 lo2 4.43f
c13 lo1 lo3 4.06f

* to ground
c0 lo0 0 121.80f
c1 lo1 0 122.08f
c2 lo2 0 122.08f
c3 lo3 0 122.55f
.ends lo_lines
