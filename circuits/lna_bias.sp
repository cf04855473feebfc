* Constant-gm reference for the LNA pfet gates
.subckt lna_bias pd vbp vbq vbf vdd vss

* power-down inverse
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply cuts, same drop as each LNA header
xhead1 vd1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.18 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ 1/16 of the LNA header
xhead2 vd2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.18 ad=0.18 as=0.18 pd=1.84 ps=1.84
xhead3 vd3 pd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the LNA header

* core pfet mirror
xp1 vbc vbc vd1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ 1/16 of the LNA pfet
xp2 vbn vbc vd2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.22 as=0.22 pd=2.08 ps=2.08

* core nfet pair, 1 to 4
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same type as the LNA nfet, so its gm tracks
xn2 vbc vbn ns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=9 $ 3.3 kohm, 0.4 mA a slice at tt

* output branch
* The LNA gate lines hang on their own diode so that the 8 pF of coupling caps, kicked by the
* input at start-up, are recharged by a diode and not by the slow core loop.
xn3 vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ eight times the core current, 0.2 mA
xp3 vbp vbp vd3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.81 as=1.81 pd=13.08 ps=13.08 $ a little over half the LNA pfet, which trims the LNA current for power margin; 1.5 kohm on the gate line at tt

* RF bypass of the gate line
* Without it the reference's own noise reaches the fifteen pfet gates in phase.
xcbyp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, 90 ohm at 600 MHz against 1.1 to 2.1 kohm of diode

* start-up
xsh sth pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp st vbn sth vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, low trip point
xsn st vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsoff st pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsi vbc st vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
xcc vbc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate line rest level
* In power-down the line is held just below its lowest operating level (0.42 V at ss_cold) by a
* weak lvt diode, so the pfets start near their running current and xp3 still recharges the line
* from below. Resting at 0 V they start fully on, and resting at vdd the line is pulled down by
* xn3 alone, which is too slow at ss, 1.62 V, 85 C.
xhp1 vh1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two long pfets, 0.15 to 0.42 uA over corners
xhp2 vbp pdb vh1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhn vbp vbp vhs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, for 0.32 to 0.41 V over corners
xhs vhs pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower current line
* The followers' current sources have a line of their own. On vbp they followed its slow tail
* after release, which the fifteen LNA gate couplings kick, and the follower nodes settled only
* 245 ns after release at ss_cold.
xhead5 vd5 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 vbq vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the core current
xp4 vbq vbq vd5 vdd sky130_fd_pr__pfet_01v8_lvt w=11.1 l=1 ad=3.22 as=3.22 pd=23.38 ps=23.38 $ same length as each xcs
xqoff vbq pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ current sources off in power-down

* follower gate line
* A replica of two followers sets vbf one follower gate-source voltage above the drop on xrr, so
* each follower output sits at that drop over process and temperature. The line has no bypass
* cap, since 2 pF on it held the gates' start-up to 150 to 178 ns at ss_cold.
xhead4 vd4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp vbf vbq vd4 vdd sky130_fd_pr__pfet_01v8_lvt w=13.4 l=1 ad=3.89 as=3.89 pd=29.18 ps=29.18 $ twice xcs
xrn vbf vbf vrs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xf
xrr vrs vss vss sky130_fd_pr__res_high_po w=1 l=7 $ 2.6 kohm, outputs at 0.29 to 0.48 V over corners
.ends lna_bias
