* Flipped voltage follower between the LNA and its coupling cap
.subckt lna_buffer in out vbf pd vbq vdd vss

* power-down inverse
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply cut
xhead vdf pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 mV at 0.1 mA

* gate coupling and bias
xcg gate in sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 0.25 pF, 0.98 of the LNA output with the 5 kohm at 600 MHz
xrg vbf gate vss sky130_fd_pr__res_high_po w=0.35 l=5 $ 5 kohm, keeps the gate's RF off the shared line

* power-down switch
* In power-down the gate is tied to the LNA output, so the coupling cap rests uncharged and the
* gate moves with the output at release. Clamped to 0 V instead, it kicked the gate to -1.1 V when an input resting high fell
* at release. The pfet half passes an output resting near vdd.
xclamp gate pd in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, off while running
xclampp gate pdb in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, L=0.18 for leakage at ff_hot

* follower and sink
* The follower's current is fixed by xcs, so its gate-source voltage hardly moves with the signal
* and the sink takes the load current. The mixer's kick-back then meets an output resistance of
* tens of ohms and no longer reaches the LNA's feedback node.
xcs fold vbq vdf vdd sky130_fd_pr__pfet_01v8_lvt w=6.7 l=1 ad=1.94 as=1.94 pd=14.18 ps=14.18 $ 76 uA at tt, long for loop gain
xf fold gate out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same density as the replica
xsink out fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular Vt, so fold sits near 0.95 V and xf keeps 0.5 V
.ends lna_buffer
